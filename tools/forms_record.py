#!/usr/bin/env python3
import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import figures  # noqa: E402
import netlist_forms  # noqa: E402
import rerun  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ss_hot_bcs", "ff_cold")

# WIRE LOADS INSIDE LNA_CORE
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

# WIRE LOADS INSIDE LNA_CORE_DIFF
# The estimates that xschem/lna_core_diff.sch carried before the core was drawn: lna_core's
# extracted loads above, rounded, one set a half, and one CASC load for the net that runs to
# both halves. Once the core is drawn the schematic no longer carries them, so they are added here.
LOADS_DIFF = (
    ("XCWGSP", "GP", "SP", "9f"),           # lna_core G to S
    ("XCWGP", "GP", "VSS", "12f"),          # G to VSS
    ("XCWGXP", "GP", "XP", "2.6f"),         # G to X
    ("XCWSXP", "SP", "XP", "24f"),          # S to X
    ("XCWSP", "SP", "VSS", "7f"),           # S to VSS
    ("XCWDXP", "DP", "XP", "13f"),          # D to X
    ("XCWDP", "DP", "VSS", "4.4f"),         # D to VSS
    ("XCWDCP", "DP", "CASC", "5f"),         # D to CASC
    ("XCWXP", "XP", "VSS", "3f"),           # X to VSS
    ("XCWGSN", "GN", "SN", "9f"),
    ("XCWGN", "GN", "VSS", "12f"),
    ("XCWGXN", "GN", "XN", "2.6f"),
    ("XCWSXN", "SN", "XN", "24f"),
    ("XCWSN", "SN", "VSS", "7f"),
    ("XCWDXN", "DN", "XN", "13f"),
    ("XCWDN", "DN", "VSS", "4.4f"),
    ("XCWDCN", "DN", "CASC", "5f"),
    ("XCWXN", "XN", "VSS", "3f"),
    ("XCWCASC", "CASC", "VSS", "24f"),      # lna_core's 17.8 fF and the run to the far half
)


class RecordError(Exception):
    pass


# DESIGNS

@dataclass(frozen=True)
class Design:
    name: str
    cell: str
    decks: tuple            # (bench, deck)
    figures: dict           # bench: figures read at every corner
    columns: tuple          # (figure, title, decimals)
    repeated: dict          # instance: single-finger copies
    loads: tuple
    form: str               # the schematic form's name in the record
    tag: str                # the schematic form's name in file names
    store: Path
    samples: int = 0        # mismatch samples of sp at every corner

    @property
    def schematic(self):
        return ROOT / "build" / "xschem" / f"{self.cell}.spice"

    @property
    def config(self):
        return ROOT / "signoff" / f"{self.name}.toml"

    @property
    def command(self):
        return "python3 tools/forms_record.py" + ("" if self.name == "sarwi" else f" --design {self.name}")

    @property
    def record(self):
        return ROOT / "records" / f"forms_{self.name}.txt"


DESIGNS = {
    "sarwi": Design(
        name="sarwi", cell="lna_core",
        decks=(("sp", "bench/sp.sp"), ("noise", "bench/noise.sp")),
        figures={"sp": ("s21_db", "s11_band_db"), "noise": ("nf_db",)},
        columns=(("s21_db", "S21 (dB)", 2), ("s11_band_db", "S11 in band (dB)", 2), ("nf_db", "NF (dB)", 2)),
        repeated={"XM1": 35, "XM2": 35, "XMB": 5, "XMR": 7},
        loads=LOADS, form="repeated schematic", tag="repeated", store=ROOT / "build" / "forms"),
    "sarwi_diff": Design(
        name="sarwi_diff", cell="lna_core_diff",
        decks=(("sp", "bench/diff/sp.sp"), ("noise", "bench/diff/noise.sp")),
        figures={"sp": ("sdd21_db", "sdd11_band_db", "sdd11_centre_ghz"), "noise": ("nf_db",)},
        columns=(("sdd21_db", "Sdd21 (dB)", 2), ("sdd11_band_db", "Sdd11 in band (dB)", 2), ("nf_db", "NF (dB)", 2),
                 ("sdd11_centre_ghz", "match centre (GHz)", 3)),
        repeated={"XM1P": 35, "XM1N": 35, "XM2P": 35, "XM2N": 35, "XMB": 5, "XMR": 7},
        loads=LOADS_DIFF, form="schematic", tag="schematic", store=ROOT / "build" / "forms_diff", samples=20),
}
SARWI = DESIGNS["sarwi"]
REPEATED = SARWI.repeated
FIGURES = SARWI.figures
COMMAND = SARWI.command
SCHEMATIC = SARWI.schematic
STORE = SARWI.store
RECORD = SARWI.record


