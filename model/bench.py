import importlib.util
import math
import os
import sys
from pathlib import Path

from model.fit import FREQUENCY, GUARD_V, ROOT, FitError, TopLevel, fit, fixture_lines, model_card, \
    renamed_element, run_deck

OSDI = ROOT / "build" / "model" / "lna.osdi"
TONES = (2.420e9, 2.460e9)
TONE_PIN_DBM = -35.0
TRANSIENT_START = 10e-9
TRANSIENT_WINDOW = 50e-9
# Every white_noise label of the model, each of which the noise run must report
NOISE_LABELS = ("lg", "rg", "ls", "drain", "ld", "rsil")


def twotone_post():
    spec = importlib.util.spec_from_file_location("twotone_post", ROOT / "bench" / "twotone_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# MODEL DECKS

def model_supply(fixture):
    """the fixture's supply feed for the model, which has no reference input"""
    lines = [line for line in fixture if line.lower().startswith(".param")]
    nets = {"VFEED": "VFEEDM", "VDD": "VDDM"}
    for line in fixture:
        if line.split()[0].upper() in ("RSUPPLY", "LSUPPLY"):
            lines.append(renamed_element(line, nets, "M"))
    return lines


def control_start(osdi):
    """a deck run outside signoff loads the model itself"""
    return [".control", "set num_threads=1", f"pre_osdi {osdi}"] if osdi else [".control"]


def model_noise_deck(head, card, fixture, osdi=None):
    lines = ["* sarwi model, noise figure at 2.44 GHz", *head, card, *model_supply(fixture),
             "VSUPPLY VSUPPLY 0 {vdd}",
             "NMODEL RFINM RFOUTM VDDM 0 sarwi_model",
             "VSOURCE P0 0 dc 0 ac 1",
             "RSOURCE P0 P1 50",
             "CBLOCK P1 RFINM 100p",
             "RLOAD RFOUTM 0 50 noisy=0",
             *control_start(osdi),
             f"noise v(rfoutm) vsource lin 1 {FREQUENCY:g} {FREQUENCY:g} 1",
             "let gain_squared = (onoise_spectrum/inoise_spectrum)^2",
             "let added = onoise_spectrum^2 - onoise_rsource^2",
             "let model_nf_db = 10*log10(1 + added/(4*1.380649e-23*290*50*gain_squared))",
             "print model_nf_db",
             "print " + " ".join(f"onoise_nmodel_{label}" for label in NOISE_LABELS),
             ".endc", ".end"]
    return "\n".join(lines) + "\n", ["model_nf_db"] + [f"onoise_nmodel_{label}" for label in NOISE_LABELS]


def model_twotone_deck(head, card, fixture, pin, output, osdi=None, tones=TONES):
    amplitude = math.sqrt(0.4 * 10 ** (pin / 10))
    lines = ["* sarwi model, two tones at 2.420 and 2.460 GHz", *head, card, *model_supply(fixture),
             "VSUPPLY VSUPPLY 0 {vdd}",
             "NMODEL RFINM RFOUTM VDDM 0 sarwi_model",
             f"VTONE1 EMF1 0 dc 0 sin(0 {amplitude:.9g} {tones[0]:g})",
             f"VTONE2 EMF EMF1 dc 0 sin(0 {amplitude if len(tones) > 1 else 0:.9g} {tones[-1]:g})",
             "RSOURCE EMF SOURCE 50",
             "CBLOCK SOURCE RFINM 100p",
             "RLOAD RFOUTM 0 50",
             ".option reltol=1e-5",
             *control_start(osdi),
             "set wr_singlescale",
             "set wr_vecnames",
             f"tran 1p {TRANSIENT_START + TRANSIENT_WINDOW:g} 0 1p",
             f"wrdata {output} v(rfoutm)",
             "let tran_points = length(time)",
             "print tran_points",
             ".endc", ".end"]
    return "\n".join(lines) + "\n", ["tran_points"]


def twotone_iip3(folder, name, head, card, fixture, pin, osdi=None, deck_of=None, load=50.0):
    """fundamental and IM3 output powers (dBm) and the IIP3 of the model at pin dBm a tone"""
    deck, names = (deck_of or model_twotone_deck)(head, card, fixture, pin, f"{name}.txt", osdi)
    run_deck(folder, name, deck, names)
    post = twotone_post()
    f1, f2 = TONES
    try:
        powers = post.tone_powers(Path(folder) / f"{name}.txt", [f1, f2, 2 * f1 - f2, 2 * f2 - f1],
                                  TRANSIENT_START, TRANSIENT_WINDOW, load)
    except post.PostError as error:
        raise FitError(str(error)) from None
    fundamental = (powers[0] + powers[1]) / 2
    product = (powers[2] + powers[3]) / 2
    return fundamental, product, pin + (fundamental - product) / 2


# MODEL AGAINST TRANSISTORS

def compare_deck(head, top_file, card, fixture):
    lines = ["* sarwi, Verilog-A model against the transistors, S-parameters", *head,
             f".include {top_file}", card, *fixture, *model_supply(fixture),
             "VSUPPLY VSUPPLY 0 {vdd}",
             "XDUT RFIN RFOUT VDD 0 IREF lna",
             "VPORT1 P1 0 dc 0 ac 1 portnum 1 z0 50",
             "CBLOCK P1 RFIN 100p",
             "VPORT2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50",
             "NMODEL RFINM RFOUTM VDDM 0 sarwi_model",
             "VPORT3 P3 0 dc 0 ac 1 portnum 3 z0 50",
             "CBLOCKM P3 RFINM 100p",
             "VPORT4 RFOUTM 0 dc 0 ac 1 portnum 4 z0 50",
             ".control",
             "op",
             "let choke = abs(v(xdut.xcore.gb) - v(xdut.g))",
             "print choke",
             f"if choke < {GUARD_V:g}",
             "sp lin 168 2.4g 2.4835g",
             "let lna_s11_band_db = vecmax(db(s_1_1))",
             "let model_s11_band_db = vecmax(db(s_3_3))",
             "print lna_s11_band_db model_s11_band_db",
             f"sp lin 1 {FREQUENCY:g} {FREQUENCY:g}",
             "let lna_s21_db = db(s_2_1)",
             "let lna_s11_db = db(s_1_1)",
             "let model_s21_db = db(s_4_3)",
             "let model_s11_db = db(s_3_3)",
             "print lna_s21_db lna_s11_db model_s21_db model_s11_db",
             "end",
             ".endc", ".end"]
    names = ["choke", "lna_s11_band_db", "model_s11_band_db", "lna_s21_db", "lna_s11_db",
             "model_s21_db", "model_s11_db"]
    return "\n".join(lines) + "\n", names


def environment():
    values = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        if not os.environ.get(key):
            raise FitError(f"{key} is not set")
        values[key] = os.environ[key]
    try:
        temperature = float(values["SIGNOFF_TEMP"])
    except ValueError:
        raise FitError(f"SIGNOFF_TEMP is {values['SIGNOFF_TEMP']!r}") from None
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[key]).is_file():
            raise FitError(f"{key}: {values[key]} is missing")
    return Path(values["SIGNOFF_DIR"]), values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], temperature


