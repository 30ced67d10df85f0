import pytest

from sizing import inductors


def test_wheeler_known_answer():
    # two turns of 10 um at 5 um space in 200 um: d_in 150 um, d_avg 175 um, fill 1/7
    value = inductors.inductance(200e-6, 2, width=10e-6, space=5e-6)
    assert value == pytest.approx(1.3132e-9, rel=1e-3)


def test_outer_diameter_inverts_inductance():
    outer = inductors.outer_diameter(10e-9, 6)
    assert inductors.inductance(outer, 6) == pytest.approx(10e-9, rel=1e-9)


def test_larger_inductor_needs_larger_spiral():
    assert inductors.spiral(11.6e-9)[1] > inductors.spiral(10.35e-9)[1] > inductors.spiral(1.1e-9)[1]


def test_spiral_keeps_centre_open():
    turns, outer = inductors.spiral(10e-9)
    assert inductors.inner_diameter(outer, turns) >= inductors.HOLLOW * outer


def test_turns_that_do_not_fit_fail():
    with pytest.raises(ValueError, match="do not fit"):
        inductors.inductance(50e-6, 4)
    with pytest.raises(ValueError, match="positive"):
        inductors.outer_diameter(-1e-9, 3)
