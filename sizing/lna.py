import argparse
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import optimize

from sizing.tables import CHANNEL_LENGTH, COLUMNS, DEVICE, FINGER_WIDTH

# DESIGN CONSTANTS
FREQUENCY = 2.44e9
SOURCE_RESISTANCE = 50.0
PAD_CAPACITANCE = 150e-15
INDUCTOR_QUALITY = 10.0
LARGEST_INDUCTOR = 12e-9
DRAIN_INDUCTANCE = 12e-9
TABLE_FOLDER = Path(__file__).resolve().parent / "tables"


# TABLES

class Table:
    def __init__(self, path, columns):
        self.path = Path(path)
        order = np.argsort(columns["gm_id_per_v"])
        self.columns = {name: values[order] for name, values in columns.items()}

    @property
    def gm_id_range(self):
        values = self.columns["gm_id_per_v"]
        return float(values[0]), float(values[-1])

    def at(self, gm_id):
        low, high = self.gm_id_range
        if not low <= gm_id <= high:
            raise ValueError(f"{self.path}: gm/ID {gm_id:g} V^-1 outside the table ({low:.2f} to {high:.2f})")
        return {name: float(np.interp(gm_id, self.columns["gm_id_per_v"], values))
                for name, values in self.columns.items()}

    def gm_id_at_density(self, id_per_w_over_l):
        density = self.columns["id_per_w_over_l_a"][::-1]
        gm_id = self.columns["gm_id_per_v"][::-1]
        if np.any(np.diff(density) <= 0):
            raise ValueError(f"{self.path}: ID/(W/L) does not fall monotonically with gm/ID")
        if not density[0] <= id_per_w_over_l <= density[-1]:
            raise ValueError(f"{self.path}: ID/(W/L) {id_per_w_over_l:.3e} A outside the table")
        return float(np.interp(id_per_w_over_l, density, gm_id))


def read_table(path):
    path = Path(path)
    header = None
    rows = []
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        cells = [cell.strip() for cell in text.split(",")]
        if header is None:
            missing = [name for name in COLUMNS if name not in cells]
            if missing:
                raise ValueError(f"{path}:{number}: missing column {', '.join(missing)}")
            if len(set(cells)) != len(cells):
                raise ValueError(f"{path}:{number}: repeated column name")
            header = cells
            continue
        if len(cells) != len(header):
            raise ValueError(f"{path}:{number}: {len(cells)} cells where the header has {len(header)}")
        values = []
        for name, cell in zip(header, cells):
            try:
                value = float(cell)
            except ValueError:
                raise ValueError(f"{path}:{number}: column {name}: '{cell}' is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: column {name}: '{cell}' is not finite")
            values.append(value)
        rows.append(values)
        lines.append(number)

    if header is None:
        raise ValueError(f"{path}: empty table, no header row")
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two data rows")

    data = np.array(rows)
    gm_id = data[:, header.index("gm_id_per_v")]
    steps = np.diff(gm_id)
    direction = np.sign(steps[0])
    for index, step in enumerate(steps):
        if direction == 0 or np.sign(step) != direction:
            raise ValueError(f"{path}:{lines[index + 1]}: gm/ID is not monotonic "
                             f"({gm_id[index + 1]:g} after {gm_id[index]:g})")
    return Table(path, {name: data[:, header.index(name)] for name in COLUMNS})


def corner_table(corner, folder=TABLE_FOLDER):
    return read_table(Path(folder) / f"{DEVICE}_{corner}.csv")


# CLOSED FORMS
# MOST Moderate-Weak Inversion Region as the Optimum Design Zone for CMOS 2.4-GHz
# CS-LNAs, Section III (seed of the iterative procedure, equations 4 to 7), with
# no input network ahead of Lg. Its equation 5 prints the real part as gm/(Ls Ct),
# where gm Ls/Ct is meant, as equation 7 shows.

def angular(frequency=FREQUENCY):
    return 2 * math.pi * frequency


def source_inductance(source_resistance, total_capacitance, transconductance):
    return source_resistance * total_capacitance / transconductance


def total_inductance(total_capacitance, frequency=FREQUENCY):
    return 1 / (angular(frequency) ** 2 * total_capacitance)


def external_capacitance(total_capacitance, gate_source_capacitance):
    return total_capacitance - gate_source_capacitance


def total_capacitance(gate_inductance, transconductance, source_resistance, frequency=FREQUENCY):
    # positive root of (R/gm) Ct^2 + Lg Ct - 1/w0^2 = 0
    ratio = source_resistance / transconductance
    root = math.sqrt(gate_inductance ** 2 + 4 * ratio / angular(frequency) ** 2)
    return (root - gate_inductance) / (2 * ratio)


