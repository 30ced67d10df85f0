import math
from dataclasses import replace
from pathlib import Path

import pytest

from sizing import lna
from sizing.tables import COLUMNS

CASES = Path(__file__).resolve().parent / "cases"
OMEGA = 2 * math.pi * 2.44e9


def ideal_stage(**changes):
    stage = lna.Design(
        amplifier=lna.Transistor(transconductance=11.2e-3, gate_source_capacitance=100e-15),
        cascode=lna.Transistor(transconductance=10e-3),
        external_capacitance=300e-15,
        gate_inductance=9e-9,
        source_inductance=1.5e-9,
        pad_capacitance=0.0,
        quality=math.inf,
        choke_resistance=math.inf,
        blocking_capacitance=math.inf,
    )
    return replace(stage, **changes)


# CLOSED FORMS

def test_source_inductance_known_answer():
    # 50 ohm x 400 fF / 11.2 mS
    assert lna.source_inductance(50.0, 400e-15, 11.2e-3) == pytest.approx(1.7857e-9, rel=1e-4)


def test_total_inductance_known_answer():
    # 1 / ((2 pi 2.44 GHz)^2 x 400 fF)
    assert lna.total_inductance(400e-15) == pytest.approx(10.6365e-9, rel=1e-4)


def test_total_capacitance_known_answer():
    capacitance = lna.total_capacitance(9.5e-9, 11.2e-3, 35.0)
    assert capacitance == pytest.approx(396.21e-15, rel=1e-4)
    inductance = lna.source_inductance(35.0, capacitance, 11.2e-3)
    assert inductance == pytest.approx(1.2382e-9, rel=1e-4)
    assert 9.5e-9 + inductance == pytest.approx(lna.total_inductance(capacitance), rel=1e-9)


def test_external_capacitance_sign():
    assert lna.external_capacitance(400e-15, 111.7e-15) == pytest.approx(288.3e-15, rel=1e-9)
    assert lna.external_capacitance(100e-15, 111.7e-15) < 0


def test_series_resistance_at_quality_ten():
    # 2 pi 2.44 GHz x 9.5 nH / 10
    assert lna.series_resistance(9.5e-9) == pytest.approx(14.564, rel=1e-4)


def test_doubling_gm_halves_ls():
    single = lna.source_inductance(50.0, 380e-15, 9e-3)
    double = lna.source_inductance(50.0, 380e-15, 18e-3)
    assert double == pytest.approx(single / 2, rel=1e-12)


def test_doubling_gm_halves_solved_ls():
    unknowns = ("source_inductance", "gate_inductance")
    single = lna.match(ideal_stage(), unknowns)
    amplifier = replace(ideal_stage().amplifier, transconductance=22.4e-3)
    double = lna.match(ideal_stage(amplifier=amplifier), unknowns)
    assert double.source_inductance == pytest.approx(single.source_inductance / 2, rel=1e-6)


# INPUT IMPEDANCE MODEL

def test_ideal_stage_matches_closed_form():
    # gm Ls / Ct = 42 ohm, w0 (Lg + Ls) - 1 / (w0 Ct) = -2.0934 ohm at Ct = 400 fF
    impedance = lna.input_impedance(ideal_stage())
    assert impedance.real == pytest.approx(42.0, abs=1e-3)
    assert impedance.imag == pytest.approx(-2.0934, abs=1e-3)


def test_gate_resistance_in_series_without_external_capacitor():
    # 40 ohm + gm Ls / Cgs = 208 ohm, w0 10.5 nH - 1 / (w0 100 fF) = -491.30 ohm
    amplifier = replace(ideal_stage().amplifier, gate_resistance=40.0)
    impedance = lna.input_impedance(ideal_stage(amplifier=amplifier, external_capacitance=0.0))
    assert impedance.real == pytest.approx(208.0, abs=1e-2)
    assert impedance.imag == pytest.approx(-491.30, abs=1e-2)


