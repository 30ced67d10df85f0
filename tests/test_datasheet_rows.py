import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import datasheet_rows  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


def lines(values="values.csv"):
    rows = datasheet_rows.read_rows(CASES / "rows.toml")
    text = datasheet_rows.table(rows, datasheet_rows.read_values(CASES / values), "extracted", "a test run")
    return {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]]
            for line in text.splitlines() if line.startswith("| ") and not line.startswith("| Row")}


def test_lower_limit_takes_least_value():
    limit, least, typical, greatest, margin, where, _, tag = lines()["Gain"]
    assert (least, typical, greatest) == ("10.0", "12.0", "13.0")
    assert (margin, where, tag) == ("1", "ss_hot", "extracted")


def test_upper_limit_takes_greatest_value():
    _, least, typical, greatest, margin, where, _, _ = lines()["Noise"]
    assert (least, typical, greatest) == ("2", "2", "4")
    assert (margin, where) == ("1", "ss_hot")


def test_worst_found_in_either_order(tmp_path):
    text = (CASES / "values.csv").read_text().splitlines()
    (tmp_path / "reversed.csv").write_text("\n".join([text[0]] + text[1:][::-1]) + "\n")
    rows = datasheet_rows.read_rows(CASES / "rows.toml")
    table = datasheet_rows.table(rows, datasheet_rows.read_values(tmp_path / "reversed.csv"), "extracted", "run")
    assert "| Gain | >= 9 dB | 10.0 | 12.0 | 13.0 | 1 | ss_hot |" in table
    assert "| Noise | <= 5 dB | 2 | 2 | 4 | 1 | ss_hot |" in table


def test_samples_give_mean_as_typical():
    _, least, typical, greatest, margin, where, over, _ = lines()["Gain over mismatch"]
    assert (least, typical, greatest, margin) == ("11.0", "12.0", "13.0", "2")
    assert over == "3 samples at tt"


def test_model_row_is_tagged_model():
    assert lines()["Model"][-1] == "model"


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="not a number"):
        datasheet_rows.read_values(CASES / "garbled.csv")


def test_missing_values_fail(tmp_path):
    assert datasheet_rows.main([str(CASES / "rows.toml"), str(tmp_path / "absent.csv")]) == 1


# FORM OF THE NETLISTS
def write_config(folder, cells, drawn):
    layouts = "".join(f'\n[[cell]]\nname = "{cell}"\nlayout = "build/layout/{cell}.gds"\n' for cell in drawn)
    path = folder / "config.toml"
    path.write_text(f"[library]\ncells = {cells!r}\n".replace("'", '"') + layouts)
    return path


def test_form_tag_names_the_schematic_cells(tmp_path):
    assert datasheet_rows.form_tag(write_config(tmp_path, ["core", "match"], ["core"])) == \
        "extracted core, schematic match"
    assert datasheet_rows.form_tag(write_config(tmp_path, ["core", "match"], ["match"])) == \
        "extracted match, schematic core"
    assert datasheet_rows.form_tag(write_config(tmp_path, ["core", "match"], ["core", "match"])) == "extracted"
    assert datasheet_rows.form_tag(write_config(tmp_path, ["core", "match"], [])) == "schematic"
    with pytest.raises(ValueError, match="no \\[library\\] cells"):
        datasheet_rows.form_tag(write_config(tmp_path, [], []))


def test_default_tag_and_run_come_from_the_configuration(capsys, monkeypatch):
    monkeypatch.chdir(Path(__file__).resolve().parents[1])
    config = "tests/cases/datasheet/config.toml"
    assert datasheet_rows.main([config, str(CASES / "values.csv")]) == 0
    text = capsys.readouterr().out
    assert "| Gain | >= 9 dB | 10.0 | 12.0 | 13.0 | 1 | ss_hot | tt, ss_hot, ff_cold | extracted core, schematic match |" \
        in text
    assert "| Model | <= 1 | 0.25 | 0.25 | 0.25 | 0.75 | tt | tt | model |" in text
    assert text.rstrip().endswith(f"from signoff run {config}.")
    assert datasheet_rows.main([config, str(CASES / "values.csv"), "--tag", "extracted", "--run", "run 7"]) == 0
    text = capsys.readouterr().out
    assert "| ss_hot | tt, ss_hot, ff_cold | extracted |" in text and text.rstrip().endswith("from run 7.")


def test_not_measured_row_is_printed_as_such(tmp_path):
    text = (CASES / "values.csv").read_text().splitlines()
    (tmp_path / "values.csv").write_text("\n".join(line for line in text if not line.startswith("agreement")) + "\n")
    rows = datasheet_rows.read_rows(CASES / "rows.toml")
    table = datasheet_rows.table(rows, datasheet_rows.read_values(tmp_path / "values.csv"), "extracted", "run")
    assert "| Model | <= 1 | | | | not measured | | | |" in table


def test_configuration_without_library_fails(tmp_path, capsys):
    path = tmp_path / "config.toml"
    path.write_text('[[spec]]\nname = "gain"\nfigure = "sp.s21_db"\nmin = 9\n')
    assert datasheet_rows.main([str(path), str(CASES / "values.csv")]) == 1
    assert "no [library] cells" in capsys.readouterr().err