def series_resistance(inductance, frequency=FREQUENCY, quality=INDUCTOR_QUALITY):
    return angular(frequency) * inductance / quality


# SMALL-SIGNAL DEVICES

@dataclass(frozen=True)
class Transistor:
    transconductance: float
    bulk_transconductance: float = 0.0
    output_conductance: float = 0.0
    gate_source_capacitance: float = 0.0
    gate_drain_capacitance: float = 0.0
    gate_bulk_capacitance: float = 0.0
    drain_bulk_capacitance: float = 0.0
    source_bulk_capacitance: float = 0.0
    gate_resistance: float = 0.0
    width: float = 0.0
    fingers: int = 0
    drain_current: float = 0.0
    gm_id: float = 0.0
    gate_voltage: float = 0.0
    gamma: float = 0.0
    alpha: float = 0.0


def transistor(table, fingers, drain_current):
    width = fingers * FINGER_WIDTH
    gm_id = table.gm_id_at_density(drain_current / (width / CHANNEL_LENGTH))
    row = table.at(gm_id)
    return Transistor(
        transconductance=gm_id * drain_current,
        bulk_transconductance=row["gmb_id_per_v"] * drain_current,
        output_conductance=row["gds_id_per_v"] * drain_current,
        gate_source_capacitance=row["cgs_f_per_m"] * width,
        gate_drain_capacitance=row["cgd_f_per_m"] * width,
        gate_bulk_capacitance=row["cgb_f_per_m"] * width,
        drain_bulk_capacitance=row["cdb_f_per_m"] * width,
        source_bulk_capacitance=row["csb_f_per_m"] * width,
        gate_resistance=row["rg_fixed_ohm"] + row["rg_finger_ohm"] / fingers,
        width=width,
        fingers=fingers,
        drain_current=drain_current,
        gm_id=gm_id,
        gate_voltage=row["vgs_v"],
        gamma=row["gamma"],
        alpha=row["alpha"],
    )


# INPUT STAGE
# Nodes: pad, outer gate (Lg, C_ext), inner gate (behind Rg), source (Ls) and
# the cascode node. M2 loads the cascode node with gm2 + gmb2 and its Cgs and Csb,
# so Cgd of M1 counts about 1 + gm1/gm2 times at the gate.

PAD, GATE, INNER, SOURCE, CASCODE = range(5)


@dataclass(frozen=True)
class InputStage:
    amplifier: Transistor
    cascode: Transistor
    external_capacitance: float
    gate_inductance: float
    source_inductance: float
    pad_capacitance: float = PAD_CAPACITANCE
    quality: float = INDUCTOR_QUALITY
    frequency: float = FREQUENCY


def inductor_admittance(inductance, frequency, quality):
    omega = angular(frequency)
    resistance = 0.0 if math.isinf(quality) else omega * inductance / quality
    return 1 / complex(resistance, omega * inductance)


def node_voltages(stage, source_resistance=None):
    omega = angular(stage.frequency)
    first = stage.amplifier
    second = stage.cascode
    matrix = np.zeros((5, 5), dtype=complex)

    def branch(a, b, admittance):
        for node in (a, b):
            if node is not None:
                matrix[node, node] += admittance
        if a is not None and b is not None:
            matrix[a, b] -= admittance
            matrix[b, a] -= admittance

    def capacitor(a, b, capacitance):
        branch(a, b, 1j * omega * capacitance)

    # passives
    capacitor(PAD, None, stage.pad_capacitance)
    branch(PAD, GATE, inductor_admittance(stage.gate_inductance, stage.frequency, stage.quality))
    capacitor(GATE, SOURCE, stage.external_capacitance)
    branch(SOURCE, None, inductor_admittance(stage.source_inductance, stage.frequency, stage.quality))
    branch(GATE, INNER, 1 / max(first.gate_resistance, 1e-6))

    # amplifier capacitances and output conductance
    capacitor(INNER, SOURCE, first.gate_source_capacitance)
    capacitor(INNER, CASCODE, first.gate_drain_capacitance)
    capacitor(INNER, None, first.gate_bulk_capacitance)
    capacitor(CASCODE, None, first.drain_bulk_capacitance)
    capacitor(SOURCE, None, first.source_bulk_capacitance)
    branch(CASCODE, SOURCE, first.output_conductance)

    # amplifier drain current, cascode node to source
    gm = first.transconductance
    gmb = first.bulk_transconductance
    matrix[CASCODE, INNER] += gm
    matrix[CASCODE, SOURCE] -= gm + gmb
    matrix[SOURCE, INNER] -= gm
    matrix[SOURCE, SOURCE] += gm + gmb

    # cascode device seen from its source
    branch(CASCODE, None, second.transconductance + second.bulk_transconductance)
    capacitor(CASCODE, None, second.gate_source_capacitance + second.source_bulk_capacitance)

    excitation = np.zeros(5, dtype=complex)
    if source_resistance is None:
        excitation[PAD] = 1.0
    else:
        matrix[PAD, PAD] += 1 / source_resistance
        excitation[PAD] = 1 / source_resistance
    return np.linalg.solve(matrix, excitation)


