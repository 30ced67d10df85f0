import argparse
import concurrent.futures
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np

from model.bench import OSDI, TONE_PIN_DBM, TONES, TRANSIENT_START, TRANSIENT_WINDOW, model_twotone_deck, \
    twotone_iip3, twotone_post
from model.fit import ROOT, FitError, fixture_lines, read_log, run_deck
from tools.rerun import RerunError, rerun

RUN = ROOT / "build" / "signoff" / "sarwi.sim.model" / "spec" / "model" / "tt"
SIM = ["signoff", "sim", "signoff/sarwi.toml", "model", "--corner", "tt", "--samples", "0"]
LEVELS_DBM = np.arange(-50.0, -9.5, 1.0)
SLOPE_LEVELS_DBM = (-50.0, -46.0)        # low enough that fifth-order terms stay out of the slope
CARRIER = 2.44e9
TONE_SIM = ["signoff", "sim", "signoff/sarwi.toml", "tone", "--corner", "tt", "--samples", "0"]
TONE_RUN = ROOT / "build" / "signoff" / "sarwi.sim.tone"
CHECK_LEVELS_DBM = (-30.0, -25.0, -20.0, -15.0, -10.0)    # transistor spot checks of the gain


def single_tone_gain(folder, name, head, card, fixture, pin):
    deck, names = model_twotone_deck(head, card, fixture, pin, f"{name}.txt", OSDI, tones=(CARRIER,))
    run_deck(folder, name, deck, names)
    post = twotone_post()
    try:
        power, = post.tone_powers(Path(folder) / f"{name}.txt", [CARRIER], TRANSIENT_START, TRANSIENT_WINDOW, 50.0)
    except post.PostError as error:
        raise FitError(str(error)) from None
    return power - pin


def transistor_gains(levels, workers=3):
    """gain of the extracted LNA at tt from the tone bench, rerun at each input level"""
    result = subprocess.run(TONE_SIM, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise FitError(f"{' '.join(TONE_SIM)} failed:\n{result.stdout}{result.stderr}")

    def run(level):
        folder = ROOT / "build" / "linearity" / "transistors" / f"pin{-level:.0f}"
        try:
            done = rerun(TONE_RUN, "tone", folder, [(r"^\.param pin=-35 ", f".param pin={level:g} ")])
        except RerunError as error:
            raise FitError(str(error)) from None
        if done.status != 0:
            raise FitError(f"{done.folder / 'run.log'}: ngspice exited with {done.status}")
        return read_log(done.folder / "run.log", ["gain_db"])["gain_db"]

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run, levels))


