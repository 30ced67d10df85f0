import cmath
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import coupling_sweep  # noqa: E402
from coupling_sweep import CORNERS, SWEEPS, SweepError  # noqa: E402

EXTRACTED_CELLS = "* The cells of bench sp\n* lna_core_diff, extracted by Magic\n.subckt lna_core_diff GP GN\n"
SCHEMATIC_CELLS = "* The cells of bench sp\n.subckt lna_core_diff GP GN\n"


def figures_at(name, value, corner):
    """distinct figures for every point, so a row read from the wrong folder shows"""
    index = [value for _, _, values in SWEEPS for value in values].index(value)
    index += 10 * (name == "lreturn") + 20 * (name == "kheld")
    offset = 0.5 if corner == "ss_hot_bcs" else 0.0
    return {"sdd21_db": 10 + index + offset, "sdd11_band_db": -20 - index - offset,
            "sdd11_centre_ghz": 2.4 + 0.005 * index, "sdd12_db": -40 + 0.1 * index, "scc21_db": -3 - index,
            "kdd_min": 5 + index, "deltadd_max": 0.99 + 0.0001 * index, "kcc_min": 20 + index,
            "deltacc_max": 0.98 + 0.0001 * index, "nf_db": 2.5 + 0.001 * index + offset}


def write_runs(store, drop=None, cells=EXTRACTED_CELLS, change=None):
    for sweep in SWEEPS:
        for value in sweep.values:
            for corner in CORNERS:
                found = figures_at(sweep.name, value, corner)
                if change and change[:3] == (sweep.name, value, corner):
                    found[change[3]] = change[4]
                for bench, names in coupling_sweep.FIGURES.items():
                    folder = store / sweep.name / "spec" / bench / f"{corner}_{sweep.name}_{value}"
                    folder.mkdir(parents=True)
                    deck = f"* run\n.param {sweep.parameter}={value}\n.include cells.spice\n"
                    if sweep.name == "kheld":
                        deck += "".join(f"X{index} A B C inductor_ct_q10 {line} k={{kcoupling}}\n"
                                        for index, line in enumerate(coupling_sweep.HELD_LINES))
                    (folder / "run.sp").write_text(deck)
                    (folder / "cells.spice").write_text(cells)
                    lines = []
                    for figure in names:
                        if (sweep.name, value, corner, figure) == drop:
                            continue
                        lines.append(f"{figure} = {found[figure]:.10e}")
                    (folder / "run.log").write_text("Doing analysis\n" + "\n".join(lines) + "\n")


# KNOWN ANSWERS
def test_table_of_known_figures(tmp_path):
    write_runs(tmp_path)
    lines = coupling_sweep.table(coupling_sweep.read_sweeps(tmp_path))
    assert lines[0].split()[:3] == ["parameter", "value", "corner"]
    rows = [line.split() for line in lines[1:] if line]
    assert len(rows) == sum(len(sweep.values) for sweep in SWEEPS) * len(CORNERS)

    # kcoupling 0.6 is the fourth value and lreturn 0.5n the eighth; kheld adds 20 to kcoupling's
    assert ["kcoupling", "0.6", "ss_hot_bcs", "13.50", "3.003", "-23.50", "2.415", "-39.70", "-6.00", "8.00",
            "23.00", "0.9903", "0.9803"] in rows
    assert ["lreturn", "0.5n", "tt", "27.00", "2.517", "-37.00", "2.485", "-38.30", "-20.00", "22.00", "37.00",
            "0.9917", "0.9817"] in rows
    assert ["kheld", "0.3", "tt", "30.00", "2.520", "-40.00", "2.500", "-38.00", "-23.00", "25.00", "40.00",
            "0.9920", "0.9820"] in rows
    assert rows[0][:3] == ["kcoupling", "0.3", "tt"]
    assert rows[-1][:3] == ["kheld", "0.7", "ss_hot_bcs"]


def test_sweeps_are_the_planned_points():
    assert [(sweep.name, sweep.parameter, sweep.values) for sweep in SWEEPS] == [
        ("kcoupling", "kcoupling", ("0.3", "0.4", "0.5", "0.6", "0.7")),
        ("lreturn", "lreturn", ("0n", "0.25n", "0.5n", "1n")),
        ("kheld", "kcoupling", ("0.3", "0.4", "0.5", "0.6", "0.7"))]
    assert CORNERS == ("tt", "ss_hot_bcs")
    assert coupling_sweep.DEFAULT_SWEEPS == ("kcoupling", "lreturn")


