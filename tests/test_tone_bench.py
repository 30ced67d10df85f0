import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Sources in place of the LNA's drain, cascode gate and cascode node, with a bias network that the
# guard can read. A 3 V step on the drain from 4 to 5 ns lies before the bench's settled window.
SINGLE = """
.param vdd=1.2
RSUPPLY VSUPPLY VDD 0.5
IREF VDD IREF 105u
.subckt core IREF G VSS
RSHIFT IREF GB 1k
RBIAS GB VSS 5k
RCHOKE GB G 20k
VCASC CASC VSS {casc}
VX X VSS {source}
.ends core
.subckt lna RFIN RFOUT VDD VSS IREF
RTHROUGH RFIN RFOUT 1m
XCORE IREF G VSS core
BD D VSS v = time > 4e-9 && time < 5e-9 ? 3 : {drain} + {swing}*sin(2*pi*2.44e9*time)
.ends lna
XDUT RFIN RFOUT VDD 0 IREF lna
"""

DIFFERENTIAL = """
.param vdd=1.2
RSUPPLY VSUPPLY VDD 0.5
IREF VDD IREF 103u
.subckt core IREF GP GN VSS
RSHIFT IREF GB 1k
RBIAS GB VSS 5k
RCHOKEP GB GP 20k
RCHOKEN GB GN 20k
VCASC CASC VSS 0.8
VXP XP VSS 0.3
VXN XN VSS 0.1
.ends core
.subckt lna_diff RFINP RFINN RFOUTP RFOUTN VDD VSS IREF
RTHROUGHP RFINP RFOUTP 1m
RTHROUGHN RFINN RFOUTN 1m
XCORE IREF GP GN VSS core
BDP DP VSS v = time > 4e-9 && time < 5e-9 ? 3 : 1.2 + 0.9*sin(2*pi*2.44e9*time)
BDN DN VSS v = 1.2 - 0.6*sin(2*pi*2.44e9*time)
.ends lna_diff
XDUT RFINP RFINN RFOUTP RFOUTN VDD 0 IREF lna_diff
"""


def run_tone(folder, bench, stub):
    deck = (ROOT / "bench" / bench).read_text()
    assert ".include fixture.spice" in deck
    (folder / "stub.sp").write_text(deck.replace(".include fixture.spice", stub))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "stub.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert "Doing analysis" in done.stdout, done.stdout[-2000:]
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def test_drain_above_the_gate(tmp_path):
    # D from 0.3 to 2.1 V against 0.8 V on the gate and 0.3 V on the source
    found = run_tone(tmp_path, "tone.sp", SINGLE.format(drain=1.2, swing=0.9, casc=0.8, source=0.3))
    assert found["m2_gd_peak_v"] == pytest.approx(1.3, abs=2e-3)
    assert found["m2_ds_peak_v"] == pytest.approx(1.8, abs=2e-3)


def test_gate_above_the_drain(tmp_path):
    # D from -0.1 to 0.5 V under a 1.5 V gate: the peak is the gate's 1.6 V over the drain's trough
    found = run_tone(tmp_path, "tone.sp", SINGLE.format(drain=0.2, swing=0.3, casc=1.5, source=0))
    assert found["m2_gd_peak_v"] == pytest.approx(1.6, abs=2e-3)
    assert found["m2_ds_peak_v"] == pytest.approx(0.5, abs=2e-3)


def test_each_half_of_sarwi_diff(tmp_path):
    found = run_tone(tmp_path, "diff/tone.sp", DIFFERENTIAL)
    assert found["m2p_gd_peak_v"] == pytest.approx(1.3, abs=2e-3)
    assert found["m2p_ds_peak_v"] == pytest.approx(1.8, abs=2e-3)
    assert found["m2n_gd_peak_v"] == pytest.approx(1.0, abs=2e-3)
    assert found["m2n_ds_peak_v"] == pytest.approx(1.7, abs=2e-3)
