import argparse
import csv
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sizing import lna

# GRID
# MOST Moderate-Weak Inversion Region as the Optimum Design Zone for CMOS 2.4-GHz
# CS-LNAs, Section IV: gm/ID 5 to 21 V^-1 by 0.5 and ID 0.4 to 1.4 mA by 0.1.
GM_ID = tuple(5.0 + 0.5 * step for step in range(33))
CURRENTS = tuple(round(0.4e-3 + 0.1e-3 * step, 10) for step in range(11))
INDUCTORS = tuple(round((1.0 + 0.5 * step) * 1e-9, 12) for step in range(23))  # 1 to 12 nH
SUPPLY = 1.2
BIAS_CURRENT = 0.12e-3  # the shipped design's reference, copy and stack branches at tt
SLOW_GAIN_FLOOR = 11.0  # dB at ss_hot: the specification's 9 dB, 1 dB for the calculation, 1 dB for the rest


@dataclass(frozen=True)
class Point:
    gm_id: float
    drain_current: float
    gate_inductance: float
    gain_db: float
    nf_db: float
    slow_gain_db: float
    slow_nf_db: float
    design: lna.Design = None

    @property
    def power_mw(self):
        return SUPPLY * (self.drain_current + BIAS_CURRENT) * 1e3

    @property
    def inductance(self):
        if self.design is None:
            return self.gate_inductance
        return self.design.gate_inductance + self.design.source_inductance + self.design.drain_inductance


# RANKING
# A total order: NF, then power, then gm/ID, current and Lg, so equal figures rank
# alike whatever order the points arrive in.

def rank_key(point):
    return (point.nf_db, point.power_mw, point.gm_id, point.drain_current, point.gate_inductance)


def ranked(points):
    return sorted(points, key=rank_key)


def pareto(points, slow_gain_floor=SLOW_GAIN_FLOOR):
    # least NF for the power, among points whose ss_hot gain holds the floor
    eligible = sorted((point for point in points if point.slow_gain_db >= slow_gain_floor),
                      key=lambda point: (point.power_mw,) + rank_key(point))
    frontier = []
    for point in eligible:
        if not frontier or point.nf_db < frontier[-1].nf_db:
            if frontier and point.power_mw == frontier[-1].power_mw:
                continue
            frontier.append(point)
    return frontier


def objective(point):
    # Appendix C: least NF - G at each grid point, then the least inductance
    return (point.nf_db - point.gain_db, point.inductance, point.gate_inductance)


# SEARCH

def evaluate(typical, slow, gm_id, drain_current, gate_inductance):
    design = lna.synthesize(typical, gm_id, drain_current, gate_inductance, INDUCTORS)
    if design.source_inductance > lna.LARGEST_INDUCTOR:
        raise lna.Infeasible(f"Ls {design.source_inductance * 1e9:.1f} nH above {lna.LARGEST_INDUCTOR * 1e9:g} nH")
    slow_design = lna.at_corner(design, slow)
    return Point(
        gm_id=gm_id,
        drain_current=drain_current,
        gate_inductance=gate_inductance,
        gain_db=lna.gain_db(design),
        nf_db=lna.noise_figure_db(design),
        slow_gain_db=lna.gain_db(slow_design),
        slow_nf_db=lna.noise_figure_db(slow_design),
        design=design,
    )


def reason_class(message):
    for key, words in (("negative Ls", "source_inductance"), ("negative C_ext", "C_ext"),
                       ("negative C_ext", "external_capacitance"), ("Ls above 12 nH", "Ls "),
                       ("output not matched", "Ld up to"), ("no Zin = Rs", "not reached"),
                       ("beyond the table's VGS", "outside the table")):
        if words in message:
            return key
    return "other"


@dataclass
class Search:
    points: list
    chosen: dict
    discarded: dict
    empty: list
    seconds: float


def search(typical, slow, gm_ids=GM_ID, currents=CURRENTS, inductors=INDUCTORS):
    start = time.monotonic()
    points = []
    chosen = {}
    discarded = {}
    empty = []
    for drain_current in currents:
        for gm_id in gm_ids:
            found = []
            for gate_inductance in inductors:
                try:
                    found.append(evaluate(typical, slow, gm_id, drain_current, gate_inductance))
                except (lna.Infeasible, ValueError) as error:
                    reason = reason_class(str(error))
                    discarded[reason] = discarded.get(reason, 0) + 1
            points += found
            if found:
                chosen[(gm_id, drain_current)] = min(found, key=objective)
            else:
                empty.append((gm_id, drain_current))
    return Search(points, chosen, discarded, empty, time.monotonic() - start)


def shipped_point(typical, slow):
    design = lna.shipped(typical)
    slow_design = lna.shipped(slow)
    return Point(
        gm_id=design.amplifier.gm_id,
        drain_current=design.amplifier.drain_current,
        gate_inductance=design.gate_inductance,
        gain_db=lna.gain_db(design),
        nf_db=lna.noise_figure_db(design),
        slow_gain_db=lna.gain_db(slow_design),
        slow_nf_db=lna.noise_figure_db(slow_design),
        design=design,
    )


# OUTPUT

FIELDS = ("gm_id", "id_ma", "lg_nh", "ls_nh", "c_ext_ff", "ld_nh", "cd1_ff", "cd2_ff", "m1_fingers",
          "m1_width_um", "m2_width_um", "gain_tt_db", "nf_tt_db", "gain_ss_hot_db", "nf_ss_hot_db",
          "power_mw", "chosen")


