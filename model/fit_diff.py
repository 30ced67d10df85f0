import math
from pathlib import Path

import numpy as np

from model.fit import BLOCK_START, BLOCK_STEP, BLOCK_TONES, BLOCK_WINDOW, BOLTZMANN, FREQUENCY, GUARD_V, \
    KNEE_START_V, KNEE_STEP_V, OMEGA, ROOT, SENSE_OHM, SWEEP_STEP_V, SWEEP_V, FitError, TopLevel, complex_of, \
    complex_prints, fit_drain_noise, fit_input, fit_knee, fit_match, fit_polynomial, fit_pole, fixture_lines, \
    gate_drive, gate_network, read_subckt, read_sweep, run_deck, series_rc, series_rl, shunt_c, spice_lines, \
    tone_phasors, two_port
from model.volterra import first_order_current, fit_g3, im3_current

HALVES = ("p", "n")
TOP_FILE = "lna_diff_top.spice"     # the top level without its cells, written by the fit beside its runs
# Each half's EMF of the differential two-tone bench at -35 dBm a tone from 100 ohm
HALF_SOURCE_V = math.sqrt(0.8 * 10 ** (-35 / 10)) / 2


# TOP LEVEL

class DiffTopLevel(TopLevel):
    """the parts of lna_diff around the core, each given the role that the model has for it"""

    CELLS = ("lna_core_diff", "output_match")

    def __init__(self, path):
        self.path, self.includes, self.instances, self.ports = read_subckt(path, "lna_diff", inductors=True)
        path = self.path
        if self.ports is None or len(self.ports) < 6:
            raise FitError(f"{path}: no .subckt lna_diff with ports RFINP RFINN RFOUTP RFOUTN VDD VSS")
        rfinp, rfinn, rfoutp, rfoutn, self.vdd, self.vss = self.ports[:6]
        self.rfin = {"p": rfinp, "n": rfinn}
        self.rfout = {"p": rfoutp, "n": rfoutn}

        # core and matches
        self.core = self.only("lna_core_diff")
        nodes = self.core.nodes
        if len(nodes) < 8 or nodes[6:8] != [self.vdd, self.vss]:
            raise FitError(f"{path}: {self.core.name} is not on the supply ports")
        self.gate = {"p": nodes[0], "n": nodes[1]}
        self.source = {"p": nodes[2], "n": nodes[3]}
        self.drain = {"p": nodes[4], "n": nodes[5]}
        self.match = {}
        for half in HALVES:
            found = [instance for instance in self.instances if instance.cell == "output_match"
                     and instance.nodes == [self.drain[half], self.rfout[half], self.vss]]
            if len(found) != 1:
                raise FitError(f"{path}: {len(found)} output_match between {self.drain[half]} and "
                               f"{self.rfout[half]}, expected one")
            self.match[half] = found[0]
        if len([instance for instance in self.instances if instance.cell == "output_match"]) != 2:
            raise FitError(f"{path}: expected exactly two output_match instances")

        # inductors
        self.lg = {half: self.inductor(self.rfin[half], self.gate[half]) for half in HALVES}
        self.ls = self.centre_tapped(self.source["p"], self.source["n"])
        self.ld = self.centre_tapped(self.drain["p"], self.drain["n"])
        if self.ld.nodes[2] != self.vdd:
            raise FitError(f"{path}: the centre tap of {self.ld.name} is not on {self.vdd}")
        self.tap = self.ls.nodes[2]
        self.ret = None
        if self.tap != self.vss:
            found = [instance for instance in self.instances
                     if sorted(instance.nodes) == sorted([self.tap, self.vss])]
            if len(found) != 1:
                raise FitError(f"{path}: {len(found)} parts between the tap {self.tap} and {self.vss}, expected one")
            self.ret = found[0]

        # shunts
        self.check_shunts([self.core, *self.match.values(), *self.lg.values(), self.ls, self.ld, self.ret],
                          {*self.rfin.values(), *self.rfout.values(), *self.gate.values(), *self.source.values(),
                           *self.drain.values()})

    def centre_tapped(self, one, other):
        found = [instance for instance in self.instances
                 if len(instance.nodes) == 3 and instance.nodes[:2] == [one, other]
                 and any(word.lower().startswith("l=") for word in instance.parameters)]
        if len(found) != 1:
            raise FitError(f"{self.path}: {len(found)} centre-tapped inductors from {one} to {other}, expected one")
        return found[0]

    def shunts(self, net):
        fixed = {id(self.ret)} if self.ret is not None else set()
        return [instance for instance in self.instances
                if len(instance.nodes) == 2 and id(instance) not in fixed
                and instance not in self.lg.values() and instance.cell not in self.CELLS
                and self.vss in instance.nodes and self.net_of(instance) == net]


