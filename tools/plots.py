#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
import time
from collections import namedtuple
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tools"), str(ROOT / "bench")]

import figures  # noqa: E402
from twotone_post import PostError, read_wrdata, tone_powers  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ss_hot_bcs", "ff_cold")
STARTUP_CORNERS = ("tt", "ss_cold")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ss_hot_bcs": "tab:orange",
           "ff_cold": "tab:green"}
BAND_HZ = (2.400e9, 2.4835e9)

# Bias sweeps: each corner's models and passives at the swept supply or temperature
BIAS_CORNERS = {"tt": "tt", "ss_cold": "ss, wcs passives", "ff_cold": "ff, bcs passives"}
SUPPLIES_V = (1.08, 1.12, 1.16, 1.20, 1.24, 1.28, 1.32)
TEMPERATURES_C = (-40, -15, 10, 35, 60, 85)
NOMINAL_VDD = 1.2
NOMINAL_TEMP = 27
RANGE_SUPPLIES_V = (1.08, 1.32)
RANGE_TEMPERATURES_C = (-40, 85)

# Two-tone window and load as in the two-tone post
TONE_PIN_DBM = -35
TONE_START_S = 10e-9
TONE_WINDOW_S = 50e-9
SPECTRUM_HZ = (2.30e9, 2.58e9)
TONES_HZ = {"f1": 2.420e9, "f2": 2.460e9, "2f1-f2": 2.380e9, "2f2-f1": 2.500e9}

SIZE_IN = (6.4, 4.0)
DPI = 100

# Mismatch samples of sarwi_diff's balance and mode conversions
SAMPLES = 20
CONVERSIONS = ("sdd21_db", "scd21_db", "sdc21_db", "scc21_db", "conversion_db", "cmrr_db")

# PER-DESIGN SETTINGS
Design = namedtuple("Design", "config prefix store record tone_load_ohm currents")
DESIGNS = {
    "sarwi": Design(config="signoff/sarwi.toml", prefix="", store="build/plots", record="records/curves.txt",
                    tone_load_ohm=50.0, currents=("m1_ua",)),
    "sarwi_diff": Design(config="signoff/sarwi_diff.toml", prefix="diff_", store="build/plots_diff",
                         record="records/curves_diff.txt", tone_load_ohm=100.0, currents=("m1p_ua", "m1n_ua")),
}


class PlotError(Exception):
    pass


# SIMULATIONS

