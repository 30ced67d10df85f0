import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("sp_bench", ROOT / "tests" / "test_diff_sp_bench.py")
sp_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sp_bench)
figures = sp_bench.figures

NAMES = ["sdd21_db", "scd21_db", "sdc21_db", "scc21_db", "cmrr_db", "conversion_db"]


def expected(gain_p, gain_n, cross):
    """both conversions of the toy halves from their admittance matrix, by the modal transform"""
    admittance = np.eye(4) / 50
    admittance[2, 0], admittance[3, 1], admittance[2, 1] = gain_p, gain_n, cross
    admittance[0, 2] = admittance[1, 3] = sp_bench.TINY
    unit = np.eye(4)
    single = (unit - 50 * admittance) @ np.linalg.inv(unit + 50 * admittance)
    modes = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / math.sqrt(2)
    mixed = modes @ single @ np.linalg.inv(modes)
    sdd21, sdc21, scd21, scc21 = mixed[1, 0], mixed[1, 2], mixed[3, 0], mixed[3, 2]
    return {"sdd21_db": 20 * math.log10(abs(sdd21)), "scd21_db": 20 * math.log10(abs(scd21)),
            "sdc21_db": 20 * math.log10(abs(sdc21)), "scc21_db": 20 * math.log10(abs(scc21)),
            "cmrr_db": 20 * math.log10(abs(sdd21) / abs(sdc21))}


def test_both_conversions_against_the_modal_transform(tmp_path):
    found = figures.read_named(sp_bench.run_sp(tmp_path, gain_n=sp_bench.GAIN * 0.9), NAMES)
    want = expected(sp_bench.GAIN, sp_bench.GAIN * 0.9, sp_bench.CROSS)
    for name in want:
        assert found[name] == pytest.approx(want[name], abs=0.01), name
    assert found["sdc21_db"] != pytest.approx(found["scd21_db"], abs=0.5)


def test_known_imbalance_gives_the_rejection(tmp_path):
    # 1 dB between the halves alone gives 20 log10((1 + a) / (1 - a)), a = 10^(-1/20), 24.8 dB
    found = figures.read_named(sp_bench.run_sp(tmp_path, gain_n=sp_bench.GAIN * 10 ** (-1 / 20), cross=0.0), NAMES)
    assert found["cmrr_db"] == pytest.approx(24.80, abs=0.01)
    assert found["sdc21_db"] == pytest.approx(found["sdd21_db"] - 24.80, abs=0.01)


def test_conversions_in_either_half(tmp_path):
    weaker_p = figures.read_named(sp_bench.run_sp(tmp_path, gain_p=sp_bench.GAIN * 0.9), NAMES)
    weaker_n = figures.read_named(sp_bench.run_sp(tmp_path, gain_n=sp_bench.GAIN * 0.9), NAMES)
    for found, gains in ((weaker_p, (0.9, 1.0)), (weaker_n, (1.0, 0.9))):
        want = expected(sp_bench.GAIN * gains[0], sp_bench.GAIN * gains[1], sp_bench.CROSS)
        assert found["sdc21_db"] == pytest.approx(want["sdc21_db"], abs=0.01)
        assert found["cmrr_db"] == pytest.approx(want["cmrr_db"], abs=0.01)
    assert weaker_p["sdc21_db"] != pytest.approx(weaker_n["sdc21_db"], abs=0.5)


def test_symmetric_halves_floor_the_rejection(tmp_path):
    found = figures.read_named(sp_bench.run_sp(tmp_path, cross=0.0), NAMES)
    assert found["cmrr_db"] == pytest.approx(180.0, abs=0.01)
    assert found["sdc21_db"] < -200


def test_garbled_conversion_fails(tmp_path):
    log = sp_bench.run_sp(tmp_path)
    log.write_text(log.read_text().replace("sdc21_db = ", "sdc21_db = x"))
    with pytest.raises(figures.FigureError, match="sdc21_db"):
        figures.read_named(log, NAMES)