# SCRATCH CONFIGURATION AND NETLIST

def scratch_config(version, core, netlist, decks):
    """a configuration of the version whose core is simulated from a scratch netlist"""
    lines = [f'include = "signoff/{version}.limits.toml"', "", "[spice]", 'osdi = ["build/model/lna.osdi"]', "",
             "[library]", f'cells = ["{core}", "output_match"]', 'schematic = "build/xschem/{cell}.spice"', "",
             "[[cell]]", f'name = "{core}"', f'schematic = "{netlist}"']
    for bench, deck in decks:
        lines += ["", "[[bench]]", f'name = "{bench}"', f'deck = "{deck}"']
    return "\n".join(lines) + "\n"


def check_repeated(core, design):
    """Every named device as its single-finger copies at pre_layout=0, and no copy missing."""
    names = {device.name: device for device in core.devices()}
    for name, count in design.repeated.items():
        copies = [names[other] for other in names if other.startswith(name + "[")]
        if name in names or len(copies) != count:
            raise RecordError(f"{len(copies)} copies of {name}, {count} expected")
        if any(copy.value("pre_layout") != 0 for copy in copies):
            raise RecordError(f"{name}: copies not all at pre_layout=0")


def check_loads(core, loads):
    """The core's wire loads must be exactly the typed ones: names, nets and values."""
    found = {device.name: (tuple(device.nodes), device.value("c"))
             for device in core.devices() if device.model == netlist_forms.LOAD_MODEL}
    wanted = {name: ((first, second), netlist_forms.number(value)) for name, first, second, value in loads}
    problems = []
    for name in sorted(set(found) | set(wanted)):
        if name not in wanted:
            problems.append(f"{name} is not typed")
        elif name not in found:
            problems.append(f"{name} is missing")
        elif found[name] != wanted[name]:
            (nets, value), (typed_nets, typed_value) = found[name], wanted[name]
            given = "no C" if value is None else f"{value * 1e15:g} fF"
            typed = f"{' '.join(typed_nets)} {typed_value * 1e15:g} fF"
            problems.append(f"{name} is {' '.join(nets)} {given}, typed {typed}")
    if problems:
        raise RecordError("wire loads differ from the script's: " + "; ".join(problems))


def scratch_core(text, design):
    """The core in the schematic form: repeated copies at pre_layout=0 and exactly the typed wire loads.
    The source may hold one instance a device or the copies, and either no wire loads or exactly these."""
    core = netlist_forms.read_subcircuit(text)
    single = [name for name in design.repeated if core.find(name) is not None]
    if single:
        core = netlist_forms.read_subcircuit(netlist_forms.repeat(text, single, (), pre_layout="0"))
    check_repeated(core, design)

    present = [device for device in core.devices() if device.model == netlist_forms.LOAD_MODEL]
    if present:
        check_loads(core, design.loads)
        core.lines = [line for line in core.lines if not any(line is device for device in present)]
    netlist_forms.add_loads(core, design.loads)
    return core.text()


def scratch_netlist(store, design=SARWI):
    source = design.schematic
    if not source.is_file():
        raise RecordError(f"{source.relative_to(ROOT)} is missing (make netlists)")
    try:
        text = scratch_core(source.read_text(), design)
    except (ValueError, netlist_forms.FormError, RecordError) as error:
        raise RecordError(f"{source.relative_to(ROOT)}: {error}") from None
    path = store / f"{design.cell}_{design.tag}.spice"
    path.write_text(f"* made by {design.command} from build/xschem/{design.cell}.spice\n" + text)
    config = store / f"{design.name}_forms.toml"
    config.write_text(scratch_config(design.name, design.cell, path.relative_to(ROOT), design.decks))
    return config


