#!/usr/bin/env python3
import argparse
import math
import re
import statistics
import sys
from pathlib import Path

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")

class FigureError(Exception):
    pass


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise FigureError(f"{path}: {match[1]} = {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise FigureError(f"{path}: {match[1]} is not finite")
        figures[match[1]] = value
    if not figures:
        raise FigureError(f"{path}: no figures")
    return figures


def read_named(path, names):
    found = read_figures(path)
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"{path}: no {', '.join(missing)}")
    return {name: found[name] for name in names}


def margins(operating, saturation):
    """VDS from the nets of one run less VDSAT of the same device from a schematic run, in mV,
    for every device that the saturation run gives a margin"""
    devices = [name[len("margin_"):-len("_mv")] for name in saturation
               if name.startswith("margin_") and name.endswith("_mv")]
    if not devices:
        raise FigureError("no margin_*_mv in the saturation run")
    result = {}
    for device in devices:
        nets = [figure for figure in (f"vds_{device}_mv", f"vsd_{device}_mv") if figure in operating]
        if not nets:
            raise FigureError(f"no vds_{device}_mv or vsd_{device}_mv")
        if f"vdsat_{device}_mv" not in saturation:
            raise FigureError(f"no vdsat_{device}_mv")
        result[device] = operating[nets[0]] - saturation[f"vdsat_{device}_mv"]
    return result


def worst(margins_by_device):
    device = min(margins_by_device, key=margins_by_device.get)
    return device, margins_by_device[device]


def sample_runs(folder, count):
    """Figures of every sample run in a bench's folder, which must hold samples 1 to count alone."""
    folder = Path(folder)
    logs = sorted(folder.glob("*_sample_*/run.log"), key=sample_number)
    if len(logs) != count:
        raise FigureError(f"{folder}: {len(logs)} sample runs, {count} expected")
    numbers = [sample_number(log) for log in logs]
    if numbers != list(range(1, count + 1)):
        raise FigureError(f"{folder}: samples {numbers[0]} to {numbers[-1]}, 1 to {count} expected")
    return {log: read_figures(log) for log in logs}


def sample_number(log):
    name = Path(log).parent.name
    number = name.rpartition("_sample_")[2]
    if not number.isdigit():
        raise FigureError(f"{log}: {name} is not a sample run")
    return int(number)


def spread(runs, figure):
    """Mean, sigma, least and greatest of one figure over sample runs; every run must print it."""
    values = []
    for path, figures in runs.items():
        if figure not in figures:
            raise FigureError(f"{path}: no {figure}")
        values.append(figures[figure])
    if len(values) < 2:
        raise FigureError(f"{figure}: fewer than two samples")
    return statistics.fmean(values), statistics.stdev(values), min(values), max(values)


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    margin = commands.add_parser("margins", help="VDS - VDSAT of every bias and signal device")
    margin.add_argument("operating", type=Path, help="run.log of the operating bench")
    margin.add_argument("saturation", type=Path, help="run.log of the saturation bench, schematic")
    samples = commands.add_parser("samples", help="spread of figures over mismatch samples")
    samples.add_argument("folder", type=Path, help="folder of the bench's corner runs")
    samples.add_argument("figures", nargs="+")
    samples.add_argument("--count", type=int, required=True, help="samples expected")
    arguments = parser.parse_args()

    try:
        if arguments.command == "margins":
            result = margins(read_figures(arguments.operating), read_figures(arguments.saturation))
            print(" ".join(f"{device}={value:.0f}" for device, value in result.items()))
            device, value = worst(result)
            print(f"worst {device} {value:.0f} mV")
        else:
            runs = sample_runs(arguments.folder, arguments.count)
            for figure in arguments.figures:
                mean, sigma, least, greatest = spread(runs, figure)
                print(f"{figure}: mean {mean:.4g}, sigma {sigma:.3g} ({100 * sigma / abs(mean):.2f}%), "
                      f"{least:.4g} to {greatest:.4g}, {len(runs)} samples")
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
