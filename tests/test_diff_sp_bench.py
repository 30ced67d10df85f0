import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import figures  # noqa: E402

FIGURES = ["sdd21_db", "sdd11_band_db", "sdd12_db", "conversion_db", "kdd_min", "deltadd_max", "kcc_min",
           "deltacc_max"]
GAIN = 0.08
CROSS = 0.01
TINY = 1e-9

# Two transconductance halves in place of the LNA, each a 50 ohm input and a 50 ohm output, with a
# forward, a reverse and a crossed transconductance, and a bias network that the guard can read.
# The reverse term is tiny but not zero where gain is the point, so K stays finite.
TOY = """
.param vdd=1.2
RSUPPLY VSUPPLY VDD 0.5
IREF VDD IREF 105u
.subckt bias IREF GP GN VSS
RSHIFT IREF GB 1k
RBIAS GB VSS 5k
RCHOKEP GB GP 20k
RCHOKEN GB GN 20k
.ends bias
.subckt lna_diff RFINP RFINN RFOUTP RFOUTN VDD VSS IREF
XCORE IREF GP GN VSS bias
RTERMP RFINP VSS 50
RTERMN RFINN VSS 50
ROUTP RFOUTP VSS 50
ROUTN RFOUTN VSS 50
GHALFP RFOUTP VSS RFINP VSS {gain_p}
GHALFN RFOUTN VSS RFINN VSS {gain_n}
GCROSS RFOUTP VSS RFINN VSS {cross}
GREVERSEP RFINP VSS RFOUTP VSS {reverse}
GREVERSEN RFINN VSS RFOUTN VSS {reverse}
{gate_leak}
.ends lna_diff
XDUT RFINP RFINN RFOUTP RFOUTN VDD 0 IREF lna_diff
"""


def run_sp(folder, gain_p=GAIN, gain_n=GAIN, reverse=TINY, cross=CROSS, gate_leak=""):
    deck = (ROOT / "bench" / "diff" / "sp.sp").read_text()
    assert ".include fixture.spice" in deck
    toy = TOY
    for name, value in (("gain_p", gain_p), ("gain_n", gain_n), ("cross", cross), ("reverse", reverse)):
        toy = toy.replace("{" + name + "}", repr(value))
    toy = toy.replace("{gate_leak}", gate_leak)
    (folder / "toy.sp").write_text(deck.replace(".include fixture.spice", toy))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert "Doing analysis" in done.stdout, done.stdout[-2000:]
    log = folder / "run.log"
    log.write_text(done.stdout)
    return log


def expected(gain_p, gain_n, reverse, cross=CROSS):
    """mixed-mode terms of the toy from its admittance matrix, by the modal transform"""
    admittance = np.eye(4) / 50
    admittance[2, 0], admittance[3, 1], admittance[2, 1] = gain_p, gain_n, cross
    admittance[0, 2] = admittance[1, 3] = reverse
    unit = np.eye(4)
    single = (unit - 50 * admittance) @ np.linalg.inv(unit + 50 * admittance)
    modes = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / math.sqrt(2)
    mixed = modes @ single @ np.linalg.inv(modes)
    dd, cd21 = mixed[:2, :2], mixed[3, 0]
    delta = np.linalg.det(dd)
    k = (1 - abs(dd[0, 0]) ** 2 - abs(dd[1, 1]) ** 2 + abs(delta) ** 2) / (2 * abs(dd[0, 1] * dd[1, 0]))
    return {"sdd21_db": 20 * math.log10(abs(dd[1, 0])), "sdd12_db": 20 * math.log10(abs(dd[0, 1])),
            "conversion_db": 20 * math.log10(abs(dd[1, 0]) / (abs(cd21) + 1e-9 * abs(dd[1, 0]))), "kdd_min": k}


def test_symmetric_halves_print_every_figure(tmp_path):
    found = figures.read_named(run_sp(tmp_path), FIGURES)
    want = expected(GAIN, GAIN, TINY)
    assert found["sdd21_db"] == pytest.approx(want["sdd21_db"], abs=0.01)
    assert found["conversion_db"] == pytest.approx(want["conversion_db"], abs=0.01)


def test_known_imbalance(tmp_path):
    # 1 dB between the halves alone gives 20 log10((1 + a) / (1 - a)), a = 10^(-1/20), 24.8 dB
    found = figures.read_named(run_sp(tmp_path, gain_n=GAIN * 10 ** (-1 / 20), cross=0.0), FIGURES)
    assert found["conversion_db"] == pytest.approx(24.80, abs=0.01)


def test_imbalance_in_either_half(tmp_path):
    weaker_p = figures.read_named(run_sp(tmp_path, gain_p=GAIN * 0.9), FIGURES)
    weaker_n = figures.read_named(run_sp(tmp_path, gain_n=GAIN * 0.9), FIGURES)
    assert weaker_p["conversion_db"] == pytest.approx(expected(GAIN * 0.9, GAIN, TINY)["conversion_db"], abs=0.01)
    assert weaker_n["conversion_db"] == pytest.approx(expected(GAIN, GAIN * 0.9, TINY)["conversion_db"], abs=0.01)
    assert weaker_p["conversion_db"] != pytest.approx(weaker_n["conversion_db"], abs=0.5)


def test_reverse_transfer_and_stability(tmp_path):
    found = figures.read_named(run_sp(tmp_path, reverse=1e-3), FIGURES)
    want = expected(GAIN, GAIN, 1e-3)
    assert found["sdd12_db"] == pytest.approx(want["sdd12_db"], abs=0.01)
    assert found["kdd_min"] == pytest.approx(want["kdd_min"], rel=1e-3)


def test_guard_prints_nothing_when_a_choke_carries_current(tmp_path):
    with pytest.raises(figures.FigureError, match="no figures|no sdd21_db"):
        figures.read_named(run_sp(tmp_path, gate_leak="RLEAK GN VSS 1meg"), FIGURES)


def test_garbled_figure_fails(tmp_path):
    log = run_sp(tmp_path)
    log.write_text(log.read_text().replace("conversion_db = ", "conversion_db = x"))
    with pytest.raises(figures.FigureError, match="conversion_db"):
        figures.read_named(log, FIGURES)


def test_vanished_gain_still_prints(tmp_path):
    # both halves dead, as a wiring fault that cancels the inputs can leave Sdd21 at exactly zero
    found = figures.read_named(run_sp(tmp_path, gain_p=0.0, gain_n=0.0, cross=0.0), FIGURES)
    assert found["sdd21_db"] < -500
    assert found["kdd_min"] > 1e20
