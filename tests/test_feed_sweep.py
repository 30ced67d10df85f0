import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("feed_sweep", ROOT / "tools" / "feed_sweep.py")
feed_sweep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(feed_sweep)

FREQUENCY = np.linspace(0.1e9, 10e9, 1981)


def tank(frequency, resonance, resistance, quality):
    omega = 2 * np.pi * frequency
    omega0 = 2 * np.pi * resonance
    inductance = resistance / (omega0 * quality)
    capacitance = quality / (omega0 * resistance)
    return 1 / (1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance))


def write_curve(path, magnitude):
    rows = "\n".join(f" {f:.10e}  {m:.10e}" for f, m in zip(FREQUENCY, magnitude))
    path.write_text(" frequency  vm(vdd)\n" + rows + "\n")
    return path


def measured(path):
    return feed_sweep.resonance(*feed_sweep.read_impedance(path))


# KNOWN ANSWERS
@pytest.mark.parametrize("quality", [1.0, 3.0])
def test_parallel_tank(tmp_path, quality):
    path = write_curve(tmp_path / "impedance.txt", abs(tank(FREQUENCY, 1.2e9, 20.0, quality)))
    frequency, peak, found = measured(path)
    assert frequency == pytest.approx(1.2e9, rel=0.005)
    assert peak == pytest.approx(20.0, rel=0.005)
    assert found == pytest.approx(quality, rel=0.02)


@pytest.mark.parametrize("heights", [(30.0, 10.0), (10.0, 30.0)])
def test_greater_of_two_peaks_in_both_orders(tmp_path, heights):
    low, high = heights
    curve = abs(tank(FREQUENCY, 0.8e9, low, 5.0) + tank(FREQUENCY, 3.0e9, high, 5.0))
    frequency, peak, _ = measured(write_curve(tmp_path / "impedance.txt", curve))
    expected = 0.8e9 if low > high else 3.0e9
    assert frequency == pytest.approx(expected, rel=0.01)
    assert peak == pytest.approx(max(heights), rel=0.05)


def test_figures_from_a_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Doing analysis\ns21_db = 1.1850000000e+01\nnf_db = 3.646e+00\nother = 2\n")
    assert feed_sweep.read_figures(path, ("s21_db", "nf_db")) == {"s21_db": 11.85, "nf_db": 3.646}


# BROKEN INPUTS
def test_missing_curve_fails(tmp_path):
    with pytest.raises(feed_sweep.SweepError):
        feed_sweep.read_impedance(tmp_path / "impedance.txt")


def test_garbled_curve_fails(tmp_path):
    path = write_curve(tmp_path / "impedance.txt", abs(tank(FREQUENCY, 1.2e9, 20.0, 3.0)))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].split()[0] + " 1.2.3e+00"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(feed_sweep.SweepError, match="garbled"):
        feed_sweep.read_impedance(path)


def test_rising_curve_has_no_resonance(tmp_path):
    path = write_curve(tmp_path / "impedance.txt", 0.5 + 2 * np.pi * FREQUENCY * 1e-9)
    with pytest.raises(feed_sweep.SweepError, match="edge"):
        measured(path)


def test_resonance_without_lower_half_power_point_fails(tmp_path):
    curve = abs(tank(FREQUENCY, 0.15e9, 20.0, 0.5))
    with pytest.raises(feed_sweep.SweepError, match="-3 dB"):
        measured(write_curve(tmp_path / "impedance.txt", curve))


def test_missing_figure_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("s21_db = 1.185e+01\n")
    with pytest.raises(feed_sweep.SweepError, match="nf_db"):
        feed_sweep.read_figures(path, ("s21_db", "nf_db"))


def test_garbled_figure_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("s21_db = 1.1.85e+01\n")
    with pytest.raises(feed_sweep.SweepError, match="not a number"):
        feed_sweep.read_figures(path, ("s21_db",))


# DECK EDITS
def test_feed_line_must_be_there_once():
    assert ".param lfeed=0.3n" in feed_sweep.with_feed("x\n.param lfeed=1n\ny\n", 0.3, "deck")
    with pytest.raises(feed_sweep.SweepError):
        feed_sweep.with_feed("x\n", 0.3, "deck")
    with pytest.raises(feed_sweep.SweepError):
        feed_sweep.with_feed(".param lfeed=1n\n.param lfeed=1n\n", 0.3, "deck")


def test_impedance_deck_from_the_supply_bench():
    deck = (ROOT / "bench" / "supply.sp").read_text()
    edited = feed_sweep.impedance_deck(deck, "supply.sp")
    assert "IPROBE 0 VDD dc 0 ac 1" in edited
    assert "ac 10m" not in edited
    assert "wrdata impedance.txt vm(vdd)" in edited
    with pytest.raises(feed_sweep.SweepError):
        feed_sweep.impedance_deck(deck.replace("ac 10m", "ac 1m"), "supply.sp")
