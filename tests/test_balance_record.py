import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import balance_record  # noqa: E402
import figures  # noqa: E402
import netlist_forms  # noqa: E402
from balance_record import RecordError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "balance_record"
ROWS = {"balance": 30.0, "power": 2.0, "power_stretch": 1.8, "vdd": 1.2}

ONE_INSTANCE_CORE = """.subckt lna_core_diff GP GN SP SN DP DN VDD VSS IREF
XM1P XP GP SP VSS sg13_lv_nmos w=140u l=0.13u ng=35 m=1 rfmode=1
XM1N XN GN SN VSS sg13_lv_nmos w=140u l=0.13u ng=35 m=1 rfmode=1
XM2P DP CASC XP VSS sg13_lv_nmos w=70u l=0.13u ng=35 m=1 rfmode=1
XM2N DN CASC XN VSS sg13_lv_nmos w=70u l=0.13u ng=35 m=1 rfmode=1
XMB BD GB VSS VSS sg13_lv_nmos w=20u l=0.13u ng=5 m=1 rfmode=0
XMR IREF VC BD VSS sg13_lv_nmos w=14u l=0.13u ng=7 m=1 rfmode=0
.ends
"""
LOADS = (("XCWSXP", "SP", "XP", "24f"), ("XCWSXN", "SN", "XN", "24f"))


def copy_case(tmp_path, bench):
    folder = tmp_path / bench
    shutil.copytree(CASES / bench, folder)
    return folder


def replace_figure(log, name, text):
    lines = [f"{name} = {text}" if line.startswith(f"{name} = ") else line
             for line in log.read_text().splitlines()]
    log.write_text("\n".join(lines) + "\n")


def figure_of(log, name):
    return figures.read_named(log, [name])[name]


def swap_figures(first, second, name):
    one, other = figure_of(first, name), figure_of(second, name)
    replace_figure(first, name, repr(other))
    replace_figure(second, name, repr(one))


def write_cells(folder, text, samples=2):
    runs = {}
    for sample in range(1, samples + 1):
        run = folder / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        (run / "cells.spice").write_text("* The cells of bench sp\n* lna_core_diff\n" + text)
        runs[run / "run.log"] = {}
    return runs


def repeated_core():
    return netlist_forms.repeat(ONE_INSTANCE_CORE, list(balance_record.REPEATED), LOADS, pre_layout="0")


# BALANCE

def test_balance_known_answer():
    runs = balance_record.sample_runs(CASES / "sp", 3)
    row = balance_record.balance_row(runs, 36.0)
    assert (row["worst"], row["sample"]) == (35.5, 2)
    assert row["mean"] == pytest.approx(38.1667, abs=1e-4)
    assert row["sigma"] == pytest.approx(2.7538, abs=1e-4)
    assert row["under"] == 1
    assert row["sdd21"] == (13.40, 13.55)
    assert row["sdd11"] == (-22.30, -21.80)
    assert balance_record.balance_row(runs, 30.0)["under"] == 0


@pytest.mark.parametrize("other, sample", [(1, 1), (3, 3)])
def test_worst_balance_in_either_order(tmp_path, other, sample):
    folder = copy_case(tmp_path, "sp")
    swap_figures(folder / "tt_sample_2" / "run.log", folder / f"tt_sample_{other}" / "run.log", "conversion_db")
    row = balance_record.balance_row(balance_record.sample_runs(folder, 3), ROWS["balance"])
    assert (row["worst"], row["sample"]) == (35.5, sample)
    assert row["mean"] == pytest.approx(38.1667, abs=1e-4)


def test_balance_table_line():
    runs = balance_record.sample_runs(CASES / "sp", 3)
    lines = balance_record.balance_table({("repeated", 3): balance_record.balance_row(runs, 30.0)}, 30.0)
    assert "under 30 dB" in lines[0]
    assert lines[1].split() == ["repeated", "3", "35.50", "2", "38.17", "2.75", "0",
                                "13.40", "to", "13.55", "-22.30", "to", "-21.80"]


def test_missing_sample_fails(tmp_path):
    folder = copy_case(tmp_path, "sp")
    shutil.rmtree(folder / "tt_sample_2")
    with pytest.raises(RecordError, match="2 sample runs, 3 expected"):
        balance_record.sample_runs(folder, 3)


def test_sample_out_of_sequence_fails(tmp_path):
    folder = copy_case(tmp_path, "sp")
    (folder / "tt_sample_2").rename(folder / "tt_sample_4")
    with pytest.raises(RecordError, match="1 to 3 expected"):
        balance_record.sample_runs(folder, 3)


@pytest.mark.parametrize("text", ["3.5x01", "nan", "2.0e+01,1.0e+00"])
def test_garbled_balance_fails(tmp_path, text):
    folder = copy_case(tmp_path, "sp")
    replace_figure(folder / "tt_sample_3" / "run.log", "conversion_db", text)
    with pytest.raises(RecordError, match="tt_sample_3"):
        balance_record.sample_runs(folder, 3)


