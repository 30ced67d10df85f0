import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import saturation_post  # noqa: E402

CASE = ROOT / "tests" / "cases" / "saturation_show.log"


def test_known_answer():
    result = saturation_post.figures(saturation_post.read_blocks(CASE), {"mt", "msu", "mcl"})
    assert result["margin_m1p_mv"] == pytest.approx(122.799, abs=1e-3)
    assert result["vdsat_m1p_mv"] == pytest.approx(146.696, abs=1e-3)
    assert result["m1_gm_id"] == pytest.approx(16.045, abs=1e-3)
    assert result["shift_ua"] == pytest.approx(4.53451, abs=1e-5)
    assert result["clamp_na"] == pytest.approx(4.17156e-5, rel=1e-5)


def test_device_without_margin_prints_its_vds():
    result = saturation_post.figures(saturation_post.read_blocks(CASE), {"mt", "msu", "mcl"})
    assert "margin_mt_mv" not in result
    assert result["vds_mt_mv"] == pytest.approx(33.8231, abs=1e-4)
    assert result["margin_ms_mv"] == pytest.approx(353.498, abs=1e-3)


def write(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


@pytest.mark.parametrize("edit, message", [
    (("        gm           0.000319636\n", ""), "m1p has no gm"),
    (("0.269495", "0.26x495"), "m1p vds"),
    (("0.146696", "nan"), "not finite"),
    (("show mt\n", "show mt\nNo matching instances or models\n"), "No matching"),
    (("show ms\n", "show m1p[0]\n"), "shown twice"),
])
def test_garbled_log_fails(tmp_path, edit, message):
    text = CASE.read_text().replace(*edit)
    with pytest.raises(saturation_post.PostError, match=message):
        saturation_post.read_blocks(write(tmp_path, text))


def test_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(saturation_post.PostError, match="missing"):
        saturation_post.read_blocks(tmp_path / "run.log")
    with pytest.raises(saturation_post.PostError, match="no show blocks"):
        saturation_post.read_blocks(write(tmp_path, "Circuit: * deck\n"))


def test_missing_device_for_a_figure_fails(tmp_path):
    text = CASE.read_text().split("show mcl")[0]
    with pytest.raises(saturation_post.PostError, match="no mcl block"):
        saturation_post.figures(saturation_post.read_blocks(write(tmp_path, text)), {"mt"})


def test_command_prints_figures_and_fails_without_a_folder():
    script = str(ROOT / "bench" / "saturation_post.py")
    done = subprocess.run([sys.executable, script, "--no-margin", "mt", "msu", "mcl", "--log", str(CASE)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "margin_m1p_mv = 122.799" in done.stdout
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    lost = subprocess.run([sys.executable, script], capture_output=True, text=True, env=environment)
    assert lost.returncode == 1
    assert "SIGNOFF_DIR" in lost.stderr
