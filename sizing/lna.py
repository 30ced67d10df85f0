import argparse
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import optimize

from sizing.tables import CHANNEL_LENGTH, COLUMNS, CORNERS, FINGER_WIDTHS, ZERO_CELSIUS, table_name

# DESIGN CONSTANTS
FREQUENCY = 2.44e9
SOURCE_RESISTANCE = 50.0
LOAD_RESISTANCE = 50.0
PAD_CAPACITANCE = 150e-15
BLOCKING_CAPACITANCE = 100e-12
CHOKE_RESISTANCE = 20.4e3
INDUCTOR_QUALITY = 10.0
LARGEST_INDUCTOR = 12e-9
DRAIN_INDUCTANCE = 12e-9
AMPLIFIER_FINGER = 4e-6
CASCODE_FINGER = 2e-6
BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
SHORT = 1e6  # siemens, for a branch of zero impedance
TABLE_FOLDER = Path(__file__).resolve().parent / "tables"


# TABLES

class Table:
    def __init__(self, path, columns, finger_width=FINGER_WIDTHS[0], temperature=27.0 + ZERO_CELSIUS):
        self.path = Path(path)
        self.finger_width = finger_width
        self.temperature = temperature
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


def read_table(path, finger_width=FINGER_WIDTHS[0], temperature=27.0 + ZERO_CELSIUS):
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
    columns = {name: data[:, header.index(name)] for name in COLUMNS}
    return Table(path, columns, finger_width, temperature)


def corner_table(corner, finger_width, folder=TABLE_FOLDER):
    if corner not in CORNERS:
        raise ValueError(f"no table corner '{corner}' (known: {', '.join(CORNERS)})")
    temperature = CORNERS[corner][1] + ZERO_CELSIUS
    path = Path(folder) / f"{table_name(corner, finger_width)}.csv"
    return read_table(path, finger_width, temperature)


@dataclass(frozen=True)
class Corner:
    name: str
    amplifier: Table
    cascode: Table

    @property
    def temperature(self):
        return self.amplifier.temperature


def corner_tables(corner, folder=TABLE_FOLDER):
    return Corner(corner, corner_table(corner, AMPLIFIER_FINGER, folder), corner_table(corner, CASCODE_FINGER, folder))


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


# MIM CAPACITORS
# cap_cmim of the kit: 1.5 fF/um2 of area and 40 aF/um of perimeter at the typical corner

MIM_AREA = 1.5e-3    # F/m2
MIM_PERIMETER = 40e-12  # F/m


def mim_capacitance(side):
    return MIM_AREA * side ** 2 + MIM_PERIMETER * 4 * side


def mim_side(capacitance):
    # square plate of the given capacitance
    root = math.sqrt((4 * MIM_PERIMETER) ** 2 + 4 * MIM_AREA * capacitance)
    return (root - 4 * MIM_PERIMETER) / (2 * MIM_AREA)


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
    finger_width: float = 0.0
    drain_current: float = 0.0
    gm_id: float = 0.0
    gate_voltage: float = 0.0
    gamma: float = 0.0
    alpha: float = 1.0
    delta: float = 0.0
    correlation: float = 0.0

    @property
    def zero_bias_conductance(self):
        return self.transconductance / self.alpha


def transistor(table, fingers, drain_current, separate_fingers=True):
    # separate_fingers: one ng=1 instance per finger, as the extraction simulates them,
    # so the model's fixed gate offset is paid once per finger
    width = fingers * table.finger_width
    gm_id = table.gm_id_at_density(drain_current / (width / CHANNEL_LENGTH))
    row = table.at(gm_id)
    if separate_fingers:
        gate_resistance = (row["rg_fixed_ohm"] + row["rg_finger_ohm"]) / fingers
    else:
        gate_resistance = row["rg_fixed_ohm"] + row["rg_finger_ohm"] / fingers
    return Transistor(
        transconductance=gm_id * drain_current,
        bulk_transconductance=row["gmb_id_per_v"] * drain_current,
        output_conductance=row["gds_id_per_v"] * drain_current,
        gate_source_capacitance=row["cgs_f_per_m"] * width,
        gate_drain_capacitance=row["cgd_f_per_m"] * width,
        gate_bulk_capacitance=row["cgb_f_per_m"] * width,
        drain_bulk_capacitance=row["cdb_f_per_m"] * width,
        source_bulk_capacitance=row["csb_f_per_m"] * width,
        gate_resistance=gate_resistance,
        width=width,
        fingers=fingers,
        finger_width=table.finger_width,
        drain_current=drain_current,
        gm_id=gm_id,
        gate_voltage=row["vgs_v"],
        gamma=row["gamma"],
        alpha=row["alpha"],
        delta=row["delta"],
        correlation=row["correlation"],
    )