def input_impedance(stage):
    return complex(node_voltages(stage)[PAD])


def reflection_db(stage, resistance=SOURCE_RESISTANCE):
    impedance = input_impedance(stage)
    return 20 * math.log10(abs((impedance - resistance) / (impedance + resistance)))


def output_transconductance(stage, source_resistance=SOURCE_RESISTANCE):
    # signal current through M2 per volt of source EMF
    voltages = node_voltages(stage, source_resistance)
    cascode = stage.cascode
    return abs((cascode.transconductance + cascode.bulk_transconductance) * voltages[CASCODE])


def gate_voltage_gain(stage, source_resistance=SOURCE_RESISTANCE):
    voltages = node_voltages(stage, source_resistance)
    return abs(voltages[INNER] - voltages[SOURCE])


def gain_estimate_db(stage, drain_inductance=DRAIN_INDUCTANCE, source_resistance=SOURCE_RESISTANCE):
    # Ld's parallel loss is the only output load, matched to 50 ohm without loss,
    # so this is an upper bound until the output network is sized
    parallel = stage.quality * angular(stage.frequency) * drain_inductance
    gain = output_transconductance(stage, source_resistance) ** 2 * parallel * source_resistance
    return 10 * math.log10(gain)


# MATCH SOLVE

SCALES = {
    "source_inductance": 1e-9,
    "gate_inductance": 1e-9,
    "external_capacitance": 1e-15,
}


def match(stage, unknowns=("source_inductance", "gate_inductance"), resistance=SOURCE_RESISTANCE):
    if len(unknowns) != 2 or any(name not in SCALES for name in unknowns):
        raise ValueError(f"two unknowns out of {', '.join(SCALES)} are needed, got {unknowns}")

    def trial(values):
        return replace(stage, **{name: value * SCALES[name] for name, value in zip(unknowns, values)})

    def residual(values):
        impedance = input_impedance(trial(values))
        return [impedance.real - resistance, impedance.imag]

    start = [getattr(stage, name) / SCALES[name] for name in unknowns]
    solution = optimize.root(residual, start, method="hybr", options={"xtol": 1e-12})
    solved = trial(solution.x)
    error = abs(input_impedance(solved) - resistance)
    if not solution.success or error > 1e-6:
        raise RuntimeError(f"Zin = {resistance:g} ohm not reached ({solution.message.strip()}, error {error:.3g} ohm)")
    negative = [name for name in unknowns if getattr(solved, name) <= 0]
    if negative:
        raise RuntimeError(f"Zin = {resistance:g} ohm needs a negative {', '.join(negative)}")
    return solved


# FIRST CUT

@dataclass(frozen=True)
class FirstCut:
    stage: InputStage
    total_capacitance: float
    seed: dict

    @property
    def inductors(self):
        return {
            "lg": self.stage.gate_inductance,
            "ls": self.stage.source_inductance,
            "ld": DRAIN_INDUCTANCE,
        }

    @property
    def inductors_fit(self):
        return all(value <= LARGEST_INDUCTOR for value in self.inductors.values())


def whole_fingers(width):
    return max(1, int(round(width / FINGER_WIDTH)))


def first_cut(table, gm_id=16.0, drain_current=0.7e-3, gate_inductance=9.5e-9,
              unknowns=("source_inductance", "external_capacitance")):
    row = table.at(gm_id)
    fingers = whole_fingers(drain_current * CHANNEL_LENGTH / row["id_per_w_over_l_a"])
    amplifier = transistor(table, fingers, drain_current)
    cascode = transistor(table, whole_fingers(fingers * FINGER_WIDTH / 2), drain_current)

    # closed-form seed, with Lg's own loss taken off the source resistance
    resistance = SOURCE_RESISTANCE - series_resistance(gate_inductance)
    capacitance = total_capacitance(gate_inductance, amplifier.transconductance, resistance)
    seed = {
        "total_capacitance": capacitance,
        "source_inductance": source_inductance(resistance, capacitance, amplifier.transconductance),
        "external_capacitance": external_capacitance(capacitance, amplifier.gate_source_capacitance),
    }
    stage = InputStage(
        amplifier=amplifier,
        cascode=cascode,
        external_capacitance=seed["external_capacitance"],
        gate_inductance=gate_inductance,
        source_inductance=seed["source_inductance"],
    )
    stage = match(stage, unknowns)
    return FirstCut(
        stage=stage,
        total_capacitance=amplifier.gate_source_capacitance + stage.external_capacitance,
        seed=seed,
    )


