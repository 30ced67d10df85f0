import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

# CONDITIONS
DEVICE = "sg13_lv_nmos"
CHANNEL_LENGTH = 0.13e-6
FINGER_WIDTHS = (2e-6, 4e-6)  # M2 and M1 of the core
FINGERS = 10
DRAIN_VOLTAGE = 0.3
SWEEP_START = 0.1
SWEEP_STOP = 1.1
SWEEP_STEP = 0.005
PROBE_FREQUENCY = 10e6
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

CORNERS = {
    "tt": ("mos_tt", 27.0),
    "ss_hot": ("mos_ss", 85.0),
}

COLUMNS = (
    "vgs_v",
    "gm_id_per_v",
    "id_per_w_over_l_a",
    "gds_id_per_v",
    "cgs_f_per_m",
    "cgd_f_per_m",
    "cdb_f_per_m",
    "gmb_id_per_v",
    "cgb_f_per_m",
    "csb_f_per_m",
    "gamma",
    "alpha",
    "rg_fixed_ohm",
    "rg_finger_ohm",
    "delta",
    "correlation",
)

# device op-point vectors written by the dc sweep, in this order
OPERATING_POINT = (
    ("xmain", "ids"),
    ("xmain", "gm"),
    ("xmain", "gds"),
    ("xmain", "gmb"),
    ("xmain", "sid"),
    ("xmain", "sig"),
    ("xmain", "cigid"),
    ("xzero", "gds"),
    ("xmain", "rg"),
    ("xfingers", "rg"),
)
GATE_NOISE_FREQUENCY = 1e3  # PSP's sig is given at 1 kHz and grows as f^2


def sweep_voltages():
    count = int(round((SWEEP_STOP - SWEEP_START) / SWEEP_STEP)) + 1
    return SWEEP_START + SWEEP_STEP * np.arange(count)


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not (kit / "libs.tech/ngspice/models/cornerMOSlv.lib").is_file():
        raise SystemExit(f"no IHP SG13G2 MOS models under {kit}")
    return kit


def spice_init(kit):
    osdi = kit / "libs.tech/ngspice/osdi"
    return (
        "set num_threads=1\n"
        "set ng_nomodcheck\n"
        f"osdi {osdi}/psp103.osdi\n"
        f"osdi {osdi}/psp103_nqs.osdi\n"
        f"osdi {osdi}/r3_cmc.osdi\n"
    )


def vector(instance, name):
    return f"@n.{instance}.n{DEVICE}[{name}]"


def table_name(corner, finger_width):
    return f"{DEVICE}_w{finger_width * 1e6:g}u_{corner}"


def deck(corner, kit, finger_width):
    library, temperature = CORNERS[corner]
    # Every device is one finger, as the extraction simulates M1 and M2. The ten-finger copy
    # only splits the gate resistance into the part per instance and the part per finger.
    finger = f"w={finger_width * 1e6:g}u l={CHANNEL_LENGTH * 1e6:g}u ng=1 rfmode=1"
    fingers = f"w={FINGERS * finger_width * 1e6:g}u l={CHANNEL_LENGTH * 1e6:g}u ng={FINGERS} rfmode=1"
    vectors = " ".join(vector(instance, name) for instance, name in OPERATING_POINT)
    omega = 2 * np.pi * PROBE_FREQUENCY
    lines = [
        f"{DEVICE} gm/ID table, corner {corner}, fingers of {finger_width * 1e6:g} um",
        f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib {library}",
        f".temp {temperature:g}",
        "",
        "* DC DEVICES",
        f"vgate gate 0 {SWEEP_START:g}",
        f"vdrain drain 0 {DRAIN_VOLTAGE:g}",
        f"xmain drain gate 0 0 {DEVICE} {finger}",
        f"xzero 0 gate 0 0 {DEVICE} {finger}",
        f"xfingers drain gate 0 0 {DEVICE} {fingers}",
        "",
        "* AC DEVICES",
        "* each is driven on one terminal, and the gate current (or the drain and",
        "* source current for the bulk drive) gives one column of the capacitance matrix.",
        "* The rf model's op-point capacitances disagree with its own admittances,",
        "* so the capacitances are taken from these runs.",
        "vsense_source gate gate_source 0",
        f"vdrain_source drain_source 0 {DRAIN_VOLTAGE:g}",
        "vdrive_source source_source 0 0 ac 1",
        f"xsource drain_source gate_source source_source 0 {DEVICE} {finger}",
        "vsense_drain gate gate_drain 0",
        f"vdrive_drain drain_drain 0 {DRAIN_VOLTAGE:g} ac 1",
        f"xdrain drain_drain gate_drain 0 0 {DEVICE} {finger}",
        "vsense_bulk gate gate_bulk 0",
        f"vdrain_bulk drain_bulk 0 {DRAIN_VOLTAGE:g}",
        "vsource_bulk source_bulk 0 0",
        "vdrive_bulk bulk_bulk 0 0 ac 1",
        f"xbulk drain_bulk gate_bulk source_bulk bulk_bulk {DEVICE} {finger}",
        "",
        ".control",
        "set wr_singlescale",
        f"save {vectors}",
        f"dc vgate {SWEEP_START:g} {SWEEP_STOP:g} {SWEEP_STEP:g}",
        f"wrdata dc.txt {vectors}",
        "save all",
        "set appendwrite",
    ]

    # one small-signal run per gate voltage
    for voltage in sweep_voltages():
        lines += [
            f"alter vgate dc = {voltage:.4f}",
            f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}",
            f"let cgs = -imag(i(vsense_source))/{omega:.9e}",
            f"let cgd = -imag(i(vsense_drain))/{omega:.9e}",
            f"let cgb = -imag(i(vsense_bulk))/{omega:.9e}",
            f"let cdb = imag(i(vdrain_bulk))/{omega:.9e}",
            f"let csb = imag(i(vsource_bulk))/{omega:.9e}",
            "wrdata ac.txt cgs cgd cgb cdb csb",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(corner, kit, work, finger_width):
    folder = work / table_name(corner, finger_width)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("dc.txt", "ac.txt"):
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spice_init(kit))
    (folder / "table.cir").write_text(deck(corner, kit, finger_width))

    result = subprocess.run(
        ["ngspice", "-b", "table.cir"],
        cwd=folder, capture_output=True, text=True, timeout=300,
    )
    (folder / "table.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed at {corner} (exit {result.returncode}), see {folder / 'table.log'}")
    for line in (result.stdout + result.stderr).splitlines():
        if line.lower().startswith("error"):
            raise SystemExit(f"ngspice reported '{line.strip()}' at {corner}, see {folder / 'table.log'}")
    return folder