# THE AMPLIFIER
# Source (50 ohm, blocking capacitor), input pad, Lg to the outer gate G, Rchoke from G
# to the decoupled bias, C_ext from G to S, Ls, M1 behind its gate resistance, the
# cascode node X, M2 with its gate resistance to the decoupled cascode bias, Ld from
# the supply to D, Cd1 from D to the output, Cd2 (with an optional series resistor) and
# the output pad at the output, and the 50 ohm load. Inductors are series L and R.

SOURCE, PAD, GATE, INNER, SOURCE_NODE, CASCODE, CASCODE_GATE, DRAIN, OUTPUT, SHUNT = range(10)
NODES = 10


@dataclass(frozen=True)
class Design:
    amplifier: Transistor
    cascode: Transistor
    external_capacitance: float
    gate_inductance: float
    source_inductance: float
    drain_inductance: float = DRAIN_INDUCTANCE
    series_output_capacitance: float = math.inf   # Cd1, infinite until the output is matched
    shunt_output_capacitance: float = 0.0         # Cd2
    shunt_output_resistance: float = 0.0
    pad_capacitance: float = PAD_CAPACITANCE
    quality: float = INDUCTOR_QUALITY
    gate_quality: float = None                    # each inductor's own Q where it differs
    source_quality: float = None
    drain_quality: float = None
    choke_resistance: float = CHOKE_RESISTANCE
    blocking_capacitance: float = BLOCKING_CAPACITANCE
    wiring: tuple = ()                            # (node, capacitance to ground) pairs
    frequency: float = FREQUENCY
    temperature: float = 27.0 + ZERO_CELSIUS


def quality_of(design, inductor):
    own = getattr(design, f"{inductor}_quality")
    return design.quality if own is None else own


def inductor_admittance(inductance, frequency, quality):
    omega = angular(frequency)
    resistance = 0.0 if math.isinf(quality) else omega * inductance / quality
    return 1 / complex(resistance, omega * inductance)


def capacitor_admittance(capacitance, omega):
    return SHORT if math.isinf(capacitance) else 1j * omega * capacitance


class Matrix:
    def __init__(self):
        self.values = np.zeros((NODES, NODES), dtype=complex)

    def branch(self, a, b, admittance):
        for node in (a, b):
            if node is not None:
                self.values[node, node] += admittance
        if a is not None and b is not None:
            self.values[a, b] -= admittance
            self.values[b, a] -= admittance

    def transconductance(self, drain, source, control, reference, value):
        # current value * (V(control) - V(reference)) from drain to source
        for row, sign in ((drain, 1), (source, -1)):
            if row is None:
                continue
            if control is not None:
                self.values[row, control] += sign * value
            if reference is not None:
                self.values[row, reference] -= sign * value


def stamp_transistor(matrix, device, gate, drain, source, omega):
    capacitor = lambda a, b, value: matrix.branch(a, b, 1j * omega * value)
    capacitor(gate, source, device.gate_source_capacitance)
    capacitor(gate, drain, device.gate_drain_capacitance)
    capacitor(gate, None, device.gate_bulk_capacitance)
    capacitor(drain, None, device.drain_bulk_capacitance)
    capacitor(source, None, device.source_bulk_capacitance)
    matrix.branch(drain, source, device.output_conductance)
    matrix.transconductance(drain, source, gate, source, device.transconductance)
    matrix.transconductance(drain, source, None, source, device.bulk_transconductance)