def test_pad_capacitance_is_shunt_at_input():
    core = lna.input_impedance(ideal_stage())
    padded = lna.input_impedance(ideal_stage(pad_capacitance=150e-15))
    expected = 1 / (1 / core + 1j * OMEGA * 150e-15)
    assert padded == pytest.approx(expected, rel=1e-6)


def test_gate_drain_capacitance_reaches_cascode_node():
    # a stiff cascode node makes Cgd a plain gate capacitance
    stiff = lna.Transistor(transconductance=1e4)
    with_drain = replace(ideal_stage().amplifier, gate_drain_capacitance=50e-15)
    with_bulk = replace(ideal_stage().amplifier, gate_bulk_capacitance=50e-15)
    drain = lna.input_impedance(ideal_stage(amplifier=with_drain, cascode=stiff))
    bulk = lna.input_impedance(ideal_stage(amplifier=with_bulk, cascode=stiff))
    assert drain == pytest.approx(bulk, rel=1e-5)



def test_gate_drain_capacitance_miller_known_answer():
    # source grounded, cascode node loaded by gm2 = 10 mS alone:
    # Y = j w Cgd (gm1 + gm2) / (gm2 + j w Cgd) = 0.12384 mS + j w 50 fF x 2.1076
    amplifier = replace(ideal_stage().amplifier, gate_drain_capacitance=50e-15)
    stage = ideal_stage(amplifier=amplifier, external_capacitance=0.0, source_inductance=1e-18)
    impedance = lna.input_impedance(stage)
    admittance = 1 / (impedance - 1j * OMEGA * 9e-9) - 1j * OMEGA * 100e-15
    assert admittance.real == pytest.approx(0.12384e-3, rel=1e-4)
    assert admittance.imag / (OMEGA * 50e-15) == pytest.approx(2.1076, rel=1e-4)


def test_inductor_loss_adds_to_real_part():
    lossless = lna.input_impedance(ideal_stage())
    lossy = lna.input_impedance(ideal_stage(quality=10.0))
    expected = lna.series_resistance(9e-9) + lna.series_resistance(1.5e-9)
    assert lossy.real - lossless.real == pytest.approx(expected, rel=0.05)


# TABLES

@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
@pytest.mark.parametrize("finger", [2e-6, 4e-6])
def test_committed_tables_read_and_cover_design_range(corner, finger):
    path = lna.TABLE_FOLDER / f"sg13_lv_nmos_w{finger * 1e6:g}u_{corner}.csv"
    assert path.read_text().splitlines()[0].startswith("# generated by python3 -m sizing.tables")
    table = lna.corner_table(corner, finger)
    low, high = table.gm_id_range
    assert low < 5 and high > 21
    row = table.at(16.0)
    gate = row["cgs_f_per_m"] + row["cgd_f_per_m"] + row["cgb_f_per_m"]
    assert 0.5e-9 < gate < 2e-9
    assert 1e-7 < row["id_per_w_over_l_a"] < 1e-5
    assert 0.3 < row["vgs_v"] < 0.7


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_noise_parameters_follow_inversion(corner):
    # the kit's own channel noise: gamma falls from weak toward strong inversion,
    # and the induced gate noise grows with the inversion level
    table = lna.corner_table(corner, 4e-6)
    weak, moderate, strong = (table.at(value) for value in (20.0, 14.0, 7.0))
    assert weak["gamma"] > 1.05 * moderate["gamma"] > 1.05 * strong["gamma"]
    assert 0.5 < strong["gamma"] < weak["gamma"] < 1.2
    assert weak["delta"] < moderate["delta"] < strong["delta"]
    assert weak["alpha"] > 1 > strong["alpha"]
    assert all(0 < row["correlation"] < 1 for row in (weak, moderate, strong))


def test_table_interpolates_against_gm_id():
    table = lna.read_table(CASES / "sizing_good.csv")
    row = table.at((16.11487 + 13.13098) / 2)
    assert row["cgs_f_per_m"] == pytest.approx(7.7e-10, rel=1e-9)
    assert row["vgs_v"] == pytest.approx(0.525, rel=1e-9)
    assert set(row) == set(COLUMNS)


