import dataclasses
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import figures as figures_module  # noqa: E402
import forms_record  # noqa: E402
from forms_record import CORNERS, RecordError  # noqa: E402

ONE_INSTANCE_CORE = """.subckt lna_core G S D VDD VSS IREF
XM1 X G S VSS sg13_lv_nmos w=140u l=0.13u ng=35 m=1 rfmode=1
XM2 D CASC X VSS sg13_lv_nmos w=70u l=0.13u ng=35 m=1 rfmode=1
XMB BD GB VSS VSS sg13_lv_nmos w=20u l=0.13u ng=5 m=1
XMR IREF VC BD VSS sg13_lv_nmos w=14u l=0.13u ng=7 m=1
.ends
"""


def figures(s21, s11, nf):
    return {"s21_db": s21, "s11_band_db": s11, "nf_db": nf}


def write_runs(out, values, cells):
    for corner in CORNERS:
        s21, s11, nf = values[corner]
        for bench, text in (("sp", f"s21_db = {s21}\ns11_band_db = {s11}\n"), ("noise", f"nf_db = {nf}\n")):
            folder = out / "spec" / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.log").write_text("Circuit: * run\n" + text)
            (folder / "cells.spice").write_text(cells)


def repeated_cells():
    text = forms_record.netlist_forms.repeat(ONE_INSTANCE_CORE, list(forms_record.REPEATED), forms_record.LOADS)
    return "* The cells of bench sp\n* lna_core\n" + text


# DIFFERENCES

def test_differences_are_repeated_less_extracted():
    repeated = {corner: figures(12.5, -20.0, 2.5) for corner in CORNERS}
    extracted = {corner: figures(12.0, -24.0, 2.75) for corner in CORNERS}
    lines = forms_record.table(repeated, extracted)
    difference = next(line for line in lines if line.startswith("tt ") and "difference" in line)
    assert difference.split()[-3:] == ["+0.50", "+4.00", "-0.25"]
    assert "S21 (dB), repeated schematic less extracted: +0.50 to +0.50" in lines


@pytest.mark.parametrize("order", [1, -1])
def test_difference_range_in_either_order(order):
    steps = [0.3, -0.2, 0.1, 0.0, -0.1][::order]
    repeated = {corner: figures(12 + step, -20.0, 2.5) for corner, step in zip(CORNERS, steps)}
    extracted = {corner: figures(12.0, -20.0, 2.5) for corner in CORNERS}
    assert "S21 (dB), repeated schematic less extracted: -0.20 to +0.30" in forms_record.table(repeated, extracted)


# RUNS

def test_read_runs(tmp_path):
    write_runs(tmp_path, {corner: (12.4, -24.1, 2.52) for corner in CORNERS}, repeated_cells())
    found = forms_record.read_runs(tmp_path)
    assert found["ss_hot"] == figures(12.4, -24.1, 2.52)


def test_read_runs_fails_on_a_missing_figure(tmp_path):
    write_runs(tmp_path, {corner: (12.4, -24.1, 2.52) for corner in CORNERS}, repeated_cells())
    (tmp_path / "spec" / "noise" / "ff_cold" / "run.log").write_text("Circuit: * run\nnf_db = nan\n")
    with pytest.raises(RecordError):
        forms_record.read_runs(tmp_path)
    (tmp_path / "spec" / "noise" / "ff_cold" / "run.log").unlink()
    with pytest.raises(RecordError, match="missing"):
        forms_record.read_runs(tmp_path)


def test_check_cells_takes_the_repeated_core(tmp_path):
    write_runs(tmp_path, {corner: (12.4, -24.1, 2.52) for corner in CORNERS}, repeated_cells())
    forms_record.check_cells(tmp_path, extracted=False)
    with pytest.raises(RecordError, match="not the extraction"):
        forms_record.check_cells(tmp_path, extracted=True)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("XMR[6] ", "XMS[6] "),
    lambda text: text.replace("XCWSX S X cparasitic C=24.07f\n", ""),
    lambda text: "* lna_core\n" + ONE_INSTANCE_CORE,
    lambda text: text + text,
])
def test_check_cells_refuses_another_core(tmp_path, change):
    write_runs(tmp_path, {corner: (12.4, -24.1, 2.52) for corner in CORNERS}, change(repeated_cells()))
    with pytest.raises(RecordError):
        forms_record.check_cells(tmp_path, extracted=False)