def admittance_matrix(design, with_source=True, with_output=True):
    omega = angular(design.frequency)
    matrix = Matrix()
    capacitor = lambda a, b, value: matrix.branch(a, b, 1j * omega * value)

    def inductor(a, b, name):
        value = getattr(design, f"{name}_inductance")
        matrix.branch(a, b, inductor_admittance(value, design.frequency, quality_of(design, name)))

    # source side and input
    if with_source:
        matrix.branch(SOURCE, None, 1 / SOURCE_RESISTANCE)
    matrix.branch(SOURCE, PAD, capacitor_admittance(design.blocking_capacitance, omega))
    capacitor(PAD, None, design.pad_capacitance)
    inductor(PAD, GATE, "gate")
    if not math.isinf(design.choke_resistance):
        matrix.branch(GATE, None, 1 / design.choke_resistance)
    capacitor(GATE, SOURCE_NODE, design.external_capacitance)
    inductor(SOURCE_NODE, None, "source")

    # transistors behind their gate resistances
    first = design.amplifier
    second = design.cascode
    matrix.branch(GATE, INNER, 1 / max(first.gate_resistance, 1 / SHORT))
    stamp_transistor(matrix, first, INNER, CASCODE, SOURCE_NODE, omega)
    matrix.branch(CASCODE_GATE, None, 1 / max(second.gate_resistance, 1 / SHORT))
    stamp_transistor(matrix, second, CASCODE_GATE, DRAIN, CASCODE, omega)

    # drain tank, output match and load
    inductor(DRAIN, None, "drain")
    if with_output:
        matrix.branch(DRAIN, OUTPUT, capacitor_admittance(design.series_output_capacitance, omega))
    matrix.branch(OUTPUT, SHUNT, 1 / max(design.shunt_output_resistance, 1 / SHORT))
    capacitor(SHUNT, None, design.shunt_output_capacitance)
    capacitor(OUTPUT, None, design.pad_capacitance)
    matrix.branch(OUTPUT, None, 1 / LOAD_RESISTANCE)
    for node, value in design.wiring:
        capacitor(node, None, value)
    return matrix.values


def input_impedance(design):
    excitation = np.zeros(NODES, dtype=complex)
    excitation[SOURCE] = 1.0
    return complex(np.linalg.solve(admittance_matrix(design, with_source=False), excitation)[SOURCE])


def reflection_db(design, resistance=SOURCE_RESISTANCE):
    impedance = input_impedance(design)
    return 20 * math.log10(abs((impedance - resistance) / (impedance + resistance)))


def drain_impedance(design):
    # looking back into the drain node with Cd1 open and the source connected
    excitation = np.zeros(NODES, dtype=complex)
    excitation[DRAIN] = 1.0
    return complex(np.linalg.solve(admittance_matrix(design, with_output=False), excitation)[DRAIN])


def node_voltages(design):
    # one volt of source EMF behind the source resistance
    excitation = np.zeros(NODES, dtype=complex)
    excitation[SOURCE] = 1 / SOURCE_RESISTANCE
    return np.linalg.solve(admittance_matrix(design), excitation)


def transducer_gain(design):
    output = node_voltages(design)[OUTPUT]
    return 4 * SOURCE_RESISTANCE * abs(output) ** 2 / LOAD_RESISTANCE


def gain_db(design):
    return 10 * math.log10(transducer_gain(design))


def gate_voltage_gain(design):
    voltages = node_voltages(design)
    return abs(voltages[INNER] - voltages[SOURCE_NODE])


# OUTPUT MATCH
# Cd1 in series from D and Cd2 in shunt at the output (with the output pad) match
# the drain to the load, so the load takes the power available at the drain.

class Infeasible(ValueError):
    pass


