import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from netlist_forms import number, parse_netlist  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
RCFILE = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"

PORTS = {
    "lna_core": ["G", "S", "D", "VDD", "VSS", "IREF"],
    "lna_core_diff": ["GP", "GN", "SP", "SN", "DP", "DN", "VDD", "VSS", "IREF"],
    "output_match": ["D", "RFOUT", "VSS"],
}

def repeated(name, count, nodes, width):
    """single fingers as xschem writes an instance array, XNAME[count-1] ... XNAME[0]"""
    return {f"{name}[{index}]": (nodes, "sg13_lv_nmos", width, "0.13u", 1) for index in range(count)}


# name: nodes, model, w, l, ng
# bias, decoupling and substrate ties, alike in both cores
BIAS = {
    "XRSHIFT": ("IREF GB VSS", "rhigh", "0.5u", "9u", None),
    "XMS": ("GB GB VSS VSS", "sg13_lv_nmos", "1u", "0.13u", 1),
    "XMCL": ("VSS VC IREF VDD", "sg13_lv_pmos", "4u", "0.13u", 1),
    "XCREF": ("GB VSS", "cap_cmim", "30u", "30u", None),
    "XMN": ("NC GB VSS VSS", "sg13_lv_nmos", "2u", "0.13u", 1),
    "XMNC": ("PG VC NC VSS", "sg13_lv_nmos", "1.4u", "0.13u", 1),
    "XMP1": ("PG PG VDD VDD", "sg13_lv_pmos", "48u", "0.5u", 4),
    "XMP2": ("ST PG VDD VDD", "sg13_lv_pmos", "48u", "0.5u", 4),
    "XMSU": ("VDD IREF ST VSS", "sg13_lv_nmos", "1u", "1u", 1),
    "XMC": ("ST ST SC VSS", "sg13_lv_nmos", "0.3u", "0.13u", 1),
    "XRSTACK": ("SC MT VSS", "rhigh", "0.5u", "4u", None),
    "XMT": ("MT GB VSS VSS", "sg13_lv_nmos", "4u", "0.13u", 1),
    "XRFILT": ("ST VC VSS", "rhigh", "0.5u", "20u", None),
    "XCVC": ("VC VSS", "cap_cmim", "30u", "30u", None),
    "XRCASC": ("VC CASC VSS", "rhigh", "0.5u", "5u", None),
    "XCCASC": ("CASC VSS", "cap_cmim", "30u", "30u", None),
    "XTIE1": ("VSS VSS", "ptap1", "1u", "1u", None),
    "XTIE2": ("VSS VSS", "ptap1", "1u", "1u", None),
    "XCBANK": ("VDD VSS", "cap_cmim", "50u", "50u", None),
    "XRDAMP": ("VDD DAMP VSS", "rhigh", "50u", "1u", None),
    "XCDAMP": ("DAMP VSS", "cap_cmim", "50u", "50u", None),
}

DEVICES = {
    "lna_core": {
        "XM1": ("X G S VSS", "sg13_lv_nmos", "140u", "0.13u", 35),
        "XM2": ("D CASC X VSS", "sg13_lv_nmos", "70u", "0.13u", 35),
        "XCEXT": ("G S", "cap_cmim", "10u", "10u", None),
        "XMB": ("BD GB VSS VSS", "sg13_lv_nmos", "20u", "0.13u", 5),
        "XMR": ("IREF VC BD VSS", "sg13_lv_nmos", "14u", "0.13u", 7),
        "XRCHOKE": ("GB G VSS", "rhigh", "0.5u", "6.2u", None),
        **BIAS,
    },
    "lna_core_diff": {
        **repeated("XM1P", 35, "XP GP SP VSS", "4u"),
        **repeated("XM1N", 35, "XN GN SN VSS", "4u"),
        **repeated("XM2P", 35, "DP CASC XP VSS", "2u"),
        **repeated("XM2N", 35, "DN CASC XN VSS", "2u"),
        **repeated("XMB", 5, "BD GB VSS VSS", "4u"),
        **repeated("XMR", 7, "IREF VC BD VSS", "2u"),
        "XCEXTP": ("GP SP", "cap_cmim", "10u", "10u", None),
        "XCEXTN": ("GN SN", "cap_cmim", "10u", "10u", None),
        "XRCHOKEP": ("GB GP VSS", "rhigh", "0.5u", "6.2u", None),
        "XRCHOKEN": ("GB GN VSS", "rhigh", "0.5u", "6.2u", None),
        "XTIE3": ("VSS VSS", "ptap1", "1u", "1u", None),
        **BIAS,
    },
    "output_match": {
        "XCD1": ("D RFOUT", "cap_cmim", "13.7u", "13.7u", None),
        "XCD2": ("SHUNT VSS", "cap_cmim", "13.3u", "13.3u", None),
        "XRCD2": ("RFOUT SHUNT VSS", "rsil", "2u", "2u", None),
    },
}

