import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.fit import OMEGA, FitError, run_deck
from model.fit_diff import DiffTopLevel, fit_coupled, fit_diff

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_diff"
HEADER = ROOT / "tests" / "cases" / "model" / "header.spice"
OSDI = ROOT / "build" / "model" / "lna.osdi"
OSDI_DIFF = ROOT / "build" / "model" / "lna_diff.osdi"

# The behavioural halves in tests/cases/model_diff. Ls's loss lifts each source about 1.2 mV over
# its gate, where the square term takes 1.2% off g1 and the drain current falls a little.
EXPECTED_HALVES = {
    "p": {"rg": 8.0, "cgs": 400e-15, "g1": 11e-3 * (1 - 2 * 5 * 1.19e-3), "fp": 5e9, "cgd": 3e-15,
          "gout": 50e-6, "cout": 100e-15, "gnd": 6e-3, "imax": 0.687e-3, "vknee": 0.13},
    "n": {"rg": 9.0, "cgs": 430e-15, "g1": 12e-3 * (1 - 2 * 4 * 1.19e-3), "fp": 6e9, "cgd": 4e-15,
          "gout": 40e-6, "cout": 110e-15, "gnd": 7e-3, "imax": 0.706e-3, "vknee": 0.13},
}
EXPECTED_SHARED = {
    "ls": 1.1e-9 / 1.5, "rls": OMEGA * 1.1e-9 / 10, "kls": 0.5, "ld": 11.6e-9 / 1.5, "rld": OMEGA * 11.6e-9 / 10,
    "kld": 0.5, "cbank": 30e-12, "rbank": 2.0, "rref": 5e3,
    "lg_p": 10.65e-9, "lg_n": 10.65e-9, "rlg_p": OMEGA * 10.65e-9 / 10, "cpad_in_p": 150e-15, "cpad_out_n": 150e-15,
    "cd1_p": 280e-15, "cd2_n": 270e-15, "rsil_p": 11.0, "rd1_n": 0.05,
}


def case_files(folder, cells_edit=None, top_edit=None):
    cells = (CASES / "cells.spice").read_text()
    top = (CASES / "top.spice").read_text().replace("../../../spice", str(ROOT / "spice"))
    for text, edit in ((cells, cells_edit), (top, top_edit)):
        if edit:
            assert edit[0] in text
    if cells_edit:
        cells = cells.replace(*cells_edit)
    if top_edit:
        top = top.replace(*top_edit)
    (folder / "cells.spice").write_text(cells)
    (folder / "top.spice").write_text(top)
    return folder / "cells.spice", folder / "top.spice"


def fit_case(folder, cells_edit=None, top_edit=None):
    cells, top = case_files(folder, cells_edit, top_edit)
    return fit_diff(folder, HEADER, cells, top_path=top)


# KNOWN ANSWERS

def test_known_halves_give_back_their_parameters(tmp_path):
    parameters, checks = fit_case(tmp_path)
    for half, expected in EXPECTED_HALVES.items():
        for name, value in expected.items():
            assert parameters[f"{name}_{half}"] == pytest.approx(value, rel=0.01), f"{name}_{half}"
    for name, value in EXPECTED_SHARED.items():
        assert parameters[name] == pytest.approx(value, rel=0.01), name
    assert parameters["lret"] == 0
    assert checks["g2_over_g1_p"] == pytest.approx(5, rel=0.02)
    assert checks["g2_over_g1_n"] == pytest.approx(4, rel=0.02)
    assert checks["g3_over_g1_n"] == pytest.approx(8, rel=0.02)


def test_doubled_capacitance_shows_in_its_own_half(tmp_path):
    parameters, _ = fit_case(tmp_path, cells_edit=("rg=9 cgs=430f", "rg=9 cgs=860f"))
    assert parameters["cgs_n"] == pytest.approx(860e-15, rel=0.01)
    assert parameters["cgs_p"] == pytest.approx(400e-15, rel=0.01)


def test_return_of_the_tap(tmp_path):
    parameters, _ = fit_case(tmp_path, top_edit=("lreturn=0", "lreturn=0.5n"))
    assert parameters["lret"] == pytest.approx(0.5e-9, rel=0.01)
    assert parameters["g1_p"] == pytest.approx(EXPECTED_HALVES["p"]["g1"], rel=0.01)


