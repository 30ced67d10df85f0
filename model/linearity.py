import argparse
import concurrent.futures
import importlib
import os
import re
import shlex
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from model.bench import twotone_post
from model.fit import ROOT, FitError, read_log, run_deck
from tools.rerun import RerunError, rerun, signoff_sim, sim_command

LEVELS_DBM = np.arange(-50.0, -9.5, 1.0)
SLOPE_LEVELS_DBM = (-50.0, -46.0)        # low enough that fifth-order terms stay out of the slope
CHECK_LEVELS_DBM = (-30.0, -25.0, -20.0, -15.0, -10.0)    # transistor spot checks of the gain
TONE_PIN_DBM = -35.0                     # the transistors' two-tone bench and the comparison of IIP3
CARRIER = 2.44e9
IIP3_GOAL_DB = 1.0
BENCHES = ("model", "tone", "twotone")
PIN_LINE = r"^\.param pin=-35 "

# One entry a design. bench names the model bench's module, with OSDI, TONES, TRANSIENT_START,
# TRANSIENT_WINDOW and model_twotone_deck(head, card, fixture, pin, output, osdi, tones), and fixture
# a function that gives the benches' supply feed. load is the ohms that the model deck's output
# vector drives. terms are fitted figures of model_parameters.txt that the record quotes.
Design = namedtuple("Design", "config bench fixture load record plot about terms")
DESIGNS = {
    "sarwi": Design(config="signoff/sarwi.toml", bench="model.bench", fixture="model.fit:fixture_lines", load=50.0,
                    record="records/linearity.txt", plot="doc/linearity.png",
                    about="sarwi's Verilog-A model, fitted at tt from block runs of lna_core and output_match",
                    terms=(("g3", "g3 from the core's two-tone block run (S/V^2)"),
                           ("g3_sweep", "g3 from the DC gate sweep, not used (S/V^2)"))),
    "sarwi_diff": Design(config="signoff/sarwi_diff.toml", bench="model.bench_diff",
                         fixture="model.fit_diff:diff_fixture_lines", load=100.0,
                         record="records/linearity_diff.txt", plot="doc/linearity_diff.png",
                         about="sarwi_diff's Verilog-A model, fitted at tt from block runs of lna_core_diff and "
                               "output_match",
                         terms=(("g3_p", "g3 of the P half from the core's two-tone block run (S/V^2)"),
                                ("g3_n", "g3 of the N half from the core's two-tone block run (S/V^2)"),
                                ("g3_sweep_p", "g3 of the P half from the DC gate sweep, not used (S/V^2)"))),
}


def attribute(name):
    module, _, member = name.partition(":")
    return getattr(importlib.import_module(module), member)


# MODEL

def model_powers(design, folder, name, head, card, fixture, pin, tones):
    """output powers (dBm) of the model at tones, then at 2 f1 - f2 and 2 f2 - f1 for two tones"""
    bench = importlib.import_module(design.bench)
    deck, names = bench.model_twotone_deck(head, card, fixture, pin, f"{name}.txt", bench.OSDI, tones=tones)
    run_deck(folder, name, deck, names)
    frequencies = list(tones)
    if len(tones) == 2:
        frequencies += [2 * tones[0] - tones[1], 2 * tones[1] - tones[0]]
    post = twotone_post()
    try:
        return post.tone_powers(Path(folder) / f"{name}.txt", frequencies, bench.TRANSIENT_START,
                                bench.TRANSIENT_WINDOW, design.load)
    except post.PostError as error:
        raise FitError(str(error)) from None


def model_sweep(design, folder, head, card, fixture):
    """gain, two-tone fundamental and IM3 of the model at every level"""
    bench = importlib.import_module(design.bench)
    gains, fundamentals, products = [], [], []
    for pin in LEVELS_DBM:
        power, = model_powers(design, folder, f"tone_{-pin:.0f}", head, card, fixture, pin, (CARRIER,))
        gains.append(power - pin)
        powers = model_powers(design, folder, f"twotone_{-pin:.0f}", head, card, fixture, pin, bench.TONES)
        fundamentals.append((powers[0] + powers[1]) / 2)
        products.append((powers[2] + powers[3]) / 2)
    return np.array(gains), np.array(fundamentals), np.array(products)


# TRANSISTORS

def transistor_gains(made, work, levels, workers=2):
    """gain of the tone bench, rerun at each input level"""
    def run(level):
        try:
            done = rerun(made, "tone", work / f"pin{-level:.0f}", [(PIN_LINE, f".param pin={level:g} ")])
        except RerunError as error:
            raise FitError(str(error)) from None
        if done.status != 0:
            raise FitError(f"{done.folder / 'run.log'}: ngspice exited with {done.status}")
        return read_log(done.folder / "run.log", ["gain_db"])["gain_db"]

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run, levels))


