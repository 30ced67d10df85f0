import math
from pathlib import Path

import pytest

from model.fit import run_deck, tone_phasors
from model.volterra import FitError, first_order_current, fit_g3, im3_current

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# The transconductor of tests/cases/volterra_*.sp
CORE = {"rg": 8.0, "cgs": 400e-15, "g1": 11e-3, "g2": 55e-3, "g3": 110e-3, "fp": 5e9}
TONES = (2.42e9, 2.46e9)
TONE_V = 0.01
LS, RLS, COUPLING = 1.1e-9, 1.687, 0.5


def inductor(inductance):
    return lambda frequency: RLS + 2j * math.pi * frequency * inductance


def transient(folder, name):
    """phasors of the drain current at f1, f2, 2 f1 - f2 and 2 f2 - f1 from a case deck"""
    run_deck(folder, name, (CASES / f"{name}.sp").read_text(), ["tran_points"])
    f1, f2 = TONES
    return tone_phasors(folder / f"{name}.txt", "idrain", [f1, f2, 2 * f1 - f2, 2 * f2 - f1], 2e-9, 50e-9)


def mixing_flipped(core, z_first, z_second):
    """the product with the sign of the second-order feedback turned over"""
    mixing = im3_current(dict(core, g3=0.0), z_first, z_second, TONE_V, TONES)
    return im3_current(core, z_first, z_second, TONE_V, TONES) - 2 * mixing


def close(measured, expected, tolerance=0.01):
    return abs(measured - expected) < tolerance * abs(expected)


# KNOWN ANSWERS FROM TRANSIENTS

def test_single_source_inductor(tmp_path):
    z = inductor(LS)
    fundamental, _, lower, upper = transient(tmp_path, "volterra_single")
    assert close(fundamental, first_order_current(CORE, z, TONE_V, TONES[0]))
    expected = im3_current(CORE, z, z, TONE_V, TONES)
    assert close(lower, expected)
    assert close(upper, im3_current(CORE, z, z, TONE_V, TONES[::-1]))

    # The mixing through the source is as large as the cubic term here, so its sign shows.
    assert not close(lower, mixing_flipped(CORE, z, z), 0.5)


def test_centre_tapped_source_inductor(tmp_path):
    z_first, z_second = inductor(LS * (1 + COUPLING)), inductor(LS * (1 - COUPLING))
    fundamental, _, lower, upper = transient(tmp_path, "volterra_centre_tap")
    assert close(fundamental, first_order_current(CORE, z_first, TONE_V, TONES[0]))
    assert close(lower, im3_current(CORE, z_first, z_second, TONE_V, TONES))
    assert close(upper, im3_current(CORE, z_first, z_second, TONE_V, TONES[::-1]))

    assert not close(lower, im3_current(CORE, z_second, z_first, TONE_V, TONES), 0.3)
    assert not close(lower, mixing_flipped(CORE, z_first, z_second), 0.3)


def test_gate_network(tmp_path):
    """two tones through the LNA's input network, whose gate side feeds back the second-order terms too"""
    z = inductor(LS)
    emf, pad, block = 5e-3, 150e-15, 100e-12
    source = lambda frequency: 50 + 1 / (2j * math.pi * frequency * block)
    shunt = lambda frequency: 1 / (2j * math.pi * frequency * pad)
    z_gate = lambda frequency: (source(frequency) * shunt(frequency) / (source(frequency) + shunt(frequency))
                                + 15.87 + 2j * math.pi * frequency * 10.35e-9)
    transfer = lambda frequency: shunt(frequency) / (source(frequency) + shunt(frequency))

    run_deck(tmp_path, "volterra_gate_network", (CASES / "volterra_gate_network.sp").read_text(), ["tran_points"])
    f1, f2 = TONES
    fundamental, lower, upper = tone_phasors(tmp_path / "volterra_gate_network.txt", "idrain",
                                             [f1, 2 * f1 - f2, 2 * f2 - f1], 10e-9, 50e-9)
    assert close(fundamental, first_order_current(CORE, z, emf, f1, z_gate, transfer))
    assert close(lower, im3_current(CORE, z, z, emf, TONES, z_gate, transfer))
    assert close(upper, im3_current(CORE, z, z, emf, TONES[::-1], z_gate, transfer))

    # The gate network's impedance, held out, leaves the gate forced and the answer far off.
    assert not close(lower, im3_current(CORE, z, z, emf, TONES, None, transfer), 0.3)


def test_memoryless_cubic():
    core = {"rg": 1e-9, "cgs": 1e-30, "g1": 10e-3, "g2": 0.0, "g3": -40e-3, "fp": 1e30}

    def grounded(frequency):
        return 0j

    assert im3_current(core, grounded, grounded, 0.02, TONES) == pytest.approx(0.75 * -40e-3 * 0.02**3, rel=1e-6)


# G3 FROM A TARGET CURRENT

@pytest.mark.parametrize("g3", [0.11, -0.11])
def test_fit_gives_back_g3(g3):
    z = inductor(LS)
    target = abs(im3_current(dict(CORE, g3=g3), z, z, TONE_V, TONES))
    start = dict(CORE, g3=g3 * 0.7)
    assert fit_g3(start, target, z, z, TONE_V, TONES) == pytest.approx(g3, rel=1e-9)


def test_fit_takes_the_nearer_root_of_the_sign():
    z = inductor(LS)
    target = abs(im3_current(CORE, z, z, TONE_V, TONES))
    low = fit_g3(dict(CORE, g3=1e-6), target, z, z, TONE_V, TONES)
    high = fit_g3(dict(CORE, g3=1.0), target, z, z, TONE_V, TONES)
    assert 0 < low < high
    for root in (low, high):
        assert abs(im3_current(dict(CORE, g3=root), z, z, TONE_V, TONES)) == pytest.approx(target, rel=1e-9)


def test_fit_without_a_root_fails():
    z = inductor(LS)
    with pytest.raises(FitError, match="under the least"):
        fit_g3(CORE, 1e-15, z, z, TONE_V, TONES)


def test_fit_with_roots_of_the_other_sign_fails():
    z = inductor(LS)
    target = abs(im3_current(CORE, z, z, TONE_V, TONES))
    with pytest.raises(FitError, match="sign"):
        fit_g3(dict(CORE, g3=-0.11), target, z, z, TONE_V, TONES)


@pytest.mark.parametrize("target", [0.0, -1e-8, float("nan")])
def test_fit_of_a_bad_target_fails(target):
    z = inductor(LS)
    with pytest.raises(FitError, match="not a positive current"):
        fit_g3(CORE, target, z, z, TONE_V, TONES)
