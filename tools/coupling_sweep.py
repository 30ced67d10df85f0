#!/usr/bin/env python3
import argparse
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import rerun  # noqa: E402
from feed_sweep import SweepError, read_figures  # noqa: E402

CONFIG = "signoff/sarwi_diff.toml"
CORNERS = ("tt", "ss_hot_bcs")

# signoff sim turns a bare 0 into 0.0 in its run folders and .param lines, so zero is written 0n.
SWEEPS = (
    ("kcoupling", ("0.3", "0.4", "0.5", "0.6", "0.7")),
    ("lreturn", ("0n", "0.25n", "0.5n", "1n")),
)
FIGURES = {"sp": ("sdd21_db", "sdd11_band_db", "sdd11_centre_ghz", "scc21_db", "kcc_min"), "noise": ("nf_db",)}
COLUMNS = (
    ("sdd21_db", "Sdd21 (dB)", "{:.2f}"),
    ("nf_db", "NF (dB)", "{:.3f}"),
    ("sdd11_band_db", "Sdd11 band (dB)", "{:.2f}"),
    ("sdd11_centre_ghz", "Sdd11 centre (GHz)", "{:.3f}"),
    ("scc21_db", "Scc21 (dB)", "{:.2f}"),
    ("kcc_min", "K cm", "{:.2f}"),
)
WIDTH = 18
ABOUT = (
    "sarwi_diff's schematic with its estimated wire loads, nominal devices (--samples 0), through",
    "signoff sim with --at. The halves of Ls and Ld keep 1.1 nH/1.5 and 11.6 nH/1.5, so the differential",
    "half circuit sees Ls and Ld times (1 + k), and the common mode sees Ls half times (1 - k) plus twice",
    "lreturn. kcoupling sets k of both inductors with lreturn at 0, and lreturn is swept at k = 0.5.",
    "Sdd11 band is the worst from 2.400 to 2.4835 GHz, and Sdd11 centre the frequency of its least",
    "magnitude from 2.2 to 2.8 GHz in 5 MHz steps. K cm is the least K of the common mode from 0.1 to",
    "10 GHz.",
)


def run_signoff(name, values, out):
    try:
        rerun.signoff_sim(CONFIG, FIGURES, out, CORNERS, at=[f"{name}={','.join(values)}"])
    except rerun.RerunError as error:
        raise SweepError(str(error)) from None


def read_point(out, name, value, corner):
    """figures of one swept value at one corner, from the runs that signoff sim left"""
    row = {}
    for bench, names in FIGURES.items():
        folder = out / "spec" / bench / f"{corner}_{name}_{value}"
        deck = folder / "run.sp"
        if not deck.is_file():
            raise SweepError(f"{deck}: missing")

        # signoff sets the swept value as a .param line of its own
        if not re.search(rf"^\.param {name}={re.escape(value)}\s*$", deck.read_text(), re.M):
            raise SweepError(f"{deck}: no .param {name}={value}")
        row.update(read_figures(folder / "run.log", names))
    return row


def read_sweeps(store):
    rows = []
    for name, values in SWEEPS:
        for value in values:
            for corner in CORNERS:
                rows.append((name, value, corner, read_point(store / name, name, value, corner)))
    return rows


def table(rows):
    lines = [f"{'parameter':10s} {'value':>6s} {'corner':11s}" + "".join(f" {title:>{WIDTH}s}" for _, title, _ in COLUMNS)]
    previous = None
    for name, value, corner, figures in rows:
        if previous and previous != name:
            lines.append("")
        previous = name
        cells = "".join(f" {form.format(figures[figure]):>{WIDTH}s}" for figure, _, form in COLUMNS)
        lines.append(f"{name:10s} {value:>6s} {corner:11s}" + cells)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/coupling_sweep.py")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "coupling_sweep", help="work folder")
    parser.add_argument("--record", type=Path, default=ROOT / "records" / "coupling_sweep.txt")
    arguments = parser.parse_args(argv)

    store = arguments.out.resolve()
    if store.exists():
        shutil.rmtree(store)
    store.mkdir(parents=True)
    try:
        for name, values in SWEEPS:
            run_signoff(name, values, store / name)
        lines = table(read_sweeps(store))
    except (SweepError, OSError) as error:
        print(f"coupling_sweep: {error}", file=sys.stderr)
        return 1

    command = " ".join(["python3 tools/coupling_sweep.py", *(argv if argv is not None else sys.argv[1:])])
    text = "\n".join([f"Made by {command}", "", *ABOUT, "", *lines]) + "\n"
    print(text, end="")
    arguments.record.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
