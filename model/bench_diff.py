import math
import sys

from model.bench import TONE_PIN_DBM, TONES, TRANSIENT_START, TRANSIENT_WINDOW, control_start, environment, \
    twotone_iip3, write_parameters
from model.fit import FREQUENCY, GUARD_V, ROOT, FitError, renamed_element, run_deck
from model.fit_diff import HALVES, TOP_FILE, diff_fixture_lines, fit_diff, model_card

OSDI = ROOT / "build" / "model" / "lna_diff.osdi"
MODEL = "sarwi_diff_model"
NOISE_LABELS = tuple(f"{label}_{half}" for half in HALVES for label in ("lg", "rg", "ls", "drain", "ld", "rsil"))

# Mixed-mode figures from four single-ended ports: inputs first, then outputs. An exact zero
# stops db(), so each magnitude is floored as in the sp bench.
MIXED = {
    "sdd21": "(s_{o1}_{i1} - s_{o1}_{i2} - s_{o2}_{i1} + s_{o2}_{i2})/2",
    "sdd11": "(s_{i1}_{i1} - s_{i1}_{i2} - s_{i2}_{i1} + s_{i2}_{i2})/2",
    "scc21": "(s_{o1}_{i1} + s_{o1}_{i2} + s_{o2}_{i1} + s_{o2}_{i2})/2",
    "scd21": "(s_{o1}_{i1} - s_{o1}_{i2} + s_{o2}_{i1} - s_{o2}_{i2})/2",
}


def mixed(name, ports):
    inputs, outputs = ports
    return MIXED[name].format(i1=inputs[0], i2=inputs[1], o1=outputs[0], o2=outputs[1])


# MODEL DECKS

def model_supply(fixture):
    """the fixture's supply feed and reference, on the model's own nets"""
    nets = {"VFEED": "VFEEDM", "VDD": "VDDM", "IREF": "IREFM"}
    lines = [line for line in fixture if line.lower().startswith(".param")]
    for line in fixture:
        if line.split()[0].upper() in ("RSUPPLY", "LSUPPLY", "IREF", "RIREF"):
            lines.append(renamed_element(line, nets, "M"))
    return lines


def model_instance():
    return f"NMODEL RFINPM RFINNM RFOUTPM RFOUTNM VDDM 0 IREFM {MODEL}"


def balun_source(prefix, inputs):
    """the benches' balun: one source split into anti-phase halves behind 50 ohm each"""
    return [f"VSOURCE{prefix} EMF{prefix} 0 dc 0 ac 1",
            f"EBALUNP{prefix} P0{prefix} 0 EMF{prefix} 0 0.5",
            f"EBALUNN{prefix} N0{prefix} 0 EMF{prefix} 0 -0.5",
            f"RSOURCEP{prefix} P0{prefix} P1{prefix} 50",
            f"RSOURCEN{prefix} N0{prefix} N1{prefix} 50",
            f"CBLOCKP{prefix} P1{prefix} {inputs[0]} 100p",
            f"CBLOCKN{prefix} N1{prefix} {inputs[1]} 100p"]


def noise_lines(output, source, prefix, name):
    """noise figure from a 100 ohm differential source at 290 K, the source resistors taken out"""
    return [f"noise v({output[0]}, {output[1]}) {source} lin 1 {FREQUENCY:g} {FREQUENCY:g} 1",
            "setplot noise1",
            "let gain_squared = (onoise_spectrum/inoise_spectrum)^2",
            f"let added = onoise_spectrum^2 - onoise_rsourcep{prefix}^2 - onoise_rsourcen{prefix}^2",
            f"let {name} = 10*log10(1 + added/(4*1.380649e-23*290*100*gain_squared))",
            f"print {name}"]


def model_noise_deck(head, card, fixture, osdi=None):
    lines = ["* sarwi_diff model, noise figure at 2.44 GHz", *head, card, *model_supply(fixture),
             "VSUPPLY VSUPPLY 0 {vdd}", model_instance(),
             *balun_source("", ("RFINPM", "RFINNM")),
             "RLOADP RFOUTPM 0 50 noisy=0", "RLOADN RFOUTNM 0 50 noisy=0",
             *control_start(osdi),
             *noise_lines(("rfoutpm", "rfoutnm"), "vsource", "", "model_nf_db"),
             "print " + " ".join(f"onoise_nmodel_{label}" for label in NOISE_LABELS),
             ".endc", ".end"]
    return "\n".join(lines) + "\n", ["model_nf_db"] + [f"onoise_nmodel_{label}" for label in NOISE_LABELS]


