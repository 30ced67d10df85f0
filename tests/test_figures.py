import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import figures  # noqa: E402

DEVICES = ("m1", "m2", "mb", "mr", "mn", "mnc", "mc")
OPERATING = dict({f"vds_{device}_mv": 200.0 for device in DEVICES}, vsd_mp1_mv=200.0, vsd_mp2_mv=200.0)
SATURATION = {f"{figure}_{device}_mv": 150.0 for figure in ("vdsat", "margin") for device in DEVICES + ("mp1", "mp2")}


def write(folder, name, lines):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


def test_margin_is_vds_less_vdsat():
    operating = dict(OPERATING, vds_mb_mv=300.0, vsd_mp2_mv=120.0)
    saturation = dict(SATURATION, vdsat_mb_mv=100.0, vdsat_mp2_mv=80.0)
    result = figures.margins(operating, saturation)
    assert result["mb"] == pytest.approx(200.0)
    assert result["mp2"] == pytest.approx(40.0)
    assert result["m1"] == pytest.approx(50.0)


def test_device_without_margin_is_left_out():
    operating = dict(OPERATING, vds_mt_mv=30.0)
    saturation = dict(SATURATION, vdsat_mt_mv=150.0, vds_mt_mv=30.0)
    assert "mt" not in figures.margins(operating, saturation)


def test_saturation_run_without_margins_fails():
    with pytest.raises(figures.FigureError, match="no margin"):
        figures.margins(OPERATING, {"vdsat_m1_mv": 150.0})


def test_worst_margin_in_both_orders():
    assert figures.worst({"m1": 80.0, "mp2": 45.0}) == ("mp2", 45.0)
    assert figures.worst({"mp2": 45.0, "m1": 80.0}) == ("mp2", 45.0)
    assert figures.worst({"mb": -10.0, "mr": 10.0}) == ("mb", -10.0)


def test_missing_figure_fails():
    operating = dict(OPERATING)
    del operating["vds_mr_mv"]
    with pytest.raises(figures.FigureError, match="vds_mr_mv"):
        figures.margins(operating, SATURATION)
    saturation = dict(SATURATION)
    del saturation["vdsat_mc_mv"]
    with pytest.raises(figures.FigureError, match="vdsat_mc_mv"):
        figures.margins(OPERATING, saturation)


def test_reads_ngspice_lines(tmp_path):
    path = write(tmp_path, "run.log", ["Circuit: * deck", "vds_m1_mv = 2.2645e+02", "No. of Data Rows : 1"])
    assert figures.read_figures(path) == {"vds_m1_mv": pytest.approx(226.45)}


@pytest.mark.parametrize("lines", [["vds_m1_mv = abc"], ["vds_m1_mv = nan"], ["nothing here"]])
def test_garbled_log_fails(tmp_path, lines):
    with pytest.raises(figures.FigureError):
        figures.read_figures(write(tmp_path, "run.log", lines))


def test_missing_log_fails(tmp_path):
    with pytest.raises(figures.FigureError, match="missing"):
        figures.read_figures(tmp_path / "run.log")


def test_spread_known_answer(tmp_path):
    runs = {f"sample_{n}": {"m1_ua": value} for n, value in enumerate([690.0, 700.0, 710.0])}
    mean, sigma, least, greatest = figures.spread(runs, "m1_ua")
    assert (mean, sigma, least, greatest) == (pytest.approx(700.0), pytest.approx(10.0), 690.0, 710.0)


def test_spread_fails_on_a_silent_sample():
    runs = {"sample_1": {"m1_ua": 700.0}, "sample_2": {}}
    with pytest.raises(figures.FigureError, match="sample_2"):
        figures.spread(runs, "m1_ua")


def test_samples_command_counts_runs(tmp_path):
    for n, value in enumerate([690, 710], start=1):
        write(tmp_path, f"tt_sample_{n}/run.log", [f"m1_ua = {value}"])
    script = str(ROOT / "tools" / "figures.py")
    done = subprocess.run([sys.executable, script, "samples", str(tmp_path), "m1_ua", "--count", "2"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "mean 700, sigma 14.1 (2.02%)" in done.stdout
    short = subprocess.run([sys.executable, script, "samples", str(tmp_path), "m1_ua", "--count", "3"],
                           capture_output=True, text=True)
    assert short.returncode == 1
    assert "2 sample runs, 3 expected" in short.stderr