def write_parameters(path, parameters, checks):
    lines = [f"{key} = {value:.6g}" for key, value in sorted(parameters.items())]
    lines += [f"{key} = {value:.6g}" for key, value in sorted(checks.items())]
    path.write_text("\n".join(lines) + "\n")


def main():
    try:
        folder, header, netlist, temperature = environment()
        top_path = ROOT / "spice" / "lna.spice"
        fixture = fixture_lines(ROOT / "bench" / "feed.spice")

        # block runs and the fit
        parameters, checks = fit(folder, header, netlist, top_path, temperature=temperature)
        card = model_card(parameters)
        (folder / "model_card.spice").write_text(card + "\n")
        write_parameters(folder / "model_parameters.txt", parameters, checks)

        # model and transistors in one deck
        top_file = folder / "lna_top.spice"
        top_file.write_text(TopLevel(top_path).without_cells())
        head = [f".include {header}", f".include {netlist}"]
        deck, names = compare_deck(head, top_file, card, fixture)
        figures = run_deck(folder, "model_compare", deck, names)
        if figures["choke"] >= GUARD_V:
            raise FitError(f"lna operating point: gate and GB differ by {figures['choke']:.3g} V")
        del figures["choke"]
        figures["s21_error_db"] = abs(figures["model_s21_db"] - figures["lna_s21_db"])

        # model alone
        model_head = [f".include {header}"]
        deck, names = model_noise_deck(model_head, card, fixture)
        figures.update(run_deck(folder, "model_noise", deck, names))
        _, _, figures["model_iip3_dbm"] = twotone_iip3(folder, "model_twotone", model_head, card,
                                                       fixture, TONE_PIN_DBM)
    except FitError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name in ("s21_error_db", "model_s21_db", "model_s11_db", "model_s11_band_db", "model_nf_db",
                 "model_iip3_dbm", "lna_s21_db", "lna_s11_db", "lna_s11_band_db"):
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