# parallel copies in the supply bank
MULTIPLIERS = {
    "lna_core": {"XCBANK": 1, "XRDAMP": 10, "XCDAMP": 8},
    "lna_core_diff": {"XCBANK": 1, "XRDAMP": 5, "XCDAMP": 4},
}


def netlist_command(cell, output):
    return [
        "xschem", "-n", "-s", "-q", "-x",
        "--rcfile", str(RCFILE),
        "--tcl", "set undo_type memory",
        "-o", str(output),
        f"xschem/{cell}.sch",
    ]


def run_netlister(cell, output, home):
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(home), PDK_ROOT=str(PDK_ROOT))
    return subprocess.run(
        netlist_command(cell, output), cwd=ROOT, env=environment,
        capture_output=True, text=True, timeout=120,
    )


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    assert shutil.which("xschem"), "xschem is not on PATH"
    assert RCFILE.is_file(), f"no xschemrc at {RCFILE}"
    home = tmp_path_factory.mktemp("home")
    output = tmp_path_factory.mktemp("netlist")
    parsed = {}
    for cell in PORTS:
        result = run_netlister(cell, output, home)
        assert result.returncode == 0, result.stderr
        path = output / f"{cell}.spice"
        assert path.is_file(), f"xschem wrote no {path.name}"

        # same step as the build
        subprocess.run(
            ["sed", "-i", r"s/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/", str(path)],
            check=True,
        )
        parsed[cell] = parse_netlist(path.read_text())
    return parsed


# NETLIST CONTENTS

@pytest.mark.parametrize("cell", PORTS)
def test_port_order(netlists, cell):
    ports, _ = netlists[cell]
    assert ports == PORTS[cell]


@pytest.mark.parametrize("cell", PORTS)
def test_device_names(netlists, cell):
    _, devices = netlists[cell]
    assert sorted(devices) == sorted(DEVICES[cell])


@pytest.mark.parametrize("cell, name", [(cell, name) for cell in DEVICES for name in DEVICES[cell]])
def test_device_matches_reference(netlists, cell, name):
    _, devices = netlists[cell]
    assert name in devices, f"{name} missing from {cell}"
    nodes, model, parameters = devices[name]
    expected_nodes, expected_model, width, length, fingers = DEVICES[cell][name]
    assert nodes == expected_nodes.split()
    assert model == expected_model
    if width is not None:
        assert parameters["w"] == pytest.approx(number(width), rel=1e-9)
        assert parameters["l"] == pytest.approx(number(length), rel=1e-9)
    if fingers is not None:
        assert parameters["ng"] == fingers
    if name in MULTIPLIERS.get(cell, {}):
        assert parameters["m"] == MULTIPLIERS[cell][name]


@pytest.mark.parametrize("name", ["XM1", "XM2"])
def test_rf_mode(netlists, name):
    _, devices = netlists["lna_core"]
    assert devices[name][2].get("rfmode") == 1


# The differential core is drawn in the form that is extracted: single fingers with the kit's
# extrinsic estimate off, RF mode only on the signal devices.
@pytest.mark.parametrize("prefix, rfmode", [("XM1P", 1), ("XM1N", 1), ("XM2P", 1), ("XM2N", 1), ("XMB", 0),
                                            ("XMR", 0)])
def test_repeated_fingers_as_extracted(netlists, prefix, rfmode):
    _, devices = netlists["lna_core_diff"]
    fingers = [parameters for name, (_, _, parameters) in devices.items() if name.startswith(prefix + "[")]
    assert fingers
    for parameters in fingers:
        assert parameters.get("rfmode") == rfmode
        assert parameters.get("pre_layout") == 0
        assert parameters.get("m") == 1


# FAILURES

def test_missing_schematic_fails(tmp_path):
    assert shutil.which("xschem"), "xschem is not on PATH"
    output = tmp_path / "netlist"
    result = run_netlister("nofile", output, tmp_path / "home")
    written = (output / "nofile.spice").is_file()
    assert result.returncode != 0 or not written


def test_parser_rejects_garbled_lines():
    with pytest.raises(ValueError):
        parse_netlist(".subckt cell A B\nXR1 A B rhigh w=0.5x\n.ends\n")
    with pytest.raises(ValueError):
        parse_netlist(".subckt cell A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(ValueError):
        parse_netlist("XR1 A B rhigh w=0.5u\n")


def test_number_suffixes():
    assert number("9.2u") == pytest.approx(9.2e-6, rel=1e-12)
    assert number("30e-6") == pytest.approx(30e-6, rel=1e-12)
    assert number("10f") == pytest.approx(1e-14, rel=1e-12)
    assert number("2meg") == pytest.approx(2e6, rel=1e-12)


@pytest.mark.parametrize("cell", ["lna_core", "lna_core_diff"])
def test_drawn_cores_carry_no_wire_loads(netlists, cell):
    _, devices = netlists[cell]
    assert not [name for name, (_, model, _) in devices.items() if model == "cparasitic"]
