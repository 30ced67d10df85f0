#!/usr/bin/env python3
import argparse
import concurrent.futures
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import figures  # noqa: E402
import rerun  # noqa: E402

CONFIG = "signoff/sarwi_diff.toml"
BENCH = "tone"
REFERENCE_DBM = -35.0          # the tone bench's own level, where the function row reads its gain
LEVELS_DBM = (-30.0, -25.0, -20.0, -15.0, -10.0)
PIN_LINE = r"^\.param pin=-35 "


class CompressionError(Exception):
    pass


# RUNS

def level_deck(text, level):
    text, count = re.subn(PIN_LINE, f".param pin={level:g} ", text, flags=re.M)
    if count != 1:
        raise CompressionError(f"{count} lines match {PIN_LINE!r} in the tone deck, expected one")
    return text


def level_folder(work, level):
    return Path(work) / f"pin{-level:.0f}"


def run_levels(made, work, levels=LEVELS_DBM, workers=2, corner="tt"):
    source = made / "spec" / BENCH / corner / "run.sp"
    if not source.is_file():
        raise CompressionError(f"{source}: missing")

    def run(level):
        level_deck(source.read_text(), level)
        try:
            done = rerun.rerun(made, BENCH, level_folder(work, level), [(PIN_LINE, f".param pin={level:g} ")],
                               corner)
        except rerun.RerunError as error:
            raise CompressionError(str(error)) from None
        if done.status != 0:
            raise CompressionError(f"{done.folder / 'run.log'}: ngspice exited with {done.status}")
        return done.folder

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run, levels))


# READERS

def read_level(folder, level, names):
    """the named figures of one run, after checking that its deck was written for that level"""
    folder = Path(folder)
    deck = folder / "run.sp"
    if not deck.is_file():
        raise CompressionError(f"{deck}: missing")
    if not re.search(rf"^\.param pin={level:g} ", deck.read_text(), re.M):
        raise CompressionError(f"{deck}: no .param pin={level:g}")
    try:
        return figures.read_named(folder / "run.log", names)
    except figures.FigureError as error:
        raise CompressionError(str(error)) from None


def read_gain(folder, level):
    return read_level(folder, level, ("gain_db",))["gain_db"]


def extracted(folder, cell="lna_core_diff"):
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise CompressionError(f"{cells}: missing")
    return f"* {cell}, extracted by Magic" in cells.read_text()


# COMPRESSION

def crossing(points, target):
    """lowest input level where the gain falls to target, interpolated between levels in dB;
    None where it never does"""
    points = sorted(points)
    for (low_level, low_gain), (high_level, high_gain) in zip(points, points[1:]):
        if low_gain <= target:
            return low_level
        if high_gain <= target:
            return low_level + (high_level - low_level) * (low_gain - target) / (low_gain - high_gain)
    return None


def record(reference, points, form, commands):
    small_signal = reference
    points = sorted(points)
    compression = crossing(points, small_signal - 1)
    lines = [
        f"Made by make compression_diff (python3 tools/compression.py), on sarwi_diff's {form} core at tt.",
        "",
        f"The tone bench of {CONFIG} (one differential tone at 2.44 GHz from a 100 ohm source into 100 ohm,",
        "transient of 35 ns, gain from the last 25 ns) ran through signoff sim at its own -35 dBm. Its deck",
        "was then rerun by ngspice at each level below, with only the level changed. The gain at -35 dBm",
        "is the small-signal reference. P1dB is interpolated linearly in dB between the levels.",
        "The gates are biased through 20 kohm chokes into the 100 pF blocking capacitors, so their DC level",
        "cannot follow the signal within the 35 ns. The figures are those of a tone that starts at the",
        "operating point, before any rectified shift of the gate bias.",
        "",
        f"{'Pin (dBm)':>10} {'Gain (dB)':>10} {'Gain less -35 dBm (dB)':>23} {'Pout (dBm)':>11}",
        f"{REFERENCE_DBM:10.1f} {reference:10.3f} {0.0:23.3f} {REFERENCE_DBM + reference:11.2f}",
    ]
    for level, gain in points:
        lines.append(f"{level:10.1f} {gain:10.3f} {gain - small_signal:+23.3f} {level + gain:11.2f}")
    lines.append("")
    if compression is None:
        lines.append(f"Input P1dB: not reached up to {points[-1][0]:g} dBm")
    else:
        lines.append(f"Input P1dB: {compression:.2f} dBm, output P1dB {compression + small_signal - 1:.2f} dBm "
                     "into 100 ohm differential")
    greatest = max(points, key=lambda point: point[1])
    if greatest[1] > small_signal:
        lines.append(f"Greatest gain: {greatest[1]:.3f} dB at {greatest[0]:g} dBm, "
                     f"{greatest[1] - small_signal:+.3f} dB from -35 dBm")
    lines += ["", "Runs:", *commands]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/compression.py")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "compression_diff", help="work folder")
    parser.add_argument("--record", type=Path, default=ROOT / "records" / "compression_diff.txt")
    arguments = parser.parse_args(argv)

    store = arguments.out.resolve()
    if store.exists():
        shutil.rmtree(store)
    store.mkdir(parents=True)
    made = store / "made"
    try:
        try:
            command = rerun.signoff_sim(CONFIG, [BENCH], made, ["tt"])
        except rerun.RerunError as error:
            raise CompressionError(str(error)) from None
        folders = run_levels(made, store / "levels")
        reference = read_gain(made / "spec" / BENCH / "tt", REFERENCE_DBM)
        points = [(level, read_gain(folder, level)) for level, folder in zip(LEVELS_DBM, folders)]
        form = "extracted" if all(extracted(folder) for folder in [made / "spec" / BENCH / "tt", *folders]) \
            else "schematic"
    except (CompressionError, OSError) as error:
        print(f"compression: {error}", file=sys.stderr)
        return 1

    levels = ", ".join(f"{level:g}" for level in LEVELS_DBM)
    commands = [" ".join(command), f"its tone deck rerun by tools/rerun.py at {levels} dBm"]
    text = "\n".join(record(reference, points, form, commands)) + "\n"
    print(text, end="")
    arguments.record.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