def model_twotone_deck(head, card, fixture, pin, output, osdi=None, tones=TONES):
    """two tones from a 100 ohm differential source, each of pin dBm available, into 100 ohm"""
    amplitude = math.sqrt(0.8 * 10 ** (pin / 10))
    second = amplitude if len(tones) > 1 else 0
    lines = ["* sarwi_diff model, two tones at 2.420 and 2.460 GHz", *head, card, *model_supply(fixture),
             "VSUPPLY VSUPPLY 0 {vdd}", model_instance(),
             f"VTONEP1 EMFP1 0 dc 0 sin(0 {amplitude / 2:.9g} {tones[0]:g})",
             f"VTONEP2 EMFP EMFP1 dc 0 sin(0 {second / 2:.9g} {tones[-1]:g})",
             f"VTONEN1 EMFN1 0 dc 0 sin(0 {-amplitude / 2:.9g} {tones[0]:g})",
             f"VTONEN2 EMFN EMFN1 dc 0 sin(0 {-second / 2:.9g} {tones[-1]:g})",
             "RSOURCEP EMFP SOURCEP 50", "RSOURCEN EMFN SOURCEN 50",
             "CBLOCKP SOURCEP RFINPM 100p", "CBLOCKN SOURCEN RFINNM 100p",
             "RLOADP RFOUTPM 0 50", "RLOADN RFOUTNM 0 50",
             "BOUT OUT 0 v=v(rfoutpm)-v(rfoutnm)", "ROUT OUT 0 1meg",
             ".option reltol=1e-5",
             *control_start(osdi),
             "set wr_singlescale",
             "set wr_vecnames",
             f"tran 1p {TRANSIENT_START + TRANSIENT_WINDOW:g} 0 1p",
             f"wrdata {output} v(out)",
             "let tran_points = length(time)",
             "print tran_points",
             ".endc", ".end"]
    return "\n".join(lines) + "\n", ["tran_points"]


# MODEL AGAINST TRANSISTORS

GUARD = ["let choke_p = abs(v(xdut.xcore.gb) - v(xdut.gp))",
         "let choke_n = abs(v(xdut.xcore.gb) - v(xdut.gn))",
         "print choke_p choke_n",
         f"if choke_p < {GUARD_V:g} and choke_n < {GUARD_V:g}"]