def test_table_rejects_gm_id_outside_range():
    table = lna.read_table(CASES / "sizing_good.csv")
    with pytest.raises(ValueError, match="outside the table"):
        table.at(21.0)


@pytest.mark.parametrize("name, line, words", [
    ("sizing_bad_column.csv", 2, "missing column cdb_f_per_m"),
    ("sizing_bad_number.csv", 4, "'5.27e-1O' is not a number"),
    ("sizing_bad_order.csv", 5, "gm/ID is not monotonic"),
])
def test_malformed_table_fails_naming_file_and_line(name, line, words):
    with pytest.raises(ValueError) as error:
        lna.read_table(CASES / name)
    assert f"{name}:{line}:" in str(error.value)
    assert words in str(error.value)


def test_empty_table_fails():
    with pytest.raises(ValueError, match="sizing_empty.csv: empty table"):
        lna.read_table(CASES / "sizing_empty.csv")


def test_missing_table_fails():
    with pytest.raises(FileNotFoundError):
        lna.corner_table("tt", 4e-6, CASES / "nokit")


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="no table corner 'nokit'"):
        lna.corner_table("nokit", 4e-6)


# MATCH SOLVE ON THE COMMITTED TABLES

def test_first_cut_matches_at_typical():
    cut = lna.first_cut(lna.corner_tables("tt"))
    impedance = lna.input_impedance(cut.design)
    assert abs(impedance.real - 50.0) < 0.5
    assert abs(impedance.imag) < 0.5
    assert cut.design.gate_inductance == 9.5e-9
    assert cut.design.external_capacitance > 0
    assert cut.inductors_fit


def test_first_cut_sizes():
    cut = lna.first_cut(lna.corner_tables("tt"))
    amplifier = cut.design.amplifier
    cascode = cut.design.cascode
    assert amplifier.width == pytest.approx(amplifier.fingers * 4e-6)
    assert cascode.width == pytest.approx(amplifier.width / 2)
    assert amplifier.gm_id == pytest.approx(16.0, abs=0.3)
    assert amplifier.transconductance == pytest.approx(amplifier.gm_id * 0.7e-3, rel=1e-9)
    assert cut.total_capacitance == pytest.approx(
        amplifier.gate_source_capacitance + cut.design.external_capacitance, rel=1e-12)


def test_solve_for_ls_and_lg():
    cut = lna.first_cut(lna.corner_tables("tt"), unknowns=("source_inductance", "gate_inductance"))
    impedance = lna.input_impedance(cut.design)
    assert abs(impedance.real - 50.0) < 0.5
    assert abs(impedance.imag) < 0.5
    assert cut.design.external_capacitance == pytest.approx(cut.seed["external_capacitance"])


def test_match_rejects_unknown_variable():
    with pytest.raises(ValueError, match="two unknowns"):
        lna.match(ideal_stage(), unknowns=("source_inductance", "pad_capacitance"))


def test_gate_resistance_finger_by_finger():
    # 35 single fingers carry the fixed offset 35 times in parallel; one ng=35 instance carries it once
    table = lna.corner_table("tt", 4e-6)
    row = table.at(16.0)
    fingers = lna.transistor(table, 35, 0.7e-3, separate_fingers=True)
    instance = lna.transistor(table, 35, 0.7e-3, separate_fingers=False)
    assert fingers.gate_resistance == pytest.approx((row["rg_fixed_ohm"] + row["rg_finger_ohm"]) / 35, rel=0.01)
    assert 1.0 < fingers.gate_resistance < 3.0
    assert 38.0 < instance.gate_resistance < 42.0


def test_mim_side_round_trip():
    # 10 um square: 150 fF of area and 1.6 fF of perimeter
    assert lna.mim_capacitance(10e-6) == pytest.approx(151.6e-15, rel=1e-9)
    assert lna.mim_side(151.6e-15) == pytest.approx(10e-6, rel=1e-9)
