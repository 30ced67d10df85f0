import re
import subprocess
import sys
from pathlib import Path

import pytest

from sizing import compare, lna, search

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
REFERENCE = 4 * 1.380649e-23 * 290 * 50 * 4.0   # the case log's gain_squared is 4


def value(text, pattern):
    return re.search(pattern, text, re.MULTILINE).group(1)


# THE NETLIST HOLDS WHAT THE CALCULATION ASSUMES

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("compare")
    done = subprocess.run([sys.executable, "-m", "sizing.compare", "--only", "M3", "--write-only",
                           "--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    typical = lna.corner_tables("tt")
    point, _ = compare.size(typical, lna.corner_tables("ss_hot"), 16.0, 0.5e-3)
    return (folder / "M3" / "deck.sp").read_text(), point.design


def test_netlist_fingers(written):
    text, design = written
    first = re.findall(r"^XM1_\d+ X G S 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1$", text, re.MULTILINE)
    second = re.findall(r"^XM2_\d+ D CASC X 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1$", text, re.MULTILINE)
    assert len(first) == design.amplifier.fingers
    assert len(second) == design.cascode.fingers
    assert not re.search(r"\sm=", text)


def test_netlist_passives(written):
    text, design = written
    assert float(value(text, r"^XLG RFIN G inductor_q10 l=(\S+)n$")) == pytest.approx(design.gate_inductance * 1e9, rel=1e-4)
    assert float(value(text, r"^XLS S 0 inductor_q10 l=(\S+)n$")) == pytest.approx(design.source_inductance * 1e9, rel=1e-4)
    assert float(value(text, r"^XLD VDD D inductor_q10 l=(\S+)n$")) == pytest.approx(design.drain_inductance * 1e9, rel=1e-4)
    for name, nodes, capacitance in (("XCEXT", "G S", design.external_capacitance),
                                     ("XCD1", "D RFOUT", design.series_output_capacitance),
                                     ("XCD2", "RFOUT 0", design.shunt_output_capacitance)):
        side = float(value(text, rf"^{name} {nodes} cap_cmim w=(\S+)u l=\S+u$")) * 1e-6
        assert lna.mim_capacitance(side) == pytest.approx(capacitance, rel=1e-4)
    assert design.choke_resistance == pytest.approx(20.4e3)
    assert "XRCHOKE BIAS G 0 rhigh w=0.5e-6 l=6.2e-6 b=0" in text
    assert design.pad_capacitance == pytest.approx(150e-15)
    assert "XPADIN RFIN 0 rf_pad" in text and "XPADOUT RFOUT 0 rf_pad" in text


def test_netlist_source_load_and_temperature(written):
    text, design = written
    assert "RSOURCE P0 P1 50" in text and "RLOAD RFOUT 0 50 noisy=0" in text
    assert float(value(text, r"^CBLOCK P1 RFIN (\S+)$")) == pytest.approx(design.blocking_capacitance)
    assert ".temp 27" in text and design.temperature == pytest.approx(300.15)
    assert "290*50" in text


# LOG READER

def test_parse_known_log():
    figures, shares = compare.parse(CASES / "compare_run.log")
    assert figures["nf_db"] == 2.5 and figures["gain_db"] == 12.0
    assert shares["m1_gate_resistance"] == pytest.approx(1e-20 / REFERENCE, rel=1e-9)
    assert shares["m1"] == pytest.approx(8e-20 / REFERENCE, rel=1e-9)
    assert shares["lg"] == pytest.approx(4e-20 / REFERENCE, rel=1e-9)
    assert shares["rchoke"] == pytest.approx(0.25e-20 / REFERENCE, rel=1e-9)
    assert shares["other"] == pytest.approx(0.01e-20 / REFERENCE, rel=1e-9)


def test_parse_fails_on_missing_figure():
    with pytest.raises(ValueError, match="no nf_db"):
        compare.parse(CASES / "compare_run_no_nf.log")


def test_parse_fails_on_simulator_error(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES / "compare_run.log").read_text() + "Error: measure  fine  find(AT) : out of interval\n")
    with pytest.raises(ValueError, match="out of interval"):
        compare.parse(log)


# MISSES

def entry(calculated_gain, simulated_gain, calculated_nf, simulated_nf):
    point = search.Point(16.0, 0.7e-3, 10e-9, calculated_gain, calculated_nf, calculated_gain, calculated_nf)
    return {"point": point, "figures": {"gain_db": simulated_gain, "nf_db": simulated_nf}}


def test_judge_names_the_side_of_each_miss():
    assert compare.judge(entry(12.0, 10.8, 2.5, 2.5)) == ["gain 1.20 dB under the calculation"]
    assert compare.judge(entry(10.8, 12.0, 2.5, 2.5)) == ["gain 1.20 dB over the calculation"]
    assert compare.judge(entry(12.0, 12.0, 2.5, 3.1)) == ["NF 0.60 dB over the calculation"]
    assert compare.judge(entry(12.0, 12.0, 3.1, 2.5)) == ["NF 0.60 dB under the calculation"]
    assert compare.judge(entry(12.0, 11.1, 2.5, 2.9)) == []


def test_keys_carry_no_colon():
    for _, gm_id, current in compare.TABLE_ONE:
        assert ":" not in compare.key(gm_id, current)
    assert compare.key(6.0, 1.3e-3) == "compare_gm6_1p3ma"
