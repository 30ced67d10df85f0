import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("plots", ROOT / "tools" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

RUN_DECK = ROOT / "tests" / "cases" / "plots_run.sp"


def write_wrdata(path, scale, values, names=("time", "v(rfout)")):
    rows = "\n".join(f" {x:.10e}  {y:.10e}" for x, y in zip(scale, values))
    path.write_text(f" {names[0]}  {names[1]}\n" + rows + "\n")
    return path


def output_trace(amplitudes):
    time = np.arange(0, 61e-9, 0.5e-12)
    voltage = sum(amplitude * np.cos(2 * np.pi * frequency * time + 0.3)
                  for frequency, amplitude in amplitudes.items())
    return time, voltage


def dbm(amplitude):
    return 10 * math.log10(amplitude**2 / (2 * 50) / 1e-3)


# TWO-TONE SPECTRUM
def test_spectrum_levels_in_dbm(tmp_path):
    path = write_wrdata(tmp_path / "twotone_iip3.txt", *output_trace({2.42e9: 0.1, 2.38e9: 1e-4}))
    frequency, power = plots.spectrum_dbm(path)
    assert frequency[0] == pytest.approx(2.30e9) and frequency[-1] == pytest.approx(2.58e9)
    assert np.allclose(np.diff(frequency), 20e6)
    level = dict(zip(np.round(frequency / 1e6).astype(int), power))
    assert level[2420] == pytest.approx(-10.0, abs=0.01)
    assert level[2380] == pytest.approx(-70.0, abs=0.05)
    assert level[2460] < -120


def test_spectrum_of_missing_or_garbled_trace_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.spectrum_dbm(tmp_path / "twotone_iip3.txt")
    path = write_wrdata(tmp_path / "twotone_iip3.txt", *output_trace({2.42e9: 0.1}))
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].split()[0] + " nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError, match="garbled"):
        plots.spectrum_dbm(path)


def test_spectrum_of_a_short_trace_fails(tmp_path):
    time, voltage = output_trace({2.42e9: 0.1})
    path = write_wrdata(tmp_path / "twotone_iip3.txt", time[time < 40e-9], voltage[time < 40e-9])
    with pytest.raises(plots.PlotError, match="does not cover"):
        plots.spectrum_dbm(path)


# CURVES
def test_curve_reads_back(tmp_path):
    frequency = np.linspace(1e9, 4e9, 301)
    path = write_wrdata(tmp_path / "curves_s21.txt", frequency, -frequency / 1e9, ("frequency", "s21_db"))
    scale, value = plots.read_curve(path)
    assert len(scale) == 301
    assert value[100] == pytest.approx(-2.0)


def test_missing_garbled_or_unordered_curve_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_curve(tmp_path / "curves_s21.txt")
    frequency = np.linspace(1e9, 4e9, 301)
    path = write_wrdata(tmp_path / "curves_s21.txt", frequency, -frequency / 1e9, ("frequency", "s21_db"))
    lines = path.read_text().splitlines()
    lines[50] = lines[50].split()[0] + " -1.2.3"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError, match="garbled"):
        plots.read_curve(path)
    write_wrdata(path, frequency[::-1], frequency, ("frequency", "s21_db"))
    with pytest.raises(plots.PlotError):
        plots.read_curve(path)


# BIAS SWEEPS
def test_power_in_mw():
    assert plots.power_mw(1.2, 819.05) == pytest.approx(0.98286, rel=1e-4)
    assert plots.power_mw(1.08, 500.0) == pytest.approx(0.54, rel=1e-6)


def test_conditions_of_a_run_deck():
    assert plots.run_conditions(RUN_DECK) == {"process": "ss", "temp": -40.0, "vdd": 1.2}


@pytest.mark.parametrize("line", [".temp -40.0", ".param vdd=1.2"])
def test_run_deck_without_a_condition_fails(tmp_path, line):
    path = tmp_path / "run.sp"
    path.write_text(RUN_DECK.read_text().replace(line + "\n", ""))
    with pytest.raises(plots.PlotError, match="0 values"):
        plots.run_conditions(path)


