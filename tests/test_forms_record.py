import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import forms_record  # noqa: E402
from forms_record import CORNERS, RecordError  # noqa: E402

ONE_INSTANCE_CORE = """.subckt lna_core G S D VDD VSS IREF
XM1 X G S VSS sg13_lv_nmos w=140u l=0.13u ng=35 m=1 rfmode=1
XM2 D CASC X VSS sg13_lv_nmos w=70u l=0.13u ng=35 m=1 rfmode=1
XMB BD GB VSS VSS sg13_lv_nmos w=20u l=0.13u ng=5 m=1
XMR IREF VC BD VSS sg13_lv_nmos w=14u l=0.13u ng=7 m=1
.ends
"""


def figures(s21, s11, nf):
    return {"s21_db": s21, "s11_band_db": s11, "nf_db": nf}


def write_runs(out, values, cells):
    for corner in CORNERS:
        s21, s11, nf = values[corner]
        for bench, text in (("sp", f"s21_db = {s21}\ns11_band_db = {s11}\n"), ("noise", f"nf_db = {nf}\n")):
            folder = out / "spec" / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.log").write_text("Circuit: * run\n" + text)
            (folder / "cells.spice").write_text(cells)


def repeated_cells():
    text = forms_record.netlist_forms.repeat(ONE_INSTANCE_CORE, list(forms_record.REPEATED), forms_record.LOADS)
    return "* The cells of bench sp\n* lna_core\n" + text


# DIFFERENCES

def test_differences_are_repeated_less_extracted():
    repeated = {corner: figures(12.5, -20.0, 2.5) for corner in CORNERS}
    extracted = {corner: figures(12.0, -24.0, 2.75) for corner in CORNERS}
    lines = forms_record.table(repeated, extracted)
    difference = next(line for line in lines if line.startswith("tt ") and "difference" in line)
    assert difference.split()[-3:] == ["+0.50", "+4.00", "-0.25"]
    assert "S21 (dB), repeated schematic less extracted: +0.50 to +0.50" in lines


@pytest.mark.parametrize("order", [1, -1])
def test_difference_range_in_either_order(order):
    steps = [0.3, -0.2, 0.1, 0.0, -0.1][::order]
    repeated = {corner: figures(12 + step, -20.0, 2.5) for corner, step in zip(CORNERS, steps)}
    extracted = {corner: figures(12.0, -20.0, 2.5) for corner in CORNERS}
    assert "S21 (dB), repeated schematic less extracted: -0.20 to +0.30" in forms_record.table(repeated, extracted)


# RUNS

def test_read_runs(tmp_path):
    write_runs(tmp_path, {corner: (12.4, -24.1, 2.52) for corner in CORNERS}, repeated_cells())
    found = forms_record.read_runs(tmp_path)
    assert found["ss_hot"] == figures(12.4, -24.1, 2.52)


def test_read_runs_fails_on_a_missing_figure(tmp_path):
    write_runs(tmp_path, {corner: (12.4, -24.1, 2.52) for corner in CORNERS}, repeated_cells())
    (tmp_path / "spec" / "noise" / "ff_cold" / "run.log").write_text("Circuit: * run\nnf_db = nan\n")
    with pytest.raises(RecordError):
        forms_record.read_runs(tmp_path)
    (tmp_path / "spec" / "noise" / "ff_cold" / "run.log").unlink()
    with pytest.raises(RecordError, match="missing"):
        forms_record.read_runs(tmp_path)


def test_check_cells_takes_the_repeated_core(tmp_path):
    write_runs(tmp_path, {corner: (12.4, -24.1, 2.52) for corner in CORNERS}, repeated_cells())
    forms_record.check_cells(tmp_path, extracted=False)
    with pytest.raises(RecordError, match="not the extraction"):
        forms_record.check_cells(tmp_path, extracted=True)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("XMR[6] ", "XMS[6] "),
    lambda text: text.replace("XCWSX S X cparasitic C=24.07f\n", ""),
    lambda text: "* lna_core\n" + ONE_INSTANCE_CORE,
    lambda text: text + text,
])
def test_check_cells_refuses_another_core(tmp_path, change):
    write_runs(tmp_path, {corner: (12.4, -24.1, 2.52) for corner in CORNERS}, change(repeated_cells()))
    with pytest.raises(RecordError):
        forms_record.check_cells(tmp_path, extracted=False)


def test_loads_join_nets_of_the_core():
    nets = {"G", "S", "X", "D", "CASC", "VSS"}
    assert len({load[0] for load in forms_record.LOADS}) == len(forms_record.LOADS)
    for _, first, second, capacitance in forms_record.LOADS:
        assert {first, second} <= nets
        assert 0.1e-15 < forms_record.netlist_forms.number(capacitance) < 30e-15
