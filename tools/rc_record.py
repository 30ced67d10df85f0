#!/usr/bin/env python3
import argparse
import copy
import re
import shutil
import subprocess
import sys
import time
import tomllib
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import figures  # noqa: E402
import forms_record  # noqa: E402
import netlist_forms  # noqa: E402
from forms_record import RecordError  # noqa: E402

COMMAND = "python3 tools/rc_record.py"
CORNERS = forms_record.CORNERS
EXTRACTIONS = ("c", "rc")
STORE = ROOT / "build" / "rc"
TIE_OHM = 1e12  # floating-net ties (Rfloat, 1e15 ohm to ground) are no wires

Version = namedtuple("Version", "config core columns samples")
VERSIONS = {
    "sarwi": Version(
        config=ROOT / "signoff" / "sarwi.toml",
        core="lna_core",
        columns=(("sp", "s21_db", "S21 (dB)"), ("sp", "s11_band_db", "S11 in band (dB)"),
                 ("sp", "s22_db", "S22 (dB)"), ("noise", "nf_db", "NF (dB)")),
        samples=0,
    ),
    "sarwi_diff": Version(
        config=ROOT / "signoff" / "sarwi_diff.toml",
        core="lna_core_diff",
        columns=(("sp", "sdd21_db", "Sdd21 (dB)"), ("sp", "sdd11_band_db", "Sdd11 in band (dB)"),
                 ("sp", "sdd22_db", "Sdd22 (dB)"), ("noise", "nf_db", "NF (dB)")),
        samples=20,
    ),
}
BALANCE = "conversion_db"


# SCRATCH CONFIGURATION

