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
PIN = -35.0
SLOPE_PIN = -41.0
GAIN = 5.0
IIP3_DBM = -10.0
G3 = -(4 / 3) * GAIN / (2 * 50 * 10 ** (IIP3_DBM / 10) * 1e-3)
SINGLE = {"iip3_dbm", "gain_2tone_db"}
PAIR = SINGLE | {"iip3_slope_run_dbm", "im3_slope"}


def analytic_iip3(g1, g3):
    return 10 * math.log10((4 / 3) * abs(g1 / g3) / (2 * 50) / 1e-3)


def amplitude_of(pin):
    return math.sqrt(2 * 50 * 10 ** (pin / 10) * 1e-3)


def nonuniform_time(seed):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2e-12, 0.8e-12, 140_000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time < 61e-9]


def amplifier_output(time, pin, upper_extra=0.0, lower_extra=0.0):
    amplitude = amplitude_of(pin)
    tones = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    output = GAIN * tones + G3 * tones**3

    # extra third-order terms in phase with the cubic products
    product = 0.75 * G3 * amplitude**3
    output += upper_extra * product * np.cos(2 * np.pi * (2 * F2 - F1) * time)
    output += lower_extra * product * np.cos(2 * np.pi * (2 * F1 - F2) * time)
    return output


def power_law_output(time, pin, order):
    # IM3 products that grow as the given power of the tone amplitude, equal to the cubic's at PIN
    amplitude = amplitude_of(pin)
    level = 0.75 * abs(G3) * amplitude_of(PIN) ** 3 * (amplitude / amplitude_of(PIN)) ** order
    output = GAIN * amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    for product in (2 * F1 - F2, 2 * F2 - F1):
        output += level * np.cos(2 * np.pi * product * time)
    return output


def write_wrdata(path, time, voltage):
    np.savetxt(path, np.column_stack((time, voltage)), fmt="% .12e",
               header="time v(rfout)", comments="")


def write_runs(folder, order=None, **extras):
    for name, pin, seed in (("iip3", PIN, 1), ("slope", SLOPE_PIN, 2)):
        time = nonuniform_time(seed)
        if order is None:
            voltage = amplifier_output(time, pin, **extras)
        else:
            voltage = power_law_output(time, pin, order)
        write_wrdata(folder / f"twotone_{name}.txt", time, voltage)


def run_post(folder, *options, pair=True):
    arguments = ["--pin", str(PIN)]
    if pair:
        arguments += ["--slope-pin", str(SLOPE_PIN)]
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST), *arguments, *options], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def figures(result, expected):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    assert set(values) == expected
    return values


