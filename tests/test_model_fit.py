import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

import numpy as np

from model.fit import FREQUENCY, OMEGA, FitError, TopLevel, fit, fit_knee, fit_pole, read_log, read_sweep, run_deck, \
    tone_phasors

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

    # g3 comes from the two-tone run; the core has the model's own structure, so the sweep agrees
    # but for the fifth-order terms, about 2% at the gate's tone behind the input network.
    assert checks["block_fundamental_ratio"] == pytest.approx(1, abs=0.01)
    assert checks["block_im3_a"] == pytest.approx(checks["sweep_im3_a"], rel=0.03)


def test_doubled_transconductance_shows_in_the_fit(tmp_path):
    parameters, _ = fit_case(tmp_path, cells_edit=("g1=11m", "g1=22m"))
    assert parameters["g1"] == pytest.approx(22e-3, rel=0.02)
    assert parameters["fp"] == pytest.approx(5e9, rel=0.02)


def test_negative_cubic_term_shows_in_the_fit(tmp_path):
    parameters, checks = fit_case(tmp_path, cells_edit=("k3=10", "k3=-10"))
    # With this sign the cubic and mixing terms add, and fifth-order terms at the block's gate
    # amplitude lift the product by about 2%.
    assert parameters["g3"] == pytest.approx(-0.11, rel=0.05)
    assert checks["g3_sweep"] == pytest.approx(-0.11, rel=0.02)


def test_core_out_of_its_cubic_regime_fails(tmp_path):
    with pytest.raises(FitError, match="two-tone run"):
        fit_case(tmp_path, cells_edit=("k3=10", "k3=1000"))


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


# TWO-TONE TRANSIENTS

WINDOW = 50e-9
TONES = (2.42e9, 2.46e9)


def write_transient(path, time, values, header="time idrain"):
    rows = "\n".join(f" {moment:.10e}  {value:.10e} " for moment, value in zip(time, values))
    path.write_text(f" {header}\n{rows}\n")


def uneven_time(stop, step):
    """steps of 0.6 to 1.0 of step, with the solver's femtosecond cuts now and then"""
    generator = np.random.default_rng(7)
    time = [0.0]
    while time[-1] < stop:
        time.append(time[-1] + step * generator.uniform(0.6, 1.0))
        if len(time) % 500 == 0:
            time.append(time[-1] + 1e-17)
    return np.array(time)


def test_tone_phasors_known_answer(tmp_path):
    time = uneven_time(52e-9, 8e-12)
    f1, f2 = TONES
    values = 7e-4 + 2e-4 * np.sin(2 * math.pi * f1 * time) + 3e-7 * np.cos(2 * math.pi * f2 * time)
    path = tmp_path / "twotone.txt"
    write_transient(path, time, values)
    first, second, product = tone_phasors(path, "idrain", [f1, f2, 2 * f1 - f2], 2e-9, WINDOW)
    assert first == pytest.approx(2e-4, rel=1e-5)
    assert second == pytest.approx(3e-7j, rel=1e-4)
    assert abs(product) < 1e-11


@pytest.mark.parametrize("text, message", [
    ("", "expected time idrain"),
    (" time v(d)\n 0 1\n 1e-9 1\n", "expected time idrain"),
    (" time idrain\n 0 1\n 1e-9 x\n", "garbled"),
    (" time idrain\n 0 1\n 1e-9 nan\n", "garbled"),
    (" time idrain\n 0 1 2\n 1e-9 1 2\n", "garbled"),
    (" time idrain\n 0 1\n", "1 rows"),
    (" time idrain\n 1e-9 1\n 0 1\n", "does not rise"),
])
def test_garbled_transient(tmp_path, text, message):
    path = tmp_path / "twotone.txt"
    path.write_text(text)
    with pytest.raises(FitError, match=message):
        tone_phasors(path, "idrain", list(TONES), 2e-9, WINDOW)


def test_missing_transient(tmp_path):
    with pytest.raises(FitError, match="missing"):
        tone_phasors(tmp_path / "twotone.txt", "idrain", list(TONES), 2e-9, WINDOW)


def test_transient_short_of_the_window(tmp_path):
    time = uneven_time(40e-9, 8e-12)
    path = tmp_path / "twotone.txt"
    write_transient(path, time, np.sin(2 * math.pi * TONES[0] * time))
    with pytest.raises(FitError, match="does not cover"):
        tone_phasors(path, "idrain", list(TONES), 2e-9, WINDOW)


def test_transient_too_thin(tmp_path):
    time = uneven_time(52e-9, 20e-12)
    path = tmp_path / "twotone.txt"
    write_transient(path, time, np.sin(2 * math.pi * TONES[0] * time))
    with pytest.raises(FitError, match="points in the window"):
        tone_phasors(path, "idrain", list(TONES), 2e-9, WINDOW)


def test_tone_off_the_window_fails(tmp_path):
    time = uneven_time(52e-9, 8e-12)
    path = tmp_path / "twotone.txt"
    write_transient(path, time, np.sin(2 * math.pi * TONES[0] * time))
    with pytest.raises(FitError, match="not a whole number"):
        tone_phasors(path, "idrain", [2.43e9], 2e-9, WINDOW)


# LINEARITY RECORD

def post_log(folder, text):
    run = folder / "spec" / "twotone" / "tt"
    run.mkdir(parents=True)
    (run / "post.log").write_text(text)
    return folder


def test_transistor_twotone_known_answer(tmp_path):
    from model.linearity import transistor_twotone
    made = post_log(tmp_path, "iip3_dbm = -9.150\ngain_2tone_db = 12.300\n")
    iip3, fundamental, product = transistor_twotone(made)
    assert (iip3, fundamental, product) == pytest.approx((-9.15, -22.7, -74.4), abs=1e-9)


@pytest.mark.parametrize("text, message", [
    ("iip3_dbm = -9.150\n", "no value printed for gain_2tone_db"),
    ("iip3_dbm = x\ngain_2tone_db = 12.3\n", "garbled"),
    ("twotone_post: data span short\n", "no value printed"),
])
def test_transistor_twotone_garbled(tmp_path, text, message):
    from model.linearity import transistor_twotone
    with pytest.raises(FitError, match=message):
        transistor_twotone(post_log(tmp_path, text))


def test_transistor_twotone_missing(tmp_path):
    from model.linearity import transistor_twotone
    with pytest.raises(FitError, match="missing"):
        transistor_twotone(tmp_path)


def test_iip3_and_compression_points():
    from model.linearity import crossing, iip3_at
    levels = [-40.0, -35.0, -30.0]
    assert iip3_at(levels, [-27.0, -22.0, -17.0], [-100.0, -85.0, -70.0], -35.0) == pytest.approx(-3.5)
    assert crossing(levels, [12.0, 11.5, 10.5], 11.0) == pytest.approx(-32.5)
    assert crossing(levels, [10.5, 11.5, 12.0], 11.0) == pytest.approx(-37.5)
    assert crossing(levels, [12.0, 12.0, 12.0], 11.0) is None
