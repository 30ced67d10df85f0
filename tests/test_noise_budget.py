import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "noise_budget.py"
REFERENCE = 4 * 1.380649e-23 * 290 * 50


def write_log(folder, gain_squared=4.0, m1_share=1.0, lg_share=0.5, extra=""):
    density = lambda share: math.sqrt(share * REFERENCE * gain_squared)
    text = "\n".join([
        "Doing analysis at TEMP = 27.000000",
        f"nf_db = {10 * math.log10(1 + m1_share + lg_share):.6e}",
        f"gain_squared = {gain_squared:.6e}",
        f"onoise_n.xdut.xcore.xm1.nsg13_lv_nmos = {density(m1_share):.10e}",
        f"onoise_n.xdut.xcore.xm1.nsg13_lv_nmos_rgate = {density(m1_share) / 2:.10e}",
        f"onoise_r.xdut.xlg.r1 = {density(lg_share):.10e}",
        f"onoise_r.xdut.xlg.r1_thermal = {density(lg_share):.10e}",
        f"onoise_rsource = {density(1.0):.10e}",
        extra,
    ])
    path = folder / "run.log"
    path.write_text(text + "\n")
    return path


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, cwd=ROOT)


def shares(stdout):
    return {line.split()[0]: float(line.split()[1]) for line in stdout.splitlines() if len(line.split()) == 2}


# KNOWN ANSWER

def test_known_shares(tmp_path):
    done = run(write_log(tmp_path))
    assert done.returncode == 0, done.stderr
    found = shares(done.stdout)
    assert abs(found["M1"] - 1.0) < 1e-3
    assert abs(found["Lg"] - 0.5) < 1e-3
    assert "F - 1 = 1.500, NF = 3.98 dB" in done.stdout


def test_source_is_not_counted(tmp_path):
    found = shares(run(write_log(tmp_path)).stdout)
    assert abs(sum(found.values()) - 1.5) < 2e-3


def test_unequal_shares_in_both_orders(tmp_path):
    first = shares(run(write_log(tmp_path, m1_share=0.2, lg_share=0.7)).stdout)
    second = shares(run(write_log(tmp_path, m1_share=0.7, lg_share=0.2)).stdout)
    assert abs(first["M1"] - 0.2) < 1e-3 and abs(first["Lg"] - 0.7) < 1e-3
    assert abs(second["M1"] - 0.7) < 1e-3 and abs(second["Lg"] - 0.2) < 1e-3


def test_gain_scales_the_reference(tmp_path):
    path = write_log(tmp_path, gain_squared=4.0)
    text = path.read_text().replace("gain_squared = 4.000000e+00", "gain_squared = 8.000000e+00")
    path.write_text(text)
    assert abs(shares(run(path).stdout)["M1"] - 0.5) < 1e-3


# BAD INPUT

def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "absent.log")
    assert done.returncode != 0 and "F - 1" not in done.stdout


def test_missing_gain_fails(tmp_path):
    path = write_log(tmp_path)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("gain_squared")))
    done = run(path)
    assert done.returncode != 0 and "gain_squared" in done.stderr


def test_garbled_number_fails(tmp_path):
    done = run(write_log(tmp_path, extra="onoise_r.xdut.xls.r1 = 1.2e-9x"))
    assert done.returncode != 0 and "F - 1" not in done.stdout