def test_coupled_inductor():
    inductance, resistance, coupling = 0.733e-9, 1.69, 0.5
    self_z = resistance + 1j * OMEGA * inductance
    mutual = -1j * OMEGA * coupling * inductance
    assert fit_coupled(np.array([[self_z, mutual], [mutual, self_z]]), "Ls") == pytest.approx(
        (inductance, resistance, coupling), rel=1e-9)
    with pytest.raises(FitError, match="outside 0 to 1"):
        fit_coupled(np.array([[self_z, -mutual], [-mutual, self_z]]), "Ls")
    with pytest.raises(FitError, match="halves differ"):
        fit_coupled(np.array([[self_z, mutual], [mutual, 2 * self_z]]), "Ls")


# SWAPPED PORTS AND SIGNS

def test_reversed_drain_current_fails(tmp_path):
    with pytest.raises(FitError):
        fit_case(tmp_path, cells_edit=("GDRAIN D S PX VSS", "GDRAIN S D PX VSS"))


def test_swapped_halves_of_the_core_fail(tmp_path):
    with pytest.raises(FitError, match="output_match between DN and RFOUTP"):
        fit_case(tmp_path, top_edit=("XCORE GP GN SP SN DP DN", "XCORE GN GP SN SP DN DP"))


def test_swapped_match_fails(tmp_path):
    with pytest.raises(FitError, match="output_match between DN and RFOUTN"):
        fit_case(tmp_path, top_edit=("XMATCHN DN RFOUTN", "XMATCHN DN RFOUTP"))


def test_top_level_part_without_a_place_fails(tmp_path):
    with pytest.raises(FitError, match="no place"):
        fit_case(tmp_path, top_edit=(".ends lna_diff", "XEXTRA GP GN cparasitic c=10f\n.ends lna_diff"))


def test_top_level_of_lna_diff():
    top = DiffTopLevel(ROOT / "spice" / "lna_diff.spice")
    assert (top.lg["p"].name, top.lg["n"].name, top.ls.name, top.ld.name) == ("XLGP", "XLGN", "XLS", "XLD")
    assert (top.match["p"].name, top.match["n"].name, top.ret.name) == ("XMATCHP", "XMATCHN", "LRETURN")
    assert [shunt.name for shunt in top.shunts(top.rfout["n"])] == ["XPADOUTN", "XWIREOUTN"]
    assert [shunt.name for shunt in top.shunts(top.source["p"])] == ["XWIRESP"]


# THE MODEL'S EQUATIONS AGAINST SARWI'S
# Without coupling each half must be sarwi's model exactly. With coupling k, the differential
# mode must be sarwi's model with Ls and Ld times (1 + k), and the common mode times (1 - k).

HALF = {"cpad_in": 150e-15, "cpad_out": 170e-15, "lg": 10.65e-9, "rlg": 16.3, "rg": 8.0, "cgs": 395e-15,
        "g1": 11e-3, "g2": 0.06, "g3": 0.11, "fp": 5.5e9, "imax": 0.69e-3, "vknee": 0.137, "gnd": 7e-3,
        "cgd": 2.5e-15, "cout": 98e-15, "gout": 2e-5, "cd1": 284e-15, "rd1": 0.055, "cd2": 268e-15, "rsil": 11.45}
SHARED = {"rls": 1.69, "rld": 17.8, "cbank": 30e-12, "rbank": 2.0}


def cards(ls, ld, coupling):
    sarwi = {**HALF, **SHARED, "ls": ls * (1 + coupling), "ld": ld * (1 + coupling)}
    common = {**HALF, **SHARED, "ls": ls * (1 - coupling), "ld": ld * (1 - coupling)}
    differential = {f"{key}_{half}": value for key, value in HALF.items() for half in ("p", "n")}
    differential.update(SHARED, ls=ls, ld=ld, kls=coupling, kld=coupling, lret=0, rref=5e3)
    card = lambda name, module, values: f".model {name} {module} (" + " ".join(
        f"{key}={value:.9g}" for key, value in sorted(values.items())) + ")"
    return [card("dm_half", "lna_va", sarwi), card("cm_half", "lna_va", common),
            card("pair", "lna_diff_va", differential)]


