#!/usr/bin/env python3
import argparse
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import forms_record  # noqa: E402
import netlist_forms  # noqa: E402
from forms_record import RecordError, check_seeds, least, sample_runs, spread  # noqa: E402

COMMAND = "python3 tools/balance_record.py"
CELL = forms_record.DESIGNS["sarwi_diff"].cell
SCHEMATIC = ROOT / "build" / "xschem" / f"{CELL}.spice"
SHIPPED = ROOT / "signoff" / "sarwi_diff.toml"
LIMITS = ROOT / "signoff" / "sarwi_diff.limits.toml"
STORE = ROOT / "build" / "records_balance"
RECORDS = {"forms": ROOT / "records" / "balance_forms.txt", "power": ROOT / "records" / "power_samples.txt"}
REPEATED = forms_record.DESIGNS["sarwi_diff"].repeated
COUNTS = (20, 100)
POWER_SAMPLES = 100
FORMS = ("one instance", "repeated")


# LIMITS

def limits(path=LIMITS):
    """The balance and power rows and the supply at tt, as the locked file states them."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: {error}") from None
    rows = {row.get("name"): row for row in data.get("spec", [])}
    corners = {corner.get("name"): corner for corner in data.get("corner", [])}
    wanted = (("balance", "sp.conversion_db", "min"), ("power", "power.power_mw", "max"),
              ("power_stretch", "power.power_mw", "max"))
    found = {}
    for name, figure, bound in wanted:
        row = rows.get(name)
        if row is None or row.get("figure") != figure or bound not in row:
            raise RecordError(f"{path}: no row {name} on {figure} with a {bound}")
        found[name] = float(row[bound])
    if "vdd" not in corners.get("tt", {}):
        raise RecordError(f"{path}: no supply at tt")
    found["vdd"] = float(corners["tt"]["vdd"])
    return found


# D15: BALANCE IN BOTH DEVICE FORMS

def one_instance_config(store, source):
    try:
        text = netlist_forms.merge(source.read_text(), list(REPEATED))
    except (ValueError, netlist_forms.FormError) as error:
        raise RecordError(f"{source}: {error}") from None
    netlist = store / f"{CELL}_one_instance.spice"
    netlist.write_text(f"* made by {COMMAND} forms from {source.relative_to(ROOT)}\n" + text)
    config = store / "sarwi_diff_one_instance.toml"
    config.write_text(forms_record.scratch_config("sarwi_diff", CELL, netlist.relative_to(ROOT),
                                                  (("sp", "bench/diff/sp.sp"),)))
    return config


def schematic_config(store):
    """The schematic as it stood before the layout: the repeated form with its estimated wire loads."""
    design = forms_record.DESIGNS["sarwi_diff"]
    config = forms_record.scratch_netlist(store, design)
    return config, store / f"{design.cell}_{design.tag}.spice", sorted(load[0] for load in design.loads)


def check_form(runs, one_instance, loads):
    """Every sample simulated the core in the form it is recorded under, with the schematic's wire loads."""
    for log in runs:
        path = Path(log).parent / "cells.spice"
        if not path.is_file():
            raise RecordError(f"{path}: missing")
        try:
            core = netlist_forms.read_subcircuit(forms_record.core_text(path, CELL))
        except ValueError as error:
            raise RecordError(f"{path}: {error}") from None
        devices = {device.name: device for device in core.devices()}
        for name, count in REPEATED.items():
            copies = [devices[other] for other in devices if other.startswith(name + "[")]
            if one_instance:
                device = devices.get(name)
                if copies or device is None or device.value("ng") != count or device.value("pre_layout") is not None:
                    raise RecordError(f"{path}: {name} is not one instance of ng={count} at the kit's pre_layout")
            elif name in devices or len(copies) != count or any(copy.value("pre_layout") != 0 for copy in copies):
                raise RecordError(f"{path}: {name} is not {count} copies at pre_layout=0")
        found = sorted(device.name for device in core.devices() if device.model == netlist_forms.LOAD_MODEL)
        if found != loads:
            raise RecordError(f"{path}: wire loads {found} differ from the schematic's")


def balance_row(runs, limit):
    sample, worst = least(runs, "conversion_db")
    mean, sigma, _, _ = spread(runs, "conversion_db")
    return {
        "worst": worst,
        "sample": sample,
        "mean": mean,
        "sigma": sigma,
        "under": sum(values["conversion_db"] < limit for values in runs.values()),
        "sdd21": spread(runs, "sdd21_db")[2:],
        "sdd11": spread(runs, "sdd11_band_db")[2:],
    }


def balance_table(results, limit):
    lines = [f"{'form':13s} {'samples':>7s} {'worst (dB)':>10s} {'sample':>6s} {'mean (dB)':>9s} {'sigma (dB)':>10s} "
             f"{f'under {limit:g} dB':>11s}   {'Sdd21 (dB)':16s} Sdd11 in band (dB)"]
    for (form, count), row in results.items():
        lines.append(f"{form:13s} {count:7d} {row['worst']:10.2f} {row['sample']:6d} {row['mean']:9.2f} "
                     f"{row['sigma']:10.2f} {row['under']:11d}   {row['sdd21'][0]:5.2f} to {row['sdd21'][1]:5.2f}"
                     f"   {row['sdd11'][0]:6.2f} to {row['sdd11'][1]:6.2f}")
    return lines