def match_output(design):
    impedance = drain_impedance(design)
    resistance, reactance = impedance.real, impedance.imag
    if not 0 < resistance <= LOAD_RESISTANCE:
        raise Infeasible(f"drain resistance {resistance:.1f} ohm, the L match needs 0 to {LOAD_RESISTANCE:g} ohm")
    omega = angular(design.frequency)
    ratio = math.sqrt(LOAD_RESISTANCE / resistance - 1)
    shunt = ratio / (omega * LOAD_RESISTANCE)
    series_reactance = reactance - ratio * resistance
    if series_reactance <= 0:
        raise Infeasible(f"drain reactance {reactance:.1f} ohm leaves no series capacitor")
    wiring = sum(value for node, value in design.wiring if node == OUTPUT)
    shunt_capacitor = shunt - design.pad_capacitance - wiring
    if shunt_capacitor < 0:
        raise Infeasible(f"the output needs {shunt * 1e15:.0f} fF of shunt capacitance, less than the pad")
    return replace(design,
                   series_output_capacitance=1 / (omega * series_reactance),
                   shunt_output_capacitance=shunt_capacitor,
                   shunt_output_resistance=0.0)


# NOISE
# Every source is a current between two nodes (None is ground). The output noise of
# each is found from one adjoint solve. M1's induced gate noise is split equally
# between its source and drain sides, as the kit's PSP model injects it, and is
# correlated with the channel noise by j c.

NOISE_GROUPS = ("rchoke", "lg", "ls", "ld", "m1", "m1_gate_resistance", "m2", "output")


def inductor_noise(design, name):
    # Norton current of the series loss across the whole inductor branch, per 4kT
    quality = quality_of(design, name)
    if math.isinf(quality):
        return 0.0
    omega = angular(design.frequency)
    inductance = getattr(design, f"{name}_inductance")
    resistance = omega * inductance / quality
    return resistance / abs(complex(resistance, omega * inductance)) ** 2


def transistor_noise(device, gate, drain, source, thermal, omega):
    # returns (channel injection, gate injection, channel psd, gate psd, cross psd)
    channel = thermal * device.gamma * device.zero_bias_conductance
    induced = thermal * device.delta * (omega * device.gate_source_capacitance) ** 2 / (5 * device.zero_bias_conductance)
    cross = 1j * device.correlation * math.sqrt(channel * induced)
    channel_path = ((drain, source, 1.0),)
    gate_path = ((gate, source, 0.5), (gate, drain, 0.5))
    return channel_path, gate_path, channel, induced, cross


def output_transfer(matrix):
    # V(output) per unit current injected at each node
    selector = np.zeros(NODES, dtype=complex)
    selector[OUTPUT] = 1.0
    return np.linalg.solve(matrix.T, selector)


def transfer(path, transfers):
    # current through the path from its first to its second node
    total = 0j
    for start, end, share in path:
        if start is not None:
            total -= share * transfers[start]
        if end is not None:
            total += share * transfers[end]
    return total


def noise_contributions(design):
    omega = angular(design.frequency)
    thermal = 4 * BOLTZMANN * design.temperature
    transfers = output_transfer(admittance_matrix(design))
    reference = 4 * BOLTZMANN * REFERENCE_TEMPERATURE / SOURCE_RESISTANCE * abs(transfers[SOURCE]) ** 2
    power = {group: 0.0 for group in NOISE_GROUPS}

    def add(group, path, psd):
        power[group] += psd * abs(transfer(path, transfers)) ** 2

    if not math.isinf(design.choke_resistance):
        add("rchoke", ((GATE, None, 1.0),), thermal / design.choke_resistance)
    add("lg", ((PAD, GATE, 1.0),), thermal * inductor_noise(design, "gate"))
    add("ls", ((SOURCE_NODE, None, 1.0),), thermal * inductor_noise(design, "source"))
    add("ld", ((DRAIN, None, 1.0),), thermal * inductor_noise(design, "drain"))
    if design.shunt_output_resistance > 0:
        add("output", ((OUTPUT, SHUNT, 1.0),), thermal / design.shunt_output_resistance)

    for group, device, gate, drain, source, outer in (
            ("m1", design.amplifier, INNER, CASCODE, SOURCE_NODE, GATE),
            ("m2", design.cascode, CASCODE_GATE, DRAIN, CASCODE, None)):
        channel_path, gate_path, channel, induced, cross = transistor_noise(device, gate, drain, source, thermal, omega)
        channel_transfer = transfer(channel_path, transfers)
        gate_transfer = transfer(gate_path, transfers)
        power[group] += (channel * abs(channel_transfer) ** 2 + induced * abs(gate_transfer) ** 2
                         + 2 * (gate_transfer * np.conj(channel_transfer) * cross).real)
        if device.gate_resistance > 0:
            resistance_group = "m1_gate_resistance" if group == "m1" else "m2"
            add(resistance_group, ((outer, gate, 1.0),), thermal / device.gate_resistance)

    return {group: value / reference for group, value in power.items()}