def dry_config(store, design):
    """A scratch configuration whose core is the schematic as make netlists it, for a dry run only."""
    if not design.schematic.is_file():
        raise RecordError(f"{design.schematic.relative_to(ROOT)} is missing (make netlists)")
    config = store / f"{design.name}_dry.toml"
    config.write_text(scratch_config(design.name, design.cell, design.schematic.relative_to(ROOT), design.decks))
    return config


def check_drawn(config, cell):
    """The configuration must give the core a layout, or its rows run on the schematic."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{config}: {error}") from None
    layout = data.get("library", {}).get("layout", "")
    for entry in data.get("cell", []):
        if entry.get("name") == cell:
            layout = entry.get("layout", layout)
    if cell not in data.get("library", {}).get("cells", []) or not layout:
        raise RecordError(f"{config}: no layout for {cell}, so its rows simulate the schematic")
    return layout


# RUNS

def simulate(config, out, benches=tuple(FIGURES), corners=CORNERS, samples=0, timeout=1800):
    try:
        rerun.signoff_sim(config, benches, out, corners, samples, timeout=timeout)
    except rerun.RerunError as error:
        raise RecordError(str(error)) from None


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


def check_core(path, design, form, reference=None):
    """The core one run simulated: the scratch netlist, Magic's extraction, or in a dry run the
    reference netlist as it stands."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    try:
        core = netlist_forms.read_subcircuit(core_text(path, design.cell))
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    names = [device.name for device in core.devices()]
    if form == "extracted":
        extracted = re.search(rf"^\* {re.escape(design.cell)}, extracted by Magic\s*$", path.read_text(), re.M)
        if not extracted or any("[" in name for name in names):
            raise RecordError(f"{path}: {design.cell} is not the extraction")
    elif form == "reference":
        # signoff writes parameter names in lower case (R=196 comes back as r=196), so compare by value
        if device_settings(core) != device_settings(reference):
            raise RecordError(f"{path}: {design.cell} is not {design.schematic.relative_to(ROOT)}")
    else:
        try:
            check_repeated(core, design)
            check_loads(core, design.loads)
        except RecordError as error:
            raise RecordError(f"{path}: {error}") from None


def device_settings(core):
    return [(device.name, device.nodes, device.model.lower(), netlist_forms.settings(device))
            for device in core.devices()]


def check_cells(out, extracted, design=SARWI, reference=None):
    form = "extracted" if extracted else "schematic"
    if reference is not None:
        form = "reference"
    for bench in design.figures:
        for corner in CORNERS:
            check_core(out / "spec" / bench / corner / "cells.spice", design, form, reference)


def read_runs(out, design=SARWI):
    results = {}
    for corner in CORNERS:
        row = {}
        for bench, names in design.figures.items():
            try:
                row.update(figures.read_named(out / "spec" / bench / corner / "run.log", names))
            except figures.FigureError as error:
                raise RecordError(str(error)) from None
        results[corner] = row
    return results


# SAMPLES

def sample_runs(folder, count):
    try:
        return figures.sample_runs(folder, count)
    except figures.FigureError as error:
        raise RecordError(str(error)) from None


def spread(runs, figure):
    try:
        return figures.spread(runs, figure)
    except figures.FigureError as error:
        raise RecordError(str(error)) from None


def check_seeds(runs):
    """Sample N ran with seed N, so a smaller count draws the first samples of a larger one."""
    for log in runs:
        deck = Path(log).parent / "run.sp"
        number = figures.sample_number(log)
        if not deck.is_file() or not re.search(rf"^\.option seed={number}\b", deck.read_text(), re.MULTILINE):
            raise RecordError(f"{deck}: no .option seed={number}")


def least(runs, figure):
    """The sample that prints the least value of a figure, and that value."""
    spread(runs, figure)
    log = min(runs, key=lambda path: runs[path][figure])
    return figures.sample_number(log), runs[log][figure]


def sample_folder(out, corner):
    return out.parent / f"{out.name}_samples_{corner}"


