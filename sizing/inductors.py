import argparse
import math

from scipy import optimize

# Octagonal spiral on TopMetal2 after "Simple Accurate Expressions for Planar Spiral
# Inductances" (modified Wheeler expression), for floorplan areas only; the benches
# keep the lumped Q = 10 inductors.
MU0 = 4e-7 * math.pi
K1 = 2.25
K2 = 3.55
WIDTH = 8e-6           # line width for Q near 10
SPACE = 2.1e-6         # the kit's least spiral space
HOLLOW = 0.3           # inner over outer diameter, at least
CLEARANCE = 25e-6      # kept free around each spiral


def inner_diameter(outer, turns, width=WIDTH, space=SPACE):
    return outer - 2 * turns * width - 2 * (turns - 1) * space


def inductance(outer, turns, width=WIDTH, space=SPACE):
    inner = inner_diameter(outer, turns, width, space)
    if inner <= 0:
        raise ValueError(f"{turns} turns of {width * 1e6:g} um do not fit in {outer * 1e6:g} um")
    average = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    return K1 * MU0 * turns ** 2 * average / (1 + K2 * fill)


def outer_diameter(target, turns, width=WIDTH, space=SPACE):
    smallest = 2 * turns * width + 2 * (turns - 1) * space + 1e-9
    if target <= 0:
        raise ValueError("inductance must be positive")
    if inductance(smallest, turns, width, space) >= target:
        raise ValueError(f"{target * 1e9:g} nH is below a filled spiral of {turns} turns")
    return optimize.brentq(lambda outer: inductance(outer, turns, width, space) - target,
                           smallest, 5e-3, xtol=1e-12)


def spiral(target, width=WIDTH, space=SPACE, hollow=HOLLOW):
    # fewest-area spiral that keeps its centre open
    best = None
    for turns in range(1, 13):
        try:
            outer = outer_diameter(target, turns, width, space)
        except ValueError:
            continue
        if inner_diameter(outer, turns, width, space) < hollow * outer:
            continue
        if best is None or outer < best[1]:
            best = (turns, outer)
    if best is None:
        raise ValueError(f"no hollow spiral for {target * 1e9:g} nH")
    return best


def footprint(target, clearance=CLEARANCE):
    turns, outer = spiral(target)
    return turns, outer, (outer + 2 * clearance) ** 2


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.inductors")
    parser.add_argument("inductance_nh", nargs="+", type=float)
    arguments = parser.parse_args(argv)
    total = 0.0
    for value in arguments.inductance_nh:
        turns, outer, area = footprint(value * 1e-9)
        total += area
        print(f"{value:g} nH: {turns} turns, outer {outer * 1e6:.0f} um, with clearance {area * 1e12:.0f} um2")
    print(f"total = {total * 1e12:.0f} um2")


if __name__ == "__main__":
    main()
