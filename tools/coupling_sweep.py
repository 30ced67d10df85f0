#!/usr/bin/env python3
import argparse
import concurrent.futures
import re
import shutil
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import rerun  # noqa: E402
from datasheet_rows import read_rows  # noqa: E402
from feed_sweep import SweepError, read_figures  # noqa: E402

CONFIG = "signoff/sarwi_diff.toml"
CORNERS = ("tt", "ss_hot_bcs")

# SWEEPS
# kcoupling and lreturn are set by signoff sim with --at. kheld reruns each kcoupling deck with
# the halves of Ls and Ld set to their differential inductance over (1 + k), so it needs the
# kcoupling runs. signoff sim turns a bare 0 into 0.0 in its run folders and .param lines, so
# zero is written 0n.
Sweep = namedtuple("Sweep", "name parameter values")
K_VALUES = ("0.3", "0.4", "0.5", "0.6", "0.7")
SWEEPS = (
    Sweep("kcoupling", "kcoupling", K_VALUES),
    Sweep("lreturn", "lreturn", ("0n", "0.25n", "0.5n", "1n")),
    Sweep("kheld", "kcoupling", K_VALUES),
)
DEFAULT_SWEEPS = ("kcoupling", "lreturn")

# Halves of the top level, as written in spice/lna_diff.spice, and the same with the
# differential inductance held
HALF_LINES = (
    (r"^(XLS SP SN STAP inductor_ct_q10 l=)\{1\.1n/1\.5\}", r"\g<1>{1.1n/(1+kcoupling)}"),
    (r"^(XLD DP DN VDD inductor_ct_q10 l=)\{11\.6n/1\.5\}", r"\g<1>{11.6n/(1+kcoupling)}"),
)
HELD_LINES = ("l={1.1n/(1+kcoupling)}", "l={11.6n/(1+kcoupling)}")
EXTRACTED = "* lna_core_diff, extracted by Magic"

FIGURES = {
    "sp": ("sdd21_db", "sdd11_band_db", "sdd11_centre_ghz", "sdd12_db", "scc21_db", "kdd_min", "deltadd_max",
           "kcc_min", "deltacc_max"),
    "noise": ("nf_db",),
}
COLUMNS = (
    ("sdd21_db", "Sdd21 (dB)", "{:.2f}"),
    ("nf_db", "NF (dB)", "{:.3f}"),
    ("sdd11_band_db", "Sdd11 band", "{:.2f}"),
    ("sdd11_centre_ghz", "centre (GHz)", "{:.3f}"),
    ("sdd12_db", "Sdd12 (dB)", "{:.2f}"),
    ("scc21_db", "Scc21 (dB)", "{:.2f}"),
    ("kdd_min", "K dd", "{:.2f}"),
    ("kcc_min", "K cm", "{:.2f}"),
    ("deltadd_max", "|Delta| dd", "{:.4f}"),
    ("deltacc_max", "|Delta| cm", "{:.4f}"),
)
WIDTH = 12
ABOUT = (
    "The halves of Ls and Ld are 1.1 nH/1.5 and 11.6 nH/1.5 in the top level, so at k = 0.5 the",
    "differential half circuit sees 1.1 nH and 11.6 nH. kcoupling sets k of both inductors with the",
    "halves held, so the differential half circuit sees the halves times (1 + k). kheld sets k with the",
    "differential inductance held, each half 1.1 nH/(1 + k) and 11.6 nH/(1 + k), rerun by ngspice from",
    "the kcoupling decks. The series loss of each half follows l (1 + k), so the differential mode keeps",
    "Q = 10 in both. The common mode sees a half times (1 - k), plus twice lreturn for Ls. lreturn is",
    "swept at k = 0.5 with the halves held.",
    "Sdd11 band is the worst from 2.400 to 2.4835 GHz, and centre the frequency of least |Sdd11| from",
    "2.2 to 2.8 GHz in 5 MHz steps. K and |Delta| are the least and greatest from 0.1 to 10 GHz.",
)


# RUNS

def run_signoff(name, values, out, corners=CORNERS):
    try:
        rerun.signoff_sim(CONFIG, FIGURES, out, corners, at=[f"{name}={','.join(values)}"])
    except rerun.RerunError as error:
        raise SweepError(str(error)) from None


def held_deck(text):
    """a kcoupling run deck with both inductors' halves set to hold the differential inductance"""
    for pattern, replacement in HALF_LINES:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count != 1:
            raise SweepError(f"{count} lines match {pattern!r}, expected one")
    return text


def run_held(store, corners=CORNERS, workers=2):
    made = store / "kcoupling"
    jobs = [(bench, corner, value) for bench in FIGURES for corner in corners for value in K_VALUES]

    def run(job):
        bench, corner, value = job
        source = made / "spec" / bench / f"{corner}_kcoupling_{value}" / "run.sp"
        if not source.is_file():
            raise SweepError(f"{source}: missing")
        work = store / "kheld" / "spec" / bench / f"{corner}_kheld_{value}"
        held_deck(source.read_text())
        try:
            done = rerun.rerun(made, bench, work, HALF_LINES, f"{corner}_kcoupling_{value}")
        except rerun.RerunError as error:
            raise SweepError(str(error)) from None
        if done.status != 0:
            raise SweepError(f"{done.folder / 'run.log'}: ngspice exited with {done.status}")

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(run, jobs))


# READERS

def run_folder(out, sweep, value, corner, bench):
    return out / sweep.name / "spec" / bench / f"{corner}_{sweep.name}_{value}"


