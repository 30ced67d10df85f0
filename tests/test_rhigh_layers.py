import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rhigh_layers.py"
DRAW = ROOT / "tests" / "cases" / "draw_layouts.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

GATPOLY, POLYRES, RES, EXTBLOCK, NSD = "5/0", "128/0", "24/0", "111/0", "7/0"

# an rhigh body 1 x 2 um with its heads, and an rsil body 2 x 2 um 10 um east with its marker
RHIGH = {GATPOLY: [[0, -0.35, 1, 0], [0, 2, 1, 2.35]], POLYRES: [[0, 0, 1, 2]]}
RSIL = {GATPOLY: [[10, -0.35, 12, 0], [10, 2, 12, 2.35]], POLYRES: [[10, 0, 12, 2]], RES: [[10, 0, 12, 2]]}


def draw(tmp_path, shapes, cell="c"):
    path = tmp_path / "in.gds"
    subprocess.run([PYTHON_EXE, str(DRAW)], input=json.dumps({str(path): {"cell": cell, "shapes": shapes}}),
                   text=True, check=True)
    return path


def boxes(path, layer, cell="c"):
    script = ("import klayout.db as db, sys\n"
              "ly = db.Layout(); ly.read(sys.argv[1]); n, d = map(int, sys.argv[2].split('/'))\n"
              "i = ly.find_layer(n, d)\n"
              "r = db.Region() if i is None else db.Region(ly.cell(sys.argv[3]).begin_shapes_rec(i)).merged()\n"
              "print([[round(v * ly.dbu, 3) for v in (b.left, b.bottom, b.right, b.top)]"
              " for b in (p.bbox() for p in r.each())])\n")
    out = subprocess.run([PYTHON_EXE, "-c", script, str(path), layer, cell], capture_output=True, text=True,
                         check=True)
    return sorted(json.loads(out.stdout))


def run(source, target, cell="c"):
    return subprocess.run([PYTHON_EXE, str(SCRIPT), "--cell", cell, str(source), str(target)],
                          capture_output=True, text=True)


def shapes_of(*parts):
    merged = {}
    for part in parts:
        for layer, rects in part.items():
            merged.setdefault(layer, []).extend(rects)
    return merged


def test_rhigh_gets_its_layers_and_rsil_keeps_its_own(tmp_path):
    source = draw(tmp_path, shapes_of(RHIGH, RSIL))
    target = tmp_path / "out.gds"
    done = run(source, target)
    assert done.returncode == 0, done.stderr
    assert "1 rhigh bodies" in done.stdout
    # the rhigh body and heads grown by 0.18 um; nothing over the rsil
    grown = [[-0.18, -0.53, 1.18, 2.53]]
    assert boxes(target, EXTBLOCK) == grown
    assert boxes(target, NSD) == grown


def test_rsil_alone_is_copied_unchanged(tmp_path):
    source = draw(tmp_path, RSIL)
    target = tmp_path / "out.gds"
    done = run(source, target)
    assert done.returncode == 0, done.stderr
    assert "0 rhigh bodies" in done.stdout
    assert boxes(target, EXTBLOCK) == [] and boxes(target, NSD) == []


def test_missing_cell_or_file_fails(tmp_path):
    source = draw(tmp_path, RHIGH)
    assert run(source, tmp_path / "out.gds", cell="nocell").returncode != 0
    assert run(tmp_path / "none.gds", tmp_path / "out.gds").returncode != 0
    assert not (tmp_path / "out.gds").exists()
