import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# A 50 ohm through line in place of the LNA, with a bias network that the guard can read
THROUGH = """
.param vdd=1.2
RSUPPLY VSUPPLY VDD 0.5
IREF VDD IREF 105u
.subckt bias IREF G VSS
RSHIFT IREF GB 1k
RBIAS GB VSS 5k
RCHOKE GB G 20k
.ends bias
.subckt lna RFIN RFOUT VDD VSS IREF
RTHROUGH RFIN RFOUT 1m
XCORE IREF G VSS bias
{gate_leak}
.ends lna
XDUT RFIN RFOUT VDD 0 IREF lna
"""


def run_sp(folder, gate_leak=""):
    deck = (ROOT / "bench" / "sp.sp").read_text()
    assert ".include fixture.spice" in deck
    deck = deck.replace(".include fixture.spice", THROUGH.format(gate_leak=gate_leak))
    (folder / "through.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "through.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert "Doing analysis" in done.stdout, done.stdout[-2000:]
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def test_through_line_reads_zero_db(tmp_path):
    found = run_sp(tmp_path)
    assert abs(found["s21_db"]) < 0.05
    assert found["s11_band_db"] < -30


def test_guard_prints_nothing_when_the_choke_carries_current(tmp_path):
    found = run_sp(tmp_path, gate_leak="RLEAK G VSS 1meg")
    assert not {"s21_db", "s11_band_db", "k_min", "delta_max"} & set(found)


def test_ngspice_is_installed():
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    assert done.returncode == 0