def test_loads_join_nets_of_the_core():
    nets = {"G", "S", "X", "D", "CASC", "VSS"}
    assert len({load[0] for load in forms_record.LOADS}) == len(forms_record.LOADS)
    for _, first, second, capacitance in forms_record.LOADS:
        assert {first, second} <= nets
        assert 0.1e-15 < forms_record.netlist_forms.number(capacitance) < 30e-15


# SARWI_DIFF: SCRATCH NETLIST

DIFF = forms_record.DESIGNS["sarwi_diff"]
DIFF_CASES = ROOT / "tests" / "cases" / "forms_record"
BALANCE_CASES = ROOT / "tests" / "cases" / "balance_record" / "sp"


def diff_source(loads=True):
    text = (DIFF_CASES / "lna_core_diff.spice").read_text()
    if not loads:
        text = "".join(line for line in text.splitlines(keepends=True) if " cparasitic " not in line)
    return text


def diff_loads(text):
    core = forms_record.netlist_forms.read_subcircuit(text)
    return sorted(device.line() for device in core.devices() if device.model == "cparasitic")


def test_diff_scratch_gets_the_typed_loads_whether_or_not_the_source_has_them():
    with_loads = forms_record.scratch_core(diff_source(), DIFF)
    without = forms_record.scratch_core(diff_source(loads=False), DIFF)
    assert with_loads == without
    assert len(diff_loads(without)) == 19
    assert "XCWCASC CASC VSS cparasitic C=24f" in diff_loads(without)
    assert "XCWGXN GN XN cparasitic C=2.6f" in diff_loads(without)
    assert with_loads.count("sg13_lv_nmos") == diff_source().count("sg13_lv_nmos")


def test_diff_scratch_from_one_instance_a_device():
    merged = forms_record.netlist_forms.merge(diff_source(loads=False), list(DIFF.repeated))
    assert "XM1P[0]" not in merged
    assert forms_record.scratch_core(merged, DIFF) == forms_record.scratch_core(diff_source(), DIFF)


@pytest.mark.parametrize("old, new, message", [
    ("XCWCASC CASC VSS cparasitic C=24f", "XCWCASC CASC VSS cparasitic C=17.78f", "XCWCASC is CASC VSS 17.78 fF"),
    ("XCWXN XN VSS cparasitic", "XCWXN XN GN cparasitic", "XCWXN is XN GN"),
    ("XCWDN DN VSS cparasitic C=4.4f\n", "", "XCWDN is missing"),
    (".ends", "XCWGD GP DP cparasitic C=1f\n.ends", "XCWGD is not typed"),
    ("XCWSP SP", "XCWSPX SP", "XCWSP is missing; XCWSPX is not typed"),
])
def test_diff_scratch_refuses_a_load_list_that_differs(old, new, message):
    text = diff_source()
    assert old in text
    with pytest.raises(RecordError, match=message):
        forms_record.scratch_core(text.replace(old, new, 1), DIFF)


@pytest.mark.parametrize("old, new, message", [
    ("XM1N[7] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0\n", "", "34 copies of XM1N"),
    ("XMB[2] BD GB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=0 pre_layout=0",
     "XMB[2] BD GB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=0 pre_layout=1", "XMB: copies not all"),
    (".ends\n", "", "no .ends"),
])
def test_diff_scratch_refuses_another_core(old, new, message):
    with pytest.raises((RecordError, ValueError), match=message):
        forms_record.scratch_core(diff_source().replace(old, new, 1), DIFF)


def test_diff_loads_join_nets_of_the_core():
    core = forms_record.netlist_forms.read_subcircuit(diff_source())
    assert len({load[0] for load in DIFF.loads}) == len(DIFF.loads) == 19
    for _, first, second, capacitance in DIFF.loads:
        assert {first, second} <= core.nets()
        assert 1e-15 < forms_record.netlist_forms.number(capacitance) < 30e-15


# SARWI_DIFF: CONFIGURATION AND CORES

DRAWN = """[library]
cells = ["lna_core_diff", "output_match"]
schematic = "build/xschem/{cell}.spice"
"""