def compare_deck(head, top_file, card, fixture):
    lines = ["* sarwi_diff, Verilog-A model against the transistors, mixed-mode S-parameters", *head,
             f".include {top_file}", card, *fixture, *model_supply(fixture),
             "VSUPPLY VSUPPLY 0 {vdd}",
             "XDUT RFINP RFINN RFOUTP RFOUTN VDD 0 IREF lna_diff",
             "VPORT1 P1 0 dc 0 ac 1 portnum 1 z0 50", "CBLOCK1 P1 RFINP 100p",
             "VPORT2 P2 0 dc 0 ac 1 portnum 2 z0 50", "CBLOCK2 P2 RFINN 100p",
             "VPORT3 RFOUTP 0 dc 0 ac 1 portnum 3 z0 50",
             "VPORT4 RFOUTN 0 dc 0 ac 1 portnum 4 z0 50",
             model_instance(),
             "VPORT5 P5 0 dc 0 ac 1 portnum 5 z0 50", "CBLOCK5 P5 RFINPM 100p",
             "VPORT6 P6 0 dc 0 ac 1 portnum 6 z0 50", "CBLOCK6 P6 RFINNM 100p",
             "VPORT7 RFOUTPM 0 dc 0 ac 1 portnum 7 z0 50",
             "VPORT8 RFOUTNM 0 dc 0 ac 1 portnum 8 z0 50",
             ".control",
             "op",
             *GUARD]
    sides = {"lna": ((1, 2), (3, 4)), "model": ((5, 6), (7, 8))}
    lines.append("sp lin 168 2.4g 2.4835g")
    for side, ports in sides.items():
        lines.append(f"let {side}_sdd11_band_db = vecmax(20*log10(mag({mixed('sdd11', ports)}) + 1e-30))")
    lines.append("print lna_sdd11_band_db model_sdd11_band_db")
    lines.append(f"sp lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    for side, ports in sides.items():
        for name in ("sdd21", "scc21", "scd21"):
            lines.append(f"let {side}_{name} = {mixed(name, ports)}")
        lines += [f"let {side}_sdd21_db = 20*log10(mag({side}_sdd21) + 1e-30)",
                  f"let {side}_scc21_db = 20*log10(mag({side}_scc21) + 1e-30)",
                  f"let {side}_conversion_db = 20*log10((mag({side}_sdd21) + 1e-30)/"
                  f"(mag({side}_scd21) + 1e-9*mag({side}_sdd21) + 1e-30))"]
    names = []
    for side in sides:
        names += [f"{side}_{name}" for name in ("sdd21_db", "scc21_db", "conversion_db")]
    lines += ["print " + " ".join(names), "end", ".endc", ".end"]
    return "\n".join(lines) + "\n", ["choke_p", "choke_n", "lna_sdd11_band_db", "model_sdd11_band_db"] + names


def lna_noise_deck(head, top_file, fixture):
    lines = ["* sarwi_diff transistors, noise figure at 2.44 GHz", *head, f".include {top_file}", *fixture,
             "VSUPPLY VSUPPLY 0 {vdd}",
             "XDUT RFINP RFINN RFOUTP RFOUTN VDD 0 IREF lna_diff",
             *balun_source("", ("RFINP", "RFINN")),
             "RLOADP RFOUTP 0 50 noisy=0", "RLOADN RFOUTN 0 50 noisy=0",
             ".control",
             "op",
             *GUARD,
             *noise_lines(("rfoutp", "rfoutn"), "vsource", "", "lna_nf_db"),
             "end", ".endc", ".end"]
    return "\n".join(lines) + "\n", ["choke_p", "choke_n", "lna_nf_db"]


PRINTED = ("sdd21_error_db", "model_sdd21_db", "lna_sdd21_db", "model_sdd11_band_db", "lna_sdd11_band_db",
           "model_scc21_db", "lna_scc21_db", "model_conversion_db", "lna_conversion_db", "model_nf_db",
           "lna_nf_db", "model_iip3_dbm")


def main():
    try:
        folder, header, netlist, temperature = environment()
        top_path = ROOT / "spice" / "lna_diff.spice"
        fixture = diff_fixture_lines()

        # block runs and the fit
        parameters, checks = fit_diff(folder, header, netlist, top_path, fixture, temperature=temperature)
        card = model_card(parameters, MODEL)
        (folder / "model_card.spice").write_text(card + "\n")
        write_parameters(folder / "model_parameters.txt", parameters, checks)

        # model and transistors in one deck
        top_file = folder / TOP_FILE
        head = [f".include {header}", f".include {netlist}"]
        figures = {}
        for name, (deck, names) in (("model_compare", compare_deck(head, top_file, card, fixture)),
                                    ("lna_noise", lna_noise_deck(head, top_file, fixture))):
            result = run_deck(folder, name, deck, names)
            for half in HALVES:
                if result.pop(f"choke_{half}") >= GUARD_V:
                    raise FitError(f"{name}: lna_diff operating point, gate {half.upper()} and GB differ "
                                   f"by {GUARD_V:g} V or more")
            figures.update(result)
        figures["sdd21_error_db"] = abs(figures["model_sdd21_db"] - figures["lna_sdd21_db"])

        # model alone
        model_head = [f".include {header}"]
        deck, names = model_noise_deck(model_head, card, fixture)
        figures.update(run_deck(folder, "model_noise", deck, names))
        _, _, figures["model_iip3_dbm"] = twotone_iip3(folder, "model_twotone", model_head, card, fixture,
                                                       TONE_PIN_DBM, deck_of=model_twotone_deck, load=100.0)
    except FitError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name in PRINTED:
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