# HELD DIFFERENTIAL INDUCTANCE
def top_level_lines():
    text = (ROOT / "spice" / "lna_diff.spice").read_text()
    return [line for line in text.splitlines() if re.match(r"^XL[SD] ", line)]


def test_held_deck_edits_both_halves_once():
    deck = "\n".join(["* run", ".param kcoupling=0.3", *top_level_lines(), ".end"]) + "\n"
    held = coupling_sweep.held_deck(deck)
    for line in coupling_sweep.HELD_LINES:
        assert held.count(line) == 1
    assert "/1.5}" not in held
    with pytest.raises(SweepError, match="0 lines"):
        coupling_sweep.held_deck(deck.replace("XLD DP DN VDD", "XLD DP DN VDD2"))
    with pytest.raises(SweepError, match="2 lines"):
        coupling_sweep.held_deck(deck + top_level_lines()[0] + "\n")


def differential_impedance(folder, line, coupling):
    """P to M impedance at 2.44 GHz of one top-level inductor line, its centre tap grounded"""
    instance = line.split()
    nodes = instance[1:4]
    deck = "\n".join([
        "* differential impedance of a centre-tapped inductor",
        f".include {ROOT / 'spice' / 'inductor_ct_q10.spice'}",
        f".param kcoupling={coupling}",
        line,
        f"VTAP {nodes[2]} 0 0",
        f"IDRIVE {nodes[1]} {nodes[0]} dc 0 ac 1",
        ".control",
        "ac lin 1 2.44g 2.44g",
        f"let z = v({nodes[0]}) - v({nodes[1]})",
        "print real(z) imag(z)",
        ".endc",
        ".end",
    ]) + "\n"
    (folder / "z.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "z.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    found = dict(re.findall(r"^(real|imag)\(z\) = (\S+)", done.stdout, re.M))
    assert set(found) == {"real", "imag"}, done.stdout[-2000:]
    return complex(float(found["real"]), float(found["imag"]))


@pytest.mark.parametrize("coupling", [0.3, 0.7])
def test_held_halves_keep_the_differential_inductance(tmp_path, coupling):
    omega = 2 * math.pi * 2.44e9
    lines = top_level_lines()
    held_lines = coupling_sweep.held_deck("\n".join(lines) + "\n").splitlines()
    for line, held_line, total in zip(lines, held_lines, (2.2e-9, 23.2e-9)):
        held = differential_impedance(tmp_path, held_line, coupling)
        assert held.imag / omega == pytest.approx(total, rel=1e-3)
        assert held.imag / held.real == pytest.approx(10, rel=1e-3)

        # with the halves held the inductance follows (1 + k) / 1.5
        kept = differential_impedance(tmp_path, line, coupling)
        assert kept.imag / omega == pytest.approx(total * (1 + coupling) / 1.5, rel=1e-3)
        assert cmath.phase(kept) == pytest.approx(cmath.phase(held), rel=1e-4)


def test_read_point_checks_the_held_lines(tmp_path):
    write_runs(tmp_path)
    deck = tmp_path / "kheld" / "spec" / "noise" / "ss_hot_bcs_kheld_0.6" / "run.sp"
    deck.write_text(deck.read_text().replace(coupling_sweep.HELD_LINES[1], "l={11.6n/1.5}"))
    with pytest.raises(SweepError, match="do not hold"):
        coupling_sweep.read_sweeps(tmp_path)
    write_runs(tmp_path / "again")
    deck = tmp_path / "again" / "kcoupling" / "spec" / "sp" / "tt_kcoupling_0.4" / "run.sp"
    deck.write_text(deck.read_text() + f"X9 A B C inductor_ct_q10 {coupling_sweep.HELD_LINES[0]}\n")
    with pytest.raises(SweepError, match="hold the differential"):
        coupling_sweep.read_sweeps(tmp_path / "again")


# LIMITS
LIMITS = [{"name": "sdd21", "figure": "sp.sdd21_db", "min": 9},
          {"name": "nf", "figure": "noise.nf_db", "max": 5.0}]


def test_rows_of_the_configuration():
    rows = {row["name"] for row in coupling_sweep.swept_rows()}
    assert rows == {"sdd21", "nf", "sdd11", "isolation", "stability_k", "stability_delta", "stability_k_cm",
                    "stability_delta_cm"}


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_and_unmet_points(tmp_path, order):
    write_runs(tmp_path, change=("kheld", "0.7", "ss_hot_bcs", "sdd21_db", 8.5))
    rows = coupling_sweep.read_sweeps(tmp_path)[::order]
    lines = coupling_sweep.verdicts(rows, LIMITS)
    kheld = lines[lines.index("kheld: least margin of each row over 10 points"):]
    assert re.match(r"  sdd21 +>= 9 +-0\.500  at kcoupling = 0\.7, ss_hot_bcs", kheld[1])
    assert re.match(r"  nf +<= 5 +\+1\.976  at kcoupling = 0\.7, ss_hot_bcs", kheld[2])
    assert kheld[3] == "  every row met at kcoupling = 0.3, 0.4, 0.5, 0.6; unmet at 0.7"
    kcoupling = lines[lines.index("kcoupling: least margin of each row over 10 points"):]
    assert re.match(r"  sdd21 +>= 9 +\+1\.000  at kcoupling = 0\.3, tt", kcoupling[1])
    assert kcoupling[3] == "  every row met at every point, kcoupling from 0.3 to 0.7"


def test_upper_limit_takes_greatest_value(tmp_path):
    write_runs(tmp_path, change=("kcoupling", "0.4", "tt", "nf_db", 5.2))
    lines = coupling_sweep.verdicts(coupling_sweep.read_sweeps(tmp_path), LIMITS)
    assert re.match(r"  nf +<= 5 +-0\.200  at kcoupling = 0\.4, tt", lines[2])
    assert lines[3] == "  every row met at kcoupling = 0.3, 0.5, 0.6, 0.7; unmet at 0.4"


# NETLIST FORM
def test_form_of_the_runs(tmp_path):
    write_runs(tmp_path / "extracted")
    assert coupling_sweep.netlist_form(tmp_path / "extracted") == "extracted"
    write_runs(tmp_path / "schematic", cells=SCHEMATIC_CELLS)
    assert coupling_sweep.netlist_form(tmp_path / "schematic") == "schematic"
    (tmp_path / "schematic" / "lreturn" / "spec" / "sp" / "tt_lreturn_1n" / "cells.spice").write_text(EXTRACTED_CELLS)
    with pytest.raises(SweepError, match="mix extracted and schematic"):
        coupling_sweep.netlist_form(tmp_path / "schematic")
    (tmp_path / "extracted" / "kheld" / "spec" / "noise" / "tt_kheld_0.5" / "cells.spice").unlink()
    with pytest.raises(SweepError, match="missing"):
        coupling_sweep.netlist_form(tmp_path / "extracted")


# BROKEN INPUTS
def test_missing_figure_fails(tmp_path):
    write_runs(tmp_path, drop=("kcoupling", "0.4", "tt", "kcc_min"))
    with pytest.raises(SweepError, match="kcc_min"):
        coupling_sweep.read_sweeps(tmp_path)


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "lreturn" / "spec" / "sp" / "ss_hot_bcs_lreturn_1n" / "run.sp").unlink()
    with pytest.raises(SweepError, match="missing"):
        coupling_sweep.read_sweeps(tmp_path)


