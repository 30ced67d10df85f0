import cmath
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.volterra import FitError, fit_g3, first_order_current, im3_current

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 2.44e9
OMEGA = 2 * math.pi * FREQUENCY
BOLTZMANN = 1.380649e-23
GUARD_V = 1e-4          # gate against GB, as in the benches
SWEEP_V = 0.04          # half span of the gate sweep for the cubic term
SWEEP_STEP_V = 0.002
SENSE_OHM = 1.0         # drain current sense in the noise run
KNEE_START_V = 0.0      # drain sweep for the headroom knee, up to the bias point
KNEE_LEVEL = 0.9        # share of the bias current that sets the knee
KNEE_STEP_V = 0.005

# Two-tone block run of the core for its third-order term
BLOCK_TONES = (2.420e9, 2.460e9)
# The gate is driven as in the LNA, through Lg, the pad, the bench's 100 pF and 50 ohm, by the
# two-tone bench's EMF at -35 dBm a tone.
BLOCK_SOURCE_V = math.sqrt(0.4 * 10 ** (-35 / 10))
SOURCE_OHM = 50.0
BLOCK_F = 100e-12
BLOCK_START = 10e-9     # as the two-tone bench, after the input network has settled
BLOCK_WINDOW = 50e-9    # whole cycles of both tones and both products
# An 8 ps step gives IM3 0.05 dB under a 1 ps run, in a seventh of its time.
BLOCK_STEP = 8e-12
# Cubic interpolation onto the DFT grid moved IM3 by under 0.01% at 50 points a cycle, where linear
# interpolation moved it by 0.1%.
BLOCK_POINTS_PER_CYCLE = 40

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


# NGSPICE RUNS AND LOGS

def read_log(path, names):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing")
    text = path.read_text(errors="replace")
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.lower().startswith("error") or "simulation(s) aborted" in stripped:
            raise FitError(f"{path}:{number}: {stripped}")
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise FitError(f"{path}:{number}: garbled value {line.strip()!r}") from None
            if not math.isfinite(value):
                raise FitError(f"{path}:{number}: {match.group(1)} is {match.group(2)}")
            figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise FitError(f"{path}: no value printed for {', '.join(missing)}")
    return figures


def run_deck(folder, name, deck, names):
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FitError(f"{log_path}: ngspice exited with {result.returncode}")
    return read_log(log_path, names)


def complex_prints(prefix, probes):
    """let and print lines for the real and imaginary parts of each probe, and their names"""
    lines, names = [], []
    for key, expression in probes.items():
        for part in ("real", "imag"):
            name = f"{prefix}_{key}_{part[:2]}"
            lines.append(f"let {name} = {part}({expression})")
            names.append(name)
    lines.append("print " + " ".join(names))
    return lines, names


def complex_of(figures, prefix, key):
    return complex(figures[f"{prefix}_{key}_re"], figures[f"{prefix}_{key}_im"])


# TOP LEVEL

@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    parameters: list

    def line(self, nets, name=None):
        renamed = [nets.get(node, node) for node in self.nodes]
        return " ".join([name or self.name, *renamed, self.cell, *self.parameters])


def spice_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subckt(path, name, inductors=False):
    """the includes of a top-level file, and the ports and instances of its subcircuit name

    Inside the subcircuit only X lines are understood, and plain inductors where inductors is set;
    an inductor is kept as an instance whose cell is its value.
    """
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing")
    includes, instances, ports = [], [], None
    inside = False
    for line in spice_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include" and not inside:
            includes.append(words[1].strip("\"'"))
        elif keyword == ".subckt" and words[1] == name:
            inside = True
            ports = words[2:]
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("x"):
            position = next((index for index, word in enumerate(words) if "=" in word), len(words))
            instances.append(Instance(words[0], words[1:position - 1], words[position - 1], words[position:]))
        elif inside and inductors and keyword.startswith("l") and len(words) == 4:
            instances.append(Instance(words[0], words[1:3], words[3], []))
        elif inside:
            raise FitError(f"{path}: line not understood by the model: {line}")
    return path, includes, instances, ports