def at_corner(stage, table):
    # same sizes and bias current, devices from another corner's table
    amplifier = transistor(table, stage.amplifier.fingers, stage.amplifier.drain_current)
    cascode = transistor(table, stage.cascode.fingers, stage.cascode.drain_current)
    return replace(stage, amplifier=amplifier, cascode=cascode)


# REPORT

def corner_lines(prefix, stage):
    first = stage.amplifier
    second = stage.cascode
    impedance = input_impedance(stage)
    return [
        (f"{prefix}_m1_gm_id_per_v", first.gm_id, 3),
        (f"{prefix}_m1_vgs_v", first.gate_voltage, 4),
        (f"{prefix}_m1_gm_ms", first.transconductance * 1e3, 3),
        (f"{prefix}_m1_cgs_ff", first.gate_source_capacitance * 1e15, 1),
        (f"{prefix}_m1_cgd_ff", first.gate_drain_capacitance * 1e15, 1),
        (f"{prefix}_m1_rg_ohm", first.gate_resistance, 2),
        (f"{prefix}_m2_gm_id_per_v", second.gm_id, 3),
        (f"{prefix}_m2_vgs_v", second.gate_voltage, 4),
        (f"{prefix}_m2_gm_ms", second.transconductance * 1e3, 3),
        (f"{prefix}_zin_real_ohm", impedance.real, 2),
        (f"{prefix}_zin_imag_ohm", impedance.imag, 2),
        (f"{prefix}_s11_db", reflection_db(stage), 1),
        (f"{prefix}_gate_voltage_gain", gate_voltage_gain(stage), 3),
        (f"{prefix}_output_transconductance_ms", output_transconductance(stage) * 1e3, 3),
        (f"{prefix}_gain_estimate_db", gain_estimate_db(stage), 2),
    ]


def report(cut, slow):
    stage = cut.stage
    lines = [
        ("m1_width_um", stage.amplifier.width * 1e6, 0),
        ("m1_fingers", stage.amplifier.fingers, 0),
        ("m2_width_um", stage.cascode.width * 1e6, 0),
        ("m2_fingers", stage.cascode.fingers, 0),
        ("drain_current_ma", stage.amplifier.drain_current * 1e3, 3),
        ("seed_ct_ff", cut.seed["total_capacitance"] * 1e15, 1),
        ("seed_c_ext_ff", cut.seed["external_capacitance"] * 1e15, 1),
        ("seed_ls_nh", cut.seed["source_inductance"] * 1e9, 3),
        ("ct_ff", cut.total_capacitance * 1e15, 1),
        ("c_ext_ff", stage.external_capacitance * 1e15, 1),
        ("ls_nh", stage.source_inductance * 1e9, 3),
        ("lg_nh", stage.gate_inductance * 1e9, 3),
        ("ld_nh", DRAIN_INDUCTANCE * 1e9, 3),
        ("pad_ff", stage.pad_capacitance * 1e15, 1),
        ("inductors_at_most_12_nh", "yes" if cut.inductors_fit else "no", None),
    ]
    lines += corner_lines("tt", stage)
    lines += corner_lines("ss_hot", slow)
    text = []
    for name, value, digits in lines:
        text.append(f"{name} = {value}" if digits is None else f"{name} = {value:.{digits}f}")
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.lna")
    parser.add_argument("--tables", default=TABLE_FOLDER, type=Path)
    parser.add_argument("--gm-id", default=16.0, type=float)
    parser.add_argument("--current", default=0.7e-3, type=float, help="drain current of M1 in A")
    parser.add_argument("--gate-inductance", default=9.5e-9, type=float, help="Lg in H")
    parser.add_argument("--free", choices=("c_ext", "lg"), default="c_ext",
                        help="solve Ls with C_ext (Lg held) or with Lg (C_ext held at its seed)")
    arguments = parser.parse_args(argv)
    unknowns = {
        "c_ext": ("source_inductance", "external_capacitance"),
        "lg": ("source_inductance", "gate_inductance"),
    }[arguments.free]

    typical = corner_table("tt", arguments.tables)
    slow = corner_table("ss_hot", arguments.tables)
    cut = first_cut(typical, arguments.gm_id, arguments.current, arguments.gate_inductance, unknowns)
    print(report(cut, at_corner(cut.stage, slow)))


if __name__ == "__main__":
    main()