def diff_fixture_lines(feed=ROOT / "bench" / "feed.spice", fixture=ROOT / "bench" / "diff" / "fixture.spice"):
    """the supply feed and reference of sarwi_diff's benches, with their own reference current"""
    lines = fixture_lines(feed)
    path = Path(fixture)
    if not path.is_file():
        raise FitError(f"{path}: missing")
    lines += [line for line in spice_lines(path.read_text()) if line.lower().startswith(".param")]
    return lines


# BLOCK DECKS

def deck_head(title, header, netlist, top_file):
    return [f"* {title}", f".include {header}", f".include {netlist}", f".include {top_file}"]


def core_fixture(top, fixture, gate_lines, drain_v=None):
    """lna_core_diff biased as in the LNA: supply feed, reference, Ls with its tap, Ld's DC drop, wire loads"""
    nets = {top.vdd: "VDD", top.vss: "0"}
    if top.ret is not None:
        nets[top.tap] = "TAP"
    for half in HALVES:
        nets.update({top.gate[half]: f"G{half.upper()}", top.source[half]: f"S{half.upper()}",
                     top.drain[half]: f"D{half.upper()}"})
    lines = list(fixture)
    lines += ["VSUPPLY VSUPPLY 0 dc {vdd} ac 0",
              "XCORE GP GN SP SN DP DN VDD 0 IREFC lna_core_diff",
              "VIREF IREF IREFC dc 0",
              top.ls.line(nets)]
    if top.ret is not None:
        lines.append(top.ret.line(nets))
    for half in HALVES:
        for net in (top.gate[half], top.source[half], top.drain[half]):
            lines += [shunt.line(nets) for shunt in top.shunts(net)]

    # Ld carries each drain current through its loss, and 1 mH keeps its reactance and noise out.
    # Given drain voltages replace Ld with sources.
    if drain_v is not None:
        lines.append("VDF DF 0 dc 0")
        lines += [f"VDF{half.upper()} DFEED{half.upper()}2 DF dc {drain_v[half]:.9g}" for half in HALVES]
    else:
        lines.append(top.ld.line({top.drain["p"]: "DFEEDP", top.drain["n"]: "DFEEDN", top.vdd: "VDD"}))
        lines += [f"LFEED{half.upper()} DFEED{half.upper()} DFEED{half.upper()}2 1m" for half in HALVES]
    lines += [f"VIDRAIN{half.upper()} DFEED{half.upper()}2 D{half.upper()} dc 0" for half in HALVES]
    return lines + gate_lines


def antiphase(name, node):
    """a drive source and its two anti-phase copies, each through an ammeter, at NODEP and NODEN"""
    return [f"V{name} {name}DRIVE 0 dc 0 ac 0",
            f"E{name}P {name}EP 0 {name}DRIVE 0 1",
            f"E{name}N {name}EN 0 {name}DRIVE 0 -1",
            f"VI{name}P {name}EP {node}P dc 0",
            f"VI{name}N {name}EN {node}N dc 0"]


