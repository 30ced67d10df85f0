import importlib.util
import math
import tomllib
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


# PER-DESIGN SETTINGS
def printed(deck):
    names = set()
    for line in deck.read_text().splitlines():
        words = line.split()
        if words[:1] == ["print"]:
            names.update(words[1:])
    return names


@pytest.mark.parametrize("name", sorted(feed_sweep.DESIGNS))
def test_every_figure_is_printed_by_its_bench(name):
    design = feed_sweep.DESIGNS[name]
    config = tomllib.loads((ROOT / design.config).read_text())
    decks = {bench["name"]: ROOT / bench["deck"] for bench in config["bench"] if "deck" in bench}
    for bench, names in design.figures.items():
        assert set(names) <= printed(decks[bench]), bench
    assert feed_sweep.SUPPLY_BENCH in design.figures
    found = [figure for names in design.figures.values() for figure in names]
    assert sorted(design.columns) == sorted(found + ["resonance_ghz", "peak_ohm", "q"])
    assert set(design.spreads) <= set(design.columns)


def test_impedance_deck_from_the_differential_supply_bench():
    deck = (ROOT / "bench" / "diff" / "supply.sp").read_text()
    edited = feed_sweep.impedance_deck(deck, "diff/supply.sp")
    assert "IPROBE 0 VDD dc 0 ac 1" in edited
    assert "ac 10m" not in edited and "rejection_db" not in edited
    assert "wrdata impedance.txt vm(vdd)" in edited
    assert edited.index("if choke_p < 1e-4") < edited.index("ac lin 1981 0.1g 10g") < edited.rindex("\nend\n")


def test_feed_among_other_parameters():
    deck = "x\n.param lfeed=1n iref=105u\nLSUPPLY VFEED VDD {lfeed}\n"
    assert ".param lfeed=0.5n iref=105u\n" in feed_sweep.with_feed(deck, 0.5, "deck")
    with pytest.raises(feed_sweep.SweepError):
        feed_sweep.with_feed("x\n.param lfeed=10n\n", 0.5, "deck")


def rows_of(design, values):
    """one row a feed at each corner, every column given by values[corner][feed index]"""
    rows = []
    for corner in feed_sweep.CORNERS:
        for index, feed_nh in enumerate(feed_sweep.FEEDS_NH):
            rows.append(dict({name: values[corner][index] for name in design.columns}, corner=corner, feed_nh=feed_nh))
    return rows


def test_sarwi_report_keeps_its_form():
    design = feed_sweep.DESIGNS["sarwi"]
    text = feed_sweep.report(design, rows_of(design, {"tt": (1.0, 2.0, 1.5, 1.25), "ss_hot_bcs": (3.0, 3.0, 3.0, 3.0)}))
    lines = text.splitlines()
    assert lines[0].split() == ["corner", "feed_nh", *design.columns]
    assert lines[1].split() == ["tt", "0.3"] + ["1"] * len(design.columns)
    assert lines[-3:] == ["spread over the feeds (greatest minus least)",
                          "tt          s21_db 1.000, nf_db 1.000, s22_db 1.000, s11_band_db 1.000",
                          "ss_hot_bcs  s21_db 0.000, nf_db 0.000, s22_db 0.000, s11_band_db 0.000"]


@pytest.mark.parametrize("values", [(-5.2, -2.6, -3.8, -5.5), (-2.6, -5.5, -3.8, -5.2)])
def test_differential_spread_in_both_orders(values):
    design = feed_sweep.DESIGNS["sarwi_diff"]
    text = feed_sweep.report(design, rows_of(design, {"tt": values, "ss_hot_bcs": (1.0, 1.0, 1.0, 1.0)}))
    lines = text.splitlines()
    start = lines.index("spread over the feeds (greatest minus least)")
    assert lines[start + 1].startswith("tt ") and lines[start + 2].startswith(" " * 12)
    tt = ", ".join(line.strip() for line in lines[start + 1:start + 4])
    entries = [entry.strip() for entry in tt[len("tt"):].split(",")]
    assert [entry.split()[0] for entry in entries] == list(design.spreads)
    assert all(entry.endswith(" 2.900") for entry in entries)
    assert lines[start + 4].startswith("ss_hot_bcs  sdd21_db 0.000, ")
    assert len(lines) == start + 7


# COMPLEX PRINTS
# The sp bench prints the real part of its frequencies, so a complex print is a changed deck.
def test_complex_print_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("sdd11_centre_ghz = 2.4050000000e+00,0.0000000000e+00\nsdd21_db = 1.34e+01\n")
    with pytest.raises(feed_sweep.SweepError, match="sdd11_centre_ghz"):
        feed_sweep.read_figures(path, ("sdd21_db",))


# FAILED RUNS
def test_failing_signoff_fails_the_sweep(tmp_path, fake_signoff):
    fake_signoff()
    record = tmp_path / "record.txt"
    arguments = ["--design", "sarwi_diff", "--out", str(tmp_path / "work"), "--record", str(record)]
    assert feed_sweep.main(arguments) == 1
    assert not record.exists()


def test_rerun_at_the_nominal_feed_must_repeat_signoff():
    signed = {"sdd21_db": 13.409406574, "nf_db": 2.472}
    feed_sweep.check_nominal(dict(signed), signed, "deck")
    with pytest.raises(feed_sweep.SweepError, match="nf_db"):
        feed_sweep.check_nominal(dict(signed, nf_db=2.473), signed, "deck")
    with pytest.raises(feed_sweep.SweepError, match="sdd21_db"):
        feed_sweep.check_nominal(dict(signed, sdd21_db=-13.409406574), signed, "deck")
