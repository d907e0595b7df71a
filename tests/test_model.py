# -----------------------------------------------------------------------------
# test_model.py    real-number model against hand-computed timing
# -----------------------------------------------------------------------------
import math

import pytest

from gislatch import model
from gislatch.model import run_model
from gislatch.sweep import SweepError

# t_wl 1.7, t_bl 0.8, t_rbl 1.2, t_le 3.6, access 4.35 and le margin 0.8 ns
BASE = {"mode": 1, "period_ns": 10.0, "vdd_v": 1.0, "t_clk_gclk_ns": 0.2,
        "t_gclk_wlr_ns": 1.0, "t_wlr_wl_ns": 0.5, "c_bl_ff": 20.0, "c_rbl_ff": 30.0,
        "i_cell_ua": 10.0, "i_rep_ua": 10.0, "v_trip_v": 0.6, "t_sense_ns": 0.3,
        "t_rep_le_ns": 0.4, "t_le_q_ns": 0.5, "t_q_dout_ns": 0.25}
PS = 2e-3


def test_access_equations(tmp_path):
    figures = run_model(BASE, "access", tmp_path)
    assert figures["t_wl_ns"] == pytest.approx(1.7, abs=PS)
    assert figures["t_bl_ns"] == pytest.approx(0.8, abs=PS)
    assert figures["t_rbl_ns"] == pytest.approx(1.2, abs=PS)
    assert figures["t_le_ns"] == pytest.approx(3.6, abs=PS)
    assert figures["t_access_ns"] == pytest.approx(4.35, abs=PS)
    assert figures["margin_read0_le_ns"] == pytest.approx(0.8, abs=PS)
    assert figures["errors"] == 0
    assert figures["reads"] == 2
    assert (tmp_path / "model_parameters.txt").read_text().startswith("mode 1\n")


def test_slow_bitline_against_fast_replica_reads_zeros_wrong(tmp_path):
    # the data bitline now trips 0.2 ns after le: t_bl 1.4, t_rbl 0.8
    swapped = dict(BASE, c_bl_ff=35.0, c_rbl_ff=20.0)
    figures = run_model(swapped, "pattern", tmp_path)
    assert figures["margin_read0_le_ns"] == pytest.approx(-0.2, abs=PS)
    assert figures["errors"] == 32 * 8
    assert figures["t_access_ns"] == pytest.approx(3.95, abs=PS)


def test_read_slower_than_the_period(tmp_path):
    # t_rbl 8 ns, so DOUT changes 11.15 ns after each read edge, after its sampling point
    figures = run_model(dict(BASE, i_rep_ua=1.5), "access", tmp_path)
    assert figures["t_access_ns"] == pytest.approx(11.15, abs=PS)
    assert figures["errors"] == 8 + 16


def test_low_power_pattern_and_march_pass(tmp_path):
    slow = dict(BASE, mode=0, period_ns=100.0, i_cell_ua=1.0, i_rep_ua=1.0)
    figures = run_model(slow, "pattern", tmp_path / "pattern")
    assert figures["errors"] == 0
    assert figures["reads"] == 32
    assert figures["t_access_ns"] == pytest.approx(0.2 + 1.0 + 0.5 + 12.0 + 0.3 + 0.4 + 0.75,
                                                   abs=PS)
    figures = run_model(BASE, "march", tmp_path / "march")
    assert figures["errors"] == 0
    assert figures["reads"] == 80


def test_sleep_keeps_words_and_holds_dout_low(tmp_path):
    figures = run_model(BASE, "sleep", tmp_path)
    assert figures["errors"] == 0
    assert figures["reads"] == 3
    assert figures["dout_high_in_sleep"] == 0


@pytest.mark.parametrize("margin, errors", [
    ("margin_write0_pulse_ns", 16 * 8),     # the inverse leaves the old ones in place
    ("margin_write1_level_mv", 2 * 16 * 8),  # no 1 is ever written
    ("margin_read1_bitline_mv", 2 * 16 * 8),
    ("margin_read0_keeper_ns", 2 * 16 * 8),
])
def test_negative_margin_fails_its_bits(tmp_path, margin, errors):
    figures = run_model(dict(BASE, **{margin: -0.01}), "pattern", tmp_path)
    assert figures[margin] == pytest.approx(-0.01)
    assert figures["errors"] == errors
    passing = run_model(dict(BASE, **{margin: 0.0}), "pattern", tmp_path / "zero")
    assert passing["errors"] == 0


def test_negative_any_margin_fails_march(tmp_path):
    figures = run_model(dict(BASE, margin_any_precharge_ns=-0.5), "march", tmp_path)
    assert figures["errors"] > 0


def test_missing_parameter_fails(tmp_path):
    broken = dict(BASE)
    del broken["i_rep_ua"]
    with pytest.raises(SweepError, match="i_rep_ua"):
        run_model(broken, "access", tmp_path)


@pytest.mark.parametrize("value", [math.nan, math.inf, "0.3"])
def test_garbled_parameter_fails(tmp_path, value):
    with pytest.raises(SweepError):
        run_model(dict(BASE, t_sense_ns=value), "access", tmp_path)


def test_unknown_name_and_test_fail(tmp_path):
    with pytest.raises(SweepError, match="neither"):
        run_model(dict(BASE, bitline_margin=1.0), "access", tmp_path)
    with pytest.raises(SweepError, match="no model test"):
        run_model(BASE, "retention", tmp_path)


def test_model_rejects_parameters_of_no_read(tmp_path):
    with pytest.raises(SweepError, match="failed"):
        run_model(dict(BASE, i_cell_ua=0.0), "access", tmp_path)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model.shutil, "which", lambda name: None)
    with pytest.raises(SweepError, match="iverilog"):
        run_model(BASE, "access", tmp_path)
