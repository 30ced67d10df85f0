import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tools.rerun import RerunError, rerun, signoff_sim

ROOT = Path(__file__).resolve().parents[1]
MADE = ROOT / "tests" / "cases" / "rerun"
TOP_3K = [(r"^RTOP top mid 1k$", "RTOP top mid 3k")]


def out(folder):
    found = re.findall(r"^out = (\S+)$", (Path(folder) / "run.log").read_text(), re.M)
    assert len(found) == 1
    return float(found[0])


def test_unedited_divider(tmp_path):
    done = rerun(MADE, "divider", tmp_path / "work")
    assert done.status == 0
    assert out(done.folder) == pytest.approx(0.75, abs=1e-6)


def test_edit_changes_the_top_resistor(tmp_path):
    done = rerun(MADE, "divider", tmp_path / "work", TOP_3K)
    assert done.status == 0
    assert done.seconds > 0
    assert out(done.folder) == pytest.approx(0.5, abs=1e-6)
    assert "RTOP top mid 1k" in (MADE / "spec" / "divider" / "tt" / "run.sp").read_text()


def test_edit_that_matches_nothing_fails(tmp_path):
    with pytest.raises(RerunError, match="matches nothing"):
        rerun(MADE, "divider", tmp_path / "work", TOP_3K + [(r"^RBOTTOM ", "RLOW ")])
    assert not (tmp_path / "work").exists()


def test_missing_made_folder_fails(tmp_path):
    with pytest.raises(RerunError, match="missing"):
        rerun(tmp_path / "nothing", "divider", tmp_path / "work")


def test_missing_cells_fail(tmp_path):
    made = tmp_path / "made"
    shutil.copytree(MADE, made)
    (made / "spec" / "divider" / "tt" / "cells.spice").unlink()
    with pytest.raises(RerunError, match="cells.spice: missing"):
        rerun(made, "divider", tmp_path / "work")


def test_command_line(tmp_path):
    work = tmp_path / "work"
    command = [sys.executable, str(ROOT / "tools" / "rerun.py"), str(MADE), "divider", str(work)]
    result = subprocess.run(command + ["--edit", *TOP_3K[0]], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    folder, milliseconds, unit = result.stdout.split()
    assert (folder, unit) == (str(work), "ms")
    assert int(milliseconds) >= 0
    assert out(work) == pytest.approx(0.5, abs=1e-6)

    result = subprocess.run(command + ["--edit", "^RX", "RY"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "matches nothing" in result.stderr


def test_signoff_sim_command_and_failure(tmp_path, fake_signoff):
    fake_signoff('#!/bin/sh\necho "$@"\n[ "$3" = sp ] || exit 2\n')
    out = tmp_path / "made"
    command = signoff_sim("signoff/sarwi_diff.toml", ["sp"], out, ["tt", "ss_hot"], at=["lfeed=2n"])
    assert command[command.index("--corner") + 1] == "tt,ss_hot"
    assert command[-2:] == ["--at", "lfeed=2n"]
    assert "--corner tt,ss_hot --samples 0" in (tmp_path / "made.log").read_text()
    with pytest.raises(RerunError, match="exited 2"):
        signoff_sim("signoff/sarwi_diff.toml", ["noise"], out, ["tt"])