def transistor_twotone(made):
    """IIP3, fundamental and IM3 output powers (dBm) of the two-tone bench at its own level"""
    figures = read_log(Path(made) / "spec" / "twotone" / "tt" / "post.log", ["iip3_dbm", "gain_2tone_db"])
    fundamental = TONE_PIN_DBM + figures["gain_2tone_db"]
    return figures["iip3_dbm"], fundamental, fundamental - 2 * (figures["iip3_dbm"] - TONE_PIN_DBM)


# FIGURES

def crossing(levels, values, target):
    """first input level where values reach target, interpolated; None where they never do"""
    for index in range(1, len(levels)):
        low, high = values[index - 1] - target, values[index] - target
        if low == 0:
            return levels[index - 1]
        if low * high < 0:
            return levels[index - 1] + (levels[index] - levels[index - 1]) * low / (low - high)
    return None


def iip3_at(levels, fundamentals, products, level):
    index = list(levels).index(level)
    return level + (fundamentals[index] - products[index]) / 2


def level_text(level, last):
    return f"{level:.2f} dBm" if level is not None else f"not reached up to {last:.0f} dBm"


def read_card(made):
    """the model card and the .temp and .param vdd lines of the model run"""
    run = Path(made) / "spec" / "model" / "tt"
    for path in (run / "model_card.spice", run / "header.spice", run / "model_parameters.txt"):
        if not path.is_file():
            raise FitError(f"{path}: missing")
    card = (run / "model_card.spice").read_text().strip()
    head = [line for line in (run / "header.spice").read_text().splitlines()
            if re.match(r"\.(temp|param vdd)\b", line)]
    if len(head) != 2:
        raise FitError(f"{run / 'header.spice'}: no .temp and .param vdd lines")
    return card, head, run / "model_parameters.txt"


# RECORD AND PLOT

def record_lines(design, invocation, command, card, terms, sweep, checks, twotone):
    gains, fundamentals, products = sweep
    low = [list(LEVELS_DBM).index(level) for level in SLOPE_LEVELS_DBM]
    slope = (products[low[1]] - products[low[0]]) / (SLOPE_LEVELS_DBM[1] - SLOPE_LEVELS_DBM[0])
    small_signal = gains[0]
    model_iip3 = iip3_at(LEVELS_DBM, fundamentals, products, TONE_PIN_DBM)
    transistor_iip3, transistor_fundamental, transistor_product = twotone
    error = model_iip3 - transistor_iip3
    bench = importlib.import_module(design.bench)
    tones = bench.TONES
    lines = [
        f"Linearity of {design.about} (tagged model), against its transistors (tagged extracted), at tt",
        f"Made by: {invocation}, from: {command}",
        f"Model card: {card}",
        *[f"{label}: {terms[name]:.5g}" for name, label in design.terms],
        "",
        f"Single tone at {CARRIER / 1e9:.2f} GHz for the gain, two tones at {tones[0] / 1e9:.3f} and "
        f"{tones[1] / 1e9:.3f} GHz for IM3, {design.load:g} ohm source and load, transient of "
        f"{(bench.TRANSIENT_START + bench.TRANSIENT_WINDOW) * 1e9:.0f} ns at 1 ps with the last "
        f"{bench.TRANSIENT_WINDOW * 1e9:.0f} ns in the DFT.",
        "",
        f"{'Pin a tone (dBm)':>17} {'Gain (dB)':>10} {'Fundamental (dBm)':>18} {'IM3 (dBm)':>10}",
    ]
    for pin, gain, fundamental, product in zip(LEVELS_DBM, gains, fundamentals, products):
        lines.append(f"{pin:17.1f} {gain:10.3f} {fundamental:18.3f} {product:10.3f}")
    lines += [
        "",
        f"Small-signal gain: {small_signal:.3f} dB",
        f"IM3 slope from {SLOPE_LEVELS_DBM[0]:.0f} to {SLOPE_LEVELS_DBM[1]:.0f} dBm: {slope:.3f} dB/dB",
        f"IIP3 from the {SLOPE_LEVELS_DBM[0]:.0f} dBm point: "
        f"{iip3_at(LEVELS_DBM, fundamentals, products, SLOPE_LEVELS_DBM[0]):.2f} dBm",
        f"IIP3 from the {TONE_PIN_DBM:.0f} dBm point: {model_iip3:.2f} dBm",
        "Input P1dB (1 dB compression): " + level_text(crossing(LEVELS_DBM, gains, small_signal - 1), LEVELS_DBM[-1]),
        "Input 1 dB expansion: " + level_text(crossing(LEVELS_DBM, gains, small_signal + 1), LEVELS_DBM[-1]),
        "",
        "Transistors, tone bench rerun at each level, gain against the model:",
        f"{'Pin (dBm)':>10} {'Transistors (dB)':>17} {'Model (dB)':>11} {'Model less transistors (dB)':>28}",
    ]
    for level, transistor in zip(CHECK_LEVELS_DBM, checks):
        model = gains[list(LEVELS_DBM).index(level)]
        lines.append(f"{level:10.1f} {transistor:17.3f} {model:11.3f} {model - transistor:28.3f}")
    lines += [
        "Input P1dB of the transistors, interpolated between these levels against the model's small-signal gain: "
        + level_text(crossing(CHECK_LEVELS_DBM, checks, small_signal - 1), CHECK_LEVELS_DBM[-1]),
        "",
        f"Transistors, two-tone bench at {TONE_PIN_DBM:.0f} dBm a tone: fundamental {transistor_fundamental:.3f} dBm, "
        f"IM3 {transistor_product:.3f} dBm, IIP3 {transistor_iip3:.2f} dBm",
        f"Model IIP3 less the transistors' at {TONE_PIN_DBM:.0f} dBm a tone: {error:+.2f} dB "
        + (f"(within the {IIP3_GOAL_DB:g} dB goal)" if abs(error) <= IIP3_GOAL_DB
           else f"(unmet: the goal is within {IIP3_GOAL_DB:g} dB)"),
    ]
    return lines


