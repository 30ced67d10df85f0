import os
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import rc_record  # noqa: E402
from rc_record import CORNERS, RecordError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "rc_record"
COLUMNS = rc_record.VERSIONS["sarwi"].columns


def figures(s21, s11, s22, nf):
    return {"s21_db": s21, "s11_band_db": s11, "s22_db": s22, "nf_db": nf}


def write_runs(out, values, columns=COLUMNS):
    folders = rc_record.run_folders(out, ("sp", "noise"))
    for (bench, corner), folder in folders.items():
        text = "".join(f"{name} = {value}\n" for (figure_bench, name, _), value in zip(columns, values[corner])
                       if figure_bench == bench)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text("Circuit: * run\n" + text)
    return folders


def copy_cells(folders, case):
    for folder in folders.values():
        shutil.copyfile(CASES / case, folder / "cells.spice")


# SCRATCH CONFIGURATION

def test_parasitics_go_to_the_core_block():
    text = (CASES / "drawn.toml").read_text()
    result = rc_record.rc_config(text, "lna_core")
    lines = result.splitlines()
    place = lines.index('parasitics = "rc"')
    assert lines[place - 2:place] == ['name = "lna_core"', 'layout = "build/layout/lna_core.gds"']
    assert "\n".join(lines[:place] + lines[place + 1:]) + "\n" == text

    cells = {cell["name"]: cell for cell in tomllib.loads(result)["cell"]}
    assert cells["lna_core"]["parasitics"] == "rc"
    assert "parasitics" not in cells["bias_tee"]


def test_the_shipped_drawn_core_takes_parasitics():
    text = (ROOT / "signoff" / "sarwi.toml").read_text()
    result = rc_record.rc_config(text, "lna_core")
    assert result.count('parasitics = "rc"') == 1
    assert result.replace('parasitics = "rc"\n', "", 1) == text


def test_a_core_not_drawn_fails():
    with pytest.raises(RecordError, match="no \\[\\[cell\\]\\] block for lna_core_diff, so lna_core_diff is not drawn"):
        rc_record.rc_config((CASES / "not_drawn.toml").read_text(), "lna_core_diff")


def test_a_core_without_layout_fails():
    text = (CASES / "no_layout.toml").read_text()
    with pytest.raises(RecordError, match="no layout key"):
        rc_record.rc_config(text, "lna_core_diff")
    empty = text.replace('name = "lna_core_diff"\n', 'name = "lna_core_diff"\nlayout = ""\n')
    with pytest.raises(RecordError, match="no layout key"):
        rc_record.rc_config(empty, "lna_core_diff")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('ports = "G S', 'parasitics = "c"\nports = "G S'), "already sets parasitics"),
    (lambda text: text.replace('name = "bias_tee"', 'name = "lna_core"'), "2 \\[\\[cell\\]\\] blocks"),
    (lambda text: text.replace("[[bench]]", "[[bench]", 1), "drawn.toml"),
])
def test_a_doubtful_configuration_fails(change, message):
    with pytest.raises(RecordError, match=message):
        rc_record.rc_config(change((CASES / "drawn.toml").read_text()), "lna_core", "drawn.toml")


def test_record_stops_before_simulating_a_core_not_drawn(tmp_path, monkeypatch, capsys):
    version = rc_record.VERSIONS["sarwi_diff"]._replace(config=CASES / "not_drawn.toml")
    monkeypatch.setitem(rc_record.VERSIONS, "sarwi_diff", version)
    monkeypatch.setattr(rc_record, "STORE", tmp_path)

    def refuse(*arguments, **settings):
        raise AssertionError("signoff sim was called")

    monkeypatch.setattr(rc_record.forms_record, "simulate", refuse)
    record = tmp_path / "record.txt"
    assert rc_record.main(["sarwi_diff", "--record", str(record)]) == 1
    assert "lna_core_diff is not drawn yet" in capsys.readouterr().err
    assert not record.exists()


