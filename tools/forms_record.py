#!/usr/bin/env python3
import argparse
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import figures  # noqa: E402
import netlist_forms  # noqa: E402
import rerun  # noqa: E402

COMMAND = "python3 tools/forms_record.py"
CORNERS = ("tt", "ss_cold", "ss_hot", "ss_hot_bcs", "ff_cold")
SCHEMATIC = ROOT / "build" / "xschem" / "lna_core.spice"
STORE = ROOT / "build" / "forms"
RECORD = ROOT / "records" / "forms_sarwi.txt"
REPEATED = {"XM1": 35, "XM2": 35, "XMB": 5, "XMR": 7}
FIGURES = {"sp": ("s21_db", "s11_band_db"), "noise": ("nf_db",)}
COLUMNS = (("s21_db", "S21 (dB)"), ("s11_band_db", "S11 in band (dB)"), ("nf_db", "NF (dB)"))

# WIRE LOADS INSIDE THE CORE
# Typed from the wire capacitors of lna_core's extraction in
# build/signoff/sarwi.sim.sp/spec/sp/tt/cells.spice, left by
# `signoff sim signoff/sarwi.toml sp --corner tt --samples 0`. Of the pairs among G, S, X, D,
# CASC and VSS, three under 0.1 fF (D to G, G to CASC, S to CASC, 0.14 fF in all) are left out.
LOADS = (
    ("XCWGS", "G", "S", "9.119f"),          # Cw12, G to S, tt extraction
    ("XCWGX", "G", "X", "2.584f"),          # Cw19, G to x, tt extraction
    ("XCWGVSS", "G", "VSS", "12.45f"),      # Cw14, G to VSS, tt extraction
    ("XCWSX", "S", "X", "24.07f"),          # Cw42, S to x, tt extraction
    ("XCWSD", "S", "D", "0.758f"),          # Cw2, D to S, tt extraction
    ("XCWSVSS", "S", "VSS", "7.144f"),      # Cw37, S to VSS, tt extraction
    ("XCWDX", "D", "X", "13.07f"),          # Cw11, D to x, tt extraction
    ("XCWDCASC", "D", "CASC", "4.951f"),    # Cw6, D to casc, tt extraction
    ("XCWDVSS", "D", "VSS", "4.434f"),      # Cw4, D to VSS, tt extraction
    ("XCWXCASC", "X", "CASC", "2.167f"),    # Cw103, casc to x, tt extraction
    ("XCWXVSS", "X", "VSS", "3.052f"),      # Cw88, VSS to x, tt extraction
    ("XCWCASCVSS", "CASC", "VSS", "17.78f"),  # Cw64, VSS to casc, tt extraction
)


class RecordError(Exception):
    pass


def scratch_config(version, core, netlist, decks):
    """a configuration of the version whose core is simulated from a scratch netlist"""
    lines = [f'include = "signoff/{version}.limits.toml"', "", "[spice]", 'osdi = ["build/model/lna.osdi"]', "",
             "[library]", f'cells = ["{core}", "output_match"]', 'schematic = "build/xschem/{cell}.spice"', "",
             "[[cell]]", f'name = "{core}"', f'schematic = "{netlist}"']
    for bench, deck in decks:
        lines += ["", "[[bench]]", f'name = "{bench}"', f'deck = "{deck}"']
    return "\n".join(lines) + "\n"


def scratch_netlist(store):
    if not SCHEMATIC.is_file():
        raise RecordError(f"{SCHEMATIC.relative_to(ROOT)} is missing (make netlists)")
    try:
        text = netlist_forms.repeat(SCHEMATIC.read_text(), list(REPEATED), LOADS, pre_layout="0")
    except (ValueError, netlist_forms.FormError) as error:
        raise RecordError(f"{SCHEMATIC.relative_to(ROOT)}: {error}") from None
    path = store / "lna_core_repeated.spice"
    path.write_text(f"* made by {COMMAND} from build/xschem/lna_core.spice\n" + text)
    config = store / "sarwi_forms.toml"
    config.write_text(scratch_config("sarwi", "lna_core", path.relative_to(ROOT),
                                     (("sp", "bench/sp.sp"), ("noise", "bench/noise.sp"))))
    return config


def simulate(config, out, benches=tuple(FIGURES), corners=CORNERS, samples=0, timeout=1800):
    try:
        rerun.signoff_sim(config, benches, out, corners, samples, timeout=timeout)
    except rerun.RerunError as error:
        raise RecordError(str(error)) from None


