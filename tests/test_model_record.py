import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import model_record  # noqa: E402

DESIGN = model_record.DESIGNS["sarwi"]


def write_store(folder, corner, s21=(12.3, 12.38), nf=(2.77, 2.52), iip3=(-7.01, -9.15)):
    logs = {
        ("model", "command.log"): f"model_s21_db = {s21[0]}\nlna_s21_db = {s21[1]}\n"
                                  "model_s11_band_db = -23.85\nlna_s11_band_db = -24.08\n"
                                  f"model_nf_db = {nf[0]}\nmodel_iip3_dbm = {iip3[0]}\n",
        ("noise", "run.log"): f"nf_db = {nf[1]}\n",
        ("twotone", "post.log"): f"iip3_dbm = {iip3[1]}\n",
    }
    for (bench, name), text in logs.items():
        path = folder / "spec" / bench / corner / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def test_known_corner(tmp_path):
    write_store(tmp_path, "tt")
    rows = model_record.read_corner(tmp_path, DESIGN, "tt")
    assert rows == [(12.3, 12.38), (-23.85, -24.08), (2.77, 2.52), (-7.01, -9.15)]
    lines = model_record.table(DESIGN, {"tt": rows})
    assert "12.30 / 12.38 / -0.08" in lines[2]
    assert "-7.01 / -9.15 / 2.14" in lines[2]


@pytest.mark.parametrize("first, second, corner", [((-7.0, -9.2), (-8.0, -8.5), "tt"),
                                                    ((-8.0, -8.5), (-7.0, -9.2), "ss_hot")])
def test_worst_error_in_both_orders(tmp_path, first, second, corner):
    write_store(tmp_path, "tt", iip3=first)
    write_store(tmp_path, "ss_hot", iip3=second)
    rows = {name: model_record.read_corner(tmp_path, DESIGN, name) for name in ("tt", "ss_hot")}
    label, difference, where = model_record.worst_errors(DESIGN, rows)[3]
    assert (label, where) == ("IIP3 (dBm)", corner)
    assert difference == pytest.approx(2.2)


def test_missing_log_fails(tmp_path):
    write_store(tmp_path, "tt")
    (tmp_path / "spec" / "twotone" / "tt" / "post.log").unlink()
    with pytest.raises(model_record.RecordError, match="missing"):
        model_record.read_corner(tmp_path, DESIGN, "tt")


def test_garbled_or_absent_figure_fails(tmp_path):
    write_store(tmp_path, "tt")
    path = tmp_path / "spec" / "noise" / "tt" / "run.log"
    path.write_text("nf_db = 2.5x\n")
    with pytest.raises(model_record.RecordError, match="not a number"):
        model_record.read_corner(tmp_path, DESIGN, "tt")
    path.write_text("gain_db = 12\n")
    with pytest.raises(model_record.RecordError, match="no nf_db"):
        model_record.read_corner(tmp_path, DESIGN, "tt")
