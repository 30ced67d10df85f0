#!/usr/bin/env python3
import argparse
import math
import re
import shutil
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tools"), str(ROOT / "bench")]

import figures  # noqa: E402
import rerun  # noqa: E402
from twotone_post import PostError, read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_hot_bcs")
FEEDS_NH = (0.3, 0.5, 1.0, 2.0)
NOMINAL_FEED_NH = 1.0
# feed line of the supply fixture
FEED = re.compile(r"^(\.param\s(?:.*\s)?lfeed=)1n(?=\s|$)", re.M)
SUPPLY_BENCH = "supply"

# PER-DESIGN SETTINGS
Design = namedtuple("Design", "config figures columns spreads store about")
DESIGNS = {
    "sarwi": Design(
        config="signoff/sarwi.toml",
        figures={"sp": ("s21_db", "s11_band_db", "s22_db", "k_min"), "noise": ("nf_db",),
                 "supply": ("rejection_db",)},
        columns=("s21_db", "s11_band_db", "s22_db", "nf_db", "k_min", "rejection_db",
                 "resonance_ghz", "peak_ohm", "q"),
        spreads=("s21_db", "nf_db", "s22_db", "s11_band_db"),
        store="build/feed_sweep",
        about="sarwi's extracted core, signoff/sarwi.toml",
    ),
    "sarwi_diff": Design(
        config="signoff/sarwi_diff.toml",
        figures={"sp": ("sdd21_db", "sdd11_band_db", "sdd22_db", "scc21_db", "kdd_min", "kcc_min"),
                 "noise": ("nf_db",), "supply": ("rejection_db",)},
        columns=("sdd21_db", "sdd11_band_db", "sdd22_db", "scc21_db", "nf_db", "kdd_min", "kcc_min",
                 "rejection_db", "resonance_ghz", "peak_ohm", "q"),
        spreads=("sdd21_db", "nf_db", "kdd_min", "sdd11_band_db", "sdd22_db", "scc21_db", "kcc_min",
                 "rejection_db", "resonance_ghz", "peak_ohm", "q"),
        store="build/feed_sweep_diff",
        about="sarwi_diff's schematic with its estimated wire loads, signoff/sarwi_diff.toml",
    ),
}

# IMPEDANCE DECK FROM THE SUPPLY DECK
# The supply tone becomes a 1 A probe current into VDD, so V(VDD) reads the impedance that Ld
# returns its current through: the bank in parallel with the feed.
SUPPLY_SOURCE = "VSUPPLY VSUPPLY 0 dc {vdd} ac 10m"
PROBE_SOURCE = "VSUPPLY VSUPPLY 0 dc {vdd}\nIPROBE 0 VDD dc 0 ac 1"
SUPPLY_ANALYSIS = re.compile(r"(?s)^[ \t]*ac dec 50 1meg 100meg\n.*?^[ \t]*print rejection_db\n", re.M)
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


def run_signoff(design, made):
    """the nominal decks of every bench at both corners, which the feed runs then edit"""
    try:
        rerun.signoff_sim(design.config, design.figures, made, CORNERS)
    except rerun.RerunError as error:
        raise SweepError(str(error)) from None


def feed_edits(text, feed_nh, where):
    if len(FEED.findall(text)) != 1:
        raise SweepError(f"{where}: expected one .param line with lfeed=1n")
    return [(FEED.pattern, rf"\g<1>{feed_nh}n")]


def probe_edits(text, where):
    if text.count(SUPPLY_SOURCE) != 1 or not SUPPLY_ANALYSIS.search(text):
        raise SweepError(f"{where}: the supply deck no longer has the tone source or analysis this edit expects")
    return [(re.escape(SUPPLY_SOURCE), PROBE_SOURCE), (SUPPLY_ANALYSIS.pattern, PROBE_ANALYSIS)]


def with_feed(text, feed_nh, where):
    return rerun.edited(text, feed_edits(text, feed_nh, where))


def impedance_deck(text, where):
    return rerun.edited(text, probe_edits(text, where))


