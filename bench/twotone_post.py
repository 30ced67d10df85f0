#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

# Linear interpolation at n points a cycle errs by up to (2 pi / n)^2 / 8 of a tone's amplitude,
# and that error can land in the IM3 bins. A thinner trace is refused for that reason.
MINIMUM_POINTS_PER_CYCLE = 100


class PostError(Exception):
    pass


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    if not path.is_file():
        raise PostError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].split():
        raise PostError(f"{path}: empty")

    # header of vector names
    header = lines[0].split()
    if len(header) != 2:
        raise PostError(f"{path}:1: expected two vector names, got {lines[0]!r}")
    if is_number(header[0]):
        raise PostError(f"{path}:1: header line holds numbers, not vector names")

    # rows of time and voltage
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PostError(f"{path}:{number}: garbled line {line!r}") from None
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise PostError(f"{path}:{number}: garbled line {line!r}")
        rows.append(values)
    if not rows:
        raise PostError(f"{path}: no data rows")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise PostError(f"{path}: time is not monotonic")
    return data[:, 0], data[:, 1]


def tone_powers(path, frequencies, start, window, load):
    time, voltage = read_wrdata(path)

    # window coverage
    stop = start + window
    tolerance = 1e-9 * window
    if time[0] > start + tolerance or time[-1] < stop - tolerance:
        raise PostError(
            f"{path}: data span {time[0]:.4g} s to {time[-1]:.4g} s "
            f"does not cover {start:.4g} s to {stop:.4g} s")

    # uniform grid at the native density
    inside = np.count_nonzero((time >= start - tolerance) & (time <= stop + tolerance))
    needed = int(math.ceil(MINIMUM_POINTS_PER_CYCLE * max(frequencies) * window))
    if inside < needed:
        raise PostError(f"{path}: {inside} points in the window, at least {needed} needed")
    grid = start + window * np.arange(inside) / inside
    samples = np.interp(grid, time, voltage)

    # exact bins
    spectrum = np.fft.rfft(samples) / inside
    powers = []
    for frequency in frequencies:
        amplitude = 2 * abs(spectrum[round(frequency * window)])
        if amplitude <= 0:
            raise PostError(f"{path}: no signal at {frequency:.6g} Hz")
        powers.append(10 * math.log10(amplitude**2 / (2 * load) / 1e-3))
    return powers


def two_tone(path, pin, frequencies, arguments):
    powers = tone_powers(path, frequencies, arguments.start, arguments.window, arguments.load)
    fundamental = (powers[0] + powers[1]) / 2
    product = (powers[2] + powers[3]) / 2
    return fundamental, product, pin + (fundamental - product) / 2


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--pin", type=float, required=True, help="dBm a tone of the IIP3 run")
    parser.add_argument("--slope-pin", type=float, help="dBm a tone of the slope run, if there is one")
    parser.add_argument("--load", type=float, default=50.0)
    parser.add_argument("--start", type=float, default=10e-9)
    parser.add_argument("--window", type=float, default=50e-9)
    parser.add_argument("--f1", type=float, default=2.420e9)
    parser.add_argument("--f2", type=float, default=2.460e9)
    arguments = parser.parse_args()

    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise PostError("SIGNOFF_DIR is not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        if arguments.slope_pin is not None and arguments.slope_pin == arguments.pin:
            raise PostError("--pin and --slope-pin must differ")
        if arguments.load <= 0 or arguments.window <= 0:
            raise PostError("--load and --window must be positive")

        # tones and third-order products
        f1, f2 = arguments.f1, arguments.f2
        frequencies = [f1, f2, 2 * f1 - f2, 2 * f2 - f1]
        for frequency in frequencies:
            cycles = frequency * arguments.window
            if frequency <= 0 or abs(cycles - round(cycles)) > 1e-6:
                raise PostError(
                    f"{frequency:.6g} Hz is {cycles:.6g} cycles of the window, not a whole number")

        fundamental, product, iip3 = two_tone(folder / "twotone_iip3.txt", arguments.pin,
                                              frequencies, arguments)
        if arguments.slope_pin is not None:
            _, slope_product, slope_iip3 = two_tone(folder / "twotone_slope.txt", arguments.slope_pin,
                                                    frequencies, arguments)
    except PostError as error:
        print(f"twotone_post: {error}", file=sys.stderr)
        return 1

    print(f"iip3_dbm = {iip3:.3f}")
    print(f"gain_2tone_db = {fundamental - arguments.pin:.3f}")
    if arguments.slope_pin is not None:
        print(f"iip3_slope_run_dbm = {slope_iip3:.3f}")
        print(f"im3_slope = {(product - slope_product) / (arguments.pin - arguments.slope_pin):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