def core_deck(header, netlist, top, top_file, fixture):
    lines = deck_head("lna_core_diff at its bias in the LNA, differential admittances at 2.44 GHz",
                      header, netlist, top_file)
    gates = antiphase("G", "GDRIVE") + ["CGP GDRIVEP GP 1", "CGN GDRIVEN GN 1"]
    lines += core_fixture(top, fixture, gates)
    lines += antiphase("D", "DSENSE")
    for half in ("P", "N"):
        lines += [f"RSENSE{half} DBLOCK{half} DSENSE{half} {SENSE_OHM} noisy=0", f"CD{half} DBLOCK{half} D{half} 1"]
    lines += [".control", "op",
              "let choke_p = abs(v(xcore.gb) - v(gp))",
              "let choke_n = abs(v(xcore.gb) - v(gn))",
              "let reference_v = v(irefc)",
              "let reference_a = i(viref)",
              "print choke_p choke_n reference_v reference_a"]
    names = ["choke_p", "choke_n", "reference_v", "reference_a"]
    for half in HALVES:
        more = [f"gate_v_{half}", f"vgs_v_{half}", f"drain_a_{half}", f"drain_v_{half}"]
        lines += [f"let gate_v_{half} = v(g{half})", f"let vgs_v_{half} = v(g{half}) - v(s{half})",
                  f"let drain_a_{half} = i(vidrain{half})", f"let drain_v_{half} = v(d{half})",
                  "print " + " ".join(more)]
        names += more

    # gate, drain and supply drives, one at a time; gates and drains in anti-phase
    runs = [("g", "alter vg acmag=1"), ("d", "alter vg acmag=0\nalter vd acmag=1"),
            ("s", "alter vd acmag=0\nalter vsupply acmag=1")]
    for prefix, alter in runs:
        lines += alter.split("\n")
        lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        if prefix == "s":
            probes = {"vdd": "v(vdd)", "isupply": "-i(vsupply)"}
        else:
            probes = {}
            for half in HALVES:
                probes.update({f"vg{half}": f"v(g{half})", f"vd{half}": f"v(d{half})",
                               f"ig{half}": f"i(vig{half})", f"id{half}": f"i(vid{half})"})
        more, more_names = complex_prints(prefix, probes)
        lines += more
        names += more_names

    # noise into each drain short, gates shorted
    lines.append("alter vsupply acmag=0")
    for half in HALVES:
        lines += [f"noise v(dblock{half}) vg lin 1 {FREQUENCY:g} {FREQUENCY:g} 1",
                  f"let drain_noise_{half} = (onoise_spectrum / {SENSE_OHM})^2",
                  f"print drain_noise_{half}"]
        names.append(f"drain_noise_{half}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def sweep_deck(header, netlist, top, top_file, fixture, gate_v):
    """both drain currents against their gate voltages, the gates moved together about their bias"""
    lines = deck_head("lna_core_diff drain currents against the gate voltages at the LNA's bias",
                      header, netlist, top_file)
    gates = ["VGF GF 0 dc 0"] + [f"VGF{half.upper()} G{half.upper()} GF dc {gate_v[half]:.9g}" for half in HALVES]
    lines += core_fixture(top, fixture, gates)
    points = int(round(2 * SWEEP_V / SWEEP_STEP_V))
    lines += [
        ".option reltol=1e-7 abstol=1e-15 vntol=1e-10",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vgf {-SWEEP_V:.9g} {SWEEP_V + SWEEP_STEP_V / 2:.9g} {SWEEP_STEP_V:g}",
    ]
    for half in HALVES:
        lines += [f"let vgs_{half} = v(g{half}) - v(s{half})", f"let drain_{half} = i(vidrain{half})",
                  f"wrdata sweep_{half}.txt vgs_{half} drain_{half}"]
    lines += ["let sweep_points = length(vgs_p)", "print sweep_points", ".endc", ".end"]
    return "\n".join(lines) + "\n", ["sweep_points"], points + 1


def knee_deck(header, netlist, top, top_file, fixture, gate_v, drain_v):
    """both drain currents against their drain voltages, the drains moved together down from their bias"""
    lines = deck_head("lna_core_diff drain currents against the drain voltages, gates held at the LNA's bias",
                      header, netlist, top_file)
    gates = [f"VGF{half.upper()} G{half.upper()} 0 dc {gate_v[half]:.9g}" for half in HALVES]
    lines += core_fixture(top, fixture, gates, drain_v=drain_v)

    # Both sweeps end on their bias points.
    span = math.floor((min(drain_v.values()) - KNEE_START_V) / KNEE_STEP_V) * KNEE_STEP_V
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vdf {-span:.9g} {KNEE_STEP_V / 2:.9g} {KNEE_STEP_V:g}",
    ]
    for half in HALVES:
        lines += [f"let vds_{half} = v(d{half})", f"let drain_{half} = i(vidrain{half})",
                  f"wrdata knee_{half}.txt vds_{half} drain_{half}"]
    lines += ["let knee_points = length(vds_p)", "print knee_points", ".endc", ".end"]
    return "\n".join(lines) + "\n", ["knee_points"]


