import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import compression  # noqa: E402
import stress_record  # noqa: E402
from stress_record import StressError  # noqa: E402

SARWI = stress_record.DESIGNS["sarwi"]
DIFF = stress_record.DESIGNS["sarwi_diff"]
TONE_DECK = ".param vdd=1.32\n.param pin=-35 ftone=2.44g\n.param amplitude={sqrt(0.4*pow(10, pin/10))}\n"


def write_run(store, corner, level, peaks, gain=12.6, cells="* lna_core, extracted by Magic\n"):
    """one run of the tone bench; peaks maps each device to its (gd, ds) in volts"""
    folder = stress_record.folder_of(store, corner, level)
    folder.mkdir(parents=True)
    deck = TONE_DECK if level == -35 else compression.level_deck(TONE_DECK, level)
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells)
    lines = [f"gain_db = {gain:.10e}"]
    for device, (gate_drain, drain_source) in peaks.items():
        lines += [f"{device}_gd_peak_v = {gate_drain:.10e}", f"{device}_ds_peak_v = {drain_source:.10e}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def write_store(store, corners=("tt", "ff_cold"), table=None):
    """every run of sarwi; table maps (corner, level) to (gd, ds), else a small-signal answer"""
    table = table or {}
    for corner in corners:
        for level in (-35.0, -20.0, -10.0):
            write_run(store, corner, level, {"m2": table.get((corner, level), (0.5, 1.0))})


# KNOWN ANSWERS
def test_reads_each_run_at_its_level(tmp_path):
    write_store(tmp_path, table={("ff_cold", -10.0): (1.834, 2.277), ("tt", -20.0): (1.12, 1.55)})
    runs = stress_record.read_runs(tmp_path, SARWI, corners=("tt", "ff_cold"))
    assert runs["ff_cold", -10.0]["m2_gd_peak_v"] == pytest.approx(1.834)
    assert runs["ff_cold", -10.0]["m2_ds_peak_v"] == pytest.approx(2.277)
    assert runs["tt", -20.0]["m2_gd_peak_v"] == pytest.approx(1.12)
    assert runs["tt", -35.0]["m2_ds_peak_v"] == pytest.approx(1.0)


def test_the_reference_run_is_signoffs_own(tmp_path):
    assert stress_record.folder_of(tmp_path, "tt", -35.0) == tmp_path / "made" / "spec" / "tone" / "tt"
    assert stress_record.folder_of(tmp_path, "ss_hot", -20.0) == tmp_path / "levels" / "ss_hot" / "pin20"


@pytest.mark.parametrize("table, expected", [
    ({("tt", -10.0): (1.53, 1.97), ("ff_cold", -10.0): (1.84, 2.28)}, (1.84, "ff_cold")),
    ({("tt", -10.0): (1.84, 1.97), ("ff_cold", -10.0): (1.53, 2.28)}, (1.84, "tt")),
])
def test_worst_gate_drain_in_both_orders(tmp_path, table, expected):
    write_store(tmp_path, table=table)
    runs = stress_record.read_runs(tmp_path, SARWI, corners=("tt", "ff_cold"))
    volts, corner, device = stress_record.worst(runs, SARWI, -10.0, "gd")
    assert (volts, corner, device) == (pytest.approx(expected[0]), expected[1], "m2")
    assert stress_record.worst(runs, SARWI, -10.0, "ds")[1] == "ff_cold"


@pytest.mark.parametrize("peaks, device", [({"m2p": (1.89, 2.27), "m2n": (1.70, 2.10)}, "m2p"),
                                           ({"m2p": (1.70, 2.10), "m2n": (1.89, 2.27)}, "m2n")])
def test_worst_half_of_sarwi_diff_in_both_orders(tmp_path, peaks, device):
    cells = "* lna_core_diff, extracted by Magic\n"
    for level in (-35.0, -20.0, -10.0):
        write_run(tmp_path, "ff_cold", level, peaks if level == -10.0 else {"m2p": (0.5, 1), "m2n": (0.5, 1)},
                  cells=cells)
    runs = stress_record.read_runs(tmp_path, DIFF, corners=("ff_cold",))
    assert stress_record.worst(runs, DIFF, -10.0, "gd") == (pytest.approx(1.89), "ff_cold", device)


def test_largest_safe_level_needs_both_ratings(tmp_path):
    # -20 dBm is under both ratings, -10 dBm crosses the gate-drain one at ff_cold alone
    write_store(tmp_path, table={("ff_cold", -20.0): (1.31, 1.74), ("ff_cold", -10.0): (1.84, 1.9)})
    runs = stress_record.read_runs(tmp_path, SARWI, corners=("tt", "ff_cold"))
    assert stress_record.largest_safe(runs, SARWI, (-35.0, -20.0, -10.0)) == -20.0

    # drain to source alone past its rating at -20 dBm, though -10 dBm is under both
    other = tmp_path / "other"
    write_store(other, table={("tt", -20.0): (1.31, 2.05)})
    runs = stress_record.read_runs(other, SARWI, corners=("tt", "ff_cold"))
    assert stress_record.largest_safe(runs, SARWI, (-10.0, -20.0, -35.0)) == -35.0
    write_store(tmp_path / "none", table={("tt", -35.0): (1.7, 1.0)})
    runs = stress_record.read_runs(tmp_path / "none", SARWI, corners=("tt", "ff_cold"))
    assert stress_record.largest_safe(runs, SARWI, (-35.0, -20.0, -10.0)) is None


def test_record_states_the_worst_of_each_level(tmp_path):
    write_store(tmp_path, table={("ff_cold", -20.0): (1.31, 1.74), ("ff_cold", -10.0): (1.84, 2.28),
                                 ("tt", -10.0): (1.53, 1.97)})
    runs = stress_record.read_runs(tmp_path, SARWI, corners=("tt", "ff_cold"))
    lines = stress_record.record(runs, SARWI, "sarwi", ["signoff sim ..."])
    assert "  -20 dBm: gate to drain 1.310 V (M2, ff_cold), drain to source 1.740 V (M2, ff_cold), " \
           "under both ratings" in lines
    assert "  -10 dBm: gate to drain 1.840 V (M2, ff_cold), drain to source 2.280 V (M2, ff_cold), " \
           "past a rating" in lines
    assert "Highest level with every level up to it under both ratings at every corner: -20 dBm" in lines
    rows = [line.split() for line in lines if re.match(r"\s+-\d+\.0 ", line)]
    assert [row[:2] for row in rows] == [["-35.0", "tt"], ["-35.0", "ff_cold"], ["-20.0", "tt"],
                                         ["-20.0", "ff_cold"], ["-10.0", "tt"], ["-10.0", "ff_cold"]]
    assert rows[5][3:] == ["1.840", "2.280"]


# BROKEN INPUTS
def test_missing_run_fails(tmp_path):
    write_store(tmp_path, corners=("tt",))
    with pytest.raises(StressError, match="missing"):
        stress_record.read_runs(tmp_path, SARWI, corners=("tt", "ff_cold"))


def test_missing_or_garbled_peak_fails(tmp_path):
    write_store(tmp_path, corners=("tt",))
    log = stress_record.folder_of(tmp_path, "tt", -10.0) / "run.log"
    text = log.read_text()
    log.write_text(text.replace("m2_ds_peak_v", "m2_ds_peek_v"))
    with pytest.raises(StressError, match="no m2_ds_peak_v"):
        stress_record.read_runs(tmp_path, SARWI, corners=("tt",))
    log.write_text(re.sub(r"m2_gd_peak_v = \S+", "m2_gd_peak_v = 1.8.3", text))
    with pytest.raises(StressError, match="m2_gd_peak_v"):
        stress_record.read_runs(tmp_path, SARWI, corners=("tt",))


def test_run_at_the_wrong_level_fails(tmp_path):
    write_store(tmp_path, corners=("tt",))
    deck = stress_record.folder_of(tmp_path, "tt", -20.0) / "run.sp"
    deck.write_text(compression.level_deck(TONE_DECK, -15.0))
    with pytest.raises(StressError, match="no .param pin=-20"):
        stress_record.read_runs(tmp_path, SARWI, corners=("tt",))


def test_schematic_core_fails(tmp_path):
    write_store(tmp_path, corners=("tt",))
    (stress_record.folder_of(tmp_path, "tt", -20.0) / "cells.spice").write_text("* lna_core\n")
    with pytest.raises(StressError, match="not extracted"):
        stress_record.read_runs(tmp_path, SARWI, corners=("tt",))
    (stress_record.folder_of(tmp_path, "tt", -20.0) / "cells.spice").write_text("* lna_core_diff, extracted by Magic\n")
    with pytest.raises(StressError, match="not extracted"):
        stress_record.read_runs(tmp_path, SARWI, corners=("tt",))


def test_no_run_at_a_level_fails(tmp_path):
    write_store(tmp_path, corners=("tt",))
    runs = stress_record.read_runs(tmp_path, SARWI, corners=("tt",))
    with pytest.raises(StressError, match="no runs at -15 dBm"):
        stress_record.worst(runs, SARWI, -15.0, "gd")


def test_failing_signoff_writes_no_record(tmp_path, fake_signoff, monkeypatch):
    fake_signoff()
    record = tmp_path / "record.txt"
    design = SARWI._replace(store=str(tmp_path / "store"), record=str(record))
    monkeypatch.setitem(stress_record.DESIGNS, "sarwi", design)
    assert stress_record.main(["sarwi"]) == 1
    assert not record.exists()