# KNOWN CUBIC, BOTH FORMS
def test_cubic_known_answer_from_the_pair(tmp_path):
    write_runs(tmp_path)
    values = figures(run_post(tmp_path), PAIR)
    assert analytic_iip3(GAIN, G3) == pytest.approx(IIP3_DBM)
    assert values["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.1)
    assert values["iip3_slope_run_dbm"] == pytest.approx(IIP3_DBM, abs=0.1)
    assert values["im3_slope"] == pytest.approx(3.0, abs=0.02)
    assert values["gain_2tone_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.1)


def test_cubic_known_answer_from_the_iip3_run_alone(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "twotone_slope.txt").unlink()
    values = figures(run_post(tmp_path, pair=False), SINGLE)
    assert values["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.1)
    assert values["gain_2tone_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.1)


def test_single_form_matches_the_pair(tmp_path):
    write_runs(tmp_path)
    single = figures(run_post(tmp_path, pair=False), SINGLE)
    pair = figures(run_post(tmp_path), PAIR)
    assert single["iip3_dbm"] == pair["iip3_dbm"]
    assert single["gain_2tone_db"] == pair["gain_2tone_db"]


def test_differential_load_halves_the_power_and_keeps_iip3(tmp_path):
    # the same output voltage across 100 ohm, as sarwi_diff's post reads v(RFOUTP, RFOUTN)
    write_runs(tmp_path)
    single = figures(run_post(tmp_path, pair=False), SINGLE)
    loaded = figures(run_post(tmp_path, "--load", "100", pair=False), SINGLE)
    assert loaded["gain_2tone_db"] == pytest.approx(single["gain_2tone_db"] - 10 * math.log10(2), abs=1e-3)
    assert loaded["iip3_dbm"] == pytest.approx(single["iip3_dbm"], abs=1e-3)


# KNOWN SLOPES OFF THE CUBE
@pytest.mark.parametrize("order", [2.5, 3.5])
def test_power_law_slope(tmp_path, order):
    write_runs(tmp_path, order=order)
    values = figures(run_post(tmp_path), PAIR)
    assert values["im3_slope"] == pytest.approx(order, abs=0.02)
    assert values["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.05)

    # the lower run's IIP3 moves by (3 - order) / 2 dB per dB of input
    shift = (3 - order) * (SLOPE_PIN - PIN) / 2
    assert values["iip3_slope_run_dbm"] == pytest.approx(IIP3_DBM + shift, abs=0.05)


def test_wrong_input_power_moves_result(tmp_path):
    write_runs(tmp_path)
    values = figures(run_post(tmp_path, "--pin", str(PIN - 6), pair=False), SINGLE)
    assert abs(values["iip3_dbm"] - IIP3_DBM) > 1.0


# TONE ORDER
@pytest.mark.parametrize("extras", [{"upper_extra": 1.0}, {"lower_extra": 1.0}])
def test_unequal_products_both_orders(tmp_path, extras):
    write_runs(tmp_path, **extras)
    forward = figures(run_post(tmp_path), PAIR)
    swapped = figures(run_post(tmp_path, "--f1", str(F2), "--f2", str(F1)), PAIR)

    # one product doubled raises the mean IM3 by 3.01 dB
    expected = IIP3_DBM - 10 * math.log10(2) / 2
    assert forward["iip3_dbm"] == pytest.approx(expected, abs=0.1)
    assert swapped["iip3_dbm"] == pytest.approx(forward["iip3_dbm"], abs=0.01)
    assert swapped["im3_slope"] == pytest.approx(forward["im3_slope"], abs=0.01)


# BROKEN INPUTS
def remove(name):
    def damage(folder):
        (folder / f"twotone_{name}.txt").unlink()
    return damage


def empty(name):
    def damage(folder):
        (folder / f"twotone_{name}.txt").write_text("")
    return damage


def garble(name):
    def damage(folder):
        path = folder / f"twotone_{name}.txt"
        lines = path.read_text().splitlines()
        lines[5000] = lines[5000].split()[0] + " 1.2.3e-4"
        path.write_text("\n".join(lines) + "\n")
    return damage


def truncate(name):
    def damage(folder):
        path = folder / f"twotone_{name}.txt"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    return damage


def thin(name):
    def damage(folder):
        path = folder / f"twotone_{name}.txt"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:1] + lines[1::100]) + "\n")
    return damage


DAMAGES = [make(name) for make in (remove, empty, garble, truncate, thin) for name in ("iip3", "slope")]
NAMES = [f"{make.__name__}_{name}" for make in (remove, empty, garble, truncate, thin)
         for name in ("iip3", "slope")]


@pytest.mark.parametrize("damage", DAMAGES, ids=NAMES)
def test_broken_input_fails_the_pair(tmp_path, damage):
    write_runs(tmp_path)
    damage(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "iip3_dbm" not in result.stdout
    assert result.stderr.strip()


@pytest.mark.parametrize("damage", DAMAGES[0::2], ids=NAMES[0::2])
def test_broken_iip3_run_fails_alone(tmp_path, damage):
    write_runs(tmp_path)
    damage(tmp_path)
    result = run_post(tmp_path, pair=False)
    assert result.returncode != 0
    assert "iip3_dbm" not in result.stdout
    assert result.stderr.strip()


def test_single_form_ignores_the_slope_run(tmp_path):
    write_runs(tmp_path)
    garble("slope")(tmp_path)
    figures(run_post(tmp_path, pair=False), SINGLE)


def test_equal_levels_fail(tmp_path):
    write_runs(tmp_path)
    result = run_post(tmp_path, "--slope-pin", str(PIN))
    assert result.returncode != 0
    assert "differ" in result.stderr


def test_off_grid_tone_fails(tmp_path):
    write_runs(tmp_path)
    result = run_post(tmp_path, "--f1", "2.43e9")
    assert result.returncode != 0
    assert "iip3_dbm" not in result.stdout
    assert "cycles" in result.stderr


def test_missing_folder_variable_fails(tmp_path):
    write_runs(tmp_path)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(POST), "--pin", str(PIN)], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
