import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from model.fit import FREQUENCY, OMEGA, FitError, TopLevel, fit, fit_knee, fit_pole, read_log, read_sweep, run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
OSDI = ROOT / "build" / "model" / "lna.osdi"

# The behavioural core and match in tests/cases/model, with the inductors and pads of the top level
EXPECTED = {
    "rg": 8.0, "cgs": 400e-15, "g1": 11e-3, "fp": 5e9, "g2": 11e-3 * 5, "g3": 11e-3 * 10, "cgd": 3e-15,
    "gout": 50e-6, "cout": 100e-15, "gnd": 6e-3, "rbank": 2.0, "cbank": 30e-12,
    "rd1": 0.05, "cd1": 280e-15, "rsil": 11.0, "cd2": 270e-15, "cpad_in": 150e-15, "cpad_out": 150e-15,
    "lg": 10.35e-9, "ls": 1.1e-9, "ld": 11.6e-9, "vknee": 0.13,
    "imax": 0.687e-3,  # 0.7 mA of the bias source less 13 uA of GDRAIN at the 1.2 mV offset
    "rlg": OMEGA * 10.35e-9 / 10, "rls": OMEGA * 1.1e-9 / 10, "rld": OMEGA * 11.6e-9 / 10,
}


def case_files(folder, cells_edit=None, top_edit=None):
    cells = (CASES / "cells.spice").read_text()
    top = (CASES / "top.spice").read_text().replace("../../../spice", str(ROOT / "spice"))
    if cells_edit:
        old, new = cells_edit
        assert old in cells
        cells = cells.replace(old, new)
    if top_edit:
        old, new = top_edit
        assert old in top
        top = top.replace(old, new)
    (folder / "cells.spice").write_text(cells)
    (folder / "top.spice").write_text(top)
    return folder / "cells.spice", folder / "top.spice"


def fit_case(folder, cells_edit=None, top_edit=None):
    cells, top = case_files(folder, cells_edit, top_edit)
    return fit(folder, CASES / "header.spice", cells, top_path=top)


# KNOWN ANSWERS

def test_known_core_gives_back_its_parameters(tmp_path):
    parameters, checks = fit_case(tmp_path)
    for name, value in EXPECTED.items():
        assert parameters[name] == pytest.approx(value, rel=0.02), name
    # Ls's resistance lifts the behavioural source 1.2 mV over the gate, where the square term takes 1% off g1.
    assert checks["g2_over_g1"] == pytest.approx(5, rel=0.02)
    assert checks["g3_over_g1"] == pytest.approx(10, rel=0.02)


def test_doubled_transconductance_shows_in_the_fit(tmp_path):
    parameters, _ = fit_case(tmp_path, cells_edit=("g1=11m", "g1=22m"))
    assert parameters["g1"] == pytest.approx(22e-3, rel=0.02)
    assert parameters["fp"] == pytest.approx(5e9, rel=0.02)


def test_single_pole():
    for g1, pole in ((11e-3, 5e9), (20e-3, 12e9)):
        gm = g1 / (1 + 1j * FREQUENCY / pole)
        assert fit_pole(gm) == pytest.approx((g1, pole), rel=1e-9)
    with pytest.raises(FitError, match="single pole"):
        fit_pole(11e-3 * cmath.exp(0.2j))


# SWAPPED PORTS AND SIGNS

def test_reversed_drain_current_fails(tmp_path):
    with pytest.raises(FitError):
        fit_case(tmp_path, cells_edit=("GDRAIN D S PX VSS", "GDRAIN S D PX VSS"))


def test_swapped_match_ports_fail(tmp_path):
    with pytest.raises(FitError, match="swapped"):
        fit_case(tmp_path, cells_edit=(".subckt output_match D RFOUT VSS", ".subckt output_match RFOUT D VSS"))


def test_swapped_core_ports_fail(tmp_path):
    with pytest.raises(FitError, match="does not sit between the drain"):
        fit_case(tmp_path, top_edit=("XCORE G S D VDD", "XCORE G D S VDD"))


