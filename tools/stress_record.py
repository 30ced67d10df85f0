#!/usr/bin/env python3
import argparse
import shlex
import shutil
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import compression  # noqa: E402
import model_record  # noqa: E402
import rerun  # noqa: E402

CORNERS = model_record.CORNERS
BENCH = compression.BENCH
REFERENCE_DBM = compression.REFERENCE_DBM
STATED_DBM = -20.0             # the largest input that the datasheets give
LEVELS_DBM = (STATED_DBM, -10.0)

# RATINGS
# Thin oxide, and the least drain breakdown of a 0.13 um NMOS (SG13G2 Process Specification, Section 2.1)
GATE_DRAIN_V = 1.65
DRAIN_SOURCE_V = 2.0

Design = namedtuple("Design", "config store record core source devices")
DESIGNS = {
    "sarwi": Design(config="signoff/sarwi.toml", store="build/stress_record", record="records/stress_sarwi.txt",
                    core="lna_core", source="one tone at 2.44 GHz from a 50 ohm source into 50 ohm", devices=("m2",)),
    "sarwi_diff": Design(config="signoff/sarwi_diff.toml", store="build/stress_record_diff",
                         record="records/stress_sarwi_diff.txt", core="lna_core_diff",
                         source="one differential tone at 2.44 GHz from a 100 ohm source into 100 ohm",
                         devices=("m2p", "m2n")),
}


class StressError(Exception):
    pass


def names(design):
    return ["gain_db"] + [f"{device}_{pair}_peak_v" for device in design.devices for pair in ("gd", "ds")]


def folder_of(store, corner, level):
    """the run of one corner and level: signoff sim's own at -35 dBm, else its rerun"""
    if level == REFERENCE_DBM:
        return Path(store) / "made" / "spec" / BENCH / corner
    return compression.level_folder(Path(store) / "levels" / corner, level)


def read_runs(store, design, corners=CORNERS, levels=(REFERENCE_DBM, *LEVELS_DBM)):
    """{(corner, level): figures} of every run, each checked for its level and its extracted core"""
    runs = {}
    for corner in corners:
        for level in levels:
            folder = folder_of(store, corner, level)
            try:
                runs[corner, level] = compression.read_level(folder, level, names(design))
                if not compression.extracted(folder, design.core):
                    raise StressError(f"{folder}: {design.core} is not extracted")
            except compression.CompressionError as error:
                raise StressError(str(error)) from None
    return runs


def worst(runs, design, level, pair):
    """the greatest peak of one voltage (gd or ds) at one level, over corners and devices: (volts, corner, device)"""
    peaks = [(figures[f"{device}_{pair}_peak_v"], corner, device)
             for (corner, at), figures in runs.items() if at == level for device in design.devices]
    if not peaks:
        raise StressError(f"no runs at {level:g} dBm")
    return max(peaks)


def judged(runs, design, level):
    """the worst gate-drain and drain-source peaks of one level, and whether both are under their ratings"""
    gate_drain, drain_source = worst(runs, design, level, "gd"), worst(runs, design, level, "ds")
    return gate_drain, drain_source, gate_drain[0] < GATE_DRAIN_V and drain_source[0] < DRAIN_SOURCE_V


def largest_safe(runs, design, levels):
    """the highest level below the first that crosses a rating at any corner, or None"""
    safe = None
    for level in sorted(levels):
        if not judged(runs, design, level)[2]:
            break
        safe = level
    return safe


def record(runs, design, name, commands):
    levels = sorted({level for _, level in runs})
    corners = list(dict.fromkeys(corner for corner, _ in runs))
    lines = [
        f"Made by make stress_record (python3 tools/stress_record.py {name}), on {name}'s extracted core.",
        "",
        f"The tone bench of {design.config}, {design.source},",
        "ran through signoff sim at its own -35 dBm at each corner. Each corner's deck was then rerun by",
        "ngspice at the levels below, with only the level changed. Each run is a 35 ns transient from the",
        "operating point, and the peaks are the greatest magnitudes of each M2's gate-to-drain and",
        "drain-to-source voltages over its last 25 ns.",
        f"Ratings: {GATE_DRAIN_V:.2f} V gate to drain (thin oxide) and {DRAIN_SOURCE_V:.1f} V drain to source "
        "(least drain",
        "breakdown of a 0.13 um NMOS), SG13G2 Process Specification, Section 2.1.",
        "",
    ]
    head = f"{'Pin (dBm)':>10} {'corner':<11} {'gain (dB)':>10}"
    for device in design.devices:
        label = device.upper()
        head += f" {label + ' gd (V)':>11} {label + ' ds (V)':>11}"
    lines.append(head)
    for level in levels:
        for corner in corners:
            figures = runs[corner, level]
            line = f"{level:10.1f} {corner:<11} {figures['gain_db']:10.3f}"
            for device in design.devices:
                line += f" {figures[f'{device}_gd_peak_v']:11.3f} {figures[f'{device}_ds_peak_v']:11.3f}"
            lines.append(line)
    lines += ["", "Worst over the corners:"]
    for level in levels:
        gate_drain, drain_source, under = judged(runs, design, level)
        verdict = "under both ratings" if under else "past a rating"
        lines.append(f"  {level:g} dBm: gate to drain {gate_drain[0]:.3f} V ({gate_drain[2].upper()}, {gate_drain[1]}), "
                     f"drain to source {drain_source[0]:.3f} V ({drain_source[2].upper()}, {drain_source[1]}), {verdict}")
    safe = largest_safe(runs, design, levels)
    lines += ["", f"Highest level with every level up to it under both ratings at every corner: "
                  f"{'none' if safe is None else f'{safe:g} dBm'}", "", "Runs:", *commands]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/stress_record.py")
    parser.add_argument("design", choices=sorted(DESIGNS))
    parser.add_argument("--reuse", action="store_true", help="read the last runs instead of simulating")
    arguments = parser.parse_args(argv)
    design = DESIGNS[arguments.design]
    store = ROOT / design.store
    made = store / "made"

    try:
        command = rerun.sim_command(design.config, [BENCH], made, CORNERS)
        if not arguments.reuse:
            if store.exists():
                shutil.rmtree(store)
            rerun.signoff_sim(design.config, [BENCH], made, CORNERS)
            for corner in CORNERS:
                compression.run_levels(made, store / "levels" / corner, LEVELS_DBM, corner=corner)
        runs = read_runs(store, design)
    except (rerun.RerunError, compression.CompressionError, StressError) as error:
        print(f"stress_record: {error}", file=sys.stderr)
        return 1

    levels = ", ".join(f"{level:g}" for level in LEVELS_DBM)
    commands = [shlex.join(command), f"each corner's tone deck rerun by tools/rerun.py at {levels} dBm"]
    text = "\n".join(record(runs, design, arguments.design, commands)) + "\n"
    (ROOT / design.record).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