def test_run_without_the_swept_value_fails(tmp_path):
    write_runs(tmp_path)
    deck = tmp_path / "kcoupling" / "spec" / "noise" / "tt_kcoupling_0.7" / "run.sp"
    deck.write_text(deck.read_text().replace(".param kcoupling=0.7", ".param kcoupling=0.5"))
    with pytest.raises(SweepError, match="kcoupling=0.7"):
        coupling_sweep.read_sweeps(tmp_path)


def test_garbled_figure_fails(tmp_path):
    write_runs(tmp_path)
    log = tmp_path / "kcoupling" / "spec" / "sp" / "tt_kcoupling_0.3" / "run.log"
    log.write_text(log.read_text().replace("scc21_db = -", "scc21_db = x-"))
    with pytest.raises(SweepError, match="scc21_db"):
        coupling_sweep.read_sweeps(tmp_path)


def test_missing_kcoupling_deck_fails_the_held_runs(tmp_path):
    with pytest.raises(SweepError, match="missing"):
        coupling_sweep.run_held(tmp_path, corners=("tt",))


def test_unknown_sweep_is_refused(tmp_path):
    assert coupling_sweep.main(["--out", str(tmp_path / "work"), "--record", str(tmp_path / "r.txt"),
                                "--sweeps", "kcoupling,kbogus"]) == 2
    assert not (tmp_path / "r.txt").exists()


def test_failing_signoff_fails_the_sweep(tmp_path, fake_signoff):
    fake_signoff()
    record = tmp_path / "record.txt"
    assert coupling_sweep.main(["--out", str(tmp_path / "work"), "--record", str(record)]) == 1
    assert not record.exists()
    assert coupling_sweep.main(["--out", str(tmp_path / "work"), "--record", str(record), "--sweeps", "kheld"]) == 1
    assert not record.exists()