def signoff_sim(config, store, group, benches, corners, at=(), samples=0):
    """One signoff sim call; its runs land in store/group/spec/BENCH/CORNER..."""
    out = store / group
    if out.is_relative_to(ROOT):
        out = out.relative_to(ROOT)
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "--samples", str(samples),
               "-j", "2", "--out", str(out)]
    for setting in at:
        command += ["--at", setting]
    started = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (store / f"{group}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise PlotError(f"{' '.join(command)} exited {result.returncode}, see {store / group}.log")
    return " ".join(command), time.monotonic() - started


def sweep(name, values):
    return f"{name}=" + ",".join(f"{value:g}" for value in values)


def calls(design):
    # The two-tone run takes minutes, so it shares the first call with the short ones at tt.
    planned = [
        ("tt", ["twotone", "curves_sp", "curves_noise", "curves_startup"], ["tt"], (), 0),
        ("corners", ["curves_sp", "curves_noise"], CORNERS[1:], (), 0),
        ("startup", ["curves_startup"], STARTUP_CORNERS[1:], (), 0),
        ("supply", ["operating"], BIAS_CORNERS, (sweep("vdd", SUPPLIES_V), f"temp={NOMINAL_TEMP}"), 0),
        ("temperature", ["operating"], BIAS_CORNERS, (sweep("temp", TEMPERATURES_C), f"vdd={NOMINAL_VDD}"), 0),
    ]
    if design.prefix:
        planned += [
            ("range", ["operating"], BIAS_CORNERS,
             (sweep("vdd", RANGE_SUPPLIES_V), sweep("temp", RANGE_TEMPERATURES_C)), 0),
            ("samples", ["sp"], ["tt"], (), SAMPLES),
        ]
    return planned


def simulate(design, store):
    commands = []
    for group, benches, corners, at, samples in calls(design):
        command, seconds = signoff_sim(design.config, store, group, benches, corners, at, samples)
        print(f"plots: {seconds:5.0f} s  {command}", flush=True)
        commands.append(command)
    return commands


def run_folder(store, bench, corner):
    group = "tt" if corner == "tt" else ("corners" if bench != "curves_startup" else "startup")
    folder = store / group / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no run")
    return folder


# READERS

def read_curve(path):
    try:
        scale, values = read_wrdata(Path(path))
    except PostError as error:
        raise PlotError(str(error)) from None
    if len(scale) < 3:
        raise PlotError(f"{path}: too few points")
    if np.any(np.diff(scale) <= 0):
        raise PlotError(f"{path}: scale is not increasing")
    return scale, values


def read_figures(path, names):
    try:
        return figures.read_named(path, names)
    except figures.FigureError as error:
        raise PlotError(str(error)) from None


CONDITION_LINES = {
    "process": re.compile(r"^\.lib \S*cornerMOSlv\.lib mos_(\w+)\s*$", re.M),
    "temp": re.compile(r"^\.temp (\S+)\s*$", re.M),
    "vdd": re.compile(r"^\.param vdd=(\S+)\s*$", re.M),
}


def run_conditions(path):
    """Process, temperature and supply that a signoff run deck was written for."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    text = path.read_text(errors="replace")
    conditions = {}
    for name, pattern in CONDITION_LINES.items():
        # A sweep of vdd away from tt repeats the supply's line, with the same value.
        found = set(pattern.findall(text))
        if len(found) != 1:
            raise PlotError(f"{path}: {len(found)} values of {name}, expected one")
        conditions[name] = found.pop()
    try:
        conditions["temp"] = float(conditions["temp"])
        conditions["vdd"] = float(conditions["vdd"])
    except ValueError:
        raise PlotError(f"{path}: temperature or supply is not a number") from None
    return conditions


def power_mw(vdd, supply_ua):
    return vdd * supply_ua * 1e-3


def bias_points(folder, currents=("m1_ua",)):
    """Operating runs of one sweep, as (process, temp, vdd, *currents, supply_ua, power_mw) sorted."""
    runs = sorted(Path(folder).glob("*/run.sp"))
    if not runs:
        raise PlotError(f"{folder}: no operating runs")
    points = []
    for run in runs:
        conditions = run_conditions(run)
        found = read_figures(run.parent / "run.log", (*currents, "supply_ua"))
        points.append((conditions["process"], conditions["temp"], conditions["vdd"],
                       *(found[name] for name in currents), found["supply_ua"],
                       power_mw(conditions["vdd"], found["supply_ua"])))
    return sorted(points)


def greatest_power(points):
    """The bias point of the greatest power"""
    if not points:
        raise PlotError("no bias points")
    return max(points, key=lambda point: point[-1])


# MISMATCH SAMPLES

def sample_figures(folder, count=SAMPLES, names=CONVERSIONS):
    """Figures of samples 1 to count of one bench, from folder/tt_sample_N/run.log"""
    folder = Path(folder)
    found = sorted(folder.glob("tt_sample_*"))
    numbers = sorted(int(path.name.rsplit("_", 1)[1]) for path in found if path.name.rsplit("_", 1)[1].isdigit())
    if numbers != list(range(1, count + 1)):
        raise PlotError(f"{folder}: samples {numbers}, expected 1 to {count}")
    return [(number, read_figures(folder / f"tt_sample_{number}" / "run.log", names)) for number in numbers]


def spread(samples, name):
    """Least and greatest of one figure over the samples, each with its sample, and the mean"""
    if not samples:
        raise PlotError("no samples")
    values = [(found[name], number) for number, found in samples]
    low = min(values, key=lambda value: value[0])
    high = max(values, key=lambda value: value[0])
    return low, sum(value for value, _ in values) / len(values), high


def extremes(values_by_corner):
    """Least and greatest over corners of (least, greatest) pairs, each with its corner."""
    if not values_by_corner:
        raise PlotError("no corners")
    low = min(values_by_corner, key=lambda corner: values_by_corner[corner][0])
    high = max(values_by_corner, key=lambda corner: values_by_corner[corner][1])
    return (values_by_corner[low][0], low), (values_by_corner[high][1], high)


def spectrum_dbm(path, load_ohm=50.0):
    """Output power in dBm into the load at each DFT bin of the two-tone window inside SPECTRUM_HZ."""
    spacing = 1 / TONE_WINDOW_S
    first = math.ceil(SPECTRUM_HZ[0] / spacing - 1e-9)
    last = math.floor(SPECTRUM_HZ[1] / spacing + 1e-9)
    frequencies = [index * spacing for index in range(first, last + 1)]
    try:
        powers = tone_powers(Path(path), frequencies, TONE_START_S, TONE_WINDOW_S, load_ohm)
    except PostError as error:
        raise PlotError(str(error)) from None
    return np.array(frequencies), np.array(powers)


# PLOTTING

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def finish(figure, path, tag, source):
    figure.text(0.995, 0.005, tag, ha="right", va="bottom", fontsize=8, color="0.35")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    metadata = {"Software": None, "Source": "tools/plots.py (make plots)", "Comment": source}
    figure.savefig(path, dpi=DPI, metadata=metadata, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"plots: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


def shade_band(axis):
    axis.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.88", zorder=0, lw=0)


def plot_s_parameter(store, doc, name, label, command, prefix=""):
    figure, (axis,) = new_figure()
    shade_band(axis)
    for corner in CORNERS:
        frequency, value = read_curve(run_folder(store, "curves_sp", corner) / f"curves_{name}.txt")
        axis.plot(frequency / 1e9, value, color=COLOURS[corner], lw=1.2, label=corner)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel(f"{label} (dB)")
    axis.set_xlim(1, 4)
    axis.grid(True, color="0.9", lw=0.6)
    axis.legend(fontsize=8, ncol=1, loc="best", frameon=False)
    finish(figure, doc / f"{prefix}{name}.png", "extracted", command)


def plot_noise(store, doc, command, prefix=""):
    figure, (axis,) = new_figure()
    shade_band(axis)
    for corner in CORNERS:
        frequency, value = read_curve(run_folder(store, "curves_noise", corner) / "curves_nf.txt")
        axis.plot(frequency / 1e9, value, color=COLOURS[corner], lw=1.2, label=corner)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Noise figure (dB)")
    axis.set_xlim(2.0, 2.9)
    axis.grid(True, color="0.9", lw=0.6)
    axis.legend(fontsize=8, loc="best", frameon=False)
    finish(figure, doc / f"{prefix}nf.png", "extracted", command)


def plot_spectrum(store, doc, command, prefix="", load_ohm=50.0):
    frequency, power = spectrum_dbm(run_folder(store, "twotone", "tt") / "twotone_iip3.txt", load_ohm)
    figure, (axis,) = new_figure()
    floor = 20 * math.floor(power.min() / 20) - 10
    axis.vlines(frequency / 1e9, floor, power, color="black", lw=1.5, label=f"tt, {TONE_PIN_DBM} dBm a tone")
    axis.plot(frequency / 1e9, power, "o", color="black", ms=3)
    for name, tone in TONES_HZ.items():
        index = int(np.argmin(abs(frequency - tone)))
        axis.annotate(f"{name}\n{power[index]:.1f} dBm", (tone / 1e9, power[index]), xytext=(0, 6),
                      textcoords="offset points", ha="center", va="bottom", fontsize=8)
    axis.set_ylim(floor, power.max() + 30)
    axis.set_xlim(SPECTRUM_HZ[0] / 1e9 - 0.01, SPECTRUM_HZ[1] / 1e9 + 0.01)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel(f"Output power into {load_ohm:g} ohm (dBm)" if not prefix
                    else f"Output power into {load_ohm:g} ohm differential (dBm)")
    axis.grid(True, color="0.9", lw=0.6)
    axis.legend(fontsize=8, loc="upper right", frameon=False)
    finish(figure, doc / f"{prefix}twotone_spectrum.png", "extracted", command)
    return {name: float(power[int(np.argmin(abs(frequency - tone)))]) for name, tone in TONES_HZ.items()}


def plot_startup(store, doc, command, prefix=""):
    # sarwi_diff's GN and M1N follow GP and M1P, so the P half stands for both.
    gate, device = ("gp", "M1P") if prefix else ("g", "M1")
    figure, (voltages, currents) = new_figure(rows=2)
    for corner in STARTUP_CORNERS:
        folder = run_folder(store, "curves_startup", corner)
        colour = COLOURS[corner]
        for name, label, style in (("a", "A", "-"), (gate, gate.upper(), "--")):
            moment, value = read_curve(folder / f"curves_{name}.txt")
            voltages.plot(moment * 1e6, value, style, color=colour, lw=1.1, label=f"V({label}), {corner}")
        for name, label, style in ((device.lower(), device, "-"), ("supply", "supply", "--")):
            moment, value = read_curve(folder / f"curves_{name}.txt")
            currents.plot(moment * 1e6, value, style, color=colour, lw=1.1, label=f"I({label}), {corner}")
    voltages.set_ylabel("Voltage (V)")
    currents.set_ylabel("Current (uA)")
    currents.set_xlabel("Time (us)")
    currents.set_xlim(0, 40)
    for axis in (voltages, currents):
        axis.grid(True, color="0.9", lw=0.6)
        axis.legend(fontsize=7, loc="lower right", ncol=2, frameon=False)
    finish(figure, doc / f"{prefix}startup.png", "extracted", command)


def plot_stability(store, doc, command, prefix):
    figure, axes = new_figure(rows=2)
    for axis, name, label in zip(axes, ("kdd", "kcc"), ("K, differential", "K, common mode")):
        for corner in CORNERS:
            frequency, value = read_curve(run_folder(store, "curves_sp", corner) / f"curves_{name}.txt")
            axis.plot(frequency / 1e9, value, color=COLOURS[corner], lw=1.2, label=corner)
        axis.axhline(1.0, color="0.4", lw=0.8, ls=":")
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.set_ylabel(label)
        axis.grid(True, which="both", color="0.9", lw=0.6)
    axes[0].legend(fontsize=7, ncol=5, loc="upper right", frameon=False)
    axes[-1].set_xlabel("Frequency (GHz)")
    axes[-1].set_xlim(0.1, 10)
    finish(figure, doc / f"{prefix}stability.png", "extracted", command)


def plot_common_mode(store, doc, command, samples, prefix):
    figure, (common, balance) = new_figure(rows=2)
    for corner in CORNERS:
        folder = run_folder(store, "curves_sp", corner)
        frequency, value = read_curve(folder / "curves_scc21.txt")
        common.plot(frequency / 1e9, value, color=COLOURS[corner], lw=1.2, label=corner)
        frequency, value = read_curve(folder / "curves_balance.txt")
        balance.plot(frequency / 1e9, value, color=COLOURS[corner], lw=1.2, label=f"{corner}, no mismatch")
    carrier = [2.44] * len(samples)
    balances = [found["conversion_db"] for _, found in samples]
    balance.plot(carrier, balances, "x", color="black", ms=5, label=f"tt, {len(samples)} mismatch samples")

    # headroom above the curves for the legend
    low, high = balance.get_ylim()
    balance.set_ylim(min(low, min(balances)) - 3, max(high, max(balances)) + 16)
    for axis in (common, balance):
        shade_band(axis)
        axis.grid(True, color="0.9", lw=0.6)
    common.set_ylabel("Scc21 (dB)")
    balance.set_ylabel("Sdd21 over Scd21 (dB)")
    balance.set_xlabel("Frequency (GHz)")
    balance.set_xlim(1, 4)
    common.legend(fontsize=7, ncol=5, loc="lower center", frameon=False)
    balance.legend(fontsize=7, ncol=2, loc="upper right", frameon=False)
    finish(figure, doc / f"{prefix}common_mode.png", "extracted", command)


def plot_bias(points, doc, name, column, label, command, device="M1"):
    figure, (axis,) = new_figure()
    processes = {"tt": "tt", "ss": "ss_cold", "ff": "ff_cold"}
    for process, corner in processes.items():
        chosen = [point for point in points if point[0] == process]
        if not chosen:
            raise PlotError(f"{name}: no runs of process {process}")
        x = [point[column] for point in chosen]
        axis.plot(x, [point[-2] for point in chosen], "-o", ms=3, color=COLOURS[corner], lw=1.2,
                  label=f"supply, {BIAS_CORNERS[corner]}")
        axis.plot(x, [point[3] for point in chosen], "--s", ms=3, color=COLOURS[corner], lw=1.2,
                  label=f"{device}, {BIAS_CORNERS[corner]}")
    axis.set_xlabel(label)
    axis.set_ylabel("Current (uA)")
    axis.grid(True, color="0.9", lw=0.6)
    axis.legend(fontsize=7, ncol=3, loc="center", frameon=False)
    finish(figure, doc / f"{name}.png", "extracted", command)


# RECORD

def bias_table(title, points, currents=("m1_ua",)):
    lines = [title, "process  temp_c  vdd_v" + "".join(f"  {name:7s}" for name in currents) + " supply_ua  power_mw"]
    for point in points:
        process, temp, vdd = point[:3]
        supply, power = point[-2:]
        lines.append(f"{process:8s} {temp:6.0f} {vdd:6.2f}" + "".join(f" {value:7.1f}" for value in point[3:-2])
                     + f" {supply:9.1f} {power:9.3f}")
    return lines


def sarwi_figures(store, products):
    names = ("s22_band_min_db", "s22_band_max_db", "s21_carrier_db", "s22_carrier_db")
    band = {}
    lines = ["S22 in band and at 2.44 GHz, extracted",
             "corner      s22_band_min_db s22_band_max_db s22_carrier_db s21_carrier_db nf_carrier_db"]
    for corner in CORNERS:
        found = read_figures(run_folder(store, "curves_sp", corner) / "run.log", names)
        noise = read_figures(run_folder(store, "curves_noise", corner) / "run.log", ("nf_carrier_db",))
        band[corner] = (found["s22_band_min_db"], found["s22_band_max_db"])
        lines.append(f"{corner:11s} {found['s22_band_min_db']:15.2f} {found['s22_band_max_db']:15.2f} "
                     f"{found['s22_carrier_db']:14.2f} {found['s21_carrier_db']:14.2f} "
                     f"{noise['nf_carrier_db']:13.2f}")
    (low, low_corner), (high, high_corner) = extremes(band)
    lines.append(f"S22 in band over the corners: least {low:.2f} dB ({low_corner}), "
                 f"greatest {high:.2f} dB ({high_corner})")
    lines.append("")
    lines.append("Two-tone output at tt, -35 dBm a tone: "
                 + ", ".join(f"{name} {power:.2f} dBm" for name, power in products.items()))
    return lines


def diff_figures(store, products, samples):
    names = ("sdd22_band_min_db", "sdd22_band_max_db", "sdd21_carrier_db", "sdd22_carrier_db",
             "scc21_carrier_db", "kdd_curve_min", "kcc_curve_min")
    band = {}
    lines = ["Sdd22 in band, Sdd21, Sdd22, Scc21 and NF at 2.44 GHz, least K of both modes from 0.1 to 10 GHz, "
             "extracted",
             "corner      sdd22_band_min_db sdd22_band_max_db sdd22_carrier_db sdd21_carrier_db scc21_carrier_db "
             "nf_carrier_db kdd_min kcc_min"]
    for corner in CORNERS:
        found = read_figures(run_folder(store, "curves_sp", corner) / "run.log", names)
        noise = read_figures(run_folder(store, "curves_noise", corner) / "run.log", ("nf_carrier_db",))
        band[corner] = (found["sdd22_band_min_db"], found["sdd22_band_max_db"])
        lines.append(f"{corner:11s} {found['sdd22_band_min_db']:17.2f} {found['sdd22_band_max_db']:17.2f} "
                     f"{found['sdd22_carrier_db']:16.2f} {found['sdd21_carrier_db']:16.2f} "
                     f"{found['scc21_carrier_db']:16.2f} {noise['nf_carrier_db']:13.2f} "
                     f"{found['kdd_curve_min']:7.2f} {found['kcc_curve_min']:7.2f}")
    (low, low_corner), (high, high_corner) = extremes(band)
    lines.append(f"Sdd22 in band over the corners: least {low:.2f} dB ({low_corner}), "
                 f"greatest {high:.2f} dB ({high_corner})")
    lines.append("")
    lines.append(f"Two-tone output at tt, {TONE_PIN_DBM} dBm a tone, into 100 ohm differential: "
                 + ", ".join(f"{name} {power:.2f} dBm" for name, power in products.items()))
    lines.append("")

    # start-up
    names = ("a_peak_v", "gates_apart_peak_mv", "m1p_final_ua", "m1n_final_ua", "choke_p_final_mv",
             "choke_n_final_mv")
    lines.append("Start-up, supply then reference, 40 us")
    lines.append("corner      " + " ".join(f"{name:>19s}" for name in names))
    for corner in STARTUP_CORNERS:
        found = read_figures(run_folder(store, "curves_startup", corner) / "run.log", names)
        lines.append(f"{corner:11s} " + " ".join(f"{found[name]:19.4g}" for name in names))
    lines.append("")

    # conversions over mismatch
    nominal = read_figures(store / "samples" / "spec" / "sp" / "tt" / "run.log", CONVERSIONS)
    lines.append(f"Mode conversions at 2.44 GHz, sp bench at tt, without mismatch and over {len(samples)} "
                 "mismatch samples")
    lines.append("sample " + "".join(f" {name:>13s}" for name in CONVERSIONS))
    lines.append("none   " + "".join(f" {nominal[name]:13.2f}" for name in CONVERSIONS))
    for number, found in samples:
        lines.append(f"{number:<6d} " + "".join(f" {found[name]:13.2f}" for name in CONVERSIONS))
    for name in CONVERSIONS:
        (low, low_sample), mean, (high, high_sample) = spread(samples, name)
        lines.append(f"{name}: least {low:.2f} (sample {low_sample}), mean {mean:.2f}, "
                     f"greatest {high:.2f} (sample {high_sample})")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--design", choices=sorted(DESIGNS), default="sarwi")
    parser.add_argument("--out", type=Path, help="work folder of the runs")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    parser.add_argument("--reuse", action="store_true", help="plot the runs already in --out")
    parser.add_argument("--record", type=Path)
    arguments = parser.parse_args()

    design = DESIGNS[arguments.design]
    store = (arguments.out or ROOT / design.store).resolve()
    record = arguments.record or ROOT / design.record
    doc = arguments.doc.resolve()
    prefix = design.prefix
    planned = calls(design)
    try:
        if arguments.reuse:
            commands = (store / "commands.txt").read_text().splitlines() if (store / "commands.txt").is_file() else []
            if len(commands) != len(planned):
                raise PlotError(f"{store}: no complete set of runs to reuse")
        else:
            store.mkdir(parents=True, exist_ok=True)
            (store / "commands.txt").unlink(missing_ok=True)
            commands = simulate(design, store)
            (store / "commands.txt").write_text("\n".join(commands) + "\n")
        command = dict(zip((group for group, *_ in planned), commands))
        both = f"{command['tt']}; {command['corners']}"

        # curves
        doc.mkdir(parents=True, exist_ok=True)
        if prefix:
            for name, label in (("sdd11", "Sdd11"), ("sdd21", "Sdd21"), ("sdd22", "Sdd22")):
                plot_s_parameter(store, doc, name, label, both, prefix)
            samples = sample_figures(store / "samples" / "spec" / "sp")
            plot_common_mode(store, doc, f"{both}; {command['samples']}", samples, prefix)
            plot_stability(store, doc, both, prefix)
        else:
            for name, label in (("s11", "S11"), ("s21", "S21"), ("s22", "S22")):
                plot_s_parameter(store, doc, name, label, both)
        plot_noise(store, doc, both, prefix)
        products = plot_spectrum(store, doc, command["tt"], prefix, design.tone_load_ohm)
        plot_startup(store, doc, f"{command['tt']}; {command['startup']}", prefix)
        device = "M1P" if prefix else "M1"
        supply_points = bias_points(store / "supply" / "spec" / "operating", design.currents)
        temperature_points = bias_points(store / "temperature" / "spec" / "operating", design.currents)
        plot_bias(supply_points, doc, f"{prefix}bias_supply", 2, "Supply (V)", command["supply"], device)
        plot_bias(temperature_points, doc, f"{prefix}bias_temperature", 1, "Temperature (C)",
                  command["temperature"], device)

        # figures for the record
        if prefix:
            lines = diff_figures(store, products, samples)
        else:
            lines = sarwi_figures(store, products)
        lines.append("")
        lines += bias_table(f"Bias against supply at {NOMINAL_TEMP} C", supply_points, design.currents)
        lines.append("")
        lines += bias_table(f"Bias against temperature at {NOMINAL_VDD} V", temperature_points, design.currents)
        lines.append("")
        if prefix:
            range_points = bias_points(store / "range" / "spec" / "operating", design.currents)
            lines += bias_table("Bias at the ends of the supply and temperature range", range_points,
                                design.currents)
            process, temp, vdd, *_, supply, power = greatest_power(supply_points + temperature_points + range_points)
            lines.append(f"Greatest power of every bias point: {power:.3f} mW ({process}, {temp:g} C, {vdd:g} V, "
                         f"{supply:.1f} uA)")
            lines.append("")
        lines += ["Runs:"] + commands
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    made = "make plots (python3 tools/plots.py" + (f" --design {arguments.design})" if prefix else ")")
    text = "\n".join([f"Written by {made} from the extracted core and output match.", ""] + lines)
    print(text)
    (store / "record.txt").write_text(text + "\n")
    record.write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
