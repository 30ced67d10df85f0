import random
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import compression  # noqa: E402
from compression import CompressionError  # noqa: E402

TONE_DECK = ".param vdd=1.2\n.param pin=-35 ftone=2.44g\n.param amplitude={sqrt(0.8*pow(10, pin/10))}\n"


def write_run(folder, level, gain, log=True, cells="* lna_core_diff, extracted by Magic\n"):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(compression.level_deck(TONE_DECK, level) if level != -35 else TONE_DECK)
    (folder / "cells.spice").write_text(cells)
    if log:
        (folder / "run.log").write_text(f"Doing analysis\ngain_db = {gain:.10e}\n")
    return folder


# KNOWN ANSWERS
def test_crossing_interpolates_in_db():
    points = [(-30.0, 13.4), (-25.0, 13.5), (-20.0, 13.3), (-15.0, 11.3), (-10.0, 7.0)]
    # 12.35 dB is reached 0.95 of the way from 13.3 to 11.3 dB, between -20 and -15 dBm
    assert compression.crossing(points, 12.35) == pytest.approx(-20 + 5 * 0.95 / 2.0)
    assert compression.crossing(points, 6.0) is None
    assert compression.crossing(points, 14.0) == -30.0


def test_crossing_in_any_order():
    points = [(-30.0, 13.4), (-25.0, 13.5), (-20.0, 12.9), (-15.0, 12.0), (-10.0, 7.0)]
    shuffled = points[:]
    random.Random(3).shuffle(shuffled)
    assert compression.crossing(shuffled, 12.35) == compression.crossing(points, 12.35)
    assert compression.crossing(points[::-1], 12.35) == pytest.approx(-20 + 5 * 0.55 / 0.9)


def test_record_gives_input_and_output_p1db():
    points = [(-10.0, 7.0), (-30.0, 13.4), (-15.0, 11.3), (-25.0, 13.5), (-20.0, 13.3)]
    lines = compression.record(13.35, points, "extracted", ["signoff sim ..."])
    found = [re.fullmatch(r"Input P1dB: (\S+) dBm, output P1dB (\S+) dBm into 100 ohm differential", line)
             for line in lines if line.startswith("Input P1dB")]
    assert len(found) == 1 and found[0]
    assert float(found[0][1]) == pytest.approx(-20 + 5 * 0.95 / 2.0, abs=0.006)
    assert float(found[0][2]) == pytest.approx(-20 + 5 * 0.95 / 2.0 + 12.35, abs=0.006)
    assert "Greatest gain: 13.500 dB at -25 dBm, +0.150 dB from -35 dBm" in lines
    rows = [line.split() for line in lines if line.strip().startswith("-")]
    assert [row[0] for row in rows[:6]] == ["-35.0", "-30.0", "-25.0", "-20.0", "-15.0", "-10.0"]
    assert rows[5] == ["-10.0", "7.000", "-6.350", "-3.00"]


def test_record_without_compression():
    lines = compression.record(13.35, [(-30.0, 13.4), (-10.0, 12.9)], "extracted", [])
    assert "Input P1dB: not reached up to -10 dBm" in lines


def test_level_edit_changes_one_line():
    deck = compression.level_deck(TONE_DECK, -15.0)
    assert ".param pin=-15 ftone=2.44g" in deck
    assert "pin=-35" not in deck
    with pytest.raises(CompressionError, match="0 lines"):
        compression.level_deck(TONE_DECK.replace("pin=-35", "pin=-40"), -15.0)


# BROKEN INPUTS
def test_gain_of_a_run(tmp_path):
    folder = write_run(tmp_path / "pin20", -20.0, 13.1)
    assert compression.read_gain(folder, -20.0) == pytest.approx(13.1)
    with pytest.raises(CompressionError, match="no .param pin=-25"):
        compression.read_gain(folder, -25.0)


def test_missing_or_garbled_gain_fails(tmp_path):
    folder = write_run(tmp_path / "pin10", -10.0, 7.0, log=False)
    with pytest.raises(CompressionError, match="missing"):
        compression.read_gain(folder, -10.0)
    (folder / "run.log").write_text("gain_db = 7.0.1\n")
    with pytest.raises(CompressionError, match="gain_db"):
        compression.read_gain(folder, -10.0)
    (folder / "run.log").write_text("Doing analysis\nchoke = 1\n")
    with pytest.raises(CompressionError, match="no gain_db"):
        compression.read_gain(folder, -10.0)


def test_form_of_a_run(tmp_path):
    assert compression.extracted(write_run(tmp_path / "a", -20.0, 13.0))
    assert not compression.extracted(write_run(tmp_path / "b", -20.0, 13.0, cells="* lna_core_diff\n"))
    with pytest.raises(CompressionError, match="missing"):
        compression.extracted(tmp_path / "none")


def test_missing_tone_run_fails(tmp_path):
    with pytest.raises(CompressionError, match="missing"):
        compression.run_levels(tmp_path / "made", tmp_path / "levels")


def test_failing_signoff_writes_no_record(tmp_path, fake_signoff):
    fake_signoff()
    record = tmp_path / "record.txt"
    assert compression.main(["--out", str(tmp_path / "work"), "--record", str(record)]) == 1
    assert not record.exists()