class TopLevel:
    CELLS = ("lna_core", "output_match")

    def __init__(self, path):
        self.path, self.includes, self.instances, self.ports = read_subckt(path, "lna")
        path = self.path
        if self.ports is None or len(self.ports) < 4:
            raise FitError(f"{path}: no .subckt lna with ports RFIN RFOUT VDD VSS")
        self.rfin, self.rfout, self.vdd, self.vss = self.ports[:4]

        # roles
        self.core = self.only("lna_core")
        self.match = self.only("output_match")
        self.gate, self.source, self.drain = self.core.nodes[:3]
        if self.core.nodes[3:5] != [self.vdd, self.vss]:
            raise FitError(f"{path}: {self.core.name} is not on the supply ports")
        if self.match.nodes != [self.drain, self.rfout, self.vss]:
            raise FitError(f"{path}: {self.match.name} does not sit between the drain and {self.rfout}")
        self.lg = self.inductor(self.rfin, self.gate)
        self.ls = self.inductor(self.source, self.vss)
        self.ld = self.inductor(self.vdd, self.drain)
        self.check_shunts((self.core, self.match, self.lg, self.ls, self.ld),
                          (self.rfin, self.rfout, self.gate, self.source, self.drain))

    def check_shunts(self, placed, nets):
        """every part but those placed must be a shunt to VSS on one of the model's nets"""
        placed = {id(instance) for instance in placed if instance is not None}
        for instance in self.instances:
            if id(instance) in placed:
                continue
            if len(instance.nodes) != 2 or self.vss not in instance.nodes:
                raise FitError(f"{self.path}: {instance.name} is not a shunt to {self.vss}, "
                               "and the model has no place for it")
            if self.net_of(instance) not in nets:
                raise FitError(f"{self.path}: {instance.name} loads a net that the model does not have")

    def only(self, cell):
        found = [instance for instance in self.instances if instance.cell == cell]
        if len(found) != 1:
            raise FitError(f"{self.path}: {len(found)} instances of {cell}, expected one")
        return found[0]

    def inductor(self, one, other):
        found = [instance for instance in self.instances
                 if any(word.lower().startswith("l=") for word in instance.parameters)
                 and sorted(instance.nodes) == sorted([one, other])]
        if len(found) != 1:
            raise FitError(f"{self.path}: {len(found)} inductors between {one} and {other}, expected one")
        return found[0]

    def net_of(self, shunt):
        return shunt.nodes[0] if shunt.nodes[1] == self.vss else shunt.nodes[1]

    def shunts(self, net):
        return [instance for instance in self.instances
                if len(instance.nodes) == 2 and instance not in (self.lg, self.ls, self.ld)
                and instance.cell not in self.CELLS and self.net_of(instance) == net]

    def own_includes(self):
        """the top level's own includes, made absolute; the leaf cells come from the sign-off netlist"""
        targets = [(self.path.parent / include).resolve() for include in self.includes]
        return [target for target in targets if target.stem not in self.CELLS]

    def include_lines(self):
        return [f".include {target}" for target in self.own_includes()]

    def without_cells(self):
        """the top level as a deck fragment, with its own includes only"""
        text = self.include_lines()
        for raw in self.path.read_text().splitlines():
            words = raw.split()
            if not words or words[0].lower() != ".include":
                text.append(raw)
        return "\n".join(text) + "\n"


def fixture_lines(path=ROOT / "bench" / "feed.spice"):
    """the supply feed and reference of the benches"""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing")
    lines = [line for line in spice_lines(path.read_text())
             if not line.lower().startswith(".include") and not line.upper().startswith("XDUT")]
    names = {line.split()[0].upper() for line in lines}
    for needed in ("RSUPPLY", "LSUPPLY", "IREF", "RIREF"):
        if needed not in names:
            raise FitError(f"{path}: no {needed}")
    return lines


def renamed_element(line, nets, suffix):
    words = line.split()
    return " ".join([words[0] + suffix] + [nets.get(word, word) for word in words[1:3]] + words[3:])


# BLOCK DECKS

def deck_head(title, header, netlist, top):
    return [f"* {title}", f".include {header}", f".include {netlist}", *top.include_lines()]


