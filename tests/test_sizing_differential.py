import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from sizing import differential, lna

SPICE = Path(__file__).resolve().parents[1] / "spice" / "inductor_ct_q10.spice"


def figures(design):
    impedance = lna.input_impedance(design)
    values = [impedance.real, impedance.imag, lna.gain_db(design), lna.noise_figure_db(design)]
    return values + list(lna.noise_contributions(design).values())


@pytest.fixture(scope="module")
def typical():
    return lna.corner_tables("tt")


# EQUIVALENTS OF THE CENTRE-TAPPED INDUCTOR

def test_equivalents_known_answer():
    # l = 1 nH, k = 0.5: 1.5 nH in the DM, 0.5 nH in the CM, R = 2 pi 2.44 GHz x 1.5 nH / 10 each
    inductor = differential.CentreTapped(1e-9, 0.5)
    dm = inductor.equivalent("differential")
    cm = inductor.equivalent("common")
    assert dm.inductance == pytest.approx(1.5e-9, rel=1e-9)
    assert cm.inductance == pytest.approx(0.5e-9, rel=1e-9)
    assert dm.resistance == pytest.approx(2.2996, rel=1e-4)
    assert cm.resistance == pytest.approx(2.2996, rel=1e-4)
    assert dm.quality == pytest.approx(10.0, rel=1e-9)
    assert cm.quality == pytest.approx(10 / 3, rel=1e-9)
    # the Q is the series R's: w0 L / R
    for equivalent in (dm, cm):
        assert lna.angular() * equivalent.inductance / equivalent.resistance == pytest.approx(equivalent.quality)


@pytest.mark.parametrize("coupling", [0.0, 0.3, 0.5, 0.7])
def test_common_mode_quality_follows_coupling(coupling):
    inductor = differential.CentreTapped(2e-9, coupling)
    cm = inductor.equivalent("common")
    assert cm.inductance == pytest.approx(2e-9 * (1 - coupling), rel=1e-12)
    assert cm.quality == pytest.approx(10 * (1 - coupling) / (1 + coupling), rel=1e-12)


def test_equivalents_follow_the_spice_model():
    # the Python R and the netlist's R are one expression: 2 pi f0 l (1 + k) / q, q = 10, f0 = 2.44 GHz
    text = SPICE.read_text()
    assert re.search(r"^\.param q=10 f0=2\.44e9$", text, re.M)
    resistors = re.findall(r"^R\d \S+ \S+ \{(.+)\}$", text, re.M)
    assert resistors == ["2*3.14159265*f0*l*(1+k)/q"] * 2
    for half, coupling in ((0.7333e-9, 0.5), (7.7333e-9, 0.5), (1e-9, 0.3)):
        netlist = eval(resistors[0], {}, {"f0": 2.44e9, "l": half, "k": coupling, "q": 10.0})
        assert differential.CentreTapped(half, coupling).resistance == pytest.approx(netlist, rel=1e-8)


def test_return_adds_twice_in_common_mode_only():
    plain = differential.CentreTapped(1e-9, 0.5)
    returned = differential.CentreTapped(1e-9, 0.5, centre_return=0.3e-9)
    assert returned.equivalent("differential") == plain.equivalent("differential")
    assert returned.equivalent("common").inductance == pytest.approx(0.5e-9 + 2 * 0.3e-9, rel=1e-12)
    assert returned.equivalent("common").resistance == plain.equivalent("common").resistance
    assert returned.equivalent("common").quality == pytest.approx(10 * 1.1 / 1.5, rel=1e-12)


# HALF CIRCUITS

def test_k_zero_reduces_to_sarwi(typical):
    sarwi = lna.shipped(typical)
    source = differential.CentreTapped(1.1e-9, 0.0)
    drain = differential.CentreTapped(11.6e-9, 0.0)
    for mode in differential.MODES:
        half = differential.half_circuit(sarwi, source, drain, mode)
        assert figures(half) == pytest.approx(figures(sarwi), rel=1e-9, abs=1e-12)


