#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

# One line a device: onoise_<kind>.<path> = value, the device's whole output noise density.
DEVICE_LINE = re.compile(r"^onoise_([a-z])\.(\S+?)(?:\.nsg13_[lh]v_[np]mos|\.nr1|\.r1) = (\S+)$")
BENCH_LINE = re.compile(r"^onoise_(r(?!source)[a-z]+) = (\S+)$")
GAIN_LINE = re.compile(r"^gain_squared = (\S+)$")
NF_LINE = re.compile(r"^nf_db = (\S+)$")
BOLTZMANN = 1.380649e-23

GROUPS = {
    "xdut.xcore.xm1": "M1",
    "xdut.xcore.xm2": "M2",
    "xdut.xlg": "Lg",
    "xdut.xls": "Ls",
    "xdut.xld": "Ld",
    "xdut.xcore.xrchoke": "Rchoke",
    "xdut.xcore.xcext": "C_ext",
}


class BudgetError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BudgetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise BudgetError(f"{where}: {text!r} is not a noise density")
    return value


def read_log(path):
    if not path.is_file():
        raise BudgetError(f"{path}: missing")
    gain_squared, nf_db, devices = None, None, {}
    for count, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        line = line.strip()
        where = f"{path}:{count}"
        if match := GAIN_LINE.match(line):
            gain_squared = number(match[1], where)
        elif match := NF_LINE.match(line):
            nf_db = number(match[1], where)
        elif match := DEVICE_LINE.match(line):
            devices[match[2]] = number(match[3], where)
        elif match := BENCH_LINE.match(line):
            devices[match[1]] = number(match[2], where)
    if not gain_squared:
        raise BudgetError(f"{path}: no gain_squared line")
    if nf_db is None:
        raise BudgetError(f"{path}: no nf_db line")
    if not devices:
        raise BudgetError(f"{path}: no per-device noise lines")
    return gain_squared, nf_db, devices


def budget(gain_squared, devices):
    """F - 1 shares by group: each device's output noise power over that of a 290 K, 50 ohm source."""
    reference = 4 * BOLTZMANN * 290 * 50 * gain_squared
    shares = {}
    for path, density in devices.items():
        group = GROUPS.get(path, "other")
        shares[group] = shares.get(group, 0.0) + density**2 / reference
    return shares


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("log", type=Path, help="run.log of the noise bench")
    args = parser.parse_args()
    try:
        gain_squared, nf_db, devices = read_log(args.log)
    except BudgetError as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        return 1
    shares = budget(gain_squared, devices)
    total = sum(shares.values())
    for group in [*GROUPS.values(), "other"]:
        print(f"{group:8s} {shares.get(group, 0.0):.3f}")
    print(f"F - 1 = {total:.3f}, NF = {10 * math.log10(1 + total):.2f} dB (bench nf_db = {nf_db:.2f} dB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
