#!/usr/bin/env python3
import argparse
import math
import re
import statistics
import sys
from pathlib import Path

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")

# Each device's drain-source voltage on the net side, against its VDSAT in the saturation bench
DEVICES = {
    "m1": "vds_m1_mv", "m2": "vds_m2_mv", "mb": "vds_mb_mv", "mr": "vds_mr_mv", "mn": "vds_mn_mv",
    "mnc": "vds_mnc_mv", "mc": "vds_mc_mv", "mp1": "vsd_mp1_mv", "mp2": "vsd_mp2_mv",
}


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
    """VDS from the nets of one run less VDSAT of the same device from a schematic run, in mV."""
    result = {}
    for device, net_figure in DEVICES.items():
        for needed, figures in ((net_figure, operating), (f"vdsat_{device}_mv", saturation)):
            if needed not in figures:
                raise FigureError(f"no {needed}")
        result[device] = operating[net_figure] - saturation[f"vdsat_{device}_mv"]
    return result


def worst(margins_by_device):
    device = min(margins_by_device, key=margins_by_device.get)
    return device, margins_by_device[device]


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
            logs = sorted(arguments.folder.glob("*_sample_*/run.log"))
            if len(logs) != arguments.count:
                raise FigureError(f"{arguments.folder}: {len(logs)} sample runs, {arguments.count} expected")
            runs = {log: read_figures(log) for log in logs}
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