def test_shipped_differential_half_is_sarwi(typical):
    source, drain = differential.shipped_inductors()
    assert source.half_inductance == pytest.approx(0.73333e-9, rel=1e-4)
    assert drain.half_inductance == pytest.approx(7.7333e-9, rel=1e-4)
    halves = differential.shipped_halves(typical, source, drain, gate_inductance=10.35e-9)
    sarwi = lna.shipped(typical)
    assert figures(halves["differential"]) == pytest.approx(figures(sarwi), rel=1e-9, abs=1e-12)
    assert halves["differential"].gate_inductance == sarwi.gate_inductance == 10.35e-9
    shipped = differential.shipped_halves(typical, source, drain)
    assert shipped["differential"].gate_inductance == pytest.approx(10.65e-9, rel=1e-12)
    # the common mode is degenerated and tuned by a third of the inductance, at a third of the Q
    common = halves["common"]
    assert common.source_inductance == pytest.approx(1.1e-9 / 3, rel=1e-9)
    assert common.drain_inductance == pytest.approx(11.6e-9 / 3, rel=1e-9)
    assert lna.quality_of(common, "source") == pytest.approx(10 / 3, rel=1e-9)
    assert lna.quality_of(common, "drain") == pytest.approx(10 / 3, rel=1e-9)
    assert figures(common) != pytest.approx(figures(sarwi), rel=1e-3)


def test_return_leaves_differential_half_unchanged(typical):
    sarwi = lna.shipped(typical)
    plain = differential.CentreTapped(0.7e-9, 0.5)
    returned = differential.CentreTapped(0.7e-9, 0.5, centre_return=0.2e-9)
    drain = differential.CentreTapped(7.7e-9, 0.5)
    dm = [differential.half_circuit(sarwi, source, drain, "differential") for source in (plain, returned)]
    assert figures(dm[1]) == pytest.approx(figures(dm[0]), rel=1e-12)
    cm = [differential.half_circuit(sarwi, source, drain, "common") for source in (plain, returned)]
    assert cm[1].source_inductance == pytest.approx(cm[0].source_inductance + 0.4e-9, rel=1e-12)


# GARBLED INPUT

@pytest.mark.parametrize("changes", [
    {"coupling": -0.1}, {"coupling": 1.0}, {"coupling": 1.5}, {"coupling": math.nan},
    {"half_inductance": -1e-9}, {"half_inductance": 0.0}, {"half_inductance": math.nan},
    {"half_inductance": math.inf}, {"half_inductance": "1n"},
    {"centre_return": -1e-12}, {"centre_return": math.inf}, {"quality": 0.0},
])
def test_garbled_inductor_raises(changes):
    arguments = {"half_inductance": 1e-9, "coupling": 0.5, **changes}
    with pytest.raises(ValueError):
        differential.CentreTapped(**arguments)


def test_unknown_mode_raises():
    with pytest.raises(ValueError, match="mode"):
        differential.CentreTapped(1e-9, 0.5).equivalent("odd")


@pytest.mark.parametrize("argv", [["--ks", "1"], ["--kd", "-0.2"], ["--ls-return-nh", "-0.1"]])
def test_command_rejects_garbled_input(argv):
    with pytest.raises(SystemExit) as error:
        differential.main(argv)
    assert error.value.code != 0


# COMMAND

def test_command_prints_sarwi_with_the_shipped_gate_inductors(capsys, typical):
    differential.main([])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    sarwi = replace(lna.shipped(typical), gate_inductance=differential.SHIPPED_GATE)
    assert printed["dm_ls_nh"] == "1.1000" and printed["dm_ld_nh"] == "11.6000"
    assert printed["cm_ls_q"] == "3.33" and printed["cm_ld_q"] == "3.33"
    assert printed["tt_sdd21_db"] == f"{lna.gain_db(sarwi):.2f}"
    assert printed["tt_nf_db"] == f"{lna.noise_figure_db(sarwi):.2f}"
    assert printed["tt_sdd11_db"] == f"{lna.reflection_db(sarwi):.1f}"
    assert {"ss_hot_scc11_db", "ss_hot_scc21_db", "tt_cm_zin_real_ohm"} <= printed.keys()
