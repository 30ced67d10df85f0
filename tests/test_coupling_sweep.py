import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import coupling_sweep  # noqa: E402
from coupling_sweep import CORNERS, SWEEPS, SweepError  # noqa: E402


def figures_at(name, value, corner):
    """distinct figures for every point, so a row read from the wrong folder shows"""
    index = [value for _, values in SWEEPS for value in values].index(value) + 10 * (name == "lreturn")
    offset = 0.5 if corner == "ss_hot_bcs" else 0.0
    return {"sdd21_db": 10 + index + offset, "sdd11_band_db": -20 - index - offset,
            "sdd11_centre_ghz": 2.4 + 0.005 * index, "scc21_db": -3 - index, "kcc_min": 20 + index,
            "nf_db": 2.5 + 0.001 * index + offset}


def write_runs(store, drop=None):
    for name, values in SWEEPS:
        for value in values:
            for corner in CORNERS:
                found = figures_at(name, value, corner)
                for bench, names in coupling_sweep.FIGURES.items():
                    folder = store / name / "spec" / bench / f"{corner}_{name}_{value}"
                    folder.mkdir(parents=True)
                    (folder / "run.sp").write_text(f"* run\n.param {name}={value}\n.include cells.spice\n")
                    lines = []
                    for figure in names:
                        if (name, value, corner, figure) == drop:
                            continue
                        lines.append(f"{figure} = {found[figure]:.10e}")
                    (folder / "run.log").write_text("Doing analysis\n" + "\n".join(lines) + "\n")


# KNOWN ANSWERS
def test_table_of_known_figures(tmp_path):
    write_runs(tmp_path)
    lines = coupling_sweep.table(coupling_sweep.read_sweeps(tmp_path))
    assert lines[0].split()[:3] == ["parameter", "value", "corner"]
    rows = [line.split() for line in lines[1:] if line]
    assert len(rows) == sum(len(values) for _, values in SWEEPS) * len(CORNERS)

    # kcoupling 0.6 is the fourth value, lreturn 0.5n the eighth
    assert ["kcoupling", "0.6", "ss_hot_bcs", "13.50", "3.003", "-23.50", "2.415", "-6.00", "23.00"] in rows
    assert ["lreturn", "0.5n", "tt", "27.00", "2.517", "-37.00", "2.485", "-20.00", "37.00"] in rows
    assert rows[0][:3] == ["kcoupling", "0.3", "tt"]
    assert rows[-1][:3] == ["lreturn", "1n", "ss_hot_bcs"]


def test_sweeps_are_the_planned_points():
    assert dict(SWEEPS) == {"kcoupling": ("0.3", "0.4", "0.5", "0.6", "0.7"),
                            "lreturn": ("0n", "0.25n", "0.5n", "1n")}
    assert CORNERS == ("tt", "ss_hot_bcs")


# BROKEN INPUTS
def test_missing_figure_fails(tmp_path):
    write_runs(tmp_path, drop=("kcoupling", "0.4", "tt", "kcc_min"))
    with pytest.raises(SweepError, match="kcc_min"):
        coupling_sweep.read_sweeps(tmp_path)


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "lreturn" / "spec" / "sp" / "ss_hot_bcs_lreturn_1n" / "run.sp").unlink()
    with pytest.raises(SweepError, match="missing"):
        coupling_sweep.read_sweeps(tmp_path)


def test_run_without_the_swept_value_fails(tmp_path):
    write_runs(tmp_path)
    deck = tmp_path / "kcoupling" / "spec" / "noise" / "tt_kcoupling_0.7" / "run.sp"
    deck.write_text(deck.read_text().replace(".param kcoupling=0.7", ".param kcoupling=0.5"))
    with pytest.raises(SweepError, match="kcoupling=0.7"):
        coupling_sweep.read_sweeps(tmp_path)


def test_garbled_figure_fails(tmp_path):
    write_runs(tmp_path)
    log = tmp_path / "kcoupling" / "spec" / "sp" / "tt_kcoupling_0.3" / "run.log"
    log.write_text(log.read_text().replace("scc21_db = -", "scc21_db = x-"))
    with pytest.raises(SweepError, match="scc21_db"):
        coupling_sweep.read_sweeps(tmp_path)


def test_failing_signoff_fails_the_sweep(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "signoff"
    fake.write_text("#!/bin/sh\necho 'signoff: cannot read the configuration'\nexit 2\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    record = tmp_path / "record.txt"
    assert coupling_sweep.main(["--out", str(tmp_path / "work"), "--record", str(record)]) == 1
    assert not record.exists()
