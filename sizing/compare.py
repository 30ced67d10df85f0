import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sizing import lna, search
from sizing.tables import CHANNEL_LENGTH, DRAIN_VOLTAGE, kit_folder, spice_init

ROOT = Path(__file__).resolve().parent.parent

# TABLE I POINTS
# MOST Moderate-Weak Inversion Region as the Optimum Design Zone for CMOS 2.4-GHz
# CS-LNAs, Section IV.A and Table I: four inversion levels at three currents.
TABLE_ONE = (
    ("S1", 6.0, 1.3e-3), ("S2", 6.0, 0.9e-3), ("S3", 6.0, 0.5e-3),
    ("SM1", 11.0, 1.3e-3), ("SM2", 11.0, 0.9e-3), ("SM3", 11.0, 0.5e-3),
    ("M1", 16.0, 1.3e-3), ("M2", 16.0, 0.9e-3), ("M3", 16.0, 0.5e-3),
    ("MW1", 19.0, 1.3e-3), ("MW2", 19.0, 0.9e-3), ("MW3", 19.0, 0.5e-3),
)
GAIN_TOLERANCE = 1.0  # dB
NF_TOLERANCE = 0.5    # dB
JOBS = 2
CASCODE_HEADROOM = 0.35  # V of M1's drain over its source, body effect of M2 included
RSIL_SHUNT = 11.43       # ohm, rsil of 2 by 2 um at tt


def key(gm_id, drain_current):
    return f"compare_gm{gm_id:g}_{drain_current * 1e3:.1f}ma".replace(".", "p")


# SIZING

def size(typical, slow, gm_id, drain_current):
    result = search.search(typical, slow, (gm_id,), (drain_current,))
    chosen = result.chosen.get((gm_id, drain_current))
    if chosen is None:
        reasons = ", ".join(f"{reason} {count}" for reason, count in sorted(result.discarded.items()))
        return None, f"no feasible design ({reasons})"
    return chosen, ""


# NETLIST

def mim(capacitance):
    side = lna.mim_side(capacitance) * 1e6
    return f"cap_cmim w={side:.4f}u l={side:.4f}u"


