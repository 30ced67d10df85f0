import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import netlist_forms  # noqa: E402
from netlist_forms import FormError, merge, parse_netlist, repeat  # noqa: E402

CASES = ROOT / "tests" / "cases"
ONE_INSTANCE = (CASES / "forms_one_instance.spice").read_text()
REPEATED = (CASES / "forms_repeated.spice").read_text()
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
RCFILE = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"

M1P = "XM1P[{}] X G S VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0"


def devices(text):
    return parse_netlist(text)[1]


# ONE INSTANCE TO REPEATED AND BACK

def test_repeat_then_merge_gives_the_original():
    names = ["XM1", "XM2", "XMB"]
    repeated = repeat(ONE_INSTANCE, names, [("XCWGS", "G", "S", "9f")])
    merged = merge(repeated, names, drop_loads=True)
    assert devices(merged) == devices(ONE_INSTANCE)
    assert merged == ONE_INSTANCE


def test_repeat_counts_and_widths():
    found = devices(repeat(ONE_INSTANCE, ["XM1", "XM2", "XMB"]))
    for name, count, width in (("XM1", 35, 4e-6), ("XM2", 35, 2e-6), ("XMB", 5, 4e-6)):
        copies = {key: value for key, value in found.items() if key.startswith(name + "[")}
        assert sorted(copies) == sorted(f"{name}[{index}]" for index in range(count))
        for nodes, model, parameters in copies.values():
            assert nodes == devices(ONE_INSTANCE)[name][0]
            assert model == "sg13_lv_nmos"
            assert parameters["w"] == pytest.approx(width, rel=1e-9)
            assert parameters["ng"] == 1
            assert parameters["pre_layout"] == 0
        assert name not in found
    assert found["XM1[0]"][2]["rfmode"] == 1
    assert "rfmode" not in found["XMB[0]"][2]
    assert found["XCEXT"] == devices(ONE_INSTANCE)["XCEXT"]


def test_repeat_writes_copies_in_place_and_loads_before_ends():
    lines = repeat(ONE_INSTANCE, ["XMB"], [("XCWGS", "G", "S", "9f")]).splitlines()
    start = lines.index("XMB[4] BD GB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 pre_layout=0")
    assert lines[start - 1].startswith("XCEXT ")
    assert [line.split()[0] for line in lines[start:start + 6]] == [f"XMB[{index}]" for index in (4, 3, 2, 1, 0)] + ["XRCHOKE"]
    assert lines[-3:] == ["XCWGS G S cparasitic C=9f", ".ends", ".end"]


def test_repeat_pre_layout_one():
    found = devices(repeat(ONE_INSTANCE, ["XM1"], pre_layout="1"))
    assert found["XM1[7]"][2]["pre_layout"] == 1


# REPEATED TO ONE INSTANCE

def test_merge_counts_and_widths():
    found = devices(merge(REPEATED, ["XM1P", "XM2P"]))
    assert found["XM1P"] == (["X", "G", "S", "VSS"], "sg13_lv_nmos",
                             {"w": pytest.approx(16e-6, rel=1e-9), "l": pytest.approx(0.13e-6), "ng": 4, "m": 1,
                              "rfmode": 1})
    assert found["XM2P"][2]["w"] == pytest.approx(4e-6, rel=1e-9)
    assert found["XM2P"][2]["ng"] == 2
    assert not [name for name in found if "[" in name]
    assert found["XCW1"][1] == "cparasitic"


def test_merge_keeps_pre_layout_on_request():
    assert "pre_layout" not in devices(merge(REPEATED, ["XM1P"]))["XM1P"][2]
    assert devices(merge(REPEATED, ["XM1P"], keep_pre_layout=True))["XM1P"][2]["pre_layout"] == 0


def test_merge_drops_loads_on_request():
    found = devices(merge(REPEATED, ["XM1P"], drop_loads=True))
    assert "XCW1" not in found and "XCW2" not in found
    assert "XCEXT" in found


def test_merge_then_repeat_gives_the_repeated_form():
    merged = merge(REPEATED, ["XM1P", "XM2P"], keep_pre_layout=True, drop_loads=True)
    again = repeat(merged, ["XM1P", "XM2P"], [("XCW1", "G", "S", "9f"), ("XCW2", "S", "X", "24f")])
    assert again == REPEATED


# XSCHEM'S OWN TEXT

def test_forms_match_xschem_netlist(tmp_path):
    assert shutil.which("xschem"), "xschem is not on PATH"
    assert RCFILE.is_file(), f"no xschemrc at {RCFILE}"
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    environment = dict(os.environ, HOME=str(home), PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(RCFILE), "--tcl", "set undo_type memory",
         "-o", str(tmp_path), str(CASES / "forms_repeated.sch")],
        env=environment, capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "forms_repeated.spice").read_text()
    text = text.replace("**.subckt", ".subckt").replace("**.ends", ".ends")

    merged = merge(text, ["XM1"], drop_loads=True)
    assert devices(merged)["XM1"][2] == {"w": pytest.approx(16e-6), "l": pytest.approx(0.13e-6), "ng": 4, "m": 1,
                                         "rfmode": 1}
    assert repeat(merged, ["XM1"], [("XCW1", "G", "S", "9f")]) == text


# REFUSALS