def twotone_block_deck(header, netlist, top, top_file, fixture, drain_v, amplitude=HALF_SOURCE_V,
                       tones=BLOCK_TONES):
    """lna_core_diff with two anti-phase tones through its gate networks, drains held, both drain currents written out"""
    lines = deck_head("lna_core_diff drain currents with two anti-phase tones through Lg at the LNA's bias",
                      header, netlist, top_file)

    # Each gate is driven as in the LNA, through its Lg, pad, 100 pF and 50 ohm, and biased by its
    # choke; sources hold the drains at their operating voltages, as in sarwi's block run.
    gates = []
    for half, sign in (("p", 1), ("n", -1)):
        node = half.upper()
        emf = [f"VTONE{node}1 EMF{node}1 0 dc 0 sin(0 {sign * amplitude:.9g} {tones[0]:g})",
               f"VTONE{node}2 EMF{node} EMF{node}1 dc 0 sin(0 {sign * amplitude:.9g} {tones[1]:g})"]
        nets = {top.rfin[half]: f"RFIN{node}", top.gate[half]: f"G{node}", top.vss: "0"}
        gates += gate_network(emf, top.lg[half], top.shunts(top.rfin[half]), nets, f"RFIN{node}", node)
    lines += core_fixture(top, fixture, gates, drain_v=drain_v)
    lines += [
        ".option reltol=1e-5",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {BLOCK_STEP:g} {BLOCK_START + BLOCK_WINDOW:g} 0 {BLOCK_STEP:g}",
    ]
    for half in HALVES:
        lines += [f"let idrain_{half} = i(vidrain{half})", f"wrdata twotone_block_{half}.txt idrain_{half}"]
    lines += ["let block_points = length(time)", "print block_points", ".endc", ".end"]
    return "\n".join(lines) + "\n", ["block_points"]


def passive_deck(header, netlist, top, top_file):
    """Lg, the centre-tapped Ls and Ld, the tap's return, the pads and both output matches at 2.44 GHz"""
    lines = deck_head("lna_diff passives and output_match at 2.44 GHz", header, netlist, top_file)
    first, second = {}, {}
    for half in HALVES:
        inductor = top.lg[half]
        lines.append(f"VLG{half.upper()} NLG{half.upper()} 0 dc 0 ac 1")
        lines.append(inductor.line({top.rfin[half]: f"NLG{half.upper()}", top.gate[half]: "0"},
                                   name=f"XLG{half.upper()}T"))
        first[f"lg{half}"] = f"-i(vlg{half})"
        for key, net in (("padin", top.rfin[half]), ("padout", top.rfout[half])):
            node = f"N{key.upper()}{half.upper()}"
            lines.append(f"V{key.upper()}{half.upper()} {node} 0 dc 0 ac 1")
            lines += [shunt.line({net: node, top.vss: "0"}, name=f"{shunt.name}T") for shunt in top.shunts(net)]
            first[f"{key}{half}"] = f"-i(v{key}{half})"

    # centre-tapped inductors, one end driven at a time with the tap grounded
    for key, inductor in (("ls", top.ls), ("ld", top.ld)):
        one, other, tap = inductor.nodes
        lines += [f"V{key.upper()}P N{key.upper()}P 0 dc 0 ac 1", f"V{key.upper()}N N{key.upper()}N 0 dc 0 ac 0",
                  inductor.line({one: f"N{key.upper()}P", other: f"N{key.upper()}N", tap: "0"}, name=f"X{key.upper()}T")]
        for side in ("p", "n"):
            first[f"{key}{side}"] = f"-i(v{key}{side})"
            second[f"{key}{side}"] = f"-i(v{key}{side})"

    # return of the tap, behind 1 ohm because it may be a short
    if top.ret is not None:
        lines += ["VRET NRET 0 dc 0 ac 1", "RRET NRET NRET2 1",
                  top.ret.line({top.tap: "NRET2", top.vss: "0"}, name=f"{top.ret.name}T")]
        first["ret"] = "-i(vret)"

    for half in HALVES:
        node = half.upper()
        lines += [f"VA{node} MA{node} 0 dc 0 ac 1", f"VB{node} MB{node} 0 dc 0 ac 0",
                  top.match[half].line({top.drain[half]: f"MA{node}", top.rfout[half]: f"MB{node}", top.vss: "0"},
                                       name=f"XMATCH{node}T")]
        first.update({f"ia{half}": f"-i(va{half})", f"ib{half}": f"-i(vb{half})"})
        second.update({f"ia{half}": f"-i(va{half})", f"ib{half}": f"-i(vb{half})"})

    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    more, names = complex_prints("p", first)
    lines += more
    lines += ["alter vlsp acmag=0", "alter vlsn acmag=1", "alter vldp acmag=0", "alter vldn acmag=1"]
    lines += [f"alter va{half} acmag=0\nalter vb{half} acmag=1" for half in HALVES]
    lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    more, more_names = complex_prints("q", second)
    lines += more + [".endc", ".end"]
    return "\n".join(lines) + "\n", names + more_names