def simulate(made, bench, corner, folder, edits):
    try:
        done = rerun.rerun(made, bench, folder, edits, corner)
    except rerun.RerunError as error:
        raise SweepError(str(error)) from None
    if done.status != 0:
        raise SweepError(f"ngspice exited with {done.status} ({folder / 'run.log'})")
    return folder


def check_nominal(found, signed, where):
    for name, value in signed.items():
        if not math.isclose(found[name], value, rel_tol=1e-9, abs_tol=1e-12):
            raise SweepError(f"{where}: {name} = {found[name]} at the nominal feed, signoff sim gave {value}")


def sweep(design, store):
    made = store / "made"
    run_signoff(design, made)
    rows = []
    for corner in CORNERS:
        for feed_nh in FEEDS_NH:
            row = {"corner": corner, "feed_nh": feed_nh}
            for bench, names in design.figures.items():
                nominal = made / "spec" / bench / corner
                deck = (nominal / "run.sp").read_text()
                edits = feed_edits(deck, feed_nh, nominal / "run.sp")
                folder = simulate(made, bench, corner, store / corner / bench / f"feed_{feed_nh}n", edits)
                row.update(read_figures(folder / "run.log", names))

                # The rerun at the nominal feed must give signoff's own figures.
                if feed_nh == NOMINAL_FEED_NH:
                    check_nominal(row, read_figures(nominal / "run.log", names), folder)

                # supply network seen from the core
                if bench == SUPPLY_BENCH:
                    probe = simulate(made, bench, corner, store / corner / bench / f"impedance_{feed_nh}n",
                                     edits + probe_edits(deck, nominal / "run.sp"))
                    frequency, magnitude = read_impedance(probe / "impedance.txt")
                    peak_hz, row["peak_ohm"], row["q"] = resonance(frequency, magnitude)
                    row["resonance_ghz"] = peak_hz / 1e9
            rows.append(row)
    return rows


def report(design, rows):
    lines = ["corner      feed_nh " + " ".join(f"{name:>13s}" for name in design.columns)]
    for row in rows:
        lines.append(f"{row['corner']:11s} {row['feed_nh']:7.1f} "
                     + " ".join(f"{row[name]:13.4g}" for name in design.columns))
    lines.append("")
    lines.append("spread over the feeds (greatest minus least)")
    for corner in CORNERS:
        chosen = [row for row in rows if row["corner"] == corner]
        if not chosen:
            raise SweepError(f"no rows at {corner}")
        spreads = []
        for name in design.spreads:
            values = [row[name] for row in chosen]
            spreads.append(f"{name} {max(values) - min(values):.3f}")

        # four to a line
        for start in range(0, len(spreads), 4):
            label = corner if start == 0 else ""
            lines.append(f"{label:11s} " + ", ".join(spreads[start:start + 4]))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/feed_sweep.py")
    parser.add_argument("--design", choices=sorted(DESIGNS), default="sarwi")
    parser.add_argument("--out", type=Path, help="work folder (default: the design's under build/)")
    parser.add_argument("--record", type=Path, help="also write the table here, after a line naming the command")
    arguments = parser.parse_args(argv)
    design = DESIGNS[arguments.design]

    store = (arguments.out or ROOT / design.store).resolve()
    if store.exists():
        shutil.rmtree(store)
    store.mkdir(parents=True)
    try:
        text = report(design, sweep(design, store))
    except (SweepError, OSError) as error:
        print(f"feed_sweep: {error}", file=sys.stderr)
        return 1
    print(text)
    (store / "record.txt").write_text(text + "\n")
    if arguments.record:
        command = " ".join(["python3 tools/feed_sweep.py", *(argv if argv is not None else sys.argv[1:])])
        notes = [
            f"Made by {command}",
            "",
            f"Nominal devices (--samples 0) of {design.about}.",
            "signoff sim makes the sp, noise and supply decks at each corner with the fixture's 1 nH feed. Each",
            "feed is a rerun of those decks with lfeed edited, and the rerun at 1 nH must repeat signoff's figures.",
            "The resonance is that of the supply network seen from VDD, from the supply deck with a 1 A probe",
            "current into VDD from 0.1 to 10 GHz.",
            "",
        ]
        arguments.record.write_text("\n".join(notes + [text]) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
