import subprocess
import sys
from pathlib import Path

import pytest

from sizing import lna, search

ROOT = Path(__file__).resolve().parents[1]


def point(current_ma, nf_db, slow_gain_db=12.0, gm_id=16.0, gate_inductance=10e-9):
    return search.Point(gm_id=gm_id, drain_current=current_ma * 1e-3, gate_inductance=gate_inductance,
                        gain_db=slow_gain_db + 0.4, nf_db=nf_db, slow_gain_db=slow_gain_db, slow_nf_db=nf_db + 0.4)


# RANKING

def test_power_includes_the_bias_branches():
    # 1.2 V x (0.70 + 0.12) mA
    assert point(0.7, 2.5).power_mw == pytest.approx(0.984, rel=1e-9)


def test_equal_nf_ranks_the_same_in_both_orders():
    cheap = point(0.6, 2.5)
    costly = point(0.9, 2.5)
    assert search.ranked([cheap, costly]) == [cheap, costly]
    assert search.ranked([costly, cheap]) == [cheap, costly]


def test_equal_nf_and_power_rank_by_gm_id_in_both_orders():
    low = point(0.7, 2.5, gm_id=14.0)
    high = point(0.7, 2.5, gm_id=17.0)
    assert search.ranked([low, high]) == [low, high]
    assert search.ranked([high, low]) == [low, high]


def test_lower_nf_ranks_first_in_both_orders():
    better = point(1.2, 2.2)
    worse = point(0.5, 2.9)
    assert search.ranked([worse, better])[0] is better
    assert search.ranked([better, worse])[0] is better


# PARETO FRONTIER

def hand_set():
    return {
        "a": point(0.4, 3.0),
        "b": point(0.5, 3.2),                      # more power, more noise than a
        "c": point(0.6, 2.5),
        "d": point(0.6, 2.7),                      # same power as c, more noise
        "e": point(0.8, 2.0, slow_gain_db=10.5),   # under the ss_hot gain floor
        "f": point(0.9, 2.2, gm_id=15.0),
        "g": point(1.0, 2.2),                      # same NF as f, more power
        "h": point(0.9, 2.2, gm_id=18.0),          # ties f in NF and power, ranks after it
    }


@pytest.mark.parametrize("reverse", [False, True])
def test_pareto_frontier_of_a_hand_made_set(reverse):
    points = hand_set()
    order = sorted(points, reverse=reverse)
    frontier = search.pareto([points[name] for name in order], slow_gain_floor=11.0)
    assert frontier == [points["a"], points["c"], points["f"]]


def test_pareto_floor_admits_the_point_under_it_when_lowered():
    points = hand_set()
    frontier = search.pareto(list(points.values()), slow_gain_floor=10.0)
    assert points["e"] in frontier
    assert points["f"] not in frontier and points["g"] not in frontier


# SEARCH

def test_search_on_a_small_grid():
    typical = lna.corner_tables("tt")
    slow = lna.corner_tables("ss_hot")
    result = search.search(typical, slow, (14.0, 16.0), (0.7e-3,), (9e-9, 10e-9, 12e-9))
    assert len(result.points) + sum(result.discarded.values()) == 6
    assert set(result.chosen) <= {(14.0, 0.7e-3), (16.0, 0.7e-3)}
    for found in result.points:
        impedance = lna.input_impedance(found.design)
        assert abs(impedance - 50.0) < 0.01
        assert found.design.external_capacitance > 0
        assert max(found.design.gate_inductance, found.design.source_inductance,
                   found.design.drain_inductance) <= lna.LARGEST_INDUCTOR
        assert found.slow_gain_db < found.gain_db
        assert 1.0 < found.nf_db < 5.0


def test_search_command_on_a_small_grid(tmp_path):
    done = subprocess.run([sys.executable, "-m", "sizing.search", "--small", "--out", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "search.txt").read_text()
    assert "Pareto frontier" in text and "shipped design" in text
    rows = (tmp_path / "search.csv").read_text().splitlines()
    assert rows[0].startswith("gm_id,id_ma,lg_nh") and len(rows) > 1


def test_infeasible_reasons_are_named():
    assert search.reason_class("Zin = 50 ohm needs a negative external_capacitance") == "negative C_ext"
    assert search.reason_class("Ls 13.0 nH above 12 nH") == "Ls above 12 nH"
    assert search.reason_class("no Ld up to 12 nH matches the output (x)") == "output not matched"