def read_balance(out, design, form, reference=None):
    """Worst balance over the samples at each corner, with its sample and the mean."""
    results = {}
    for corner in CORNERS:
        runs = sample_runs(sample_folder(out, corner) / "spec" / "sp", design.samples)
        if any(not Path(log).parent.name.startswith(f"{corner}_sample_") for log in runs):
            raise RecordError(f"{sample_folder(out, corner)}: runs of another corner")
        check_seeds(runs)
        for log in runs:
            check_core(Path(log).parent / "cells.spice", design, form, reference)
        sample, worst = least(runs, "conversion_db")
        results[corner] = {"worst": worst, "sample": sample, "mean": spread(runs, "conversion_db")[0]}
    return results


# TABLES

def table(schematic, extracted, design=SARWI, labels=None):
    labels = labels or (design.form, "extracted")
    widths = [max(17, len(title)) for _, title, _ in design.columns]
    lines = [f"{'corner':11s} {'form':20s}" + "".join(f" {title:>{width}s}"
                                                      for (_, title, _), width in zip(design.columns, widths))]
    columns = list(zip(design.columns, widths))
    for corner in CORNERS:
        for form, values in zip(labels, (schematic, extracted)):
            lines.append(f"{corner:11s} {form:20s}" + "".join(
                f" {values[corner][name]:{width}.{places}f}" for (name, _, places), width in columns))
        lines.append(f"{corner:11s} {'difference':20s}" + "".join(
            f" {schematic[corner][name] - extracted[corner][name]:+{width}.{places}f}"
            for (name, _, places), width in columns))
    lines.append("")
    for name, title, places in design.columns:
        differences = [schematic[corner][name] - extracted[corner][name] for corner in CORNERS]
        lines.append(f"{title}, {labels[0]} less {labels[1]}: {min(differences):+.{places}f} to "
                     f"{max(differences):+.{places}f}")
    return lines


def balance_table(schematic, extracted, design, labels=None):
    labels = labels or (design.form, "extracted")
    lines = [f"{'corner':11s} {'form':20s} {'worst balance (dB)':>18s} {'sample':>6s} {'mean (dB)':>9s}"]
    for corner in CORNERS:
        for form, values in zip(labels, (schematic, extracted)):
            row = values[corner]
            lines.append(f"{corner:11s} {form:20s} {row['worst']:18.2f} {row['sample']:6d} {row['mean']:9.2f}")
        lines.append(f"{corner:11s} {'difference':20s} {schematic[corner]['worst'] - extracted[corner]['worst']:+18.2f}"
                     f" {'':6s} {schematic[corner]['mean'] - extracted[corner]['mean']:+9.2f}")
    lines.append("")
    differences = [schematic[corner]["worst"] - extracted[corner]["worst"] for corner in CORNERS]
    lines.append(f"worst balance of {design.samples} samples, {labels[0]} less {labels[1]}: "
                 f"{min(differences):+.2f} to {max(differences):+.2f}")
    return lines


def about_sarwi(design, total):
    return [
        f"Made by {design.command}.",
        "",
        "lna_core in the repeated form: M1 and M2 as 35 single-finger rfmode=1 instances each, MB and MR as",
        f"5 and 7 plain ones, all with pre_layout=0, and {len(design.loads)} wire loads (cparasitic, "
        f"{total * 1e15:.1f} fF in all)",
        "typed from the extraction at tt. The extracted form is signoff/sarwi.toml as committed. Both run sp",
        "and noise through signoff sim with --samples 0. The wire loads follow the cap corner (0.9 at bcs,",
        "1.1 at wcs), while the extraction keeps its wire capacitors at their nominal values at every corner.",
        "",
    ]