def equations_deck(coupling):
    lines = ["* sarwi_diff model against sarwi's halves", ".temp 27", *cards(0.733e-9, 7.73e-9, coupling),
             "VDD VDD 0 1.2",
             "NDM I1 O1 VDD 0 dm_half", "NCM I2 O2 VDD 0 cm_half",
             "NPAIR I3 I4 O3 O4 VDD 0 REF pair", "IREF VDD REF 100u"]
    for port, node in enumerate(("I1", "O1", "I2", "O2", "I3", "I4", "O3", "O4"), start=1):
        lines += [f"VPORT{port} P{port} 0 dc 0 ac 1 portnum {port} z0 50", f"CBLOCK{port} P{port} {node} 100p"]
    lines += [".control", "set num_threads=1", f"pre_osdi {OSDI}", f"pre_osdi {OSDI_DIFF}",
              "sp lin 3 2.3g 2.6g"]
    expressions = {
        "dm21": "s_2_1", "dm11": "s_1_1", "cm21": "s_4_3",
        "dd21": "(s_7_5 - s_7_6 - s_8_5 + s_8_6)/2", "dd11": "(s_5_5 - s_5_6 - s_6_5 + s_6_6)/2",
        "cc21": "(s_7_5 + s_7_6 + s_8_5 + s_8_6)/2",
    }
    names = []
    for key, expression in expressions.items():
        for index in range(3):
            for part in ("real", "imag"):
                name = f"{key}_{index}_{part[:2]}"
                lines.append(f"let {name} = {part}(({expression})[{index}])")
                names.append(name)
    lines += ["print " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def complex_values(figures, key):
    return np.array([complex(figures[f"{key}_{index}_re"], figures[f"{key}_{index}_im"]) for index in range(3)])


@pytest.mark.parametrize("coupling", [0.0, 0.5])
def test_halves_are_sarwi_models(tmp_path, coupling):
    for path in (OSDI, OSDI_DIFF):
        assert path.is_file(), f"{path} is missing (make model)"
    deck, names = equations_deck(coupling)
    figures = run_deck(tmp_path, "equations", deck, names)
    for pair, half in (("dd21", "dm21"), ("dd11", "dm11"), ("cc21", "cm21")):
        np.testing.assert_allclose(complex_values(figures, pair), complex_values(figures, half), rtol=1e-4,
                                   atol=1e-6, err_msg=pair)


# WHOLE BENCH ON THE BEHAVIOURAL CORE
# The core has the model's own structure, so the model must match it closely through the real top level.

def bench_environment(folder, netlist=CASES / "cells.spice"):
    init = folder / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\nosdi {OSDI_DIFF}\n")
    return dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(HEADER), SIGNOFF_NETLIST=str(netlist),
                SIGNOFF_TEMP="27", SPICE_USERINIT_DIR=str(init))


def figures_of(output):
    figures = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


def test_bench_on_behavioural_core(tmp_path):
    assert OSDI_DIFF.is_file(), f"{OSDI_DIFF} is missing (make model)"
    result = subprocess.run([sys.executable, "-m", "model.bench_diff"], cwd=ROOT, env=bench_environment(tmp_path),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["sdd21_error_db"] < 0.05
    assert figures["model_sdd11_band_db"] == pytest.approx(figures["lna_sdd11_band_db"], abs=0.2)
    assert figures["model_scc21_db"] == pytest.approx(figures["lna_scc21_db"], abs=0.2)
    assert figures["model_conversion_db"] == pytest.approx(figures["lna_conversion_db"], abs=0.5)
    assert figures["model_nf_db"] == pytest.approx(figures["lna_nf_db"], abs=0.05)
    assert math.isfinite(figures["model_iip3_dbm"])


def test_bench_without_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.bench_diff"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert result.stdout == ""


def test_bench_on_a_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text((CASES / "cells.spice").read_text().replace("RGB GB VSS 1k", "RGB GB VSS 1k 2k 3k"))
    result = subprocess.run([sys.executable, "-m", "model.bench_diff"], cwd=ROOT,
                            env=bench_environment(tmp_path, garbled), capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("model: ")
    assert result.stdout == ""