def crossing(levels, values, target):
    """first input level where values reach target, interpolated; None where they never do"""
    for index in range(1, len(levels)):
        low, high = values[index - 1] - target, values[index] - target
        if low == 0:
            return levels[index - 1]
        if low * high < 0:
            return levels[index - 1] + (levels[index] - levels[index - 1]) * low / (low - high)
    return None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default="records/linearity.txt")
    parser.add_argument("--plot", default="doc/linearity.png")
    parser.add_argument("--reuse", action="store_true", help="read the last model run at tt instead of running it")
    arguments = parser.parse_args()

    try:
        if not arguments.reuse:
            result = subprocess.run(SIM, cwd=ROOT, capture_output=True, text=True)
            if result.returncode != 0:
                raise FitError(f"{' '.join(SIM)} failed:\n{result.stdout}{result.stderr}")
        card_path = RUN / "model_card.spice"
        header_path = RUN / "header.spice"
        for path in (card_path, header_path):
            if not path.is_file():
                raise FitError(f"{path}: missing")
        card = card_path.read_text().strip()
        head = [line for line in header_path.read_text().splitlines()
                if re.match(r"\.(temp|param vdd)\b", line)]
        if len(head) != 2:
            raise FitError(f"{header_path}: no .temp and .param vdd lines")
        fixture = fixture_lines(ROOT / "bench" / "feed.spice")
        if not OSDI.is_file():
            raise FitError(f"{OSDI}: missing (make model)")

        # model alone, outside signoff's start-up file
        os.environ.pop("SPICE_USERINIT_DIR", None)
        folder = ROOT / "build" / "linearity"
        folder.mkdir(parents=True, exist_ok=True)
        gains, fundamentals, products = [], [], []
        for pin in LEVELS_DBM:
            gains.append(single_tone_gain(folder, f"tone_{-pin:.0f}", head, card, fixture, pin))
            fundamental, product, _ = twotone_iip3(folder, f"twotone_{-pin:.0f}", head, card, fixture, pin,
                                                   OSDI)
            fundamentals.append(fundamental)
            products.append(product)
        checks = transistor_gains(CHECK_LEVELS_DBM)
    except FitError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    gains = np.array(gains)
    fundamentals = np.array(fundamentals)
    products = np.array(products)
    low = [list(LEVELS_DBM).index(level) for level in SLOPE_LEVELS_DBM]
    slope = (products[low[1]] - products[low[0]]) / (SLOPE_LEVELS_DBM[1] - SLOPE_LEVELS_DBM[0])
    iip3_low = SLOPE_LEVELS_DBM[0] + (fundamentals[low[0]] - products[low[0]]) / 2
    at_35 = list(LEVELS_DBM).index(TONE_PIN_DBM)
    iip3_35 = TONE_PIN_DBM + (fundamentals[at_35] - products[at_35]) / 2
    small_signal = gains[0]
    compression = crossing(LEVELS_DBM, gains, small_signal - 1)
    expansion = crossing(LEVELS_DBM, gains, small_signal + 1)

    # record
    lines = [
        "Linearity of the Verilog-A model (tagged model), fitted at tt on the extracted core",
        f"Made by: make linearity (python3 -m model.linearity), from the model run of: {shlex.join(SIM)}",
        f"Model card: {card}",
        "",
        f"Single tone at {CARRIER / 1e9:.2f} GHz for the gain, two tones at {TONES[0] / 1e9:.3f} and "
        f"{TONES[1] / 1e9:.3f} GHz for IM3, 50 ohm source and load, transient of "
        f"{(TRANSIENT_START + TRANSIENT_WINDOW) * 1e9:.0f} ns at 1 ps with the last {TRANSIENT_WINDOW * 1e9:.0f} ns "
        "in the DFT.",
        "",
        f"{'Pin a tone (dBm)':>17} {'Gain (dB)':>10} {'Fundamental (dBm)':>18} {'IM3 (dBm)':>10}",
    ]
    for pin, gain, fundamental, product in zip(LEVELS_DBM, gains, fundamentals, products):
        lines.append(f"{pin:17.1f} {gain:10.3f} {fundamental:18.3f} {product:10.3f}")
    lines += [
        "",
        f"Small-signal gain: {small_signal:.3f} dB",
        f"IM3 slope from {SLOPE_LEVELS_DBM[0]:.0f} to {SLOPE_LEVELS_DBM[1]:.0f} dBm: {slope:.3f} dB/dB",
        f"IIP3 from the {SLOPE_LEVELS_DBM[0]:.0f} dBm point: {iip3_low:.2f} dBm",
        f"IIP3 from the {TONE_PIN_DBM:.0f} dBm point: {iip3_35:.2f} dBm",
        "Input P1dB (1 dB compression): " + (f"{compression:.2f} dBm" if compression is not None
                                             else f"not reached up to {LEVELS_DBM[-1]:.0f} dBm"),
        "Input 1 dB expansion: " + (f"{expansion:.2f} dBm" if expansion is not None
                                    else f"not reached up to {LEVELS_DBM[-1]:.0f} dBm"),
    ]
    model_at = [gains[list(LEVELS_DBM).index(level)] for level in CHECK_LEVELS_DBM]
    check_compression = crossing(CHECK_LEVELS_DBM, checks, small_signal - 1)
    lines += [
        "",
        f"Transistors (extracted core, tone bench at tt, {shlex.join(TONE_SIM)} rerun at each level), "
        "gain against the model:",
        f"{'Pin (dBm)':>10} {'Transistors (dB)':>17} {'Model (dB)':>11} {'Model less transistors (dB)':>28}",
    ]
    for level, transistor, model in zip(CHECK_LEVELS_DBM, checks, model_at):
        lines.append(f"{level:10.1f} {transistor:17.3f} {model:11.3f} {model - transistor:28.3f}")
    lines.append("Input P1dB of the transistors, interpolated between these levels against the model's small-signal "
                 "gain: " + (f"{check_compression:.2f} dBm" if check_compression is not None
                             else f"not reached up to {CHECK_LEVELS_DBM[-1]:.0f} dBm"))
    record = ROOT / arguments.record
    record.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    # curve
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=80)
    axes.plot(LEVELS_DBM, LEVELS_DBM + gains, "o-", markersize=3, label="one tone, model")
    axes.plot(LEVELS_DBM, fundamentals, "-", linewidth=1, label="two tones, a tone, model")
    axes.plot(LEVELS_DBM, products, "s-", markersize=3, label="IM3, model")
    axes.plot(CHECK_LEVELS_DBM, np.array(CHECK_LEVELS_DBM) + np.array(checks), "x", color="black",
              label="one tone, transistors")
    axes.plot(LEVELS_DBM, LEVELS_DBM + small_signal, ":", color="gray", linewidth=1)
    axes.plot(LEVELS_DBM, products[low[0]] + 3 * (LEVELS_DBM - LEVELS_DBM[low[0]]), ":", color="gray", linewidth=1)
    axes.set_xlabel("Input power a tone (dBm)")
    axes.set_ylabel("Output power a tone (dBm)")
    axes.set_title(f"tt, model: IIP3 {iip3_low:.1f} dBm, input P1dB {compression:.1f} dBm"
                   if compression is not None else f"tt, model: IIP3 {iip3_low:.1f} dBm", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / arguments.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