# FITS

def fit_coupled(z, what):
    """half inductance, series loss and coupling of a centre-tapped inductor from its Z with the tap grounded

    Both halves are taken from an end to the tap, so the mutual term of Z12 is -j w k l.
    """
    if abs(z[0, 0] - z[1, 1]) > 0.02 * abs(z[0, 0]):
        raise FitError(f"{what}: halves differ, Z11 {z[0, 0]:.4g} and Z22 {z[1, 1]:.4g} ohm")
    self_z = (z[0, 0] + z[1, 1]) / 2
    resistance, inductance = series_rl(self_z, what)
    mutual = -((z[0, 1] + z[1, 0]) / 2).imag / OMEGA
    coupling = mutual / inductance
    if not 0 <= coupling < 1:
        raise FitError(f"{what}: coupling {coupling:.4g} is outside 0 to 1; are its ends on the wrong nets?")
    return inductance, resistance, coupling


def fit_diff(folder, header, netlist, top_path=ROOT / "spice" / "lna_diff.spice", fixture=None, temperature=27.0):
    """every parameter of the differential model from block runs of lna_core_diff, output_match and the top level"""
    folder = Path(folder)
    top = DiffTopLevel(top_path)
    fixture = diff_fixture_lines() if fixture is None else fixture
    top_file = folder / TOP_FILE
    top_file.write_text(top.without_cells())

    # top-level parts and the output matches
    deck, names = passive_deck(header, netlist, top, top_file)
    passive = run_deck(folder, "model_passives", deck, names)
    parameters = {}
    match_shunt_d = {}
    for half in HALVES:
        resistance, inductance = series_rl(1 / complex_of(passive, "p", f"lg{half}"), f"Lg {half.upper()}")
        parameters[f"lg_{half}"], parameters[f"rlg_{half}"] = inductance, resistance
        parameters[f"cpad_in_{half}"] = shunt_c(complex_of(passive, "p", f"padin{half}"), f"shunts at RFIN{half.upper()}")
        parameters[f"cpad_out_{half}"] = shunt_c(complex_of(passive, "p", f"padout{half}"),
                                                 f"shunts at RFOUT{half.upper()}")
        match = two_port([1, 0], [complex_of(passive, "p", f"ia{half}"), complex_of(passive, "p", f"ib{half}")],
                         [0, 1], [complex_of(passive, "q", f"ia{half}"), complex_of(passive, "q", f"ib{half}")])
        fitted, match_shunt_d[half] = fit_match(match)
        parameters.update({f"{key}_{half}": value for key, value in fitted.items()})
    impedance = {}
    for key in ("ls", "ld"):
        y = two_port([1, 0], [complex_of(passive, "p", f"{key}p"), complex_of(passive, "p", f"{key}n")],
                     [0, 1], [complex_of(passive, "q", f"{key}p"), complex_of(passive, "q", f"{key}n")])
        impedance[key] = np.linalg.inv(y)
        inductance, resistance, coupling = fit_coupled(impedance[key], key.capitalize())
        parameters[key], parameters["r" + key], parameters["k" + key] = inductance, resistance, coupling
    z_return = 0
    if top.ret is not None:
        z_return = 1 / complex_of(passive, "p", "ret") - 1
        if abs(z_return.real) > 0.1 * max(abs(z_return), 1e-3) or z_return.imag < -1e-3:
            raise FitError(f"return of the tap: {z_return:.4g} ohm is not an inductor")
        z_return = 1j * max(z_return.imag, 0)
    parameters["lret"] = z_return.imag / OMEGA

    # core at its bias
    deck, names = core_deck(header, netlist, top, top_file, fixture)
    core = run_deck(folder, "model_core", deck, names)
    for half in HALVES:
        if core[f"choke_{half}"] >= GUARD_V:
            raise FitError(f"lna_core_diff operating point: gate {half.upper()} and GB differ by "
                           f"{core[f'choke_{half}']:.3g} V")
    y = {half: two_port([complex_of(core, "g", f"vg{half}"), complex_of(core, "g", f"vd{half}")],
                        [complex_of(core, "g", f"ig{half}"), complex_of(core, "g", f"id{half}")],
                        [complex_of(core, "d", f"vg{half}"), complex_of(core, "d", f"vd{half}")],
                        [complex_of(core, "d", f"ig{half}"), complex_of(core, "d", f"id{half}")])
         for half in HALVES}

    # Each source carries its gate and drain currents into Ls, and the other half's through the mutual term.
    z_ls = impedance["ls"]
    source_current = {half: complex_of(core, "g", f"ig{half}") + complex_of(core, "g", f"id{half}") for half in HALVES}
    kt4 = 4 * BOLTZMANN * (temperature + 273.15)
    checks = {}
    for index, half in enumerate(HALVES):
        other = HALVES[1 - index]
        own = z_ls[index, index] + z_return
        z_source = own + (z_ls[index, 1 - index] + z_return) * source_current[other] / source_current[half]
        cgd = -y[half][0, 1].imag / OMEGA
        if cgd < 0:
            raise FitError(f"lna_core_diff {half.upper()} reverse transfer {y[half][0, 1]:.4g} S is not a "
                           "capacitance from drain to gate")
        bridge = 1j * OMEGA * cgd
        rg, cgs, gm = fit_input(y[half][0, 0] - bridge, y[half][1, 0] + bridge, z_source)
        g1, pole = fit_pole(gm)
        output = y[half][1, 1] - bridge + match_shunt_d[half]
        if output.real < 0 or output.imag < 0:
            raise FitError(f"lna_core_diff {half.upper()} output admittance {y[half][1, 1]:.4g} S is not a "
                           "conductance and a capacitance")
        noise = fit_drain_noise(core[f"drain_noise_{half}"], y[half][1, 0] + bridge, own, rg + own.real, kt4)
        parameters.update({f"rg_{half}": rg, f"cgs_{half}": cgs, f"g1_{half}": g1, f"fp_{half}": pole,
                           f"gout_{half}": output.real, f"cout_{half}": output.imag / OMEGA, f"cgd_{half}": cgd,
                           f"gnd_{half}": noise, f"imax_{half}": core[f"drain_a_{half}"]})
        checks[f"drain_current_{half}_a"] = core[f"drain_a_{half}"]
        checks[f"source_impedance_{half}_ohm"] = abs(z_source)
    rbank, cbank = series_rc(complex_of(core, "s", "vdd") / complex_of(core, "s", "isupply"), "lna_core_diff supply")
    if core["reference_a"] <= 0 or core["reference_v"] <= 0:
        raise FitError(f"reference pin: {core['reference_v']:.4g} V at {core['reference_a']:.4g} A")
    parameters.update(rbank=rbank, cbank=cbank, rref=core["reference_v"] / core["reference_a"])

    # square and cubic terms from the gate sweep
    gate_v = {half: core[f"gate_v_{half}"] for half in HALVES}
    deck, names, points = sweep_deck(header, netlist, top, top_file, fixture, gate_v)
    run_deck(folder, "model_sweep", deck, names)
    for half in HALVES:
        vgs, drain = read_sweep(folder / f"sweep_{half}.txt", points, ("v-sweep", f"vgs_{half}", f"drain_{half}"))
        gm_dc, square, cube = fit_polynomial(vgs, drain, core[f"vgs_v_{half}"])
        g1 = parameters[f"g1_{half}"]
        if not 0.67 < gm_dc / g1 < 1.5:
            raise FitError(f"lna_core_diff {half.upper()} transconductance: {gm_dc:.4g} S at DC against "
                           f"{g1:.4g} S at 2.44 GHz")
        parameters[f"g2_{half}"] = g1 * square
        parameters[f"g3_{half}"] = g1 * cube
        checks.update({f"gm_dc_{half}_s": gm_dc, f"g2_over_g1_{half}": square, f"g3_over_g1_{half}": cube,
                       f"g3_sweep_{half}": g1 * cube})

    # headroom knees from the drain sweep
    drain_v = {half: core[f"drain_v_{half}"] for half in HALVES}
    deck, names = knee_deck(header, netlist, top, top_file, fixture, gate_v, drain_v)
    knee = run_deck(folder, "model_knee", deck, names)
    for half in HALVES:
        voltages, currents = read_sweep(folder / f"knee_{half}.txt", int(knee["knee_points"]),
                                        ("v-sweep", f"vds_{half}", f"drain_{half}"))
        # The sweep ends on the bias point, to within the 9 digits of its source.
        if abs(voltages[-1] - drain_v[half]) > 1e-6:
            raise FitError(f"drain sweep {half.upper()}: ends at {voltages[-1]:.6g} V, not at the bias {drain_v[half]:.6g} V")
        parameters[f"vknee_{half}"] = fit_knee(voltages, currents, voltages[-1])

    # Cubic terms from the two-tone block run. The fundamentals and IM3 are differential and see
    # l (1 + k) a half at the source; the second-order products are common-mode and see
    # l (1 - k) and twice the tap's return.
    deck, names = twotone_block_deck(header, netlist, top, top_file, fixture, drain_v)
    run_deck(folder, "model_twotone_block", deck, names)
    f1, f2 = BLOCK_TONES

    def differential(frequency):
        return parameters["rls"] + 2j * math.pi * frequency * parameters["ls"] * (1 + parameters["kls"])

    def common(frequency):
        return parameters["rls"] + 2j * math.pi * frequency * (parameters["ls"] * (1 - parameters["kls"])
                                                              + 2 * parameters["lret"])

    for half in HALVES:
        block = tone_phasors(folder / f"twotone_block_{half}.txt", f"idrain_{half}", [f1, 2 * f1 - f2],
                             BLOCK_START, BLOCK_WINDOW)
        transconductor = {key: parameters[f"{key}_{half}"] for key in ("rg", "cgs", "g1", "g2", "g3", "fp")}
        z_gate, transfer = gate_drive(parameters, f"_{half}")
        fundamental = first_order_current(transconductor, differential, HALF_SOURCE_V, f1, z_gate, transfer)
        if not 0.9 < abs(block[0] / fundamental) < 1.1:
            raise FitError(f"lna_core_diff {half.upper()} two-tone run: {abs(block[0]):.4g} A at {f1:g} Hz against "
                           f"{abs(fundamental):.4g} A from the small-signal fit")
        sweep_im3 = im3_current(transconductor, differential, common, HALF_SOURCE_V, BLOCK_TONES, z_gate, transfer)
        parameters[f"g3_{half}"] = fit_g3(transconductor, abs(block[1]), differential, common, HALF_SOURCE_V,
                                          BLOCK_TONES, z_gate, transfer)
        checks.update({f"block_fundamental_ratio_{half}": abs(block[0] / fundamental),
                       f"block_im3_{half}_a": abs(block[1]), f"sweep_im3_{half}_a": abs(sweep_im3)})
    return parameters, checks


def model_card(parameters, name="sarwi_diff_model"):
    values = " ".join(f"{key}={value:.9g}" for key, value in sorted(parameters.items()))
    return f".model {name} lna_diff_va ({values})"