def noise_figure_db(design):
    return 10 * math.log10(1 + sum(noise_contributions(design).values()))


# MATCH SOLVE

SCALES = {
    "source_inductance": 1e-9,
    "gate_inductance": 1e-9,
    "external_capacitance": 1e-15,
}


def match(design, unknowns=("source_inductance", "external_capacitance"), resistance=SOURCE_RESISTANCE):
    if len(unknowns) != 2 or any(name not in SCALES for name in unknowns):
        raise ValueError(f"two unknowns out of {', '.join(SCALES)} are needed, got {unknowns}")

    def trial(values):
        return replace(design, **{name: value * SCALES[name] for name, value in zip(unknowns, values)})

    def residual(values):
        impedance = input_impedance(trial(values))
        return [impedance.real - resistance, impedance.imag]

    start = [getattr(design, name) / SCALES[name] for name in unknowns]
    solution = optimize.root(residual, start, method="hybr", options={"xtol": 1e-12})
    solved = trial(solution.x)
    error = abs(input_impedance(solved) - resistance)
    if error > 1e-3:
        raise Infeasible(f"Zin = {resistance:g} ohm not reached ({solution.message.strip()}, error {error:.3g} ohm)")
    negative = [name for name in unknowns if getattr(solved, name) <= 0]
    if negative:
        raise Infeasible(f"Zin = {resistance:g} ohm needs a negative {', '.join(negative)}")
    return solved


def seed(amplifier, gate_inductance):
    # closed forms, with Lg's own loss taken off the source resistance
    resistance = SOURCE_RESISTANCE - series_resistance(gate_inductance)
    capacitance = total_capacitance(gate_inductance, amplifier.transconductance, resistance)
    return {
        "total_capacitance": capacitance,
        "source_inductance": source_inductance(resistance, capacitance, amplifier.transconductance),
        "external_capacitance": external_capacitance(capacitance, amplifier.gate_source_capacitance),
    }


def whole_fingers(width, finger_width=AMPLIFIER_FINGER):
    return max(1, int(round(width / finger_width)))


def devices(corner, gm_id, drain_current):
    # M1 in whole fingers of 4 um; M2 as many fingers of 2 um, about half of M1's width
    row = corner.amplifier.at(gm_id)
    fingers = whole_fingers(drain_current * CHANNEL_LENGTH / row["id_per_w_over_l_a"], corner.amplifier.finger_width)
    return transistor(corner.amplifier, fingers, drain_current), transistor(corner.cascode, fingers, drain_current)


def seeded_design(corner, gm_id, drain_current, gate_inductance):
    # devices at the point, with Ls and C_ext from the closed forms
    amplifier, cascode = devices(corner, gm_id, drain_current)
    start = seed(amplifier, gate_inductance)
    design = Design(
        amplifier=amplifier,
        cascode=cascode,
        external_capacitance=start["external_capacitance"],
        gate_inductance=gate_inductance,
        source_inductance=start["source_inductance"],
        temperature=corner.temperature,
    )
    return design, start


