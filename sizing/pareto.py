import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

from sizing import lna, search  # noqa: E402


def plot(points, frontier, shipped, floor, path):
    figure, axes = pyplot.subplots(figsize=(6.4, 4.2), dpi=100)
    held = [point for point in points if point.slow_gain_db >= floor]
    short = [point for point in points if point.slow_gain_db < floor]
    axes.scatter([p.power_mw for p in short], [p.nf_db for p in short], s=6, color="0.8",
                 label=f"gain at ss_hot under {floor:g} dB")
    axes.scatter([p.power_mw for p in held], [p.nf_db for p in held], s=6, color="tab:blue",
                 label=f"gain at ss_hot {floor:g} dB or more")
    axes.plot([p.power_mw for p in frontier], [p.nf_db for p in frontier], "-o", color="tab:red",
              markersize=4, label="Pareto frontier")
    axes.plot([shipped.power_mw], [shipped.nf_db], "*", color="black", markersize=12,
              label=f"shipped design ({shipped.gain_db:.1f} dB, ss_hot {shipped.slow_gain_db:.1f} dB)")
    axes.set_xlabel("Power at 1.2 V (mW), bias branches included")
    axes.set_ylabel("NF at 2.44 GHz, tt (dB)")
    axes.set_ylim(1.5, 5.0)
    axes.grid(True, color="0.9")
    axes.legend(fontsize=8, loc="upper right")
    axes.set_title("Sizing search on SG13G2 (calculated)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.pareto")
    parser.add_argument("--tables", default=lna.TABLE_FOLDER, type=Path)
    parser.add_argument("--floor", default=search.SLOW_GAIN_FLOOR, type=float)
    parser.add_argument("--out", default=Path("doc/pareto.png"), type=Path)
    arguments = parser.parse_args(argv)

    typical = lna.corner_tables("tt", arguments.tables)
    slow = lna.corner_tables("ss_hot", arguments.tables)
    result = search.search(typical, slow)
    frontier = search.pareto(result.points, arguments.floor)
    shipped = search.shipped_point(typical, slow)
    plot(result.points, frontier, shipped, arguments.floor, arguments.out)
    print(f"{arguments.out}: {len(result.points)} designs, {len(frontier)} on the frontier")


if __name__ == "__main__":
    main()