def about_diff(design, total, dry):
    lines = [
        f"Made by {design.command}{' --dry-run' if dry else ''}.",
        "",
        "lna_core_diff in its schematic form: M1P, M1N, M2P and M2N as 35 single-finger rfmode=1 instances",
        f"each, MB and MR as 5 and 7 plain ones, all at pre_layout=0, and the {len(design.loads)} wire loads that the",
        f"schematic carried before the core was drawn ({total * 1e15:.1f} fF of cparasitic in all, estimated from",
        "lna_core's extraction and typed into tools/forms_record.py).",
    ]
    if dry:
        lines += [
            "This is a dry run and holds no extraction. Its second form is the core as make netlists it",
            f"({design.schematic.relative_to(ROOT)}), simulated through a scratch configuration.",
        ]
    else:
        lines += [
            "The extracted form is signoff/sarwi_diff.toml as committed, whose core is Magic's extraction.",
            "The wire loads follow the cap corner (0.9 at bcs, 1.1 at wcs), while the extraction keeps its",
            "wire capacitors at their nominal values at every corner.",
        ]
    lines += [
        "",
        "Both forms run sp and noise through signoff sim with --samples 0 at the five corners. The match",
        "centre is the sp bench's sdd11_centre_ghz. Balance is its conversion_db (Sdd21 over Scd21) at",
        f"2.44 GHz over {design.samples} mismatch samples at each of the five corners, one signoff sim call a corner.",
        "Sample N has seed N in both forms. Every run printed every figure, and every run's netlist was",
        "checked for its form.",
        "",
    ]
    return lines


# RECORD

def make_record(design, store, dry=False):
    if not dry:
        check_drawn(design.config, design.cell)
    if store.exists():
        shutil.rmtree(store)
    store.mkdir(parents=True)

    config = scratch_netlist(store, design)
    if dry:
        other = dry_config(store, design)
        reference = netlist_forms.read_subcircuit(core_text(design.schematic, design.cell))
    else:
        other = design.config
        reference = None
    runs = {design.tag: config, "extracted": other}

    benches = tuple(design.figures)
    for name, path in runs.items():
        simulate(path, store / name, benches)
        for corner in CORNERS if design.samples else ():
            simulate(path, sample_folder(store / name, corner), ("sp",), (corner,), design.samples, timeout=3600)

    check_cells(store / design.tag, False, design)
    check_cells(store / "extracted", True, design, reference)
    labels = (design.form, "dry run" if dry else "extracted")
    lines = table(read_runs(store / design.tag, design), read_runs(store / "extracted", design), design, labels)
    if design.samples:
        schematic = read_balance(store / design.tag, design, "schematic")
        other_form = "reference" if dry else "extracted"
        extracted = read_balance(store / "extracted", design, other_form, reference)
        lines += ["", ""] + balance_table(schematic, extracted, design, labels)

    total = sum(netlist_forms.number(load[3]) for load in design.loads)
    about = about_sarwi(design, total) if design.name == "sarwi" else about_diff(design, total, dry)
    return about + lines


def main():
    parser = argparse.ArgumentParser(description="A core in its schematic form against its extraction")
    parser.add_argument("--design", choices=sorted(DESIGNS), default="sarwi")
    parser.add_argument("--record", type=Path, help="default records/forms_DESIGN.txt")
    parser.add_argument("--store", type=Path, help="run folder, emptied first (default build/forms for sarwi, "
                                                   "build/forms_diff for sarwi_diff, and dry_run inside it "
                                                   "for a dry run)")
    parser.add_argument("--dry-run", action="store_true",
                        help="run the schematic as make netlists it in place of the extraction; the record "
                             "goes to the run folder and never to records/")
    arguments = parser.parse_args()

    design = DESIGNS[arguments.design]
    store = (arguments.store or (design.store / "dry_run" if arguments.dry_run else design.store)).resolve()
    if not store.is_relative_to(ROOT / "build") or store == ROOT / "build":
        print(f"forms_record: {store} is emptied first, so it must be a folder under build/", file=sys.stderr)
        return 1
    record = arguments.record or (store / f"forms_{design.name}_dry.txt" if arguments.dry_run else design.record)
    if arguments.dry_run and record.resolve().is_relative_to(ROOT / "records"):
        print("forms_record: a dry run holds no extraction and is never written to records/", file=sys.stderr)
        return 1
    try:
        lines = make_record(design, store, arguments.dry_run)
    except (RecordError, ValueError, netlist_forms.FormError, subprocess.TimeoutExpired) as error:
        print(f"forms_record: {error}", file=sys.stderr)
        return 1

    text = "\n".join(lines) + "\n"
    print(text, end="")
    record.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