def synthesize(corner, gm_id, drain_current, gate_inductance, drain_inductances=(DRAIN_INDUCTANCE,)):
    # Section III's procedure: seed, solve Zin = Rs for Ls and C_ext, match the output
    # with the largest Ld that allows it, and solve the input once more with that output
    design, start = seeded_design(corner, gm_id, drain_current, gate_inductance)
    if start["external_capacitance"] <= 0:
        raise Infeasible(f"the closed form needs C_ext = {start['external_capacitance'] * 1e15:.0f} fF")
    design = match(design)
    reasons = []
    for inductance in sorted(drain_inductances, reverse=True):
        try:
            matched = match_output(replace(design, drain_inductance=inductance))
        except Infeasible as error:
            reasons.append(str(error))
            continue
        for _ in range(2):
            matched = match_output(match(matched))
        return matched
    raise Infeasible(f"no Ld up to {max(drain_inductances) * 1e9:g} nH matches the output ({reasons[0]})")


def at_corner(design, corner):
    # same sizes, bias current and passives, devices and temperature of another corner
    amplifier = transistor(corner.amplifier, design.amplifier.fingers, design.amplifier.drain_current)
    cascode = transistor(corner.cascode, design.cascode.fingers, design.cascode.drain_current)
    return replace(design, amplifier=amplifier, cascode=cascode, temperature=corner.temperature)


# FIRST CUT

@dataclass(frozen=True)
class FirstCut:
    design: Design
    total_capacitance: float
    seed: dict

    @property
    def inductors(self):
        return {
            "lg": self.design.gate_inductance,
            "ls": self.design.source_inductance,
            "ld": self.design.drain_inductance,
        }

    @property
    def inductors_fit(self):
        return all(value <= LARGEST_INDUCTOR for value in self.inductors.values())


def first_cut(corner, gm_id=16.0, drain_current=0.7e-3, gate_inductance=9.5e-9,
              unknowns=("source_inductance", "external_capacitance")):
    design, start = seeded_design(corner, gm_id, drain_current, gate_inductance)
    design = match_output(match(design, unknowns))
    design = match(design, unknowns)
    return FirstCut(
        design=design,
        total_capacitance=design.amplifier.gate_source_capacitance + design.external_capacitance,
        seed=start,
    )


# SHIPPED DESIGN
# The core's schematic and the top level: M1 35 fingers of 4 um, M2 35 of 2 um,
# C_ext a 10 um MIM, Lg 10.35 nH, Ls 1.1 nH, Ld 11.6 nH, Cd1 and Cd2 MIMs of 13.7 and
# 13.3 um with 11 ohm in series with Cd2, and the wire loads of the top level.

SHIPPED_CURRENT = 0.70e-3
SHIPPED_FINGERS = 35


def shipped(corner, separate_fingers=True):
    amplifier = transistor(corner.amplifier, SHIPPED_FINGERS, SHIPPED_CURRENT, separate_fingers)
    cascode = transistor(corner.cascode, SHIPPED_FINGERS, SHIPPED_CURRENT, separate_fingers)
    return Design(
        amplifier=amplifier,
        cascode=cascode,
        external_capacitance=mim_capacitance(10e-6),
        gate_inductance=10.35e-9,
        source_inductance=1.1e-9,
        drain_inductance=11.6e-9,
        series_output_capacitance=mim_capacitance(13.7e-6),
        shunt_output_capacitance=mim_capacitance(13.3e-6),
        shunt_output_resistance=11.0,
        wiring=((GATE, 30e-15), (SOURCE_NODE, 20e-15), (DRAIN, 30e-15), (OUTPUT, 20e-15)),
        temperature=corner.temperature,
    )


# REPORT