def check_cells(out, extracted):
    """The core each run simulated: the scratch netlist, or Magic's extraction."""
    for bench in FIGURES:
        for corner in CORNERS:
            path = out / "spec" / bench / corner / "cells.spice"
            if not path.is_file():
                raise RecordError(f"{path}: missing")
            core = netlist_forms.read_subcircuit(core_text(path))
            names = [device.name for device in core.devices()]
            if extracted:
                if "lna_core, extracted by Magic" not in path.read_text() or any("[" in name for name in names):
                    raise RecordError(f"{path}: lna_core is not the extraction")
                continue
            for name, count in REPEATED.items():
                found = sum(other.startswith(name + "[") for other in names)
                if found != count or name in names:
                    raise RecordError(f"{path}: {found} copies of {name}, {count} expected")
            loads = {device.name for device in core.devices() if device.model == netlist_forms.LOAD_MODEL}
            if loads != {load[0] for load in LOADS}:
                raise RecordError(f"{path}: wire loads {sorted(loads)} differ from the script's")


def core_text(path, cell="lna_core"):
    lines = path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(f".subckt {cell} ")]
    if len(starts) != 1:
        raise RecordError(f"{path}: {len(starts)} .subckt {cell} lines")
    ends = [index for index in range(starts[0], len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise RecordError(f"{path}: {cell} has no .ends")
    kept = [line for line in lines[starts[0]:ends[0] + 1] if not line.startswith(("C", "R"))]
    return "\n".join(kept) + "\n"


def read_runs(out):
    results = {}
    for corner in CORNERS:
        row = {}
        for bench, names in FIGURES.items():
            try:
                row.update(figures.read_named(out / "spec" / bench / corner / "run.log", names))
            except figures.FigureError as error:
                raise RecordError(str(error)) from None
        results[corner] = row
    return results


def table(repeated, extracted):
    lines = [f"{'corner':11s} {'form':20s}" + "".join(f" {title:>17s}" for _, title in COLUMNS)]
    for corner in CORNERS:
        for form, values in (("repeated schematic", repeated), ("extracted", extracted)):
            lines.append(f"{corner:11s} {form:20s}" + "".join(f" {values[corner][name]:17.2f}" for name, _ in COLUMNS))
        lines.append(f"{corner:11s} {'difference':20s}"
                     + "".join(f" {repeated[corner][name] - extracted[corner][name]:+17.2f}" for name, _ in COLUMNS))
    lines.append("")
    for name, title in COLUMNS:
        differences = [repeated[corner][name] - extracted[corner][name] for corner in CORNERS]
        lines.append(f"{title}, repeated schematic less extracted: {min(differences):+.2f} to {max(differences):+.2f}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="sarwi's core in the repeated-instance form against its extraction")
    parser.add_argument("--record", type=Path, default=RECORD)
    arguments = parser.parse_args()

    if STORE.exists():
        shutil.rmtree(STORE)
    STORE.mkdir(parents=True)
    try:
        config = scratch_netlist(STORE)
        simulate(config, STORE / "repeated")
        simulate(ROOT / "signoff" / "sarwi.toml", STORE / "extracted")
        check_cells(STORE / "repeated", extracted=False)
        check_cells(STORE / "extracted", extracted=True)
        lines = table(read_runs(STORE / "repeated"), read_runs(STORE / "extracted"))
    except (RecordError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"forms_record: {error}", file=sys.stderr)
        return 1

    total = sum(netlist_forms.number(load[3]) for load in LOADS)
    about = [
        f"Made by {COMMAND}.",
        "",
        "lna_core in the repeated form: M1 and M2 as 35 single-finger rfmode=1 instances each, MB and MR as",
        f"5 and 7 plain ones, all with pre_layout=0, and {len(LOADS)} wire loads (cparasitic, {total * 1e15:.1f} fF in all)",
        "typed from the extraction at tt. The extracted form is signoff/sarwi.toml as committed. Both run sp",
        "and noise through signoff sim with --samples 0. The wire loads follow the cap corner (0.9 at bcs,",
        "1.1 at wcs), while the extraction keeps its wire capacitors at their nominal values at every corner.",
        "",
    ]
    text = "\n".join(about + lines) + "\n"
    print(text, end="")
    arguments.record.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
