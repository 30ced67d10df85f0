#!/usr/bin/env python3
import argparse
import shlex
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import figures  # noqa: E402
import rerun  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ss_hot_bcs", "ff_cold")
BENCHES = ("model", "noise", "twotone")

# Each column is the model's figure beside the transistors', each read from its bench's log:
# (label, format, model figure, transistor bench, transistor figure).
Column = namedtuple("Column", "label format model bench figure")
Design = namedtuple("Design", "config store record about columns")
DESIGNS = {
    "sarwi": Design(
        config="signoff/sarwi.toml", store="build/model_record", record="records/model_sarwi.txt",
        about="sarwi's model, fitted at each corner from block runs of the extracted lna_core and output_match",
        columns=(Column("S21 (dB)", "{:.2f}", "model_s21_db", "model", "lna_s21_db"),
                 Column("S11 band (dB)", "{:.2f}", "model_s11_band_db", "model", "lna_s11_band_db"),
                 Column("NF (dB)", "{:.2f}", "model_nf_db", "noise", "nf_db"),
                 Column("IIP3 (dBm)", "{:.2f}", "model_iip3_dbm", "twotone", "iip3_dbm"))),
    "sarwi_diff": Design(
        config="signoff/sarwi_diff.toml", store="build/model_record_diff", record="records/model_sarwi_diff.txt",
        about="sarwi_diff's model, fitted at each corner from block runs of the extracted lna_core_diff and "
              "output_match",
        columns=(Column("Sdd21 (dB)", "{:.2f}", "model_sdd21_db", "model", "lna_sdd21_db"),
                 Column("Sdd11 band (dB)", "{:.2f}", "model_sdd11_band_db", "model", "lna_sdd11_band_db"),
                 Column("Scc21 (dB)", "{:.2f}", "model_scc21_db", "model", "lna_scc21_db"),
                 Column("NF (dB)", "{:.2f}", "model_nf_db", "noise", "nf_db"),
                 Column("IIP3 (dBm)", "{:.2f}", "model_iip3_dbm", "twotone", "iip3_dbm"))),
}
LOGS = {"model": "command.log", "noise": "run.log", "twotone": "post.log"}


class RecordError(Exception):
    pass


def read_corner(store, design, corner):
    """model and transistor figures of every column at one corner"""
    wanted = {}
    for column in design.columns:
        wanted.setdefault("model", set()).add(column.model)
        wanted.setdefault(column.bench, set()).add(column.figure)
    found = {}
    for bench, names in wanted.items():
        path = Path(store) / "spec" / bench / corner / LOGS[bench]
        try:
            found[bench] = figures.read_named(path, sorted(names))
        except figures.FigureError as error:
            raise RecordError(str(error)) from None
    return [(found["model"][column.model], found[column.bench][column.figure]) for column in design.columns]


def table(design, rows, heading="model / transistors / diff"):
    """one line per corner, each column's pair and their difference, first less second"""
    width = max(28, len(heading) + 2)
    head = f"{'corner':<11}" + "".join(f"{column.label:>{width}}" for column in design.columns)
    under = f"{'':<11}" + "".join(f"{heading:>{width}}" for _ in design.columns)
    lines = [head, under]
    for corner, values in rows.items():
        cells = []
        for column, (model, transistors) in zip(design.columns, values):
            text = " / ".join(column.format.format(value) for value in (model, transistors, model - transistors))
            cells.append(f"{text:>{width}}")
        lines.append(f"{corner:<11}" + "".join(cells))
    return lines


def worst_errors(design, rows):
    """the greatest magnitude of model less transistors in each column, with its corner"""
    result = []
    for index, column in enumerate(design.columns):
        corner = max(rows, key=lambda name: abs(rows[name][index][0] - rows[name][index][1]))
        model, transistors = rows[corner][index]
        result.append((column.label, model - transistors, corner))
    return result


def comparison(design, rows, heading="model / transistors / diff",
               title="Greatest difference, model less transistors:", digits=2):
    """the table of every corner, then the greatest difference of each column"""
    lines = table(design, rows, heading) + ["", title]
    lines += [f"  {label}: {difference:+.{digits}f} at {corner}" for label, difference, corner in worst_errors(design, rows)]
    return lines


def write_record(design, lines):
    (ROOT / design.record).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/model_record.py")
    parser.add_argument("design", choices=sorted(DESIGNS))
    parser.add_argument("--reuse", action="store_true", help="read the last runs instead of simulating")
    arguments = parser.parse_args(argv)
    design = DESIGNS[arguments.design]
    store = ROOT / design.store

    try:
        command = rerun.sim_command(design.config, BENCHES, store, CORNERS)
        if not arguments.reuse:
            rerun.signoff_sim(design.config, BENCHES, store, CORNERS)
        rows = {corner: read_corner(store, design, corner) for corner in CORNERS}
    except (rerun.RerunError, RecordError) as error:
        print(f"model_record: {error}", file=sys.stderr)
        return 1

    lines = [f"Made by python3 tools/model_record.py {arguments.design}, from: {shlex.join(command)}", "",
             f"{design.about}, against the transistors of the same run (tagged model and extracted).",
             "The model's figures come from its own bench, model; the transistors' from the same bench and from",
             "the noise and two-tone benches at the same corner.", ""]
    write_record(design, lines + comparison(design, rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
