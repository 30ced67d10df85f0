import json
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "layout_rules.py"
DRAW = ROOT / "tests" / "cases" / "draw_layouts.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

ACTIV = "1/0"
CONT = "6/0"
NSD_BLOCK = "7/21"
PSD = "14/0"
IND = "27/0"
NWELL = "31/0"
METAL = {1: "8/0", 2: "10/0", 3: "30/0", 4: "50/0", 5: "67/0"}
TOPMETAL2 = "134/0"


# LAYOUT PIECES

def merge(*parts):
    shapes = {}
    for part in parts:
        for layer, boxes in part.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def tie(x=0.0, y=0.0, contact=True):
    shapes = {ACTIV: [[x, y, x + 2, y + 2]], PSD: [[x - 0.2, y - 0.2, x + 2.2, y + 2.2]]}
    if contact:
        shapes[CONT] = [[x + 0.92, y + 0.92, x + 1.08, y + 1.08]]
    return shapes


def ring_tie(size, width=2.0):
    strips = [[0, 0, size, width], [0, size - width, size, size], [0, 0, width, size], [size - width, 0, size, size]]
    return {
        ACTIV: strips,
        PSD: [[x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2] for x1, y1, x2, y2 in strips],
        CONT: [[0.92, 0.92, 1.08, 1.08]],
    }


def nplus(x1, y1, x2, y2):
    return {ACTIV: [[x1, y1, x2, y2]]}


def off_axis_nplus(distance, angle=22.5):
    # Far corner of a 1 um square at this distance from the tie's corner at (2, 2). At 22.5
    # degrees a tie grown as an octagon reaches about 21.6 um, so these cases catch that.
    x = 2 + distance * math.cos(math.radians(angle))
    y = 2 + distance * math.sin(math.radians(angle))
    return nplus(x - 1, y - 1, x, y)


def lines(layer, first_width, gap, second_width=0.2, length=5.0, second_length=None):
    second_length = length if second_length is None else second_length
    x = first_width + gap
    return {layer: [[0, 0, first_width, length], [x, 0, x + second_width, second_length]]}


# CASES
# name: shapes, rule, whether that rule passes

CASES = {
    "lu_19um": (merge(tie(), nplus(18, 0, 21, 2)), "lu_b", True),
    "lu_21um": (merge(tie(), nplus(20, 0, 23, 2)), "lu_b", False),
    "lu_strip_far_end_25um": (merge(tie(), nplus(4, 0, 27, 2)), "lu_b", False),
    "lu_off_axis_19um": (merge(tie(), off_axis_nplus(19.0)), "lu_b", True),
    "lu_off_axis_21um": (merge(tie(), off_axis_nplus(21.0)), "lu_b", False),
    "lu_nplus_in_nwell": (merge(tie(), nplus(40, 0, 42, 2), {NWELL: [[39, -1, 43, 3]]}), "lu_b", True),
    "lu_pplus_far": (merge(tie(), nplus(40, 0, 42, 2), {PSD: [[39.8, -0.2, 42.2, 2.2]]}), "lu_b", True),
    "lu_nsd_block_far": (merge(tie(), nplus(40, 0, 42, 2), {NSD_BLOCK: [[39.8, -0.2, 42.2, 2.2]]}), "lu_b", True),
    "lu_tie_without_contact": (merge(tie(contact=False), nplus(4, 0, 6, 2)), "lu_b", False),
    "lu_tie_in_nwell": (merge(tie(), nplus(6, 0, 8, 2), {NWELL: [[-1, -1, 3, 3]]}), "lu_b", False),
    "lu_ring_centre_28um": (merge(ring_tie(60), nplus(29, 29, 31, 31)), "lu_b", False),
    "lu_ring_near_edge": (merge(ring_tie(60), nplus(4, 29, 21, 31)), "lu_b", True),

    "m2_wide_gap_0p25": (lines(METAL[2], 1.0, 0.25), "m2_wide_space", True),
    "m2_wide_gap_0p23": (lines(METAL[2], 1.0, 0.23), "m2_wide_space", False),
    "m2_two_wide_gap_0p25": (lines(METAL[2], 1.0, 0.25, 1.0), "m2_wide_space", True),
    "m2_two_wide_gap_0p23": (lines(METAL[2], 1.0, 0.23, 1.0), "m2_wide_space", False),
    "m2_narrow_gap_0p23": (lines(METAL[2], 0.38, 0.23), "m2_wide_space", True),
    "m2_just_wide_gap_0p23": (lines(METAL[2], 0.40, 0.23), "m2_wide_space", False),
    "m2_width_0p39_gap_0p23": (lines(METAL[2], 0.39, 0.23), "m2_wide_space", True),
    "m2_run_1p0_gap_0p23": (lines(METAL[2], 1.0, 0.23, second_length=1.0), "m2_wide_space", True),
    "m2_run_0p9_gap_0p23": (lines(METAL[2], 1.0, 0.23, second_length=0.9), "m2_wide_space", True),
    "m2_run_1p1_gap_0p23": (lines(METAL[2], 1.0, 0.23, second_length=1.1), "m2_wide_space", False),
    "m3_wide_gap_0p23": (lines(METAL[3], 1.0, 0.23), "m3_wide_space", False),
    "m4_wide_gap_0p23": (lines(METAL[4], 1.0, 0.23), "m4_wide_space", False),
    "m5_wide_gap_0p23": (lines(METAL[5], 1.0, 0.23), "m5_wide_space", False),
    "m1_wide_gap_0p23": (lines(METAL[1], 1.0, 0.23), "m1_wide_space", True),
    "m1_wide_gap_0p21": (lines(METAL[1], 1.0, 0.21), "m1_wide_space", False),
    "m1_just_wide_gap_0p21": (lines(METAL[1], 0.32, 0.21), "m1_wide_space", False),
    "m1_narrow_gap_0p21": (lines(METAL[1], 0.28, 0.21), "m1_wide_space", True),

    "m1_very_wide_gap_0p62": (lines(METAL[1], 12, 0.62, 12, 20), "m1_very_wide_space", True),
    "m1_very_wide_gap_0p5": (lines(METAL[1], 12, 0.5, 12, 20), "m1_very_wide_space", False),
    "m1_width_9_gap_0p5": (lines(METAL[1], 9, 0.5, 9, 20), "m1_very_wide_space", True),
    "m1_run_9_gap_0p5": (lines(METAL[1], 12, 0.5, 12, 20, 9), "m1_very_wide_space", True),
    "m4_very_wide_gap_0p62": (lines(METAL[4], 12, 0.62, 12, 20), "m4_very_wide_space", True),
    "m4_very_wide_gap_0p5": (lines(METAL[4], 12, 0.5, 12, 20), "m4_very_wide_space", False),

    "tm2_gap_5p2": (lines(TOPMETAL2, 6, 5.2, 2, 60), "tm2_wide_space", True),
    "tm2_gap_4p5": (lines(TOPMETAL2, 6, 4.5, 2, 60), "tm2_wide_space", False),
    "tm2_width_4_gap_4p5": (lines(TOPMETAL2, 4, 4.5, 2, 60), "tm2_wide_space", True),
    "tm2_run_45_gap_4p5": (lines(TOPMETAL2, 6, 4.5, 2, 60, 45), "tm2_wide_space", True),
    "tm2_in_ind_gap_4p5": (merge(lines(TOPMETAL2, 6, 4.5, 2, 60), {IND: [[-1, -1, 7, 61]]}), "tm2_wide_space", True),
}