def test_repeated_condition_must_agree(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text(RUN_DECK.read_text() + ".param vdd=1.2\n")
    assert plots.run_conditions(path)["vdd"] == 1.2
    path.write_text(RUN_DECK.read_text() + ".param vdd=1.08\n")
    with pytest.raises(plots.PlotError, match="2 values of vdd"):
        plots.run_conditions(path)


def operating_run(folder, vdd, supply_ua, m1_ua, log=True):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(RUN_DECK.read_text().replace(".param vdd=1.2", f".param vdd={vdd}"))
    if log:
        (folder / "run.log").write_text(f"supply_ua = {supply_ua}\nm1_ua = {m1_ua}\na_mv = 630\n")


def test_bias_points_sorted_with_power(tmp_path):
    operating_run(tmp_path / "ss_cold_vdd_1.32", 1.32, 830.0, 705.0)
    operating_run(tmp_path / "ss_cold_vdd_1.08", 1.08, 810.0, 690.0)
    points = plots.bias_points(tmp_path)
    assert [point[2] for point in points] == [1.08, 1.32]
    assert points[0] == ("ss", -40.0, 1.08, 690.0, 810.0, pytest.approx(0.8748))
    assert points[1][5] == pytest.approx(1.0956)


def test_bias_run_without_log_fails(tmp_path):
    operating_run(tmp_path / "tt_vdd_1.08", 1.08, 810.0, 690.0, log=False)
    with pytest.raises(plots.PlotError, match="missing"):
        plots.bias_points(tmp_path)
    with pytest.raises(plots.PlotError, match="no operating runs"):
        plots.bias_points(tmp_path / "none")


# EXTREMES OVER CORNERS
@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_extremes_in_both_orders(order):
    ranges = {"tt": (-29.5, -16.8), "ss_hot": (-31.0, -15.2)}
    chosen = {corner: ranges[corner] for corner in order}
    assert plots.extremes(chosen) == ((-31.0, "ss_hot"), (-15.2, "ss_hot"))
    ranges = {"tt": (-32.0, -14.0), "ss_hot": (-31.0, -15.2)}
    chosen = {corner: ranges[corner] for corner in order}
    assert plots.extremes(chosen) == ((-32.0, "tt"), (-14.0, "tt"))
    mixed = {"tt": (-29.5, -14.0), "ss_hot": (-31.0, -15.2)}
    chosen = {corner: mixed[corner] for corner in order}
    assert plots.extremes(chosen) == ((-31.0, "ss_hot"), (-14.0, "tt"))


# SARWI_DIFF
def test_spectrum_into_a_differential_load(tmp_path):
    path = write_wrdata(tmp_path / "twotone_iip3.txt", *output_trace({2.42e9: 0.1}))
    frequency, single = plots.spectrum_dbm(path)
    _, differential = plots.spectrum_dbm(path, 100.0)
    index = int(np.argmin(abs(frequency - 2.42e9)))
    assert differential[index] == pytest.approx(-13.01, abs=0.01)
    assert single[index] - differential[index] == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_calls_of_each_design():
    groups = [call[0] for call in plots.calls(plots.DESIGNS["sarwi"])]
    assert groups == ["tt", "corners", "startup", "supply", "temperature"]
    diff = {call[0]: call for call in plots.calls(plots.DESIGNS["sarwi_diff"])}
    assert list(diff) == ["tt", "corners", "startup", "supply", "temperature", "range", "samples"]
    assert diff["range"][3] == ("vdd=1.08,1.32", "temp=-40,85")
    assert diff["samples"][1:] == (["sp"], ["tt"], (), 20)


def test_bias_points_of_both_halves(tmp_path):
    for vdd, supply in ((1.32, 1520.0), (1.08, 1490.0)):
        folder = tmp_path / f"tt_vdd_{vdd}"
        folder.mkdir()
        (folder / "run.sp").write_text(RUN_DECK.read_text().replace(".param vdd=1.2", f".param vdd={vdd}"))
        (folder / "run.log").write_text(f"supply_ua = {supply}\nm1p_ua = 686.5\nm1n_ua = 684.0\n")
    points = plots.bias_points(tmp_path, ("m1p_ua", "m1n_ua"))
    assert points[0] == ("ss", -40.0, 1.08, 686.5, 684.0, 1490.0, pytest.approx(1.6092))
    assert points[1][-1] == pytest.approx(2.0064)
    (tmp_path / "tt_vdd_1.08" / "run.log").write_text("supply_ua = 1490\nm1p_ua = 686.5\n")
    with pytest.raises(plots.PlotError, match="m1n_ua"):
        plots.bias_points(tmp_path, ("m1p_ua", "m1n_ua"))


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_power_in_either_order(order):
    points = [("ff", 85.0, 1.32, 690.0, 1520.0, 2.006), ("tt", 27.0, 1.2, 684.0, 1488.0, 1.786),
              ("ss", -40.0, 1.32, 670.0, 1470.0, 1.940)][::order]
    assert plots.greatest_power(points)[:3] == ("ff", 85.0, 1.32)
    with pytest.raises(plots.PlotError, match="no bias points"):
        plots.greatest_power([])


def write_samples(folder, values, drop=None):
    for number, value in enumerate(values, start=1):
        run = folder / f"tt_sample_{number}"
        run.mkdir(parents=True)
        lines = [f"{name} = {value + offset:.10e}" for offset, name in enumerate(plots.CONVERSIONS)
                 if (number, name) != drop]
        (run / "run.log").write_text("Doing analysis\n" + "\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [1, -1])
def test_spread_of_the_samples(tmp_path, order):
    values = [60.0, 54.5, 70.0, 77.6][::order]
    write_samples(tmp_path, values)
    samples = plots.sample_figures(tmp_path, count=4)
    assert [number for number, _ in samples] == [1, 2, 3, 4]
    (low, low_sample), mean, (high, high_sample) = plots.spread(samples, "sdd21_db")
    assert (low, high, mean) == (54.5, 77.6, pytest.approx(65.525))
    assert (low_sample, high_sample) == ((2, 4) if order == 1 else (3, 1))
    (low, _), _, _ = plots.spread(samples, "cmrr_db")
    assert low == pytest.approx(59.5)


def test_missing_or_garbled_sample_fails(tmp_path):
    write_samples(tmp_path / "short", [60.0, 61.0])
    with pytest.raises(plots.PlotError, match="expected 1 to 3"):
        plots.sample_figures(tmp_path / "short", count=3)
    write_samples(tmp_path / "dropped", [60.0, 61.0], drop=(2, "sdc21_db"))
    with pytest.raises(plots.PlotError, match="sdc21_db"):
        plots.sample_figures(tmp_path / "dropped", count=2)
    write_samples(tmp_path / "garbled", [60.0, 61.0])
    log = tmp_path / "garbled" / "tt_sample_1" / "run.log"
    log.write_text(log.read_text().replace("scd21_db = ", "scd21_db = -x"))
    with pytest.raises(plots.PlotError, match="scd21_db"):
        plots.sample_figures(tmp_path / "garbled", count=2)