@pytest.mark.parametrize("text, drawn", [
    (DRAWN, False),
    (DRAWN + '\n[[cell]]\nname = "lna_core_diff"\nlayout = "build/layout/lna_core_diff.gds"\n', True),
    (DRAWN + '\n[[cell]]\nname = "output_match"\nlayout = "build/layout/output_match.gds"\n', False),
    (DRAWN.replace('schematic =', 'layout = "build/layout/{cell}.gds"\nschematic =')
     + '\n[[cell]]\nname = "lna_core_diff"\nlayout = ""\n', False),
    (DRAWN.replace('"lna_core_diff", ', "") + '\n[[cell]]\nname = "lna_core_diff"\nlayout = "core.gds"\n', False),
    ("[library\n", False),
])
def test_check_drawn(tmp_path, text, drawn):
    path = tmp_path / "sarwi_diff.toml"
    path.write_text(text)
    if drawn:
        assert forms_record.check_drawn(path, "lna_core_diff") == "build/layout/lna_core_diff.gds"
    else:
        with pytest.raises(RecordError):
            forms_record.check_drawn(path, "lna_core_diff")


def test_check_drawn_on_a_missing_configuration(tmp_path):
    with pytest.raises(RecordError, match="nokit.toml"):
        forms_record.check_drawn(tmp_path / "nokit.toml", "lna_core_diff")


def diff_cells():
    return "* The cells of bench sp\n* lna_core_diff\n" + forms_record.scratch_core(diff_source(loads=False), DIFF)


EXTRACTED_DIFF = """* The cells of bench sp
* lna_core_diff, extracted by Magic
.subckt lna_core_diff GP GN SP SN DP DN VDD VSS IREF
X0 XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 pre_layout=0
Cw1 GP SP 9.3f
.ends lna_core_diff
"""


def test_check_core_takes_each_form(tmp_path):
    schematic, extracted = tmp_path / "schematic.spice", tmp_path / "extracted.spice"
    schematic.write_text(diff_cells())
    extracted.write_text(EXTRACTED_DIFF)
    forms_record.check_core(schematic, DIFF, "schematic")
    forms_record.check_core(extracted, DIFF, "extracted")
    with pytest.raises(RecordError, match="not the extraction"):
        forms_record.check_core(schematic, DIFF, "extracted")
    with pytest.raises(RecordError, match="copies of XM1P"):
        forms_record.check_core(extracted, DIFF, "schematic")
    extracted.write_text(EXTRACTED_DIFF.replace("lna_core_diff, extracted", "lna_core, extracted"))
    with pytest.raises(RecordError, match="not the extraction"):
        forms_record.check_core(extracted, DIFF, "extracted")


def test_check_core_in_a_dry_run(tmp_path):
    reference = forms_record.netlist_forms.read_subcircuit(forms_record.core_text(DIFF_CASES / "lna_core_diff.spice",
                                                                                  DIFF.cell))
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench sp\n* lna_core_diff\n" + diff_source())
    forms_record.check_core(path, DIFF, "reference", reference)
    path.write_text("* The cells of bench sp\n* lna_core_diff\n" + diff_source().replace(" R=196 ", " r=196 "))
    forms_record.check_core(path, DIFF, "reference", reference)
    path.write_text(diff_cells().replace("C=9f", "C=9.5f", 1))
    with pytest.raises(RecordError, match="is not build/xschem/lna_core_diff.spice"):
        forms_record.check_core(path, DIFF, "reference", reference)


# SARWI_DIFF: FIGURES AND TABLE

def diff_figures(sdd21, sdd11, nf, centre):
    return {"sdd21_db": sdd21, "sdd11_band_db": sdd11, "nf_db": nf, "sdd11_centre_ghz": centre}


def write_diff_runs(out, values, cells):
    for corner in CORNERS:
        sdd21, sdd11, nf, centre = values[corner]
        texts = (("sp", f"sdd21_db = {sdd21}\nsdd11_band_db = {sdd11}\nsdd11_centre_ghz = {centre}\n"),
                 ("noise", f"nf_db = {nf}\n"))
        for bench, text in texts:
            folder = out / "spec" / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.log").write_text("Circuit: * run\n" + text)
            (folder / "cells.spice").write_text(cells)


def test_diff_table_known_values():
    schematic = {corner: diff_figures(13.41, -22.2, 2.47, 2.43) for corner in CORNERS}
    extracted = {corner: diff_figures(12.91, -25.2, 2.52, 2.405) for corner in CORNERS}
    lines = forms_record.table(schematic, extracted, DIFF)
    assert lines[0].split()[:4] == ["corner", "form", "Sdd21", "(dB)"]
    tt = [line.split() for line in lines if line.startswith("tt ")]
    assert tt[0] == ["tt", "schematic", "13.41", "-22.20", "2.47", "2.430"]
    assert tt[1] == ["tt", "extracted", "12.91", "-25.20", "2.52", "2.405"]
    assert tt[2] == ["tt", "difference", "+0.50", "+3.00", "-0.05", "+0.025"]
    assert "match centre (GHz), schematic less extracted: +0.025 to +0.025" in lines