def core_fixture(top, fixture, gate_drive, drain_v=None):
    """the core biased as in the LNA: supply feed, reference, Ls, Ld's DC drop and the wire loads"""
    nets = {top.gate: "G", top.source: "S", top.drain: "D", top.vdd: "VDD", top.vss: "0"}
    lines = list(fixture)
    lines.append("VSUPPLY VSUPPLY 0 dc {vdd} ac 0")
    lines.append("XCORE G S D VDD 0 IREF lna_core")
    lines.append(top.ls.line(nets))
    for net in (top.gate, top.source, top.drain):
        lines += [shunt.line(nets) for shunt in top.shunts(net)]

    # Ld carries the drain current through its loss, and 1 mH keeps its reactance and noise out.
    # A given drain voltage replaces Ld with a source.
    if drain_v is not None:
        lines.append(f"VDF DFEED2 0 dc {drain_v:.9g}")
    else:
        lines.append(top.ld.line({top.vdd: "VDD", top.drain: "DFEED"}))
        lines.append("LFEED DFEED DFEED2 1m")
    lines.append("VIDRAIN DFEED2 D dc 0")
    lines += gate_drive
    return lines


def core_deck(header, netlist, top, fixture):
    lines = deck_head("lna_core at its bias in the LNA, admittances at 2.44 GHz", header, netlist, top)
    lines += core_fixture(top, fixture, ["VG GDRIVE 0 dc 0 ac 0", "CG GDRIVE G 1"])
    lines += [
        "VD DSENSE 0 dc 0 ac 0",
        f"RSENSE DBLOCK DSENSE {SENSE_OHM} noisy=0",
        "CD DBLOCK D 1",
        ".control",
        "op",
        "let choke = abs(v(xcore.gb) - v(g))",
        "let gate_v = v(g)",
        "let vgs_v = v(g) - v(s)",
        "let drain_a = i(vidrain)",
        "let drain_v = v(d)",
        "print choke gate_v vgs_v drain_a drain_v",
    ]
    names = ["choke", "gate_v", "vgs_v", "drain_a", "drain_v"]

    # gate, drain and supply drives, one at a time
    runs = [("g", "alter vg acmag=1"), ("d", "alter vg acmag=0\nalter vd acmag=1"),
            ("s", "alter vd acmag=0\nalter vsupply acmag=1")]
    for prefix, alter in runs:
        lines += alter.split("\n")
        lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        probes = {"vg": "v(g)", "vd": "v(d)", "ig": "-i(vg)", "id": "-i(vd)"}
        if prefix == "s":
            probes = {"vdd": "v(vdd)", "isupply": "-i(vsupply)"}
        more, more_names = complex_prints(prefix, probes)
        lines += more
        names += more_names

    # drain noise into the short, gate shorted
    lines += [
        f"noise v(dblock) vg lin 1 {FREQUENCY:g} {FREQUENCY:g} 1",
        f"let drain_noise = (onoise_spectrum / {SENSE_OHM})^2",
        "print drain_noise",
        ".endc",
        ".end",
    ]
    names.append("drain_noise")
    return "\n".join(lines) + "\n", names