def rc_config(text, core, where="configuration"):
    """The configuration's text with parasitics = "rc" added to the core's [[cell]] block, after its layout key."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{where}: {error}") from None
    cells = [cell for cell in data.get("cell", []) if cell.get("name") == core]
    if not cells:
        raise RecordError(f"{where} has no [[cell]] block for {core}, so {core} is not drawn yet "
                          f"and has no extraction to simulate")
    if len(cells) > 1:
        raise RecordError(f"{where}: {len(cells)} [[cell]] blocks name {core}")
    if not cells[0].get("layout"):
        raise RecordError(f"{where}: the [[cell]] block of {core} has no layout key, so {core} is not drawn yet")
    if "parasitics" in cells[0]:
        raise RecordError(f"{where}: the [[cell]] block of {core} already sets parasitics")

    lines = text.splitlines(keepends=True)
    headers = [index for index, line in enumerate(lines) if line.lstrip().startswith("[")] + [len(lines)]
    name = re.compile(rf"""^\s*name\s*=\s*["']{re.escape(core)}["']\s*(#.*)?$""")
    layout = re.compile(r"^\s*layout\s*=")
    places = []
    for start, end in zip(headers, headers[1:]):
        if lines[start].strip() != "[[cell]]":
            continue
        block = range(start + 1, end)
        if any(name.match(lines[index]) for index in block):
            places += [index for index in block if layout.match(lines[index])]
    if len(places) != 1:
        raise RecordError(f"{where}: {len(places)} layout lines found in the [[cell]] block of {core}")
    place = places[0]
    ending = "" if lines[place].endswith("\n") else "\n"
    result = "".join(lines[:place + 1]) + ending + 'parasitics = "rc"\n' + "".join(lines[place + 1:])

    # The line edit must add exactly one key and change nothing else.
    expected = copy.deepcopy(data)
    next(cell for cell in expected["cell"] if cell.get("name") == core)["parasitics"] = "rc"
    if tomllib.loads(result) != expected:
        raise RecordError(f"{where}: adding parasitics to {core}'s block changed other keys")
    return result


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def write_rc_config(version, store):
    config = VERSIONS[version].config
    if not config.is_file():
        raise RecordError(f"{shown(config)}: missing")
    text = rc_config(config.read_text(), VERSIONS[version].core, shown(config))
    path = store / f"{version}_rc.toml"
    path.write_text(text)
    return path


# RUNS

def run_folders(out, benches, corners=CORNERS):
    return {(bench, corner): out / "spec" / bench / corner for bench in benches for corner in corners}


def sample_folders(out, count):
    return {("sp", f"tt_sample_{number}"): out / "spec" / "sp" / f"tt_sample_{number}"
            for number in range(1, count + 1)}


def wire_resistors(path, core):
    """Resistors in the core of one run's cells.spice, less the ties of floating nets."""
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    text = path.read_text()
    if f"* {core}, extracted by Magic" not in text.splitlines():
        raise RecordError(f"{path}: {core} is not Magic's extraction")
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {core.lower()} ")]
    if len(starts) != 1:
        raise RecordError(f"{path}: {len(starts)} .subckt {core} lines")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        if line.lower().startswith(".subckt"):
            raise RecordError(f"{path}: {core} has no .ends of its own")
        body.append(line)
    else:
        raise RecordError(f"{path}: {core} has no .ends of its own")
    count = 0
    for line in body:
        fields = line.split()
        if not fields or fields[0][0] not in "Rr":
            continue
        if len(fields) < 4:
            raise RecordError(f"{path}: resistor line {line!r} has no value")
        try:
            value = netlist_forms.number(fields[3])
        except ValueError as error:
            raise RecordError(f"{path}: {error}") from None
        if not (value >= TIE_OHM and "0" in fields[1:3]):
            count += 1
    return count


def check_cells(folders, core, extraction):
    """Every run of the rc extraction has wire resistors in the core, and no run of the c one has any."""
    counts = set()
    for folder in folders.values():
        count = wire_resistors(folder / "cells.spice", core)
        if extraction == "rc" and count == 0:
            raise RecordError(f"{folder}/cells.spice: no wire resistors in {core}, though extracted with rc")
        if extraction == "c" and count != 0:
            raise RecordError(f"{folder}/cells.spice: {count} wire resistors in {core}, though extracted with c")
        counts.add(count)
    return sorted(counts)


def read_runs(folders, columns):
    results = {}
    for (bench, corner), folder in folders.items():
        names = [name for figure_bench, name, _ in columns if figure_bench == bench]
        try:
            results.setdefault(corner, {}).update(figures.read_named(folder / "run.log", names))
        except figures.FigureError as error:
            raise RecordError(str(error)) from None
    return results


def run_seconds(folder):
    """Wall time of one ngspice run, from its folder. signoff writes the command line to run.log.cmd
    before it starts ngspice, and ngspice writes run.log until it ends."""
    start, end = Path(folder) / "run.log.cmd", Path(folder) / "run.log"
    for path in (start, end):
        if not path.is_file():
            raise RecordError(f"{path}: missing")
    seconds = end.stat().st_mtime - start.stat().st_mtime
    if seconds < 0:
        raise RecordError(f"{folder}: run.log is older than run.log.cmd")
    return seconds


def worst_balance(out, count):
    """The sample with the least balance over count samples at tt, and that balance."""
    runs = forms_record.sample_runs(out / "spec" / "sp", count)
    forms_record.check_seeds(runs)
    return forms_record.least(runs, BALANCE)


def simulate(config, out, benches, corners, samples):
    start = time.monotonic()
    forms_record.simulate(config, out, benches, corners, samples, timeout=3600)
    return time.monotonic() - start


# TABLES

def table(results, columns):
    """c and rc side by side at each corner, with rc less c, then the range of each difference."""
    lines = [f"{'corner':11s} {'extraction':10s}" + "".join(f" {title:>18s}" for _, _, title in columns)]
    for corner in CORNERS:
        for extraction in EXTRACTIONS:
            lines.append(f"{corner:11s} {extraction:10s}"
                         + "".join(f" {results[extraction][corner][name]:18.2f}" for _, name, _ in columns))
        lines.append(f"{corner:11s} {'rc less c':10s}"
                     + "".join(f" {difference(results, corner, name):+18.2f}" for _, name, _ in columns))
    lines.append("")
    for _, name, title in columns:
        differences = [difference(results, corner, name) for corner in CORNERS]
        lines.append(f"{title}, rc less c: {min(differences):+.2f} to {max(differences):+.2f}")
    return lines


def difference(results, corner, name):
    return results["rc"][corner][name] - results["c"][corner][name]


def balance_lines(worst, count):
    lines = [f"Worst balance (Sdd21 over Scd21) of {count} samples at tt:"]
    for extraction in EXTRACTIONS:
        sample, value = worst[extraction]
        lines.append(f"  {extraction:2s} {value:7.2f} dB (sample {sample})")
    lines.append(f"  rc less c: {worst['rc'][1] - worst['c'][1]:+.2f} dB")
    return lines


def time_lines(seconds, calls):
    lines = [f"{'bench':6s} {'run':14s} {'c (s)':>8s} {'rc (s)':>8s}"]
    for key in seconds["c"]:
        lines.append(f"{key[0]:6s} {key[1]:14s} {seconds['c'][key]:8.1f} {seconds['rc'][key]:8.1f}")
    for what in calls["c"]:
        lines.append(f"{'call':6s} {what:14s} {calls['c'][what]:8.1f} {calls['rc'][what]:8.1f}")
    return lines


# RECORD

def record(version, store):
    design = VERSIONS[version]
    if store.exists():
        shutil.rmtree(store)
    store.mkdir(parents=True)
    configs = {"c": design.config, "rc": write_rc_config(version, store)}
    benches = tuple(dict.fromkeys(bench for bench, _, _ in design.columns))

    results, seconds, calls, counts, worst = {}, {}, {}, {}, {}
    for extraction in EXTRACTIONS:
        out = store / extraction
        calls[extraction] = {"corners": simulate(configs[extraction], out, benches, CORNERS, 0)}
        folders = run_folders(out, benches)
        counts[extraction] = check_cells(folders, design.core, extraction)
        results[extraction] = read_runs(folders, design.columns)
        seconds[extraction] = {key: run_seconds(folder) for key, folder in folders.items()}

        if design.samples:
            out = store / f"{extraction}_samples"
            calls[extraction]["samples"] = simulate(configs[extraction], out, ("sp",), ("tt",), design.samples)
            folders = sample_folders(out, design.samples)
            counts[extraction] = sorted(set(counts[extraction] + check_cells(folders, design.core, extraction)))
            worst[extraction] = worst_balance(out, design.samples)
            calls[extraction]["sample runs"] = sum(run_seconds(folder) for folder in folders.values())

    rc_counts = ", ".join(str(count) for count in counts["rc"])
    about = [
        f"Made by {COMMAND} {version}.",
        "",
        f"{design.core} is simulated as Magic extracts it, in two ways. The c extraction (capacitance only) is",
        f"{shown(design.config)} unchanged, the sign-off's own. The rc extraction adds wire resistance",
        f"through a copy of that configuration with parasitics = \"rc\" in {design.core}'s [[cell]] block",
        f"({shown(configs['rc'])}). Each runs {' and '.join(benches)} at the five corners in one signoff sim",
        "call with --samples 0, and every figure below comes from those runs (tagged extracted).",
        f"Every run's cells.spice was read. The rc runs carry {rc_counts} wire resistors in {design.core} and",
        "the c runs none (the 1e15 ohm ties that signoff gives floating nets are not counted). Every other",
        "drawn cell of the configuration is extracted with capacitance only in both.",
        f"{columns_text(design.columns)} are at 2.44 GHz, and the in-band match is the worst from 2.400 to 2.4835 GHz.",
    ]
    if design.samples:
        about.append(f"The balance comes from one more signoff sim call for each extraction, sp at tt with "
                     f"--samples {design.samples}.")
    lines = about + [""] + table(results, design.columns)
    if design.samples:
        lines += [""] + balance_lines(worst, design.samples)
    lines += [
        "",
        "The wall time of each run is read from its folder, from the modification time of run.log.cmd (the",
        "command line, written before ngspice starts) to that of run.log. signoff sim prints no time.",
        "Two runs share the machine at a time (-j 2), so each time includes the load of the other.",
        "A call row is a whole signoff sim call, extraction included, timed by this script.",
    ]
    if design.samples:
        lines.append("The sample runs row is the sum of the sample runs' times.")
    lines += [""] + time_lines(seconds, calls)
    return lines


def columns_text(columns):
    names = [title.split(" (")[0] for _, _, title in columns if "in band" not in title]
    return ", ".join(names[:-1]) + " and " + names[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="sp and noise of the core extracted with and without wire resistance")
    parser.add_argument("version", choices=sorted(VERSIONS))
    parser.add_argument("--record", type=Path, help="record file (default records/wire_resistance_VERSION.txt)")
    arguments = parser.parse_args(argv)

    try:
        lines = record(arguments.version, STORE / arguments.version)
    except (RecordError, subprocess.TimeoutExpired) as error:
        print(f"rc_record: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    print(text, end="")
    (arguments.record or ROOT / "records" / f"wire_resistance_{arguments.version}.txt").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