@pytest.mark.parametrize("order", [1, -1])
def test_diff_difference_range_in_either_order(order):
    steps = [0.012, -0.02, 0.0, 0.005, -0.01][::order]
    schematic = {corner: diff_figures(13.0, -20.0, 2.5, 2.43 + step) for corner, step in zip(CORNERS, steps)}
    extracted = {corner: diff_figures(13.0, -20.0, 2.5, 2.43) for corner in CORNERS}
    lines = forms_record.table(schematic, extracted, DIFF)
    assert "match centre (GHz), schematic less extracted: -0.020 to +0.012" in lines
    assert "Sdd21 (dB), schematic less extracted: +0.00 to +0.00" in lines


def test_diff_read_runs(tmp_path):
    write_diff_runs(tmp_path, {corner: (13.4, -22.2, 2.47, 2.435) for corner in CORNERS}, diff_cells())
    assert forms_record.read_runs(tmp_path, DIFF)["ff_cold"] == diff_figures(13.4, -22.2, 2.47, 2.435)
    forms_record.check_cells(tmp_path, False, DIFF)
    with pytest.raises(RecordError, match="not the extraction"):
        forms_record.check_cells(tmp_path, True, DIFF)


@pytest.mark.parametrize("text", ["sdd11_centre_ghz = 2.4x\n", "sdd11_centre_ghz = nan\n", "skipped\n"])
def test_diff_read_runs_fails_on_a_garbled_centre(tmp_path, text):
    write_diff_runs(tmp_path, {corner: (13.4, -22.2, 2.47, 2.435) for corner in CORNERS}, diff_cells())
    log = tmp_path / "spec" / "sp" / "ss_cold" / "run.log"
    log.write_text(log.read_text().replace("sdd11_centre_ghz = 2.435\n", text))
    with pytest.raises(RecordError, match="ss_cold"):
        forms_record.read_runs(tmp_path, DIFF)


# SARWI_DIFF: BALANCE OVER SAMPLES

SMALL = dataclasses.replace(DIFF, samples=3)


def write_samples(out, cells, shift=None):
    """The three balance cases at every corner, each corner's balance lowered by its own shift."""
    shift = shift or {corner: 0.0 for corner in CORNERS}
    for corner in CORNERS:
        folder = forms_record.sample_folder(out, corner) / "spec" / "sp"
        for sample in (1, 2, 3):
            source = BALANCE_CASES / f"tt_sample_{sample}"
            run = folder / f"{corner}_sample_{sample}"
            run.mkdir(parents=True)
            shutil.copyfile(source / "run.sp", run / "run.sp")
            log = source / "run.log"
            value = figures_module.read_named(log, ["conversion_db"])["conversion_db"] - shift[corner]
            lines = [f"conversion_db = {value!r}" if line.startswith("conversion_db = ") else line
                     for line in log.read_text().splitlines()]
            (run / "run.log").write_text("\n".join(lines) + "\n")
            (run / "cells.spice").write_text(cells)


def test_balance_known_answer(tmp_path):
    write_samples(tmp_path / "schematic", diff_cells(), dict(zip(CORNERS, (0.0, 1.0, 2.0, 3.0, 4.0))))
    rows = forms_record.read_balance(tmp_path / "schematic", SMALL, "schematic")
    assert rows["tt"] == {"worst": 35.5, "sample": 2, "mean": pytest.approx(38.1667, abs=1e-4)}
    assert rows["ff_cold"]["worst"] == pytest.approx(31.5)


@pytest.mark.parametrize("other", [1, 3])
def test_worst_sample_in_either_order(tmp_path, other):
    write_samples(tmp_path / "schematic", diff_cells())
    folder = forms_record.sample_folder(tmp_path / "schematic", "ss_hot") / "spec" / "sp"
    first, second = folder / "ss_hot_sample_2" / "run.log", folder / f"ss_hot_sample_{other}" / "run.log"
    one, two = first.read_text(), second.read_text()
    first.write_text(two)
    second.write_text(one)
    rows = forms_record.read_balance(tmp_path / "schematic", SMALL, "schematic")
    assert (rows["ss_hot"]["worst"], rows["ss_hot"]["sample"]) == (35.5, other)
    assert (rows["tt"]["worst"], rows["tt"]["sample"]) == (35.5, 2)