def sweep_deck(header, netlist, top, fixture, gate_v):
    lines = deck_head("lna_core drain current against its gate voltage at the LNA's bias",
                      header, netlist, top)
    lines += core_fixture(top, fixture, [f"VGF G 0 dc {gate_v:.9g}"])
    points = int(round(2 * SWEEP_V / SWEEP_STEP_V))

    # The cubic term is a hundredth of the linear one at the ends, so default tolerances would measure the solver.
    lines += [
        ".option reltol=1e-7 abstol=1e-15 vntol=1e-10",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vgf {gate_v - SWEEP_V:.9g} {gate_v + SWEEP_V + SWEEP_STEP_V / 2:.9g} {SWEEP_STEP_V:g}",
        "let vgs = v(g) - v(s)",
        "let drain = i(vidrain)",
        "wrdata sweep.txt vgs drain",
        f"let sweep_points = length(vgs)",
        "print sweep_points",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ["sweep_points"], points + 1


def knee_deck(header, netlist, top, fixture, gate_v, drain_v):
    lines = deck_head("lna_core drain current against its drain voltage, gate held at the LNA's bias",
                      header, netlist, top)
    lines += core_fixture(top, fixture, [f"VGF G 0 dc {gate_v:.9g}"], drain_v=drain_v)

    # The sweep ends on the bias point itself.
    start = drain_v - math.floor((drain_v - KNEE_START_V) / KNEE_STEP_V) * KNEE_STEP_V
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vdf {start:.9g} {drain_v + KNEE_STEP_V / 2:.9g} {KNEE_STEP_V:g}",
        "let vds = v(d)",
        "let drain = i(vidrain)",
        "wrdata knee.txt vds drain",
        "let knee_points = length(vds)",
        "print knee_points",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ["knee_points"]


def gate_network(emf_lines, lg, shunts, nets, rfin, suffix=""):
    """the LNA's input in front of a gate: the bench's source and blocking capacitor, the pad and Lg

    nets maps the top level's input, gate and VSS to the deck's, and rfin is the deck's input net.
    """
    lines = list(emf_lines)
    lines += [f"RSOURCE{suffix} EMF{suffix} SOURCE{suffix} {SOURCE_OHM:g}",
              f"CBLOCK{suffix} SOURCE{suffix} {rfin} {BLOCK_F:g}"]
    lines += [shunt.line(nets, name=f"{shunt.name}T") for shunt in shunts]
    lines.append(lg.line(nets))
    return lines


def gate_drive(parameters, suffix=""):
    """Thevenin impedance and voltage transfer of the model's gate network, against frequency"""
    def pad(frequency):
        return 1 / (2j * math.pi * frequency * parameters[f"cpad_in{suffix}"])

    def source(frequency):
        return SOURCE_OHM + 1 / (2j * math.pi * frequency * BLOCK_F)

    def impedance(frequency):
        shunt = source(frequency) * pad(frequency) / (source(frequency) + pad(frequency))
        return shunt + parameters[f"rlg{suffix}"] + 2j * math.pi * frequency * parameters[f"lg{suffix}"]

    def transfer(frequency):
        return pad(frequency) / (source(frequency) + pad(frequency))

    return impedance, transfer


def twotone_block_deck(header, netlist, top, fixture, drain_v, amplitude=BLOCK_SOURCE_V, tones=BLOCK_TONES):
    """lna_core with two tones through its gate network, drain held, and its drain current written out"""
    lines = deck_head("lna_core drain current with two tones through Lg at the LNA's bias", header, netlist, top)

    # The core's choke biases the gate as in the LNA. The drain is held by a source at its operating
    # voltage: 1 F capacitors, as in the AC decks, hold about 1 C, whose picosecond changes are lost
    # in double precision, and the transient then stops at its first step.
    emf = [f"VTONE1 EMF1 0 dc 0 sin(0 {amplitude:.9g} {tones[0]:g})",
           f"VTONE2 EMF EMF1 dc 0 sin(0 {amplitude:.9g} {tones[1]:g})"]
    nets = {top.rfin: "RFIN", top.gate: "G", top.vss: "0"}
    lines += core_fixture(top, fixture, gate_network(emf, top.lg, top.shunts(top.rfin), nets, "RFIN"),
                          drain_v=drain_v)

    # IM3 is 60 dB under the tones.
    stop = BLOCK_START + BLOCK_WINDOW
    lines += [
        ".option reltol=1e-5",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {BLOCK_STEP:g} {stop:g} 0 {BLOCK_STEP:g}",
        "let idrain = i(vidrain)",
        "wrdata twotone_block.txt idrain",
        "let block_points = length(time)",
        "print block_points",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ["block_points"]


def passive_deck(header, netlist, top):
    """each part of the top level around the core, and the output match as a two-port"""
    lines = deck_head("Top-level passives and output_match at 2.44 GHz", header, netlist, top)
    ports = {"lg": top.lg, "ls": top.ls, "ld": top.ld}
    for key, inductor in ports.items():
        lines.append(f"V{key.upper()} N{key.upper()} 0 dc 0 ac 1")
        lines.append(inductor.line({inductor.nodes[0]: f"N{key.upper()}", inductor.nodes[1]: "0"},
                                   name=f"X{key.upper()}T"))
    for key, net in (("in", top.rfin), ("out", top.rfout)):
        lines.append(f"VPAD{key.upper()} NPAD{key.upper()} 0 dc 0 ac 1")
        for shunt in top.shunts(net):
            lines.append(shunt.line({net: f"NPAD{key.upper()}", top.vss: "0"}, name=f"{shunt.name}T"))
    lines += [
        "VA MA 0 dc 0 ac 1",
        "VB MB 0 dc 0 ac 0",
        "XMATCH MA MB 0 output_match",
        ".control",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
    ]
    probes = {key: f"-i(v{key})" for key in ports}
    probes.update({"padin": "-i(vpadin)", "padout": "-i(vpadout)", "ia": "-i(va)", "ib": "-i(vb)"})
    more, names = complex_prints("p", probes)
    lines += more
    lines += ["alter va acmag=0", "alter vb acmag=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    more, more_names = complex_prints("q", {"ia": "-i(va)", "ib": "-i(vb)"})
    lines += more + [".endc", ".end"]
    return "\n".join(lines) + "\n", names + more_names


# FITS

def series_rc(impedance, what):
    resistance, reactance = impedance.real, impedance.imag
    if resistance <= 0 or reactance >= 0:
        raise FitError(f"{what}: {impedance:.4g} ohm is not a resistor in series with a capacitor")
    return resistance, -1 / (OMEGA * reactance)


def series_rl(impedance, what):
    if impedance.real <= 0 or impedance.imag <= 0:
        raise FitError(f"{what}: {impedance:.4g} ohm is not a lossy inductor")
    return impedance.real, impedance.imag / OMEGA


def shunt_c(admittance, what):
    if admittance.imag <= 0 or abs(admittance.real) > 0.1 * admittance.imag:
        raise FitError(f"{what}: {admittance:.4g} S is not a capacitor")
    return admittance.imag / OMEGA


def two_port(v_first, i_first, v_second, i_second):
    """Y from two drives: columns of node voltages and currents into the nodes"""
    voltages = np.array([v_first, v_second]).T
    currents = np.array([i_first, i_second]).T
    if abs(np.linalg.det(voltages)) < 1e-30:
        raise FitError("two-port drives are not independent")
    return currents @ np.linalg.inv(voltages)


def fit_input(y11, y21, z_ls):
    """series gate loss and controlling capacitance, and the complex transconductance

    The drain current returns through Ls as in the LNA, so the source carries the gate and drain
    currents: 1/Y11 = rg + 1/(jw cgs) + Zls (1 + beta), with beta = Y21/Y11 = gm/(jw cgs).
    """
    beta = y21 / y11
    remainder = 1 / y11 - z_ls * (1 + beta)
    rg, cgs = series_rc(remainder, "lna_core gate")
    gm = beta * 1j * OMEGA * cgs
    return rg, cgs, gm


def fit_pole(gm):
    """g1 and the pole frequency of g1/(1 + jf/fp) with the phase of gm at 2.44 GHz"""
    phase = cmath.phase(gm)
    if not -math.pi / 2 < phase < 0:
        raise FitError(f"lna_core transconductance {gm:.4g} S: phase {math.degrees(phase):.1f} deg "
                       "is not that of a single pole")
    pole = FREQUENCY / math.tan(-phase)
    return abs(gm) * math.hypot(1, FREQUENCY / pole), pole


def fit_drain_noise(short_noise, y21, z_ls, loop_resistance, kt4):
    """noise conductance of the drain current source from the noise into the drain short, gate shorted

    The gate loop's resistors reach the short through Y21. The drain source itself returns through
    Ls, which feeds back on the controlling voltage, so only 1 - Y21 Zls of it reaches the short.
    """
    loop = abs(y21) ** 2 * kt4 * loop_resistance
    own = abs(1 - y21 * z_ls) ** 2
    drain_noise = (short_noise - loop) / own
    if drain_noise <= 0:
        raise FitError(f"lna_core drain noise {short_noise:.4g} A2/Hz is under the gate loop's {loop:.4g} A2/Hz")
    return drain_noise / kt4


def fit_polynomial(vgs, drain, vgs_bias):
    """g1, g2/g1 and g3/g1 of the drain current about the bias, from a polynomial over the sweep"""
    vgs = np.asarray(vgs, dtype=float)
    drain = np.asarray(drain, dtype=float)
    if len(vgs) < 12 or len(vgs) != len(drain):
        raise FitError(f"gate sweep: {len(vgs)} points, at least 12 needed")
    if not (vgs.min() < vgs_bias < vgs.max()):
        raise FitError(f"gate sweep: bias {vgs_bias:.4g} V outside {vgs.min():.4g} to {vgs.max():.4g} V")
    offset = vgs - vgs_bias
    scale = np.max(np.abs(offset))
    coefficients = np.polynomial.polynomial.polyfit(offset / scale, drain, 5)
    a1 = coefficients[1] / scale
    a2 = coefficients[2] / scale**2
    a3 = coefficients[3] / scale**3
    if a1 <= 0:
        raise FitError(f"gate sweep: drain current falls with the gate ({a1:.4g} S)")
    return a1, a2 / a1, a3 / a1


def fit_knee(drain_v, drain, bias_v):
    """knee voltage of h = tanh(v / vknee), from the drain current with its channel-length modulation taken out"""
    drain_v = np.asarray(drain_v, dtype=float)
    drain = np.asarray(drain, dtype=float)
    if len(drain_v) < 20 or len(drain_v) != len(drain):
        raise FitError(f"drain sweep: {len(drain_v)} points, at least 20 needed")
    if np.any(np.diff(drain_v) <= 0):
        raise FitError("drain sweep: drain voltage does not rise")
    if not drain_v[0] < bias_v <= drain_v[-1] + 1e-9:
        raise FitError(f"drain sweep: bias {bias_v:.4g} V outside {drain_v[0]:.4g} to {drain_v[-1]:.4g} V")
    full = float(np.interp(bias_v, drain_v, drain))
    if full <= 0:
        raise FitError(f"drain sweep: {full:.4g} A at the bias point")
    conductance = (drain[-1] - drain[-5]) / (drain_v[-1] - drain_v[-5])
    share = drain / (full * (1 + conductance / full * (drain_v - bias_v)))
    above = np.nonzero(share >= KNEE_LEVEL)[0]
    if len(above) == 0 or above[0] == 0:
        raise FitError(f"drain sweep: the current does not cross {KNEE_LEVEL:.0%} of its bias value inside the sweep")
    index = above[0]
    low_v, high_v = drain_v[index - 1], drain_v[index]
    low, high = share[index - 1], share[index]
    level_v = low_v + (high_v - low_v) * (KNEE_LEVEL - low) / (high - low)
    return level_v / math.atanh(KNEE_LEVEL)


def fit_match(y):
    """series Cd1, and rsil with Cd2 in the shunt at RFOUT; any shunt on the D side is returned"""
    if abs(y[0, 1] - y[1, 0]) > 1e-3 * abs(y[0, 1]):
        raise FitError(f"output_match: Y12 {y[0, 1]:.4g} and Y21 {y[1, 0]:.4g} S differ")
    series = -(y[0, 1] + y[1, 0]) / 2
    shunt_d = y[0, 0] - series
    shunt_out = y[1, 1] - series
    if abs(shunt_d) > 0.1 * abs(shunt_out):
        raise FitError(f"output_match: the shunt branch is on the D side ({shunt_d:.4g} S against "
                       f"{shunt_out:.4g} S at RFOUT); are D and RFOUT swapped?")
    rd1, cd1 = series_rc(1 / series, "output_match series")
    rsil, cd2 = series_rc(1 / shunt_out, "output_match shunt at RFOUT")
    return {"rd1": rd1, "cd1": cd1, "rsil": rsil, "cd2": cd2}, shunt_d


def read_table(path, columns, exact=True):
    """rows of numbers under ngspice's wrdata header of vector names: the whole header, or its first words
    unless exact"""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if (header if exact else header[:len(columns)]) != list(columns):
        raise FitError(f"{path}:1: expected {' '.join(columns)}, got {lines[0]!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise FitError(f"{path}:{number}: garbled line {line!r}") from None
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise FitError(f"{path}:{number}: garbled line {line!r}")
        rows.append(values)
    return rows


def read_sweep(path, points, columns=("v-sweep", "vgs", "drain")):
    rows = read_table(path, columns, exact=False)
    if points is not None and len(rows) != points:
        raise FitError(f"{path}: {len(rows)} rows, expected {points}")
    data = np.array(rows)
    return data[:, 1], data[:, 2]


def read_transient(path, column):
    """time and one vector from ngspice's wrdata with vector names"""
    rows = read_table(path, ("time", column))
    if len(rows) < 2:
        raise FitError(f"{path}: {len(rows)} rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise FitError(f"{path}: time does not rise")
    return data[:, 0], data[:, 1]


def cubic_interpolation(time, values, grid):
    """Lagrange cubic through the two points either side of each grid time"""
    index = np.clip(np.searchsorted(time, grid) - 1, 1, len(time) - 3)
    nodes = (index - 1, index, index + 1, index + 2)
    result = np.zeros_like(grid)
    for node in nodes:
        weight = np.ones_like(grid)
        for other in nodes:
            if other is not node:
                weight *= (grid - time[other]) / (time[node] - time[other])
        result += weight * values[node]
    return result


def tone_phasors(path, column, frequencies, start, window):
    """phasors (peak) of a transient at each frequency, against sine tones that start at zero time

    A returned phasor p stands for Im(p exp(j 2 pi f t)), so a sine of amplitude a is a.
    """
    time, values = read_transient(path, column)
    stop = start + window
    tolerance = 1e-9 * window
    if time[0] > start + tolerance or time[-1] < stop - tolerance:
        raise FitError(f"{path}: data span {time[0]:.4g} s to {time[-1]:.4g} s does not cover "
                       f"{start:.4g} s to {stop:.4g} s")
    for frequency in frequencies:
        cycles = frequency * window
        if frequency <= 0 or abs(cycles - round(cycles)) > 1e-6:
            raise FitError(f"{frequency:.6g} Hz is {cycles:.6g} cycles of the window, not a whole number")

    # Steps cut by the solver leave points femtoseconds apart, which the cubic would amplify.
    inside = (time >= start - tolerance) & (time <= stop + tolerance)
    step = window / max(np.count_nonzero(inside) - 1, 1)
    kept = [0]
    for index in range(1, len(time)):
        if time[index] - time[kept[-1]] >= 1e-3 * step:
            kept.append(index)
    time, values = time[kept], values[kept]
    points = np.count_nonzero((time >= start - tolerance) & (time <= stop + tolerance))
    needed = int(math.ceil(BLOCK_POINTS_PER_CYCLE * max(frequencies) * window))
    if points < needed or len(time) < 4:
        raise FitError(f"{path}: {points} points in the window, at least {needed} needed")

    # exact bins
    grid = start + window * np.arange(points) / points
    spectrum = np.fft.rfft(cubic_interpolation(time, values, grid)) / points
    return [2j * spectrum[round(frequency * window)] * cmath.exp(-2j * math.pi * frequency * start)
            for frequency in frequencies]


def fit(folder, header, netlist, top_path=ROOT / "spice" / "lna.spice",
        fixture_path=ROOT / "bench" / "feed.spice", temperature=27.0):
    """every model parameter from block runs of lna_core, output_match and the top level's parts"""
    folder = Path(folder)
    top = TopLevel(top_path)
    fixture = fixture_lines(fixture_path)

    # top-level parts and the output match
    deck, names = passive_deck(header, netlist, top)
    passive = run_deck(folder, "model_passives", deck, names)
    parameters = {}
    for key in ("lg", "ls", "ld"):
        resistance, inductance = series_rl(1 / complex_of(passive, "p", key), key)
        parameters[key], parameters["r" + key] = inductance, resistance
    parameters["cpad_in"] = shunt_c(complex_of(passive, "p", "padin"), "shunts at RFIN")
    parameters["cpad_out"] = shunt_c(complex_of(passive, "p", "padout"), "shunts at RFOUT")
    match = two_port([1, 0], [complex_of(passive, "p", "ia"), complex_of(passive, "p", "ib")],
                     [0, 1], [complex_of(passive, "q", "ia"), complex_of(passive, "q", "ib")])
    match_parameters, match_shunt_d = fit_match(match)
    parameters.update(match_parameters)

    # core at its bias
    deck, names = core_deck(header, netlist, top, fixture)
    core = run_deck(folder, "model_core", deck, names)
    if core["choke"] >= GUARD_V:
        raise FitError(f"lna_core operating point: gate and GB differ by {core['choke']:.3g} V")
    y = two_port([complex_of(core, "g", "vg"), complex_of(core, "g", "vd")],
                 [complex_of(core, "g", "ig"), complex_of(core, "g", "id")],
                 [complex_of(core, "d", "vg"), complex_of(core, "d", "vd")],
                 [complex_of(core, "d", "ig"), complex_of(core, "d", "id")])

    # The reverse transfer is a capacitance from drain to gate; its share leaves the other three.
    cgd = -y[0, 1].imag / OMEGA
    if cgd < 0:
        raise FitError(f"lna_core reverse transfer {y[0, 1]:.4g} S is not a capacitance from drain to gate")
    bridge = 1j * OMEGA * cgd
    z_ls = parameters["rls"] + 1j * OMEGA * parameters["ls"]
    rg, cgs, gm = fit_input(y[0, 0] - bridge, y[1, 0] + bridge, z_ls)
    g1, pole = fit_pole(gm)
    output = y[1, 1] - bridge + match_shunt_d
    if output.real < 0 or output.imag < 0:
        raise FitError(f"lna_core output admittance {y[1, 1]:.4g} S is not a conductance and a capacitance")
    rbank, cbank = series_rc(complex_of(core, "s", "vdd") / complex_of(core, "s", "isupply"),
                             "lna_core supply")
    parameters.update(rg=rg, cgs=cgs, g1=g1, fp=pole, gout=output.real, cout=output.imag / OMEGA,
                      cgd=cgd, rbank=rbank, cbank=cbank)

    # drain noise
    kt4 = 4 * BOLTZMANN * (temperature + 273.15)
    parameters["gnd"] = fit_drain_noise(core["drain_noise"], y[1, 0] + bridge, z_ls,
                                        rg + parameters["rls"], kt4)

    # square and cubic terms from the gate sweep
    deck, names, points = sweep_deck(header, netlist, top, fixture, core["gate_v"])
    run_deck(folder, "model_sweep", deck, names)
    vgs, drain = read_sweep(folder / "sweep.txt", points)
    gm_dc, square, cube = fit_polynomial(vgs, drain, core["vgs_v"])
    if not 0.67 < gm_dc / g1 < 1.5:
        raise FitError(f"lna_core transconductance: {gm_dc:.4g} S at DC against {g1:.4g} S at 2.44 GHz")
    parameters["imax"] = core["drain_a"]

    # headroom knee from the drain sweep
    deck, names = knee_deck(header, netlist, top, fixture, core["gate_v"], core["drain_v"])
    knee = run_deck(folder, "model_knee", deck, names)
    drain_v, drain_i = read_sweep(folder / "knee.txt", int(knee["knee_points"]), ("v-sweep", "vds", "drain"))
    parameters["vknee"] = fit_knee(drain_v, drain_i, core["drain_v"])
    parameters["g2"] = g1 * square

    # cubic term from the two-tone block run, in the model's terminations
    deck, names = twotone_block_deck(header, netlist, top, fixture, core["drain_v"])
    run_deck(folder, "model_twotone_block", deck, names)
    f1, f2 = BLOCK_TONES
    block = tone_phasors(folder / "twotone_block.txt", "idrain", [f1, f2, 2 * f1 - f2, 2 * f2 - f1],
                         BLOCK_START, BLOCK_WINDOW)
    transconductor = {key: parameters[key] for key in ("rg", "cgs", "g1", "g2", "fp")}
    transconductor["g3"] = g1 * cube

    def z_source(frequency):
        return parameters["rls"] + 2j * math.pi * frequency * parameters["ls"]

    # The linear part must be the small-signal fit's, or the product is not the model's.
    z_gate, transfer = gate_drive(parameters)
    fundamental = first_order_current(transconductor, z_source, BLOCK_SOURCE_V, f1, z_gate, transfer)
    if not 0.9 < abs(block[0] / fundamental) < 1.1:
        raise FitError(f"lna_core two-tone run: {abs(block[0]):.4g} A at {f1:g} Hz against "
                       f"{abs(fundamental):.4g} A from the small-signal fit")
    sweep_im3 = im3_current(transconductor, z_source, z_source, BLOCK_SOURCE_V, BLOCK_TONES, z_gate, transfer)
    parameters["g3"] = fit_g3(transconductor, abs(block[2]), z_source, z_source, BLOCK_SOURCE_V, BLOCK_TONES,
                              z_gate, transfer)

    checks = {"drain_current_a": core["drain_a"], "gm_dc_s": gm_dc, "reverse_ratio": abs(y[0, 1] / y[1, 0]),
              "g2_over_g1": square, "g3_over_g1": cube, "g3_sweep": g1 * cube,
              "block_fundamental_ratio": abs(block[0] / fundamental), "block_im3_a": abs(block[2]),
              "block_im3_upper_a": abs(block[3]), "sweep_im3_a": abs(sweep_im3)}
    return parameters, checks


def model_card(parameters, name="sarwi_model"):
    values = " ".join(f"{key}={value:.9g}" for key, value in sorted(parameters.items()))
    return f".model {name} lna_va ({values})"