@pytest.mark.parametrize("odd", [3, 0])
def test_merge_refuses_copies_on_other_nodes(odd):
    text = REPEATED.replace(M1P.format(odd), M1P.format(odd).replace(" X G S ", " X G VSS "))
    with pytest.raises(FormError, match="connects"):
        merge(text, ["XM1P"])


@pytest.mark.parametrize("odd", [3, 0])
@pytest.mark.parametrize("width", ["8u", "2u"])
def test_merge_refuses_copies_of_another_size(odd, width):
    text = REPEATED.replace(M1P.format(odd), M1P.format(odd).replace("w=4u", f"w={width}"))
    with pytest.raises(FormError, match="differs"):
        merge(text, ["XM1P"])


def test_merge_accepts_one_size_written_two_ways():
    text = REPEATED.replace(M1P.format(2), M1P.format(2).replace("w=4u", "w=4e-6"))
    assert devices(merge(text, ["XM1P"]))["XM1P"][2]["w"] == pytest.approx(16e-6)


def test_merge_refuses_a_missing_index():
    text = REPEATED.replace(M1P.format(1) + "\n", "")
    with pytest.raises(FormError, match="indices"):
        merge(text, ["XM1P"])


@pytest.mark.parametrize("name", ["XM3P", "XM1"])
def test_merge_refuses_a_missing_device(name):
    with pytest.raises(FormError, match="no repeated device"):
        merge(REPEATED, [name])


@pytest.mark.parametrize("name", ["XM3", "XM1P"])
def test_repeat_refuses_a_missing_device(name):
    with pytest.raises(FormError, match="no device"):
        repeat(ONE_INSTANCE, [name])


@pytest.mark.parametrize("name, reason", [("XCEXT", "not a MOS"), ("XMP1", "m=2")])
def test_repeat_refuses_what_it_cannot_split(name, reason):
    with pytest.raises(FormError, match=reason):
        repeat(ONE_INSTANCE, [name])


@pytest.mark.parametrize("load, reason", [
    (("XCW1", "G", "NOWHERE", "9f"), "no net"),
    (("XCEXT", "G", "S", "9f"), "already"),
    (("CW1", "G", "S", "9f"), "start with X"),
    (("XCW1", "G", "S", "9x"), "not a number"),
    (("XCW1", "G", "S", "-9f"), "not positive"),
    (("XCW1", "G", "G", "9f"), "both ends"),
])
def test_repeat_refuses_bad_loads(load, reason):
    with pytest.raises(FormError, match=reason):
        repeat(ONE_INSTANCE, ["XM1"], [load])


@pytest.mark.parametrize("text", [
    ONE_INSTANCE.replace("XCEXT G S", "CEXT G S"),
    ONE_INSTANCE.replace("+", "").replace(".ends", "+ w=1u\n.ends"),
    ONE_INSTANCE.replace("w=140u", "w=140x"),
    ONE_INSTANCE.replace("w=140u l=0.13u", "w=140u Z l=0.13u"),
    ONE_INSTANCE.replace(".ends\n", ""),
    ONE_INSTANCE.replace(".subckt core G S D VSS\n", ""),
    ONE_INSTANCE + ONE_INSTANCE.replace(".end\n", ""),
    ONE_INSTANCE.replace("XCEXT", "XM2"),
])
def test_reader_refuses_garbled_netlists(text):
    with pytest.raises(ValueError):
        repeat(text, ["XM1"])


def test_engineering_numbers():
    assert netlist_forms.engineering(35 * 4e-6) == "140u"
    assert netlist_forms.engineering(0.13e-6) == "130n"
    assert netlist_forms.engineering(9.12e-15) == "9.12f"
    assert netlist_forms.engineering(2e6) == "2meg"
    assert netlist_forms.number(netlist_forms.engineering(3.3e-6)) == pytest.approx(3.3e-6, rel=1e-12)


# COMMAND LINE

def test_command_writes_its_own_first_line(tmp_path):
    output = tmp_path / "repeated.spice"
    assert netlist_forms.main(["repeat", str(CASES / "forms_one_instance.spice"), str(output),
                               "--device", "XM1", "--load", "XCWGS", "G", "S", "9f"]) == 0
    lines = output.read_text().splitlines()
    assert lines[0].startswith("* made by tools/netlist_forms.py repeat from ")
    assert sum(line.startswith("XM1[") for line in lines) == 35
    back = tmp_path / "merged.spice"
    assert netlist_forms.main(["merge", str(output), str(back), "--device", "XM1", "--drop-loads"]) == 0
    assert back.read_text().splitlines()[1:] == ONE_INSTANCE.splitlines()


@pytest.mark.parametrize("arguments", [
    ["repeat", "nofile.spice", "out.spice", "--device", "XM1"],
    ["repeat", str(CASES / "forms_one_instance.spice"), "out.spice", "--device", "XM9"],
    ["merge", str(CASES / "forms_repeated.spice"), "out.spice", "--device", "XM9P"],
])
def test_command_fails_and_writes_nothing(tmp_path, arguments, capsys):
    arguments = [str(tmp_path / argument) if argument.endswith(".spice") and "/" not in argument else argument
                 for argument in arguments]
    assert netlist_forms.main(arguments) == 1
    assert not (tmp_path / "out.spice").exists()
    assert "netlist_forms:" in capsys.readouterr().err
