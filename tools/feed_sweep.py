#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tools"), str(ROOT / "bench")]

import figures  # noqa: E402
from twotone_post import PostError, read_wrdata  # noqa: E402

CONFIG = "signoff/sarwi.toml"
CORNERS = ("tt", "ss_hot_bcs")
FEEDS_NH = (0.3, 0.5, 1.0, 2.0)
FEED_LINE = ".param lfeed=1n"
FIGURES = {
    "sp": ("s21_db", "s11_band_db", "s22_db", "k_min"),
    "noise": ("nf_db",),
    "supply": ("rejection_db",),
}
COLUMNS = ("s21_db", "s11_band_db", "s22_db", "nf_db", "k_min", "rejection_db",
           "resonance_ghz", "peak_ohm", "q")

# IMPEDANCE DECK FROM THE SUPPLY DECK
# The supply tone becomes a 1 A probe current into VDD, so V(VDD) reads the impedance that Ld
# returns its current through: the bank in parallel with the feed.
SUPPLY_SOURCE = "VSUPPLY VSUPPLY 0 dc {vdd} ac 10m"
PROBE_SOURCE = "VSUPPLY VSUPPLY 0 dc {vdd}\nIPROBE 0 VDD dc 0 ac 1"
SUPPLY_ANALYSIS = re.compile(r"^[ \t]*ac dec 50 1meg 100meg\n.*?^[ \t]*print rejection_db\n", re.M | re.S)
PROBE_ANALYSIS = "set wr_singlescale\nset wr_vecnames\nac lin 1981 0.1g 10g\nwrdata impedance.txt vm(vdd)\n"


class SweepError(Exception):
    pass


def read_figures(path, names):
    try:
        return figures.read_named(path, names)
    except figures.FigureError as error:
        raise SweepError(str(error)) from None


def read_impedance(path):
    try:
        frequency, magnitude = read_wrdata(path)
    except PostError as error:
        raise SweepError(str(error)) from None
    if len(frequency) < 3:
        raise SweepError(f"{path}: too few points")
    if np.any(np.diff(frequency) <= 0):
        raise SweepError(f"{path}: frequency is not increasing")
    return frequency, magnitude


def crossing(frequency, magnitude, level, start, step):
    index = start
    while 0 <= index + step < len(magnitude):
        after = index + step
        if magnitude[after] < level:
            fraction = (magnitude[index] - level) / (magnitude[index] - magnitude[after])
            return frequency[index] + fraction * (frequency[after] - frequency[index])
        index = after
    return None


def resonance(frequency, magnitude):
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(magnitude) - 1:
        raise SweepError(f"greatest impedance at the sweep's edge, {frequency[peak]:.4g} Hz: no resonance inside")
    level = magnitude[peak] / math.sqrt(2)
    lower = crossing(frequency, magnitude, level, peak, -1)
    upper = crossing(frequency, magnitude, level, peak, 1)
    if lower is None or upper is None:
        raise SweepError(f"resonance at {frequency[peak]:.4g} Hz has no -3 dB point on both sides")
    return frequency[peak], magnitude[peak], frequency[peak] / (upper - lower)


def signoff_deck(bench, corner, store):
    subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"],
                   cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    made = ROOT / "build" / "signoff" / f"sarwi.sim.{bench}"
    folder = store / corner / bench
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("run.sp", "cells.spice"):
        shutil.copy(made / "spec" / bench / corner / name, folder / name)
    start_up = store / "spice"
    start_up.mkdir(exist_ok=True)
    shutil.copy(made / "spice" / ".spiceinit", start_up / ".spiceinit")
    return folder


def with_feed(text, feed_nh, where):
    if text.count(FEED_LINE) != 1:
        raise SweepError(f"{where}: expected one line {FEED_LINE!r}")
    return text.replace(FEED_LINE, f".param lfeed={feed_nh}n")


def impedance_deck(text, where):
    if text.count(SUPPLY_SOURCE) != 1 or not SUPPLY_ANALYSIS.search(text):
        raise SweepError(f"{where}: the supply deck no longer has the tone source or analysis this edit expects")
    return SUPPLY_ANALYSIS.sub(PROBE_ANALYSIS, text.replace(SUPPLY_SOURCE, PROBE_SOURCE))


def simulate(folder, start_up):
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(start_up), PDK="ihp-sg13g2")
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                       stdout=log, stderr=subprocess.STDOUT, timeout=600)


def sweep(store):
    start_up = store / "spice"
    rows = []
    for corner in CORNERS:
        decks = {bench: signoff_deck(bench, corner, store) for bench in FIGURES}
        for feed_nh in FEEDS_NH:
            row = {"corner": corner, "feed_nh": feed_nh}
            for bench, names in FIGURES.items():
                base = decks[bench]
                folder = base / f"feed_{feed_nh}n"
                folder.mkdir(exist_ok=True)
                shutil.copy(base / "cells.spice", folder)
                text = with_feed((base / "run.sp").read_text(), feed_nh, base / "run.sp")
                (folder / "run.sp").write_text(text)
                simulate(folder, start_up)
                row.update(read_figures(folder / "run.log", names))

                # supply network seen from the core
                if bench == "supply":
                    probe = base / f"impedance_{feed_nh}n"
                    probe.mkdir(exist_ok=True)
                    shutil.copy(base / "cells.spice", probe)
                    (probe / "run.sp").write_text(impedance_deck(text, base / "run.sp"))
                    simulate(probe, start_up)
                    frequency, magnitude = read_impedance(probe / "impedance.txt")
                    peak_hz, row["peak_ohm"], row["q"] = resonance(frequency, magnitude)
                    row["resonance_ghz"] = peak_hz / 1e9
            rows.append(row)
    return rows


def report(rows):
    lines = ["corner      feed_nh " + " ".join(f"{name:>13s}" for name in COLUMNS)]
    for row in rows:
        lines.append(f"{row['corner']:11s} {row['feed_nh']:7.1f} "
                     + " ".join(f"{row[name]:13.4g}" for name in COLUMNS))
    lines.append("")
    lines.append("spread over the feeds (greatest minus least)")
    for corner in CORNERS:
        chosen = [row for row in rows if row["corner"] == corner]
        spreads = []
        for name in ("s21_db", "nf_db", "s22_db", "s11_band_db"):
            values = [row[name] for row in chosen]
            spreads.append(f"{name} {max(values) - min(values):.3f}")
        lines.append(f"{corner:11s} " + ", ".join(spreads))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "feed_sweep")
    arguments = parser.parse_args()

    store = arguments.out.resolve()
    if store.exists():
        shutil.rmtree(store)
    store.mkdir(parents=True)
    try:
        text = report(sweep(store))
    except (SweepError, subprocess.CalledProcessError, subprocess.TimeoutExpired) as error:
        print(f"feed_sweep: {error}", file=sys.stderr)
        return 1
    print(text)
    (store / "record.txt").write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