def row(point, chosen):
    design = point.design
    return {
        "gm_id": f"{point.gm_id:g}",
        "id_ma": f"{point.drain_current * 1e3:.1f}",
        "lg_nh": f"{design.gate_inductance * 1e9:.2f}",
        "ls_nh": f"{design.source_inductance * 1e9:.3f}",
        "c_ext_ff": f"{design.external_capacitance * 1e15:.1f}",
        "ld_nh": f"{design.drain_inductance * 1e9:.2f}",
        "cd1_ff": f"{design.series_output_capacitance * 1e15:.1f}",
        "cd2_ff": f"{design.shunt_output_capacitance * 1e15:.1f}",
        "m1_fingers": str(design.amplifier.fingers),
        "m1_width_um": f"{design.amplifier.width * 1e6:g}",
        "m2_width_um": f"{design.cascode.width * 1e6:g}",
        "gain_tt_db": f"{point.gain_db:.2f}",
        "nf_tt_db": f"{point.nf_db:.3f}",
        "gain_ss_hot_db": f"{point.slow_gain_db:.2f}",
        "nf_ss_hot_db": f"{point.slow_nf_db:.3f}",
        "power_mw": f"{point.power_mw:.3f}",
        "chosen": "yes" if chosen else "no",
    }


def write_csv(path, result):
    chosen = set(id(point) for point in result.chosen.values())
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        for point in result.points:
            writer.writerow(row(point, id(point) in chosen))


def describe(point):
    design = point.design
    return (f"gm/ID {point.gm_id:4.1f}  ID {point.drain_current * 1e3:.1f} mA  M1 {design.amplifier.fingers:3d} x 4 um"
            f"  Lg {design.gate_inductance * 1e9:5.2f} nH  Ls {design.source_inductance * 1e9:5.3f} nH"
            f"  C_ext {design.external_capacitance * 1e15:5.0f} fF  Ld {design.drain_inductance * 1e9:5.2f} nH"
            f"  G {point.gain_db:5.2f} dB  NF {point.nf_db:4.2f} dB  G(ss_hot) {point.slow_gain_db:5.2f} dB"
            f"  P {point.power_mw:.3f} mW")


def summary(result, shipped, frontier, slow_gain_floor):
    designs = len(result.points) + sum(result.discarded.values())
    grid = len(result.chosen) + len(result.empty)
    lines = [
        f"grid: {grid} points of gm/ID and current, {designs} designs with Lg from the list, {result.seconds:.1f} s",
        f"feasible: {len(result.points)} designs, at {len(result.chosen)} of {grid} grid points",
        "discarded: " + (", ".join(f"{reason} {count}" for reason, count in sorted(result.discarded.items())) or "none"),
        f"grid points with no feasible design: {len(result.empty)}"
        + (" (" + ", ".join(f"{g:g}/{i * 1e3:.1f} mA" for g, i in result.empty) + ")" if result.empty else ""),
        f"power: {SUPPLY:g} V x (ID + {BIAS_CURRENT * 1e3:.2f} mA of bias)",
        f"gain floor at ss_hot: {slow_gain_floor:g} dB",
        "",
        "least NF at tt, ss_hot gain at the floor or above:",
    ]
    eligible = [point for point in result.points if point.slow_gain_db >= slow_gain_floor]
    for point in ranked(eligible)[:5]:
        lines.append("  " + describe(point))
    lines += ["", "Pareto frontier, NF against power:"]
    for point in frontier:
        lines.append("  " + describe(point))
    better = [point for point in eligible
              if point.power_mw <= shipped.power_mw and point.nf_db < shipped.nf_db]
    lines += [
        "",
        "shipped design (finger by finger, the calculation):",
        "  " + describe(shipped),
        f"  designs of no more power with less NF and the ss_hot gain floor: {len(better)}",
    ]
    at_power = [point for point in frontier if point.power_mw <= shipped.power_mw + 1e-9]
    if at_power:
        lines.append(f"  frontier at its power: NF {at_power[-1].nf_db:.2f} dB ({at_power[-1].power_mw:.3f} mW)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.search")
    parser.add_argument("--tables", default=lna.TABLE_FOLDER, type=Path)
    parser.add_argument("--out", default=Path("build/sizing"), type=Path)
    parser.add_argument("--floor", default=SLOW_GAIN_FLOOR, type=float, help="least gain at ss_hot in dB")
    parser.add_argument("--small", action="store_true", help="a 3 x 3 grid with three gate inductors")
    arguments = parser.parse_args(argv)

    typical = lna.corner_tables("tt", arguments.tables)
    slow = lna.corner_tables("ss_hot", arguments.tables)
    if arguments.small:
        result = search(typical, slow, (11.0, 16.0, 19.0), (0.5e-3, 0.7e-3, 0.9e-3), (8e-9, 10e-9, 12e-9))
    else:
        result = search(typical, slow)
    if not result.points:
        raise SystemExit("search: no feasible design")
    frontier = pareto(result.points, arguments.floor)
    shipped = shipped_point(typical, slow)

    arguments.out.mkdir(parents=True, exist_ok=True)
    write_csv(arguments.out / "search.csv", result)
    write_csv(arguments.out / "frontier.csv", Search(frontier, {}, {}, [], 0.0))
    text = summary(result, shipped, frontier, arguments.floor)
    (arguments.out / "search.txt").write_text(text + "\n")
    print(text)


if __name__ == "__main__":
    main()