def load(folder, corner, finger_width):
    voltages = sweep_voltages()
    direct = np.atleast_2d(np.loadtxt(folder / "dc.txt"))
    small = np.atleast_2d(np.loadtxt(folder / "ac.txt"))
    if direct.shape != (len(voltages), 1 + len(OPERATING_POINT)):
        raise SystemExit(f"{folder / 'dc.txt'}: expected {len(voltages)} rows of {1 + len(OPERATING_POINT)} values, read {direct.shape}")
    if small.shape != (len(voltages), 6):
        raise SystemExit(f"{folder / 'ac.txt'}: expected {len(voltages)} rows of 6 values, read {small.shape}")
    if not np.allclose(direct[:, 0], voltages, atol=1e-6):
        raise SystemExit(f"{folder / 'dc.txt'}: gate voltages differ from the sweep")

    current, gm, gds, gmb, drain_noise, gate_noise, correlation, gds_zero, rg_finger, rg_fingers = direct[:, 1:].T
    cgs, cgd, cgb, cdb, csb = small[:, 1:].T / finger_width
    temperature = CORNERS[corner][1] + ZERO_CELSIUS
    thermal = 4 * BOLTZMANN * temperature

    # gate resistance of the rf model is a fixed part per instance plus a part shared by its fingers
    fixed = (FINGERS * rg_fingers - rg_finger) / (FINGERS - 1)
    per_finger = rg_finger - fixed

    # channel noise as S_id = 4kT gamma gd0 and induced gate noise as
    # S_ig = 4kT delta (w Cgs)^2 / (5 gd0), both from the model's own noise
    alpha = gm / gds_zero
    gamma = drain_noise / (thermal * gds_zero)
    omega_squared_cgs = (2 * np.pi * GATE_NOISE_FREQUENCY * cgs * finger_width) ** 2
    delta = 5 * gds_zero * gate_noise / (thermal * omega_squared_cgs)
    table = np.column_stack([
        voltages,
        gm / current,
        current / (finger_width / CHANNEL_LENGTH),
        gds / current,
        cgs, cgd, cdb,
        gmb / current,
        cgb, csb,
        gamma,
        alpha,
        fixed, per_finger,
        delta,
        correlation,
    ])

    # keep the branch above the gm/ID peak, where gm/ID falls with VGS
    table = table[int(np.argmax(table[:, 1])):]
    if np.any(np.diff(table[:, 1]) >= 0):
        raise SystemExit(f"{corner}: gm/ID is not monotonic above its peak")
    gate_capacitance = table[:, 4] + table[:, 5] + table[:, 8]
    if np.any(gate_capacitance < 0.3e-9) or np.any(gate_capacitance > 3e-9):
        raise SystemExit(f"{corner}: Cgg outside 0.3 to 3 fF/um, the capacitance probe is wrong")
    noise = table[:, [10, 14]]
    if np.any(noise <= 0) or np.any(noise > 10) or np.any(table[:, 15] < 0) or np.any(table[:, 15] > 1):
        raise SystemExit(f"{corner}: gamma, delta or the correlation out of range, the noise vectors are wrong")
    return table


def write(table, path, corner, finger_width):
    library, temperature = CORNERS[corner]
    header = [
        f"# generated by python3 -m sizing.tables ({DEVICE} rfmode=1, {library}, {temperature:g} C,"
        f" L {CHANNEL_LENGTH * 1e6:g} um, one finger of {finger_width * 1e6:g} um, VDS {DRAIN_VOLTAGE:g} V)",
        ",".join(COLUMNS),
    ]
    rows = [",".join(f"{value:.6e}" for value in row) for row in table]
    path.write_text("\n".join(header + rows) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.tables")
    parser.add_argument("--out", default="sizing/tables", type=Path)
    parser.add_argument("--work", default="build/sizing", type=Path)
    parser.add_argument("--corner", choices=sorted(CORNERS), action="append")
    arguments = parser.parse_args(argv)

    if shutil.which("ngspice") is None:
        raise SystemExit("ngspice is not on PATH")
    kit = kit_folder()
    arguments.out.mkdir(parents=True, exist_ok=True)

    for corner in arguments.corner or list(CORNERS):
        for finger_width in FINGER_WIDTHS:
            start = time.monotonic()
            folder = run(corner, kit, arguments.work.resolve(), finger_width)
            table = load(folder, corner, finger_width)
            path = arguments.out / f"{table_name(corner, finger_width)}.csv"
            write(table, path, corner, finger_width)
            print(f"{path}: {len(table)} rows, gm/ID {table[-1, 1]:.2f} to {table[0, 1]:.2f} V^-1, "
                  f"{time.monotonic() - start:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