def test_top_level_part_without_a_place_fails(tmp_path):
    with pytest.raises(FitError, match="no place"):
        fit_case(tmp_path, top_edit=(".ends lna", "XEXTRA G D cparasitic c=10f\n.ends lna"))


# NGSPICE LOGS

def test_missing_log(tmp_path):
    with pytest.raises(FitError, match="missing"):
        read_log(tmp_path / "absent.log", ["gain"])


def test_log_without_the_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 1\nother = 1.0\n")
    with pytest.raises(FitError, match="no value printed for gain"):
        read_log(log, ["gain"])


@pytest.mark.parametrize("text, message", [
    ("Error: unknown subckt: lna_core\ngain = 1.0\n", "Error"),
    ("gain = nan\n", "nan"),
    ("gain = 1.0,2.0\n", "garbled"),
    ("gain = 1.0\nrun simulation(s) aborted\n", "aborted"),
])
def test_garbled_log(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(FitError, match=message):
        read_log(log, ["gain"])


def test_log_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("gain = -2.5000000000e+00\n")
    assert read_log(log, ["gain"]) == {"gain": -2.5}


def test_failed_ngspice_run(tmp_path):
    deck = "* broken\nR1 A 0 unknown_model_value\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(FitError):
        run_deck(tmp_path, "broken", deck, ["anything"])


@pytest.mark.parametrize("text, message", [
    ("", "expected v-sweep"),
    ("v-sweep vgs drain\n0.1 0.1 x\n", "garbled"),
    ("v-sweep vgs drain\n0.1 0.1 1e-3\n", "1 rows"),
])
def test_garbled_sweep(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(FitError, match=message):
        read_sweep(path, 41)


def test_missing_sweep(tmp_path):
    with pytest.raises(FitError, match="missing"):
        read_sweep(tmp_path / "sweep.txt", 41)


def test_top_level_of_the_lna():
    top = TopLevel(ROOT / "spice" / "lna.spice")
    assert (top.lg.name, top.ls.name, top.ld.name) == ("XLG", "XLS", "XLD")
    assert [shunt.name for shunt in top.shunts(top.rfout)] == ["XPADOUT", "XWIREOUT"]
    assert all(target.stem not in TopLevel.CELLS for target in top.own_includes())


# WHOLE BENCH ON THE BEHAVIOURAL CORE
# The core has the model's own structure, so the model must match it closely through the real top level.

def bench_environment(folder):
    init = folder / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(CASES / "header.spice"),
                       SIGNOFF_NETLIST=str(CASES / "cells.spice"), SIGNOFF_TEMP="27",
                       SPICE_USERINIT_DIR=str(init))
    return environment


def figures_of(output):
    figures = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


def test_bench_on_behavioural_core(tmp_path):
    assert OSDI.is_file(), "build/model/lna.osdi is missing (make model)"
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=bench_environment(tmp_path),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["s21_error_db"] < 0.05
    assert figures["model_s21_db"] == pytest.approx(figures["lna_s21_db"], abs=0.05)
    assert figures["model_s11_band_db"] == pytest.approx(figures["lna_s11_band_db"], abs=0.2)
    assert math.isfinite(figures["model_nf_db"]) and figures["model_nf_db"] > 0
    assert math.isfinite(figures["model_iip3_dbm"])


def test_bench_without_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert result.stdout == ""


# HEADROOM KNEE

def test_knee_known_answer():
    drain_v = [0.005 * step for step in range(239)]
    for knee, modulation in ((0.13, 0.0), (0.2, 0.08)):
        drain = [7e-4 * math.tanh(v / knee) * (1 + modulation * (v - drain_v[-1])) for v in drain_v]
        assert fit_knee(drain_v, drain, drain_v[-1]) == pytest.approx(knee, rel=0.01)


def test_knee_outside_sweep_fails():
    drain_v = [0.1 + 0.005 * step for step in range(219)]
    flat = [7e-4] * len(drain_v)
    with pytest.raises(FitError, match="does not cross"):
        fit_knee(drain_v, flat, drain_v[-1])
    with pytest.raises(FitError, match="does not rise"):
        fit_knee(drain_v[::-1], flat, drain_v[0])