def fake_simulate(config, out, benches, corners, samples, timeout=None):
    """Case runs in place of signoff sim: rc cells for the scratch configuration, c cells otherwise."""
    cells = "cells_rc.spice" if Path(config).name.endswith("_rc.toml") else "cells_c.spice"
    shift = 0.4 if cells == "cells_rc.spice" else 0.0
    if samples:
        shutil.copytree(CASES / "samples", out)
        folders = rc_record.sample_folders(out, samples)
    else:
        folders = write_runs(out, {corner: (12.4 - shift, -24.0, -27.0 + 10 * shift, 2.5 + shift / 4)
                                   for corner in CORNERS}, rc_record.VERSIONS["sarwi_diff"].columns)
    for folder in folders.values():
        shutil.copyfile(CASES / cells, folder / "cells.spice")
        (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
        os.utime(folder / "run.log.cmd", (1000.0, 1000.0))
        os.utime(folder / "run.log", (1001.5, 1001.5))


def test_record_of_a_drawn_differential_core(tmp_path, monkeypatch):
    version = rc_record.VERSIONS["sarwi_diff"]._replace(config=CASES / "drawn.toml", core="lna_core", samples=3)
    monkeypatch.setitem(rc_record.VERSIONS, "sarwi_diff", version)
    monkeypatch.setattr(rc_record.forms_record, "simulate", fake_simulate)
    monkeypatch.setattr(rc_record, "ROOT", ROOT)
    lines = rc_record.record("sarwi_diff", tmp_path / "sarwi_diff")

    assert lines[0] == "Made by python3 tools/rc_record.py sarwi_diff."
    assert 'parasitics = "rc"' in (tmp_path / "sarwi_diff" / "sarwi_diff_rc.toml").read_text()
    assert any("carry 5 wire resistors in lna_core" in line for line in lines)
    assert "Sdd21 (dB), rc less c: -0.40 to -0.40" in lines
    assert "Sdd22 (dB), rc less c: +4.00 to +4.00" in lines
    assert "NF (dB), rc less c: +0.10 to +0.10" in lines
    worst = lines.index("Worst balance (Sdd21 over Scd21) of 3 samples at tt:")
    assert lines[worst + 1].split() == ["c", "48.30", "dB", "(sample", "2)"]
    assert lines[worst + 3].endswith("+0.00 dB")
    assert lines[-1].split() == ["call", "sample", "runs", "4.5", "4.5"]


# TABLE

def test_differences_are_rc_less_c():
    results = {"c": {corner: figures(12.38, -24.08, -27.25, 2.52) for corner in CORNERS},
               "rc": {corner: figures(11.94, -23.03, -17.41, 2.61) for corner in CORNERS}}
    lines = rc_record.table(results, COLUMNS)
    rows = [line.split() for line in lines if line.startswith("tt ")]
    assert rows[0] == ["tt", "c", "12.38", "-24.08", "-27.25", "2.52"]
    assert rows[1] == ["tt", "rc", "11.94", "-23.03", "-17.41", "2.61"]
    assert rows[2] == ["tt", "rc", "less", "c", "-0.44", "+1.05", "+9.84", "+0.09"]
    assert "NF (dB), rc less c: +0.09 to +0.09" in lines


@pytest.mark.parametrize("order", [1, -1])
def test_difference_range_in_either_order(order):
    steps = [-0.5, -0.2, 0.1, -0.3, 0.0][::order]
    results = {"c": {corner: figures(12.0, -20.0, -15.0, 2.5) for corner in CORNERS},
               "rc": {corner: figures(12 + step, -20.0, -15.0, 2.5) for corner, step in zip(CORNERS, steps)}}
    assert "S21 (dB), rc less c: -0.50 to +0.10" in rc_record.table(results, COLUMNS)


# BALANCE OVER SAMPLES

def test_worst_balance_known_answer():
    assert rc_record.worst_balance(CASES / "samples", 3) == (2, 48.3)


@pytest.mark.parametrize("other", [1, 3])
def test_worst_balance_in_either_order(tmp_path, other):
    out = tmp_path / "samples"
    shutil.copytree(CASES / "samples", out)
    first = out / "spec" / "sp" / "tt_sample_2" / "run.log"
    second = out / "spec" / "sp" / f"tt_sample_{other}" / "run.log"
    one, two = first.read_text(), second.read_text()
    first.write_text(two)
    second.write_text(one)
    assert rc_record.worst_balance(out, 3) == (other, 48.3)


def test_balance_lines_take_rc_less_c():
    lines = rc_record.balance_lines({"c": (18, 55.1), "rc": (4, 53.25)}, 20)
    assert lines[1].split() == ["c", "55.10", "dB", "(sample", "18)"]
    assert lines[2].split() == ["rc", "53.25", "dB", "(sample", "4)"]
    assert lines[3].endswith("-1.85 dB")


@pytest.mark.parametrize("damage", ["missing", "garbled", "short"])
def test_a_broken_sample_set_fails(tmp_path, damage):
    out = tmp_path / "samples"
    shutil.copytree(CASES / "samples", out)
    log = out / "spec" / "sp" / "tt_sample_3" / "run.log"
    if damage == "missing":
        log.write_text(log.read_text().replace("conversion_db", "skipped_db"))
    elif damage == "garbled":
        log.write_text(log.read_text().replace("6.020000e+01", "6.02e+01x"))
    else:
        shutil.rmtree(log.parent)
    with pytest.raises(RecordError):
        rc_record.worst_balance(out, 3)


# RUNS

def test_read_runs(tmp_path):
    folders = write_runs(tmp_path, {corner: (11.94, -23.03, -17.41, 2.61) for corner in CORNERS})
    assert rc_record.read_runs(folders, COLUMNS)["ss_hot"] == figures(11.94, -23.03, -17.41, 2.61)


@pytest.mark.parametrize("text, message", [
    ("Circuit: * run\nnf_db = nan\n", "not finite"),
    ("Circuit: * run\nnf_db = 2.6.1\n", "not a number"),
    ("Circuit: * run\nError: no such vector nf_db\n", "no figures"),
    (None, "missing"),
])
def test_a_missing_or_garbled_run_fails(tmp_path, text, message):
    folders = write_runs(tmp_path, {corner: (11.94, -23.03, -17.41, 2.61) for corner in CORNERS})
    log = folders["noise", "ff_cold"] / "run.log"
    if text is None:
        log.unlink()
    else:
        log.write_text(text)
    with pytest.raises(RecordError, match=message):
        rc_record.read_runs(folders, COLUMNS)


def test_wire_resistors_in_each_extraction(tmp_path):
    assert rc_record.wire_resistors(CASES / "cells_c.spice", "lna_core") == 0
    assert rc_record.wire_resistors(CASES / "cells_rc.spice", "lna_core") == 5

    folders = write_runs(tmp_path, {corner: (12.0, -20.0, -15.0, 2.5) for corner in CORNERS})
    copy_cells(folders, "cells_rc.spice")
    assert rc_record.check_cells(folders, "lna_core", "rc") == [5]
    with pytest.raises(RecordError, match="5 wire resistors in lna_core, though extracted with c"):
        rc_record.check_cells(folders, "lna_core", "c")
    copy_cells(folders, "cells_c.spice")
    assert rc_record.check_cells(folders, "lna_core", "c") == [0]
    with pytest.raises(RecordError, match="no wire resistors"):
        rc_record.check_cells(folders, "lna_core", "rc")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(", extracted by Magic", ""), "not Magic's extraction"),
    (lambda text: text.replace("Rw4 D__2 D 1.2k", "Rw4 D__2 D 1.2x"), "not a number"),
    (lambda text: text.replace("Rw4 D__2 D 1.2k", "Rw4 D__2 D"), "has no value"),
    (lambda text: text.replace(".ends lna_core\n", ""), "no .ends of its own"),
    (lambda text: text + text, "2 .subckt lna_core lines"),
    (lambda text: text.split(".ends lna_core")[0], "no .ends of its own"),
    (None, "missing"),
])
def test_a_doubtful_netlist_fails(tmp_path, change, message):
    path = tmp_path / "cells.spice"
    if change is not None:
        path.write_text(change((CASES / "cells_rc.spice").read_text()))
    with pytest.raises(RecordError, match=message):
        rc_record.wire_resistors(path, "lna_core")


def test_run_seconds_from_file_times(tmp_path):
    (tmp_path / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (tmp_path / "run.log").write_text("s21_db = 12\n")
    os.utime(tmp_path / "run.log.cmd", (1000.0, 1000.0))
    os.utime(tmp_path / "run.log", (1002.5, 1002.5))
    assert rc_record.run_seconds(tmp_path) == pytest.approx(2.5)
    os.utime(tmp_path / "run.log", (999.0, 999.0))
    with pytest.raises(RecordError, match="older"):
        rc_record.run_seconds(tmp_path)
    (tmp_path / "run.log.cmd").unlink()
    with pytest.raises(RecordError, match="missing"):
        rc_record.run_seconds(tmp_path)