def read_point(out, sweep, value, corner):
    """figures of one swept value at one corner, from the runs that signoff sim or the rerun left"""
    row = {}
    for bench, names in FIGURES.items():
        folder = run_folder(out, sweep, value, corner, bench)
        deck = folder / "run.sp"
        if not deck.is_file():
            raise SweepError(f"{deck}: missing")
        text = deck.read_text()

        # signoff sets the swept value as a .param line of its own
        if not re.search(rf"^\.param {sweep.parameter}={re.escape(value)}\s*$", text, re.M):
            raise SweepError(f"{deck}: no .param {sweep.parameter}={value}")
        held = [line for line in HELD_LINES if line in text]
        if sweep.name == "kheld" and len(held) != len(HELD_LINES):
            raise SweepError(f"{deck}: the halves do not hold the differential inductance")
        if sweep.name != "kheld" and held:
            raise SweepError(f"{deck}: the halves hold the differential inductance")
        row.update(read_figures(folder / "run.log", names))
    return row


def read_sweeps(store, sweeps=SWEEPS, corners=CORNERS):
    rows = []
    for sweep in sweeps:
        for value in sweep.values:
            for corner in corners:
                rows.append((sweep.name, value, corner, read_point(store, sweep, value, corner)))
    return rows


def netlist_form(store, sweeps=SWEEPS, corners=CORNERS):
    """extracted or schematic, the same for every run's cells.spice"""
    forms = set()
    for sweep in sweeps:
        for value in sweep.values:
            for corner in corners:
                for bench in FIGURES:
                    cells = run_folder(store, sweep, value, corner, bench) / "cells.spice"
                    if not cells.is_file():
                        raise SweepError(f"{cells}: missing")
                    forms.add("extracted" if EXTRACTED in cells.read_text() else "schematic")
    if len(forms) != 1:
        raise SweepError(f"{store}: the runs mix {' and '.join(sorted(forms))} netlists")
    return forms.pop()


# LIMITS

def swept_rows(config=ROOT / CONFIG):
    """rows that every corner holds and that the sweep's benches print"""
    chosen = []
    for row in read_rows(config):
        bench, _, figure = row["figure"].partition(".")
        if figure in FIGURES.get(bench, ()) and not row.get("stretch") and not row.get("samples") \
                and not row.get("corners"):
            chosen.append(row)
    return chosen


def margin(row, value):
    return value - row["min"] if "min" in row else row["max"] - value


def verdicts(rows, limits, sweeps=SWEEPS):
    """for each sweep, the least margin of each row with where it falls, and the values where all hold"""
    lines = []
    for sweep in sweeps:
        points = [(value, corner, found) for name, value, corner, found in rows if name == sweep.name]
        if not points:
            continue
        lines.append(f"{sweep.name}: least margin of each row over {len(points)} points")
        failing = set()
        for row in limits:
            figure = row["figure"].partition(".")[2]
            least = min(points, key=lambda point: margin(row, point[2][figure]))
            lowest = margin(row, least[2][figure])
            limit = f">= {row['min']:g}" if "min" in row else f"<= {row['max']:g}"
            lines.append(f"  {row['name']:20s} {limit:>8s}  {lowest:+9.3f}  at {sweep.parameter} = {least[0]}, "
                         f"{least[1]}")
            failing |= {value for value, _, found in points if margin(row, found[figure]) < 0}
        held = [value for value in sweep.values if value not in failing]
        if not failing:
            lines.append(f"  every row met at every point, {sweep.parameter} from {sweep.values[0]} to "
                         f"{sweep.values[-1]}")
        else:
            lines.append(f"  every row met at {sweep.parameter} = {', '.join(held) or 'none'}; "
                         f"unmet at {', '.join(value for value in sweep.values if value in failing)}")
        lines.append("")
    return lines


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
    parser.add_argument("--sweeps", default=",".join(DEFAULT_SWEEPS), help="of kcoupling, lreturn and kheld")
    parser.add_argument("--corners", default=",".join(CORNERS))
    arguments = parser.parse_args(argv)

    names = arguments.sweeps.split(",")
    unknown = set(names) - {sweep.name for sweep in SWEEPS}
    if unknown:
        print(f"coupling_sweep: no sweep {', '.join(sorted(unknown))}", file=sys.stderr)
        return 2
    sweeps = [sweep for sweep in SWEEPS if sweep.name in names]
    corners = tuple(arguments.corners.split(","))

    store = arguments.out.resolve()
    if store.exists():
        shutil.rmtree(store)
    store.mkdir(parents=True)
    try:
        needed = {name for name in names if name != "kheld"} | ({"kcoupling"} if "kheld" in names else set())
        for sweep in SWEEPS:
            if sweep.name in needed:
                run_signoff(sweep.parameter, sweep.values, store / sweep.name, corners)
        if "kheld" in names:
            run_held(store, corners)
        rows = read_sweeps(store, sweeps, corners)
        form = netlist_form(store, sweeps, corners)
        lines = table(rows) + [""] + verdicts(rows, swept_rows(), sweeps)
    except (SweepError, OSError, ValueError) as error:
        print(f"coupling_sweep: {error}", file=sys.stderr)
        return 1

    netlist = ("sarwi_diff's extracted core (lna_core_diff as Magic extracts it, capacitance only) with the "
               "output match's schematic" if form == "extracted" else "sarwi_diff's schematic")
    about = [f"{netlist}, nominal devices (--samples 0), at {', '.join(corners)}, through signoff sim",
             f"({CONFIG}) with --at.", *ABOUT,
             "The limits are the rows of the configuration that sp and noise print at every corner."]
    command = " ".join(["python3 tools/coupling_sweep.py", *(argv if argv is not None else sys.argv[1:])])
    text = "\n".join([f"Made by {command}", "", *about, "", *lines]).rstrip("\n") + "\n"
    print(text, end="")
    arguments.record.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
