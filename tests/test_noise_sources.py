import math
from dataclasses import replace

import pytest

from sizing import lna

OMEGA = 2 * math.pi * 2.44e9
SOURCE = 50.0
GM = 10e-3
CT = 400e-15
LS = SOURCE * CT / GM                 # gm Ls / Ct = 50 ohm
LG = 1 / (OMEGA ** 2 * CT) - LS       # resonance with Ct
GM_MATCHED = GM / (2 * OMEGA * SOURCE * CT)  # drain current per volt of source EMF at match


def matched(**changes):
    # ideal devices, lossless passives, noiseless everything, 290 K: each test turns one source on
    design = lna.Design(
        amplifier=lna.Transistor(transconductance=GM, gate_source_capacitance=100e-15),
        cascode=lna.Transistor(transconductance=1e4),
        external_capacitance=CT - 100e-15,
        gate_inductance=LG,
        source_inductance=LS,
        drain_inductance=12e-9,
        pad_capacitance=0.0,
        quality=math.inf,
        choke_resistance=math.inf,
        blocking_capacitance=math.inf,
        temperature=290.0,
    )
    return replace(design, **changes)


def only(design, group):
    contributions = lna.noise_contributions(design)
    others = {name: value for name, value in contributions.items() if name != group}
    assert max(others.values()) < 1e-9, others
    return contributions[group]


def test_reference_design_is_matched_and_noiseless():
    assert lna.input_impedance(matched()) == pytest.approx(complex(SOURCE, 0), abs=1e-3)
    assert sum(lna.noise_contributions(matched()).values()) < 1e-9


# ONE SOURCE AT A TIME, AGAINST HAND-WORKED ANSWERS

def test_lossy_gate_inductor():
    # a series loss R ahead of the device: F - 1 = R / Rs
    design = matched(gate_quality=10.0)
    resistance = OMEGA * LG / 10
    assert only(design, "lg") == pytest.approx(resistance / SOURCE, rel=1e-4)


def test_choke_resistor():
    # a shunt resistor at G against the source's Norton current through Rs + j w Lg
    design = matched(choke_resistance=20.4e3)
    expected = abs(complex(SOURCE, OMEGA * LG)) ** 2 / (20.4e3 * SOURCE)
    assert only(design, "rchoke") == pytest.approx(expected, rel=1e-4)


def test_lossy_drain_inductor():
    # the loss current at D against the matched stage's drain current, gm / (2 w Rs Ct) per volt
    design = matched(drain_quality=10.0)
    resistance = OMEGA * 12e-9 / 10
    loss = resistance / abs(complex(resistance, OMEGA * 12e-9)) ** 2
    expected = loss / (SOURCE * GM_MATCHED ** 2)
    assert only(design, "ld") == pytest.approx(expected, rel=1e-4)


def test_amplifier_channel_noise():
    # half the drain noise reaches the output at match: F - 1 = (gamma / alpha) gm Rs (w Ct / gm)^2
    amplifier = replace(matched().amplifier, gamma=0.8, alpha=1.25)
    expected = 0.8 / 1.25 * GM * SOURCE * (OMEGA * CT / GM) ** 2
    assert only(matched(amplifier=amplifier), "m1") == pytest.approx(expected, rel=1e-4)


def test_cascode_channel_noise_through_cascode_node():
    # M2's noise reaches the output in the ratio j w Cx to gm2 of the signal
    cascode = lna.Transistor(transconductance=5e-3, gamma=0.8, alpha=1.0)
    amplifier = replace(matched().amplifier, drain_bulk_capacitance=100e-15)
    design = matched(amplifier=amplifier, cascode=cascode)
    expected = 0.8 * 5e-3 * (OMEGA * 100e-15 / 5e-3) ** 2 / (SOURCE * GM_MATCHED ** 2)
    assert only(design, "m2") == pytest.approx(expected, rel=1e-4)


def test_amplifier_gate_resistance():
    # with all of Ct inside the device, Rg is one more series loss
    amplifier = replace(matched().amplifier, gate_source_capacitance=CT, gate_resistance=2.0)
    design = matched(amplifier=amplifier, external_capacitance=0.0)
    assert only(design, "m1_gate_resistance") == pytest.approx(2.0 / SOURCE, rel=1e-4)


def test_temperature_scales_the_circuit_noise():
    hot = matched(gate_quality=10.0, temperature=358.15)
    resistance = OMEGA * LG / 10
    assert only(hot, "lg") == pytest.approx(resistance / SOURCE * 358.15 / 290.0, rel=1e-4)


# INDUCED GATE NOISE

def test_correlated_gate_noise_lowers_the_figure():
    # with the kit's positive imaginary correlation, part of the gate noise cancels
    # channel noise; a swapped sign would raise the figure instead
    base = replace(matched().amplifier, gamma=0.8, alpha=1.0, delta=0.5)
    apart = only(matched(amplifier=replace(base, correlation=0.0)), "m1")
    together = only(matched(amplifier=replace(base, correlation=0.45)), "m1")
    channel = only(matched(amplifier=replace(base, delta=0.0)), "m1")
    assert apart > channel
    assert together < apart