def netlist(name, design, kit, cascode_voltage, wiring=()):
    first = design.amplifier
    second = design.cascode
    models = f"{kit}/libs.tech/ngspice/models"
    target = first.drain_current
    lines = [
        f"* sizing point {name}, written by python3 -m sizing.compare",
        "",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerRES.lib res_typ",
        f".include {ROOT}/spice/inductor_q10.spice",
        f".include {ROOT}/spice/rf_pad.spice",
        ".temp 27",
        "",
        "* SUPPLY AND BIAS",
        "* Ideal sources bias the gates, because this is a sizing netlist and not the IP:",
        "* VBIAS is set below for the point's drain current, and M2's gate sits on VCASC.",
        "VDD VDD 0 1.2",
        "VBIAS BIAS 0 0.5",
        f"VCASC CASC 0 {cascode_voltage:.4f}",
        "",
        "* SOURCE",
        "VSOURCE P0 0 dc 0 ac 1",
        "RSOURCE P0 P1 50",
        f"CBLOCK P1 RFIN {design.blocking_capacitance:.4g}",
        "",
        "* INPUT",
        "XPADIN RFIN 0 rf_pad",
        f"XLG RFIN G inductor_q10 l={design.gate_inductance * 1e9:.4f}n",
        "XRCHOKE BIAS G 0 rhigh w=0.5e-6 l=6.2e-6 b=0",
        f"XCEXT G S {mim(design.external_capacitance)}",
        f"XLS S 0 inductor_q10 l={design.source_inductance * 1e9:.4f}n",
        "",
        f"* M1, {first.fingers} FINGERS OF {first.finger_width * 1e6:g} UM",
    ]
    finger = f"l={CHANNEL_LENGTH * 1e6:g}u ng=1 rfmode=1"
    lines += [f"XM1_{index} X G S 0 sg13_lv_nmos w={first.finger_width * 1e6:g}u {finger}"
              for index in range(1, first.fingers + 1)]
    lines += ["", f"* M2, {second.fingers} FINGERS OF {second.finger_width * 1e6:g} UM"]
    lines += [f"XM2_{index} D CASC X 0 sg13_lv_nmos w={second.finger_width * 1e6:g}u {finger}"
              for index in range(1, second.fingers + 1)]
    lines += [
        "",
        "* OUTPUT",
        f"XLD VDD D inductor_q10 l={design.drain_inductance * 1e9:.4f}n",
        f"XCD1 D RFOUT {mim(design.series_output_capacitance)}",
    ]
    if design.shunt_output_resistance > 0:
        lines += [f"XCD2 SHUNT 0 {mim(design.shunt_output_capacitance)}",
                  "XRCD2 RFOUT SHUNT 0 rsil w=2e-6 l=2e-6 b=0"]
    else:
        lines.append(f"XCD2 RFOUT 0 {mim(design.shunt_output_capacitance)}")
    lines += [
        "XPADOUT RFOUT 0 rf_pad",
        "RLOAD RFOUT 0 50 noisy=0",
    ]
    if wiring:
        lines += ["", "* WIRE LOADS"]
        lines += [f"XWIRE{node} {node} 0 cparasitic c={value * 1e15:g}f" for node, value in wiring]
    lines += [
        "",
        ".control",
        "* gate bias for the drain current and M2's gate for M1's drain at the tables' VDS,",
        "* twice over; set variables outlive the plots",
    ]
    bias_search = [
        "dc vbias 0.2 1.1 0.005",
        f"meas dc coarse find v(bias) when i(vdd)=-{target:.6e}",
        "let low = coarse - 0.006",
        "let high = coarse + 0.006",
        "set bias_low = $&low",
        "set bias_high = $&high",
        "dc vbias $bias_low $bias_high 0.00002",
        f"meas dc fine find v(bias) when i(vdd)=-{target:.6e}",
        "set bias_value = $&fine",
        "alter vbias dc = $bias_value",
    ]
    cascode_search = [
        "dc vcasc 0.4 1.8 0.002",
        "let vds = v(x) - v(s)",
        f"meas dc cascode find v(casc) when vds={DRAIN_VOLTAGE:g}",
        "set cascode_value = $&cascode",
        "alter vcasc dc = $cascode_value",
    ]
    lines += bias_search + cascode_search + bias_search + cascode_search + bias_search
    lines += [
        "",
        "op",
        "let bias = $bias_value",
        "let cascode_bias = $cascode_value",
        "let drain_current_ma = -i(vdd)*1e3",
        "let m1_vds_v = v(x) - v(s)",
        "print bias cascode_bias drain_current_ma m1_vds_v",
        "",
        "ac lin 1 2.44g 2.44g",
        "let gain_db = db(2*v(rfout))",
        "let s11_db = db(2*v(p1) - 1)",
        "print gain_db s11_db",
        "",
        "* NF referred to a 290 K source, as the noise bench does",
        "noise v(rfout) vsource lin 1 2.44g 2.44g 1",
        "let gain_squared = (onoise_spectrum/inoise_spectrum)^2",
        "let added = onoise_spectrum^2 - onoise_rsource^2",
        "let nf_db = 10*log10(1 + added/(4*1.380649e-23*290*50*gain_squared))",
        "print nf_db gain_squared",
        "print all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def cascode_voltage(corner, design):
    row = corner.cascode.at(design.cascode.gm_id)
    return row["vgs_v"] + CASCODE_HEADROOM


# RUN AND READ

FIGURES = ("bias", "cascode_bias", "drain_current_ma", "m1_vds_v", "gain_db", "s11_db", "nf_db", "gain_squared")
# per-element totals of the noise analysis; a device's total includes its gate resistance
GROUPS = (
    ("m1_gate_resistance", re.compile(r"^onoise_n\.xm1_\d+\.nsg13_lv_nmos_rgate$")),
    ("m1", re.compile(r"^onoise_n\.xm1_\d+\.nsg13_lv_nmos$")),
    ("m2", re.compile(r"^onoise_n\.xm2_\d+\.nsg13_lv_nmos$")),
    ("lg", re.compile(r"^onoise_r\.xlg\.r1$")),
    ("ls", re.compile(r"^onoise_r\.xls\.r1$")),
    ("ld", re.compile(r"^onoise_r\.xld\.r1$")),
    ("rchoke", re.compile(r"^onoise_n\.xrchoke\.nr1$")),
    ("output", re.compile(r"^onoise_n\.xrcd2\.nr1$")),
    ("other", re.compile(r"^onoise_[rn]\.[^.]+\.n?r1$")),
)


def run(folder):
    start = time.monotonic()
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    return done.returncode, time.monotonic() - start


def parse(log):
    figures = {}
    shares = {group: 0.0 for group, _ in GROUPS}
    densities = []
    for line in log.read_text().splitlines():
        if line.lower().startswith("error"):
            raise ValueError(f"{log}: ngspice reported '{line.strip()}'")
        match = re.match(r"^\s*(\S+)\s+=\s+(\S+)\s*$", line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            continue
        if name in FIGURES:
            figures[name] = value
        elif name.startswith("onoise_"):
            densities.append((name, value))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"{log}: no {', '.join(missing)} in the log")

    reference = 4 * lna.BOLTZMANN * lna.REFERENCE_TEMPERATURE * 50 * figures["gain_squared"]
    for name, density in densities:
        for group, pattern in GROUPS:
            if pattern.match(name):
                shares[group] += density ** 2 / reference
                break
    shares["m1"] -= shares["m1_gate_resistance"]
    return figures, shares


def check_bias(figures, design):
    target = design.amplifier.drain_current * 1e3
    if abs(figures["drain_current_ma"] - target) > 1e-3 * target:
        raise ValueError(f"drain current {figures['drain_current_ma']:.4f} mA, not {target:.4f} mA")
    if abs(figures["m1_vds_v"] - DRAIN_VOLTAGE) > 5e-3:
        raise ValueError(f"M1's VDS {figures['m1_vds_v']:.4f} V, not {DRAIN_VOLTAGE:g} V")


# TABLE

def table_lines(rows):
    lines = [
        "| Point | gm/ID | ID (mA) | M1 | Lg (nH) | Ls (nH) | C_ext (fF) | Ld (nH) | Gain calc. (dB) | Gain sim. (dB)"
        " | NF calc. (dB) | NF sim. (dB) | S11 sim. (dB) | Result |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for entry in rows:
        point = entry.get("point")
        if point is None:
            lines.append(f"| {entry['name']} | {entry['gm_id']:g} | {entry['current'] * 1e3:.1f} |"
                         f" | | | | | | | | | | {entry['result']} |")
            continue
        design = point.design
        simulated = entry.get("figures", {})
        lines.append(
            f"| {entry['name']} | {entry['gm_id']:g} | {entry['current'] * 1e3:.1f} |"
            f" {design.amplifier.fingers} x {design.amplifier.finger_width * 1e6:g} um |"
            f" {design.gate_inductance * 1e9:.2f} | {design.source_inductance * 1e9:.3f} |"
            f" {design.external_capacitance * 1e15:.0f} | {design.drain_inductance * 1e9:.2f} |"
            f" {point.gain_db:.2f} | {simulated.get('gain_db', math.nan):.2f} |"
            f" {point.nf_db:.2f} | {simulated.get('nf_db', math.nan):.2f} |"
            f" {simulated.get('s11_db', math.nan):.1f} | {entry['result']} |")
    return lines


def judge(entry):
    point = entry["point"]
    figures = entry["figures"]
    gain_error = figures["gain_db"] - point.gain_db
    nf_error = figures["nf_db"] - point.nf_db
    faults = []
    if abs(gain_error) > GAIN_TOLERANCE:
        faults.append(f"gain {abs(gain_error):.2f} dB {'under' if gain_error < 0 else 'over'} the calculation")
    if abs(nf_error) > NF_TOLERANCE:
        faults.append(f"NF {abs(nf_error):.2f} dB {'under' if nf_error < 0 else 'over'} the calculation")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.compare")
    parser.add_argument("--tables", default=lna.TABLE_FOLDER, type=Path)
    parser.add_argument("--out", default=Path("build/compare"), type=Path)
    parser.add_argument("--only", action="append", help="point names to run (default: all twelve and the shipped design)")
    parser.add_argument("--write-only", action="store_true", help="write the netlists without running them")
    arguments = parser.parse_args(argv)

    if shutil.which("ngspice") is None and not arguments.write_only:
        raise SystemExit("compare: ngspice is not on PATH")
    kit = kit_folder()
    typical = lna.corner_tables("tt", arguments.tables)
    slow = lna.corner_tables("ss_hot", arguments.tables)
    arguments.out.mkdir(parents=True, exist_ok=True)

    rows = []
    for name, gm_id, current in TABLE_ONE:
        if arguments.only and name not in arguments.only:
            continue
        point, reason = size(typical, slow, gm_id, current)
        rows.append({"name": name, "gm_id": gm_id, "current": current, "point": point, "result": reason,
                     "key": key(gm_id, current)})
    if not arguments.only or "shipped" in arguments.only:
        shipped = search.shipped_point(typical, slow)
        rows.append({"name": "shipped", "gm_id": round(shipped.gm_id, 1), "current": shipped.drain_current,
                     "point": shipped, "result": "", "key": "compare_shipped",
                     "wiring": (("G", 30e-15), ("S", 20e-15), ("D", 30e-15), ("RFOUT", 20e-15))})

    folders = []
    for entry in rows:
        if entry["point"] is None:
            continue
        folder = arguments.out / entry["name"]
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spice_init(kit))
        design = entry["point"].design
        (folder / "deck.sp").write_text(
            netlist(entry["name"], design, kit, cascode_voltage(typical, design), entry.get("wiring", ())))
        folders.append((entry, folder))
    if arguments.write_only:
        print(f"compare: {len(folders)} netlists in {arguments.out}")
        return

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        outcomes = list(pool.map(lambda item: run(item[1]), folders))
    failed = []
    for (entry, folder), (code, seconds) in zip(folders, outcomes):
        entry["seconds"] = seconds
        try:
            if code != 0:
                raise ValueError(f"ngspice exit {code}")
            entry["figures"], entry["shares"] = parse(folder / "run.log")
            check_bias(entry["figures"], entry["point"].design)
        except ValueError as error:
            failed.append(f"{entry['name']}: {error} (see {folder / 'run.log'})")
            entry["result"] = "simulation failed"
            continue
        faults = judge(entry)
        entry["faults"] = faults
        entry["result"] = "miss: " + ", ".join(faults) if faults else "agrees"
    elapsed = time.monotonic() - start

    lines = [
        "# Sizing model against ngspice at the points of Table I",
        "",
        "Written by `make compare` (python3 -m sizing.compare). Calculated: the sizing model on the gm/ID tables"
        " (tagged model). Simulated: ngspice at tt on the generated sizing netlists, M1 and M2 finger by finger"
        " with rfmode=1 and no layout (tagged schematic). Gain is the transducer gain into 50 ohm (S21),"
        " NF is referred to a 290 K source. A point misses where gain differs by more than"
        f" {GAIN_TOLERANCE:g} dB or NF by more than {NF_TOLERANCE:g} dB.",
        "",
    ]
    lines += table_lines(rows)
    lines += ["", f"{len(folders)} simulations, {elapsed:.0f} s of wall time with {JOBS} at a time."]
    lines += ["", "F - 1 by source, calculated against simulated:", ""]
    lines.append("| Point | " + " | ".join(group for group, _ in GROUPS) + " |")
    lines.append("|---|" + "---|" * len(GROUPS))
    for entry in rows:
        if "shares" not in entry:
            continue
        from_model = lna.noise_contributions(entry["point"].design)
        from_model["other"] = 0.0
        cells = [f"{from_model[group]:.3f} / {entry['shares'][group]:.3f}" for group, _ in GROUPS]
        lines.append(f"| {entry['name']} | " + " | ".join(cells) + " |")
    text = "\n".join(lines) + "\n"
    (arguments.out / "table.md").write_text(text)

    pending = []
    for entry in rows:
        if entry["point"] is None:
            pending.append(f"{entry['key']}   not sized: {entry['result']}")
        elif entry.get("faults"):
            pending.append(f"{entry['key']}   {'; '.join(entry['faults'])} (point {entry['name']},"
                           f" gm/ID {entry['gm_id']:g} at {entry['current'] * 1e3:.1f} mA)")
    (arguments.out / "pending.txt").write_text("".join(line + "\n" for line in pending))
    print(text, end="")
    if pending:
        print("\nmisses (signoff/pending):")
        print("\n".join(pending))
    if failed:
        print("\n".join(failed), file=sys.stderr)
        raise SystemExit(1)


if __name__ == "__main__":
    main()