def forms():
    rows = limits()
    store = STORE / "forms"
    if store.exists():
        shutil.rmtree(store)
    store.mkdir(parents=True)

    repeated, netlist, loads = schematic_config(store)
    configs = {"one instance": one_instance_config(store, netlist), "repeated": repeated}
    results = {}
    for form in FORMS:
        for count in COUNTS:
            out = store / f"{form.replace(' ', '_')}_{count}"
            forms_record.simulate(configs[form], out, ("sp",), ("tt",), count, timeout=3600)
            runs = sample_runs(out / "spec" / "sp", count)
            check_seeds(runs)
            check_form(runs, form == "one instance", loads)
            results[form, count] = balance_row(runs, rows["balance"])

    about = [
        f"Made by {COMMAND} forms.",
        "",
        "Balance is the sp bench's conversion_db at 2.44 GHz (Sdd21 over Scd21), over mismatch at tt, against",
        f"the balance row's {rows['balance']:g} dB. The repeated form is the schematic as it stood before the core",
        "was drawn (tools/forms_record.py), with M1P, M1N, M2P and M2N as 35 single-finger rfmode=1 instances each and",
        "MB and MR as 5 and 7, all at pre_layout=0. The one-instance form is the same netlist with each of",
        "them merged into one instance of ng = count (tools/netlist_forms.py merge) at the kit's default",
        f"pre_layout, with the same {len(loads)} wire loads. Each form and count is one signoff sim run of sp at tt.",
        "signoff gives sample N the seed N, so the first 20 of the 100 samples are the 20-sample draws.",
        "Every sample printed every figure, and every sample's netlist was checked for its form.",
        "",
    ]
    return about + balance_table(results, rows["balance"])


# D18: SUPPLY CURRENT AND POWER OVER SAMPLES

def derived(runs, vdd):
    """Power at the tt supply, in mW, and M1P less M1N as a percentage of their mean, for each sample."""
    result = {}
    for log, values in runs.items():
        missing = [name for name in ("supply_ua", "m1p_ua", "m1n_ua") if name not in values]
        if missing:
            raise RecordError(f"{log}: no {', '.join(missing)}")
        total = values["m1p_ua"] + values["m1n_ua"]
        if not total > 0:
            raise RecordError(f"{log}: M1P and M1N carry {total:g} uA together")
        result[log] = {
            "supply_ua": values["supply_ua"],
            "power_mw": values["supply_ua"] * vdd * 1e-3,
            "m1p_ua": values["m1p_ua"],
            "m1n_ua": values["m1n_ua"],
            "difference_pct": 200 * (values["m1p_ua"] - values["m1n_ua"]) / total,
        }
    return result


def power_table(runs, rows):
    names = (("supply_ua", "supply current (uA)", 1), ("power_mw", f"power at {rows['vdd']:g} V (mW)", 4),
             ("m1p_ua", "M1P current (uA)", 1), ("m1n_ua", "M1N current (uA)", 1),
             ("difference_pct", "M1P less M1N (%)", 2))
    lines = [f"{'':24s} {'mean':>9s} {'sigma':>9s} {'least':>9s} {'greatest':>9s}"]
    for name, title, places in names:
        values = spread(runs, name)
        lines.append(f"{title:24s}" + "".join(f" {value:9.{places}f}" for value in values))
    lines.append("")
    for row, what in (("power_stretch", "stretch"), ("power", "row")):
        within = sum(values["power_mw"] <= rows[row] for values in runs.values())
        lines.append(f"samples at or under the {rows[row]:.1f} mW {what}: {within} of {len(runs)}")
    return lines


def power():
    rows = limits()
    store = STORE / "power"
    if store.exists():
        shutil.rmtree(store)
    store.mkdir(parents=True)

    count = POWER_SAMPLES
    out = store / f"operating_{count}"
    forms_record.simulate(SHIPPED, out, ("operating",), ("tt",), count, timeout=3600)
    runs = sample_runs(out / "spec" / "operating", count)
    check_seeds(runs)
    runs = derived(runs, rows["vdd"])

    about = [
        f"Made by {COMMAND} power.",
        "",
        f"The operating bench of signoff/sarwi_diff.toml on the shipped schematic, {count} mismatch samples at tt",
        f"in one signoff sim run. Power is the supply current (reference included) times the tt supply of {rows['vdd']:g} V.",
        "M1P less M1N is the difference of the two halves' drain currents as a percentage of their mean,",
        "read from Ld's two halves. Every sample printed every figure.",
        "",
    ]
    return about + power_table(runs, rows)


def main():
    parser = argparse.ArgumentParser(description="Records of sarwi_diff over mismatch samples at tt")
    parser.add_argument("record", choices=sorted(RECORDS), help="forms: balance in both device forms; "
                                                                "power: supply current and power")
    parser.add_argument("--out", type=Path, help="record file (default records/balance_forms.txt or "
                                                 "records/power_samples.txt)")
    arguments = parser.parse_args()

    try:
        lines = forms() if arguments.record == "forms" else power()
    except (RecordError, subprocess.TimeoutExpired) as error:
        print(f"balance_record: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    print(text, end="")
    (arguments.out or RECORDS[arguments.record]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