def test_silent_balance_fails(tmp_path):
    folder = copy_case(tmp_path, "sp")
    log = folder / "tt_sample_1" / "run.log"
    log.write_text(log.read_text().replace("conversion_db = ", "skipped_db = "))
    with pytest.raises(RecordError, match="tt_sample_1.*conversion_db"):
        balance_record.balance_row(balance_record.sample_runs(folder, 3), ROWS["balance"])


# SEEDS AND DEVICE FORMS

def test_seeds_follow_the_sample(tmp_path):
    balance_record.check_seeds(balance_record.sample_runs(CASES / "sp", 3))
    folder = copy_case(tmp_path, "sp")
    deck = folder / "tt_sample_1" / "run.sp"
    deck.write_text(deck.read_text().replace("seed=1 ", "seed=11 "))
    with pytest.raises(RecordError, match="seed=1$"):
        balance_record.check_seeds(balance_record.sample_runs(folder, 3))


def test_check_form_takes_each_form(tmp_path):
    loads = sorted(load[0] for load in LOADS)
    repeated = write_cells(tmp_path / "repeated", repeated_core())
    balance_record.check_form(repeated, False, loads)
    with pytest.raises(RecordError, match="XM1P is not one instance"):
        balance_record.check_form(repeated, True, loads)

    merged = netlist_forms.merge(repeated_core(), list(balance_record.REPEATED))
    one_instance = write_cells(tmp_path / "one_instance", merged)
    balance_record.check_form(one_instance, True, loads)
    with pytest.raises(RecordError, match="XM1P is not 35 copies"):
        balance_record.check_form(one_instance, False, loads)


def test_check_form_fails_on_lost_loads_or_pre_layout(tmp_path):
    loads = sorted(load[0] for load in LOADS)
    dropped = netlist_forms.merge(repeated_core(), list(balance_record.REPEATED), drop_loads=True)
    with pytest.raises(RecordError, match="wire loads"):
        balance_record.check_form(write_cells(tmp_path / "dropped", dropped), True, loads)
    kept = netlist_forms.merge(repeated_core(), list(balance_record.REPEATED), keep_pre_layout=True)
    with pytest.raises(RecordError, match="kit's pre_layout"):
        balance_record.check_form(write_cells(tmp_path / "kept", kept), True, loads)
    runs = write_cells(tmp_path / "missing", repeated_core())
    (next(iter(runs)).parent / "cells.spice").unlink()
    with pytest.raises(RecordError, match="missing"):
        balance_record.check_form(runs, False, loads)


# POWER AND CURRENTS

def power_lines(folder):
    runs = balance_record.derived(balance_record.sample_runs(folder, 3), ROWS["vdd"])
    return runs, balance_record.power_table(runs, ROWS)


def test_power_known_answer():
    runs, lines = power_lines(CASES / "operating")
    assert [round(values["power_mw"], 4) for values in runs.values()] == [1.776, 1.824, 2.04]
    table = {line[:24].strip(): line[24:].split() for line in lines[1:6]}
    assert table["supply current (uA)"] == ["1566.7", "117.2", "1480.0", "1700.0"]
    assert table["power at 1.2 V (mW)"] == ["1.8800", "0.1406", "1.7760", "2.0400"]
    assert table["M1P less M1N (%)"][2:] == ["-1.44", "2.82"]
    assert "samples at or under the 1.8 mW stretch: 1 of 3" in lines
    assert "samples at or under the 2.0 mW row: 2 of 3" in lines


def test_current_difference_sign(tmp_path):
    folder = copy_case(tmp_path, "operating")
    for sample in (1, 2, 3):
        log = folder / f"tt_sample_{sample}" / "run.log"
        text = log.read_text().replace("m1p_ua", "first").replace("m1n_ua", "m1p_ua").replace("first", "m1n_ua")
        log.write_text(text)
    runs, lines = power_lines(folder)
    table = {line[:24].strip(): line[24:].split() for line in lines[1:6]}
    assert table["M1P less M1N (%)"][2:] == ["-2.82", "1.44"]
    assert table["M1P current (uA)"][0] == "697.7"


def test_power_fails_on_a_silent_or_garbled_sample(tmp_path):
    folder = copy_case(tmp_path, "operating")
    log = folder / "tt_sample_2" / "run.log"
    original = log.read_text()
    log.write_text(original.replace("m1n_ua = ", "m1x_ua = "))
    with pytest.raises(RecordError, match="tt_sample_2.*m1n_ua"):
        power_lines(folder)
    replace_figure(log, "supply_ua", "1.52e+03x")
    with pytest.raises(RecordError, match="supply_ua"):
        power_lines(folder)
    log.unlink()
    with pytest.raises(RecordError, match="2 sample runs, 3 expected"):
        power_lines(folder)


# LIMITS

def test_limits_from_the_locked_file():
    assert balance_record.limits() == ROWS


def test_limits_without_the_balance_row_fail(tmp_path):
    text = balance_record.LIMITS.read_text().replace('name = "balance"', 'name = "balance_renamed"')
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(RecordError, match="no row balance"):
        balance_record.limits(path)