def test_balance_table_signs():
    schematic = {corner: {"worst": 55.1, "sample": 18, "mean": 60.0} for corner in CORNERS}
    extracted = {corner: {"worst": 52.6, "sample": 7, "mean": 61.5} for corner in CORNERS}
    extracted["ss_cold"] = {"worst": 56.1, "sample": 3, "mean": 59.0}
    lines = forms_record.balance_table(schematic, extracted, DIFF)
    tt = [line.split() for line in lines if line.startswith("tt ")]
    assert tt == [["tt", "schematic", "55.10", "18", "60.00"], ["tt", "extracted", "52.60", "7", "61.50"],
                  ["tt", "difference", "+2.50", "-1.50"]]
    assert "worst balance of 20 samples, schematic less extracted: -1.00 to +2.50" in lines


@pytest.mark.parametrize("damage, message", [
    (lambda folder: shutil.rmtree(folder / "ff_cold_sample_2"), "2 sample runs, 3 expected"),
    (lambda folder: (folder / "ff_cold_sample_3").rename(folder / "ff_cold_sample_4"), "1 to 3 expected"),
    (lambda folder: (folder / "ff_cold_sample_1").rename(folder / "tt_sample_1"), "another corner"),
    (lambda folder: (folder / "ff_cold_sample_1" / "run.log").write_text("conversion_db = 4x\n"), "ff_cold_sample_1"),
    (lambda folder: (folder / "ff_cold_sample_1" / "run.log").write_text("sdd21_db = 13\n"), "conversion_db"),
    (lambda folder: (folder / "ff_cold_sample_2" / "cells.spice").unlink(), "missing"),
    (lambda folder: (folder / "ff_cold_sample_2" / "cells.spice").write_text(EXTRACTED_DIFF), "copies of XM1P"),
    (lambda folder: (folder / "ff_cold_sample_2" / "run.sp").write_text("* run\n.option seed=12\n"), "seed=2$"),
])
def test_balance_fails_on_a_missing_or_garbled_sample(tmp_path, damage, message):
    write_samples(tmp_path / "schematic", diff_cells())
    damage(forms_record.sample_folder(tmp_path / "schematic", "ff_cold") / "spec" / "sp")
    with pytest.raises(RecordError, match=message):
        forms_record.read_balance(tmp_path / "schematic", SMALL, "schematic")


def test_balance_fails_when_a_corner_never_ran(tmp_path):
    write_samples(tmp_path / "schematic", diff_cells())
    shutil.rmtree(forms_record.sample_folder(tmp_path / "schematic", "ss_hot_bcs"))
    with pytest.raises(RecordError, match="0 sample runs"):
        forms_record.read_balance(tmp_path / "schematic", SMALL, "schematic")


# COMMAND LINE

@pytest.mark.parametrize("arguments", [
    ["--design", "sarwi_diff", "--dry-run", "--record", str(ROOT / "records" / "forms_sarwi_diff.txt")],
    ["--design", "sarwi_diff", "--store", "/tmp"],
    ["--design", "sarwi_diff", "--store", str(ROOT / "build")],
])
def test_refused_before_any_run(monkeypatch, capsys, arguments):
    monkeypatch.setattr(sys, "argv", ["forms_record.py", *arguments])
    monkeypatch.setattr(forms_record, "make_record", lambda *anything: pytest.fail("the record ran"))
    assert forms_record.main() == 1
    assert capsys.readouterr().err.startswith("forms_record: ")


def test_undrawn_core_fails_before_any_run(tmp_path, monkeypatch):
    config = tmp_path / "sarwi_diff.toml"
    config.write_text(DRAWN)
    monkeypatch.setattr(forms_record.Design, "config", property(lambda design: config))
    monkeypatch.setattr(forms_record, "simulate", lambda *anything, **options: pytest.fail("a run started"))
    store = tmp_path / "store"
    store.mkdir()
    (store / "kept").write_text("")
    with pytest.raises(RecordError, match="no layout for lna_core_diff"):
        forms_record.make_record(DIFF, store)
    assert (store / "kept").is_file()
