import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "bench" / "twotone_post.py"

F1 = 2.420e9
F2 = 2.460e9
PIN_LOW = -35.0
PIN_HIGH = -29.0
GAIN = 5.0
IIP3_DBM = -10.0
G3 = -(4 / 3) * GAIN / (2 * 50 * 10 ** (IIP3_DBM / 10) * 1e-3)


def analytic_iip3(g1, g3):
    return 10 * math.log10((4 / 3) * abs(g1 / g3) / (2 * 50) / 1e-3)


def nonuniform_time(seed):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2e-12, 0.8e-12, 140_000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time < 61e-9]


def amplifier_output(time, pin, upper_extra=0.0, lower_extra=0.0):
    amplitude = math.sqrt(2 * 50 * 10 ** (pin / 10) * 1e-3)
    tones = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    output = GAIN * tones + G3 * tones**3

    # extra third-order terms in phase with the cubic products
    product = 0.75 * G3 * amplitude**3
    output += upper_extra * product * np.cos(2 * np.pi * (2 * F2 - F1) * time)
    output += lower_extra * product * np.cos(2 * np.pi * (2 * F1 - F2) * time)
    return output


def write_wrdata(path, time, voltage):
    np.savetxt(path, np.column_stack((time, voltage)), fmt="% .12e",
               header="time v(rfout)", comments="")


def write_runs(folder, **extras):
    for name, pin, seed in (("low", PIN_LOW, 1), ("high", PIN_HIGH, 2)):
        time = nonuniform_time(seed)
        write_wrdata(folder / f"twotone_{name}.txt", time, amplifier_output(time, pin, **extras))


def run_post(folder, *options):
    arguments = ["--low", str(PIN_LOW), "--high", str(PIN_HIGH), *options]
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST), *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    assert set(values) == {"iip3_dbm", "iip3_high_dbm", "im3_slope", "gain_2tone_db"}
    return values


# KNOWN CUBIC
def test_cubic_known_answer(tmp_path):
    write_runs(tmp_path)
    values = figures(run_post(tmp_path))
    assert analytic_iip3(GAIN, G3) == pytest.approx(IIP3_DBM)
    assert values["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.1)
    assert values["im3_slope"] == pytest.approx(3.0, abs=0.05)
    assert values["gain_2tone_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.1)


def test_wrong_input_power_moves_result(tmp_path):
    write_runs(tmp_path)
    values = figures(run_post(tmp_path, "--low", str(PIN_LOW - 6)))
    assert abs(values["iip3_dbm"] - IIP3_DBM) > 1.0


# TONE ORDER
@pytest.mark.parametrize("extras", [{"upper_extra": 1.0}, {"lower_extra": 1.0}])
def test_unequal_products_both_orders(tmp_path, extras):
    write_runs(tmp_path, **extras)
    forward = figures(run_post(tmp_path))
    swapped = figures(run_post(tmp_path, "--f1", str(F2), "--f2", str(F1)))

    # one product doubled raises the mean IM3 by 3.01 dB
    expected = IIP3_DBM - 10 * math.log10(2) / 2
    assert forward["iip3_dbm"] == pytest.approx(expected, abs=0.1)
    assert swapped["iip3_dbm"] == pytest.approx(forward["iip3_dbm"], abs=0.01)
    assert swapped["im3_slope"] == pytest.approx(forward["im3_slope"], abs=0.01)


# BROKEN INPUTS
def remove_high(folder):
    (folder / "twotone_high.txt").unlink()


def empty_high(folder):
    (folder / "twotone_high.txt").write_text("")


def garble_low(folder):
    path = folder / "twotone_low.txt"
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].split()[0] + " 1.2.3e-4"
    path.write_text("\n".join(lines) + "\n")


def truncate_low(folder):
    path = folder / "twotone_low.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")


def thin_high(folder):
    path = folder / "twotone_high.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[1::100]) + "\n")


@pytest.mark.parametrize("damage", [remove_high, empty_high, garble_low, truncate_low, thin_high])
def test_broken_input_fails(tmp_path, damage):
    write_runs(tmp_path)
    damage(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "iip3_dbm" not in result.stdout
    assert result.stderr.strip()


def test_off_grid_tone_fails(tmp_path):
    write_runs(tmp_path)
    result = run_post(tmp_path, "--f1", "2.43e9")
    assert result.returncode != 0
    assert "iip3_dbm" not in result.stdout
    assert "cycles" in result.stderr