def check_python():
    try:
        probe = subprocess.run([PYTHON_EXE, "-c", "import klayout.db"], capture_output=True, text=True)
    except OSError as error:
        pytest.fail(f"PYTHON_EXE {PYTHON_EXE} cannot run: {error}")
    if probe.returncode != 0:
        pytest.fail(f"PYTHON_EXE {PYTHON_EXE} has no klayout module: {probe.stderr}")


def draw(directory, cases):
    check_python()
    request = {str(directory / f"{name}.gds"): {"cell": cell, "shapes": shapes} for name, (cell, shapes) in cases.items()}
    subprocess.run([PYTHON_EXE, str(DRAW)], input=json.dumps(request), text=True, check=True)


def run_rules(gds, *extra):
    check_python()
    return subprocess.run([PYTHON_EXE, str(SCRIPT), str(gds), *extra], capture_output=True, text=True)


def counts(stdout):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", stdout, re.M)}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    directory = tmp_path_factory.mktemp("layout_rules")
    draw(directory, {name: ("top", shapes) for name, (shapes, _, _) in CASES.items()})
    return directory


# RULE CASES

@pytest.mark.parametrize("name", list(CASES))
def test_rule_case(drawn, name):
    _, rule, passes = CASES[name]
    result = run_rules(drawn / f"{name}.gds")
    found = counts(result.stdout)
    assert len(found) == 12, result.stdout + result.stderr
    assert {key for key, value in found.items() if value} == (set() if passes else {rule}), result.stdout
    assert result.returncode == (0 if passes else 1), result.stdout
    assert ("failed: " in result.stdout) != passes
    if not passes:
        assert result.stdout.splitlines()[-1] == f"failed: {rule}"


@pytest.mark.parametrize("name, report", [
    ("lu_21um", "lu_b = 1\n  at (22.000, 0.000) to (23.000, 2.000) um\n"),
    ("m2_wide_gap_0p23", "m2_wide_space = 1\n  at (1.000, 0.000) to (1.230, 5.000) um\n"),
    ("m2_two_wide_gap_0p23", "m2_wide_space = 1\n  at (1.000, 0.000) to (1.230, 5.000) um\n"),
    ("tm2_gap_4p5", "tm2_wide_space = 1\n  at (6.000, 0.000) to (10.500, 60.000) um\n"),
])
def test_violation_report(drawn, name, report):
    assert report in run_rules(drawn / f"{name}.gds").stdout


# INPUTS THAT MUST FAIL

def test_missing_gds(tmp_path):
    result = run_rules(tmp_path / "absent.gds")
    assert result.returncode == 2 and not counts(result.stdout)


def test_garbled_gds(tmp_path, drawn):
    text = tmp_path / "text.gds"
    text.write_text("not a stream file\n")
    truncated = tmp_path / "truncated.gds"
    whole = (drawn / "lu_ring_centre_28um.gds").read_bytes()
    truncated.write_bytes(whole[: len(whole) // 2])
    for path in (text, truncated):
        result = run_rules(path)
        assert result.returncode == 2 and not counts(result.stdout), path.name


def test_cell_choice(tmp_path):
    draw(tmp_path, {
        "named": ("lna_core", lines(METAL[2], 1.0, 0.25)),
        "no_layers": ("top", {"255/0": [[0, 0, 1, 1]]}),
    })
    assert run_rules(tmp_path / "named.gds", "--cell", "lna_core").returncode == 0
    assert run_rules(tmp_path / "named.gds", "--cell", "missing_cell").returncode == 2
    assert run_rules(tmp_path / "no_layers.gds").returncode == 2
