#!/usr/bin/env python3
import argparse
import shlex
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import figures  # noqa: E402
import model_record  # noqa: E402
import rerun  # noqa: E402

CORNERS = model_record.CORNERS
BENCHES = ("sp", "noise", "twotone")
LOGS = {"sp": "run.log", "noise": "run.log", "twotone": "post.log"}
# The configurations name the match's layout in [vars]; empty, signoff runs its schematic.
SCHEMATIC = "match_layout="

# (label, format, bench, figure): one figure read from the same bench in both runs
Column = namedtuple("Column", "label format bench figure")
Design = model_record.Design
DESIGNS = {
    "sarwi": Design(
        config="signoff/sarwi.toml", store="build/match_record", record="records/match_sarwi.txt",
        about="sarwi with the extracted lna_core and output_match as its schematic, then as extracted",
        columns=(Column("S21 (dB)", "{:.3f}", "sp", "s21_db"),
                 Column("S11 band (dB)", "{:.2f}", "sp", "s11_band_db"),
                 Column("S22 (dB)", "{:.2f}", "sp", "s22_db"),
                 Column("K min", "{:.3f}", "sp", "k_min"),
                 Column("NF (dB)", "{:.3f}", "noise", "nf_db"),
                 Column("IIP3 (dBm)", "{:.2f}", "twotone", "iip3_dbm"))),
    "sarwi_diff": Design(
        config="signoff/sarwi_diff.toml", store="build/match_record_diff", record="records/match_sarwi_diff.txt",
        about="sarwi_diff with the extracted lna_core_diff and both output_match copies as their schematic, then "
              "as extracted",
        columns=(Column("Sdd21 (dB)", "{:.3f}", "sp", "sdd21_db"),
                 Column("Sdd11 band (dB)", "{:.2f}", "sp", "sdd11_band_db"),
                 Column("Sdd22 (dB)", "{:.2f}", "sp", "sdd22_db"),
                 Column("Sdd12 (dB)", "{:.2f}", "sp", "sdd12_db"),
                 Column("Kdd min", "{:.3f}", "sp", "kdd_min"),
                 Column("NF (dB)", "{:.3f}", "noise", "nf_db"),
                 Column("IIP3 (dBm)", "{:.2f}", "twotone", "iip3_dbm"))),
}


class RecordError(Exception):
    pass


def read_run(store, design, corner):
    """{(bench, figure): value} of one run at one corner"""
    wanted = {}
    for column in design.columns:
        wanted.setdefault(column.bench, []).append(column.figure)
    found = {}
    for bench, names in wanted.items():
        path = Path(store) / "spec" / bench / corner / LOGS[bench]
        try:
            found.update({(bench, name): value for name, value in figures.read_named(path, names).items()})
        except figures.FigureError as error:
            raise RecordError(str(error)) from None
    return found


def read_corner(stores, design, corner):
    """(schematic, extracted) of every column at one corner, from the two stores in that order"""
    schematic, extracted = (read_run(store, design, corner) for store in stores)
    return [(schematic[column.bench, column.figure], extracted[column.bench, column.figure])
            for column in design.columns]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/match_record.py")
    parser.add_argument("design", choices=sorted(DESIGNS))
    parser.add_argument("--reuse", action="store_true", help="read the last runs instead of simulating")
    arguments = parser.parse_args(argv)
    design = DESIGNS[arguments.design]
    stores = (ROOT / f"{design.store}/schematic", ROOT / f"{design.store}/extracted")

    commands = []
    try:
        for store, variables in zip(stores, ((SCHEMATIC,), ())):
            if arguments.reuse:
                command = rerun.sim_command(design.config, BENCHES, store, CORNERS, variables=variables)
            else:
                command = rerun.signoff_sim(design.config, BENCHES, store, CORNERS, variables=variables)
            commands.append(shlex.join(command))
        rows = {corner: read_corner(stores, design, corner) for corner in CORNERS}
    except (rerun.RerunError, RecordError) as error:
        print(f"match_record: {error}", file=sys.stderr)
        return 1

    lines = [f"Made by python3 tools/match_record.py {arguments.design}, from:", *[f"  {c}" for c in commands], "",
             f"{design.about}. The core is tagged extracted in both runs, the match schematic, then extracted.",
             "The wire loads between the cells and the pads are in both runs.", ""]
    lines += model_record.comparison(design, rows, heading="schematic / extracted / diff",
                                     title="Greatest change, schematic less extracted:", digits=3)
    model_record.write_record(design, lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
