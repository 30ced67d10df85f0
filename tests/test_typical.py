import os
from pathlib import Path

import pytest

from tools import typical
from tools.typical import TypicalError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CONFIG = "tests/cases/typical_config.toml"


def plan_of_case():
    config = typical.load_config(CONFIG)
    pending = typical.pending_reasons((CASES / "typical_pending").read_text(), config)
    return typical.make_plan(config, pending)


def case(name):
    return (CASES / f"typical_config_{name}.out").read_text()


def judged(name, status=0):
    plan = plan_of_case()
    results, _ = typical.parse(case(name), plan.benches)
    return typical.judge_lines(plan, results, status)


# SIGNOFF'S OWN OUTPUT
# typical_sarwi.out is the output of signoff sim -j 2 signoff/sarwi.toml sp noise supply power tone twotone
# startup model --corner tt --samples 0, kept as printed.
def test_sarwi_output_known_answer():
    results, closing = typical.parse((CASES / "typical_sarwi.out").read_text(), ["sp", "noise", "twotone", "supply",
                                                                                 "tone", "startup", "power", "model"])
    assert len(results) == 18
    assert closing == "Schematic of output_match"
    s21, s11, k = results["s21"], results["s11"], results["stability_k"]
    assert (s21.status, s21.schematic, s21.value, s21.unit, s21.limit) == ("met", True, "12.38119", "dB", "at least 9")
    assert (s11.value, s11.limit) == ("-24.07619", "at most -9")
    assert (k.value, k.unit) == ("6.452523", "")
    assert results["power"].value == "0.9828571" and results["power"].unit == "mW"


def test_bench_line_of_a_bench_not_asked_for_fails():
    with pytest.raises(TypicalError, match="cannot read 'sp tt"):
        typical.parse((CASES / "typical_sarwi.out").read_text(), ["noise", "twotone", "supply", "tone", "startup",
                                                                  "power", "model"])


# CONFIGURATION AND OPEN ITEMS
def test_plan_of_the_case():
    plan = plan_of_case()
    assert plan.config.name == "typical_config"
    assert plan.benches == ["power", "sp"]
    assert [row.name for row in plan.rows] == ["gain", "match", "power", "power_stretch"]
    assert plan.waiting == {"agreement": "the model and its bench are not built yet"}
    assert set(plan.left_out) == {"gain_mismatch", "cold_gain"}


def test_row_without_bench_or_pending_row_fails():
    config = typical.load_config(CONFIG)
    with pytest.raises(TypicalError, match="agreement reads model.error_db"):
        typical.make_plan(config, typical.pending_reasons("other:spec:agreement  of another configuration\n", config))


def test_pending_wildcard():
    config = typical.load_config(CONFIG)
    pending = typical.pending_reasons("typical_*:spec:agr*  the model is not built yet\n", config)
    assert typical.pending_reason(pending, "agreement") == "the model is not built yet"
    assert typical.pending_reason(pending, "gain") is None


def test_missing_configuration_fails():
    with pytest.raises(TypicalError, match="nothing.toml"):
        typical.load_config("tests/cases/nothing.toml")


# VERDICTS
def test_all_met():
    lines, notes, problems = judged("met")
    assert problems == []
    table = {line[0]: line for line in lines}
    assert table["gain"] == ["gain", "Gain at 2.44 GHz", "12.5 dB", "at least 9 dB", "schematic", "met"]
    assert table["power"][4:] == ["configured", "met"]
    assert table["power_stretch"][5] == "missed (stretch)"
    assert table["agreement"][2:] == ["", "at most 1 dB", "", "open"]
    assert table["match"][1].endswith("...") and len(table["match"][1]) <= typical.ABOUT_WIDTH
    assert "agreement is open, with no bench yet: the model and its bench are not built yet" in notes
    assert any("gain_mismatch" in note and "mismatch over 20 samples" in note for note in notes)


def test_garbled_line_fails():
    with pytest.raises(TypicalError, match="line 3: cannot read"):
        typical.parse(case("garbled"), ["power", "sp"])


def test_missing_row_fails():
    lines, _, problems = judged("missing", status=0)
    assert problems == ["signoff sim printed no line for the row power"]
    assert ["power", "power.power_mw", "", "at most 2 mW", "", "no line"] in lines


def test_missed_row_fails():
    _, _, problems = judged("missed", status=1)
    assert problems == ["the row match is missed"]


def test_failed_bench_fails():
    _, notes, problems = judged("fault", status=1)
    assert problems == ["the row gain is not measured", "the row match is not measured"]
    assert any(note.startswith("gain: 1 of 1 runs gave no value") for note in notes)


def test_unexplained_exit_fails():
    _, _, problems = judged("met", status=1)
    assert problems == ["signoff sim exited 1, and no row line says why"]


def test_no_closing_line_fails():
    with pytest.raises(TypicalError, match="no closing line"):
        typical.parse(case("met").rsplit("Not a sign-off", 1)[0], ["power", "sp"])


def test_pending_miss_is_open():
    plan = plan_of_case()
    plan.pending["match"] = "the match waits for its layout"
    results, _ = typical.parse(case("missed"), plan.benches)
    lines, notes, problems = typical.judge_lines(plan, results, 1)
    assert problems == []
    assert [line[5] for line in lines if line[0] == "match"] == ["missed, open"]
    assert "match is on signoff/pending: the match waits for its layout" in notes


# WHOLE JOB WITH A STAND-IN FOR SIGNOFF
def fake_signoff(folder, output, status=0):
    folder.mkdir(exist_ok=True)
    script = folder / "signoff"
    script.write_text(f'#!/bin/sh\necho "$@" > {folder}/arguments\ncat {output}\nexit {status}\n')
    script.chmod(0o755)
    return folder / "arguments"


@pytest.mark.parametrize("name, status, code", [("met", 0, 0), ("missing", 0, 1), ("garbled", 0, 1),
                                                ("missed", 1, 1)])
def test_main(tmp_path, monkeypatch, capsys, name, status, code):
    arguments = fake_signoff(tmp_path / "bin", CASES / f"typical_config_{name}.out", status)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    out = tmp_path / "out"
    assert typical.main([CONFIG, "--jobs", "4", "--out", str(out), "--pending", str(CASES / "typical_pending")]) == code
    assert arguments.read_text().split() == ["sim", CONFIG, "power", "sp", "--corner", "tt", "--samples", "0",
                                             "-j", "4", "--out", str(out / "typical_config")]
    shown = capsys.readouterr().out
    assert ("typical: FAILED" in shown) == bool(code)
    assert (out / "typical_config.log").is_file()
    if name == "met":
        assert "typical_config (tests/cases/typical_config.toml, corner tt)" in shown
        assert "agreement is open" in shown