def corner_lines(prefix, design):
    first = design.amplifier
    second = design.cascode
    impedance = input_impedance(design)
    lines = [
        (f"{prefix}_m1_gm_id_per_v", first.gm_id, 3),
        (f"{prefix}_m1_vgs_v", first.gate_voltage, 4),
        (f"{prefix}_m1_gm_ms", first.transconductance * 1e3, 3),
        (f"{prefix}_m1_cgs_ff", first.gate_source_capacitance * 1e15, 1),
        (f"{prefix}_m1_cgd_ff", first.gate_drain_capacitance * 1e15, 1),
        (f"{prefix}_m1_rg_ohm", first.gate_resistance, 2),
        (f"{prefix}_m1_gamma", first.gamma, 3),
        (f"{prefix}_m1_delta", first.delta, 3),
        (f"{prefix}_m2_gm_id_per_v", second.gm_id, 3),
        (f"{prefix}_m2_gm_ms", second.transconductance * 1e3, 3),
        (f"{prefix}_m2_gamma", second.gamma, 3),
        (f"{prefix}_zin_real_ohm", impedance.real, 2),
        (f"{prefix}_zin_imag_ohm", impedance.imag, 2),
        (f"{prefix}_s11_db", reflection_db(design), 1),
        (f"{prefix}_gain_db", gain_db(design), 2),
        (f"{prefix}_nf_db", noise_figure_db(design), 2),
    ]
    for group, value in noise_contributions(design).items():
        lines.append((f"{prefix}_f_minus_1_{group}", value, 4))
    return lines


def format_lines(lines):
    text = []
    for name, value, digits in lines:
        text.append(f"{name} = {value}" if digits is None else f"{name} = {value:.{digits}f}")
    return "\n".join(text)


def design_lines(design):
    return [
        ("m1_width_um", design.amplifier.width * 1e6, 0),
        ("m1_fingers", design.amplifier.fingers, 0),
        ("m2_width_um", design.cascode.width * 1e6, 0),
        ("m2_fingers", design.cascode.fingers, 0),
        ("drain_current_ma", design.amplifier.drain_current * 1e3, 3),
        ("c_ext_ff", design.external_capacitance * 1e15, 1),
        ("lg_nh", design.gate_inductance * 1e9, 3),
        ("ls_nh", design.source_inductance * 1e9, 3),
        ("ld_nh", design.drain_inductance * 1e9, 3),
        ("cd1_ff", design.series_output_capacitance * 1e15, 1),
        ("cd2_ff", design.shunt_output_capacitance * 1e15, 1),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.lna")
    parser.add_argument("--tables", default=TABLE_FOLDER, type=Path)
    parser.add_argument("--shipped", action="store_true", help="evaluate the shipped design instead of a first cut")
    parser.add_argument("--one-instance", action="store_true",
                        help="with --shipped: M1 and M2 as one ng=35 instance each, as the schematic has them")
    parser.add_argument("--gm-id", default=16.0, type=float)
    parser.add_argument("--current", default=0.7e-3, type=float, help="drain current of M1 in A")
    parser.add_argument("--gate-inductance", default=9.5e-9, type=float, help="Lg in H")
    parser.add_argument("--free", choices=("c_ext", "lg"), default="c_ext",
                        help="solve Ls with C_ext (Lg held) or with Lg (C_ext held at its seed)")
    arguments = parser.parse_args(argv)

    typical = corner_tables("tt", arguments.tables)
    slow = corner_tables("ss_hot", arguments.tables)
    if arguments.shipped:
        design = shipped(typical, not arguments.one_instance)
        slow_design = shipped(slow, not arguments.one_instance)
        lines = design_lines(design)
    else:
        unknowns = {
            "c_ext": ("source_inductance", "external_capacitance"),
            "lg": ("source_inductance", "gate_inductance"),
        }[arguments.free]
        cut = first_cut(typical, arguments.gm_id, arguments.current, arguments.gate_inductance, unknowns)
        design = cut.design
        slow_design = at_corner(design, slow)
        lines = design_lines(design) + [
            ("seed_ct_ff", cut.seed["total_capacitance"] * 1e15, 1),
            ("seed_c_ext_ff", cut.seed["external_capacitance"] * 1e15, 1),
            ("seed_ls_nh", cut.seed["source_inductance"] * 1e9, 3),
            ("inductors_at_most_12_nh", "yes" if cut.inductors_fit else "no", None),
        ]
    print(format_lines(lines + corner_lines("tt", design) + corner_lines("ss_hot", slow_design)))


if __name__ == "__main__":
    main()