def plot(path, sweep, checks, twotone, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    gains, fundamentals, products = sweep
    low = list(LEVELS_DBM).index(SLOPE_LEVELS_DBM[0])
    _, transistor_fundamental, transistor_product = twotone
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=80)
    axes.plot(LEVELS_DBM, LEVELS_DBM + gains, "o-", markersize=3, label="one tone, model")
    axes.plot(LEVELS_DBM, fundamentals, "-", linewidth=1, label="two tones, a tone, model")
    axes.plot(LEVELS_DBM, products, "s-", markersize=3, label="IM3, model")
    axes.plot(CHECK_LEVELS_DBM, np.array(CHECK_LEVELS_DBM) + np.array(checks), "x", color="black",
              label="one tone, transistors")
    axes.plot([TONE_PIN_DBM, TONE_PIN_DBM], [transistor_fundamental, transistor_product], "D", color="black",
              markersize=4, label="two tones and IM3, transistors")
    axes.plot(LEVELS_DBM, LEVELS_DBM + gains[0], ":", color="gray", linewidth=1)
    axes.plot(LEVELS_DBM, products[low] + 3 * (LEVELS_DBM - LEVELS_DBM[low]), ":", color="gray", linewidth=1)
    axes.set_xlabel("Input power a tone (dBm)")
    axes.set_ylabel("Output power a tone (dBm)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


# MAIN

def run_design(name, design, work, reuse):
    made = work / name
    command = shlex.join(sim_command(design.config, BENCHES, made, ["tt"]))
    if not reuse:
        work.mkdir(parents=True, exist_ok=True)
        try:
            signoff_sim(design.config, BENCHES, made, ["tt"])
        except RerunError as error:
            raise FitError(str(error)) from None
    card, head, parameters = read_card(made)
    terms = read_log(parameters, [figure for figure, _ in design.terms])
    twotone = transistor_twotone(made)

    # The model runs alone, outside signoff's start-up file, and loads its own OSDI file.
    environment = os.environ.pop("SPICE_USERINIT_DIR", None)
    try:
        folder = work / f"{name}_model"
        folder.mkdir(parents=True, exist_ok=True)
        sweep = model_sweep(design, folder, head, card, attribute(design.fixture)())
    finally:
        if environment is not None:
            os.environ["SPICE_USERINIT_DIR"] = environment
    checks = transistor_gains(made, work / f"{name}_transistors", CHECK_LEVELS_DBM)
    return command, card, terms, sweep, checks, twotone


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.linearity")
    parser.add_argument("designs", nargs="*", default=sorted(DESIGNS), help=f"of {', '.join(sorted(DESIGNS))}")
    parser.add_argument("--work", default="build/linearity", help="folder for every run")
    parser.add_argument("--reuse", action="store_true", help="read the last runs of signoff sim instead of running them")
    arguments = parser.parse_args(argv)
    invocation = shlex.join(["python3", "-m", "model.linearity", *(sys.argv[1:] if argv is None else argv)])
    unknown = [name for name in arguments.designs if name not in DESIGNS]
    if unknown:
        parser.error(f"unknown design {', '.join(unknown)}")
    work = (ROOT / arguments.work).resolve()

    for name in arguments.designs:
        design = DESIGNS[name]
        try:
            command, card, terms, sweep, checks, twotone = run_design(name, design, work, arguments.reuse)
        except FitError as error:
            print(f"linearity: {name}: {error}", file=sys.stderr)
            return 1
        lines = record_lines(design, invocation, command, card, terms, sweep, checks, twotone)
        (ROOT / design.record).write_text("\n".join(lines) + "\n")
        print("\n".join(lines))
        model_iip3 = iip3_at(LEVELS_DBM, sweep[1], sweep[2], TONE_PIN_DBM)
        plot(ROOT / design.plot, sweep, checks, twotone,
             f"{name} at tt: IIP3 {model_iip3:.2f} dBm model, {twotone[0]:.2f} dBm transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
