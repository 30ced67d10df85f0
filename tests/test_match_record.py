import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import match_record  # noqa: E402
import model_record  # noqa: E402

DESIGN = match_record.DESIGNS["sarwi"]


def write_run(store, corner, s21=12.38, s22=-27.25, iip3=-9.15):
    logs = {
        ("sp", "run.log"): f"s21_db = {s21}\ns11_band_db = -24.08\ns22_db = {s22}\nk_min = 6.45\n",
        ("noise", "run.log"): "nf_db = 2.518\n",
        ("twotone", "post.log"): f"iip3_dbm = {iip3}\n",
    }
    for (bench, name), text in logs.items():
        path = store / "spec" / bench / corner / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def stores(tmp_path):
    return (tmp_path / "schematic", tmp_path / "extracted")


def test_known_corner(tmp_path):
    schematic, extracted = stores(tmp_path)
    write_run(schematic, "tt", s22=-27.25)
    write_run(extracted, "tt", s22=-28.57, s21=12.30)
    rows = match_record.read_corner((schematic, extracted), DESIGN, "tt")
    assert rows[0] == (12.38, 12.30)
    assert rows[2] == (-27.25, -28.57)
    lines = model_record.table(DESIGN, {"tt": rows}, heading="schematic / extracted / diff")
    assert "schematic / extracted / diff" in lines[1]
    assert "-27.25 / -28.57 / 1.32" in lines[2]
    assert "12.380 / 12.300 / 0.080" in lines[2]


def test_stores_are_not_swapped(tmp_path):
    schematic, extracted = stores(tmp_path)
    write_run(schematic, "tt", s21=12.0)
    write_run(extracted, "tt", s21=13.0)
    assert match_record.read_corner((schematic, extracted), DESIGN, "tt")[0] == (12.0, 13.0)


@pytest.mark.parametrize("first, second, corner", [((-27.0, -29.0), (-27.0, -27.5), "tt"),
                                                    ((-27.0, -27.5), (-27.0, -29.0), "ss_hot")])
def test_greatest_change_in_both_orders(tmp_path, first, second, corner):
    schematic, extracted = stores(tmp_path)
    for name, (before, after) in (("tt", first), ("ss_hot", second)):
        write_run(schematic, name, s22=before)
        write_run(extracted, name, s22=after)
    rows = {name: match_record.read_corner((schematic, extracted), DESIGN, name) for name in ("tt", "ss_hot")}
    label, difference, where = model_record.worst_errors(DESIGN, rows)[2]
    assert (label, where) == ("S22 (dB)", corner)
    assert difference == pytest.approx(2.0)


def test_missing_run_fails(tmp_path):
    schematic, extracted = stores(tmp_path)
    write_run(schematic, "tt")
    with pytest.raises(match_record.RecordError, match="missing"):
        match_record.read_corner((schematic, extracted), DESIGN, "tt")


def test_garbled_or_absent_figure_fails(tmp_path):
    schematic, extracted = stores(tmp_path)
    write_run(schematic, "tt")
    write_run(extracted, "tt")
    path = extracted / "spec" / "sp" / "tt" / "run.log"
    path.write_text("s21_db = 12.3x\n")
    with pytest.raises(match_record.RecordError, match="not a number"):
        match_record.read_corner((schematic, extracted), DESIGN, "tt")
    path.write_text("s21_db = 12.3\n")
    with pytest.raises(match_record.RecordError, match="no s11_band_db, s22_db, k_min"):
        match_record.read_corner((schematic, extracted), DESIGN, "tt")
