# -----------------------------------------------------------------------------
# test_butterfly.py    read snm extractor on known curves
# -----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from gislatch import butterfly
from gislatch.sweep import SweepError, read_sweep

CASES = Path(__file__).parent / "cases"
NAMES1 = ["v-sweep", "v(xcell.qb)", "v(vdd)"]
NAMES2 = ["v-sweep", "v(xcell.q)", "v(vdd)"]


def step_inverter(x, trip, vdd, width=0.002):
    """Near-ideal inverter whose output falls from vdd to 0 at trip."""
    return np.clip(0.5 - (x - trip) / width, 0.0, 1.0) * vdd


def curves(trip1, trip2, vdd=1.0, points=1001):
    x = np.linspace(0.0, vdd, points)
    return x, step_inverter(x, trip1, vdd), x, step_inverter(x, trip2, vdd)


# known squares: the upper lobe is min(trip1, vdd - trip2), the lower min(vdd - trip1, trip2)
def test_step_inverters_give_the_box_sides():
    upper, lower = butterfly.lobes(*curves(0.3, 0.4), vdd=1.0)
    assert upper == pytest.approx(0.300, abs=0.003)
    assert lower == pytest.approx(0.400, abs=0.003)


def test_swapped_lobes_pick_the_smaller_in_both_orders():
    first = butterfly.lobes(*curves(0.3, 0.4), vdd=1.0)
    second = butterfly.lobes(*curves(0.4, 0.3), vdd=1.0)
    assert second[0] == pytest.approx(first[1], abs=0.003)
    assert second[1] == pytest.approx(first[0], abs=0.003)
    assert butterfly.snm(*curves(0.3, 0.4), vdd=1.0) == pytest.approx(0.300, abs=0.003)
    assert butterfly.snm(*curves(0.4, 0.3), vdd=1.0) == pytest.approx(0.300, abs=0.003)


def test_scales_with_supply():
    assert butterfly.snm(*curves(0.6, 0.8, vdd=2.0), vdd=2.0) == pytest.approx(0.600, abs=0.006)


def test_symmetric_cell_at_mid_supply():
    assert butterfly.snm(*curves(0.5, 0.5), vdd=1.0) == pytest.approx(0.500, abs=0.003)


def test_straight_line_inverters_have_no_lobe():
    x = np.linspace(0.0, 1.0, 501)
    assert butterfly.snm(x, 1.0 - x, x, 1.0 - x, vdd=1.0) == pytest.approx(0.0, abs=1e-6)


def test_truncated_sweep_fails():
    q, qb_of_q, qb, q_of_qb = curves(0.3, 0.4)
    keep = q <= 0.7
    with pytest.raises(SweepError, match="truncated"):
        butterfly.lobes(q[keep], qb_of_q[keep], qb, q_of_qb, vdd=1.0)


def test_files_give_the_known_square():
    inv1 = read_sweep(CASES / "sweep_step_inv1.txt", NAMES1)
    inv2 = read_sweep(CASES / "sweep_step_inv2.txt", NAMES2)
    value = butterfly.snm(inv1["v-sweep"], inv1["v(xcell.qb)"],
                          inv2["v-sweep"], inv2["v(xcell.q)"], vdd=1.0)
    assert value == pytest.approx(0.300, abs=0.003)


def test_truncated_file_fails():
    inv1 = read_sweep(CASES / "sweep_truncated_inv1.txt", NAMES1)
    inv2 = read_sweep(CASES / "sweep_step_inv2.txt", NAMES2)
    with pytest.raises(SweepError, match="truncated"):
        butterfly.lobes(inv1["v-sweep"], inv1["v(xcell.qb)"],
                        inv2["v-sweep"], inv2["v(xcell.q)"], vdd=1.0)


def test_garbled_file_fails():
    with pytest.raises(SweepError, match="unparsed line"):
        read_sweep(CASES / "sweep_garbled_inv1.txt", NAMES1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SweepError, match="missing"):
        read_sweep(tmp_path / "snm_inv1.txt", NAMES1)


def test_missing_column_fails():
    with pytest.raises(SweepError, match="no column"):
        read_sweep(CASES / "sweep_step_inv1.txt", NAMES2)


def test_main_fails_without_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SweepError, match="SIGNOFF_DIR"):
        butterfly.main()
