# -----------------------------------------------------------------------------
# test_model_bench.py    block-run measurements on synthetic waveforms
# -----------------------------------------------------------------------------
import math
import os
import stat

import numpy as np
import pytest

from gislatch import model_bench
from gislatch.pattern import SEQUENCES
from gislatch.sweep import SweepError

NS = 1e-9
TIMING = model_bench.core_timing(1)
SUPPLY = 1.0
TRIP = 0.6


def ramp_waves(lines):
    """Forced ramps of the core bench; lines maps a name to (load fF, a, b), I = a + b V in uA."""
    time = np.linspace(0.0, TIMING["stop_ns"], 4001) * NS
    low = 0.25 * SUPPLY
    corners = [(0.0, SUPPLY), (TIMING["ramp_a_ns"], SUPPLY), (TIMING["ramp_a_low_ns"], low),
               (TIMING["ramp_a_back_ns"], low), (TIMING["ramp_a_end_ns"], SUPPLY),
               (TIMING["ramp_b_ns"], SUPPLY), (TIMING["ramp_b_low_ns"], low)]
    level = np.interp(time, [c[0] * NS for c in corners], [c[1] for c in corners])
    slope = np.gradient(level, time)
    wordline_on = time > (TIMING["wlr_ns"] + 0.5) * NS
    waves = {"time": time}
    for name, (load, a, b) in lines.items():
        read = np.where(wordline_on, (a + b * level) * 1e-6, 0.0)
        waves[f"v({name})"] = level
        waves[f"i(v{name})"] = -load * 1e-15 * slope - read
    wlr = np.clip((time - TIMING["wlr_ns"] * NS) / (0.1 * NS), 0, 1) * SUPPLY
    waves["v(wlr)"] = wlr
    waves["v(wl10)"] = np.clip((time - (TIMING["wlr_ns"] + 0.4) * NS) / (0.2 * NS), 0, 1) * SUPPLY
    return waves


def effective(a, b, top=0.99 * SUPPLY, trip=TRIP):
    return b * (top - trip) / math.log((a + b * top) / (a + b * trip))


def test_bitline_load_and_effective_current():
    waves = ramp_waves({"bl0": (20.0, 4.0, 10.0)})
    load, current = model_bench.bitline_figures(waves, "bl0", TIMING, SUPPLY, TRIP)
    assert load == pytest.approx(20.0, rel=0.01)
    assert current == pytest.approx(effective(4.0, 10.0), rel=0.01)
    assert current == pytest.approx(11.9, abs=0.1)


def test_read_current_of_the_wrong_sign_fails():
    waves = ramp_waves({"bl0": (20.0, -4.0, -10.0)})
    with pytest.raises(SweepError, match="no read current"):
        model_bench.bitline_figures(waves, "bl0", TIMING, SUPPLY, TRIP)


def test_truncated_ramp_fails():
    waves = ramp_waves({"bl0": (20.0, 4.0, 10.0)})
    waves["v(bl0)"] = np.maximum(waves["v(bl0)"], 0.7)
    with pytest.raises(SweepError, match="does not ramp"):
        model_bench.bitline_figures(waves, "bl0", TIMING, SUPPLY, TRIP)


@pytest.mark.parametrize("slow", [2, 13])
def test_core_takes_the_slowest_column_and_the_wordline(slow):
    lines = {f"bl{bit}": (20.0, 10.0, 0.0) for bit in range(16)}
    lines[f"bl{slow}"] = (24.0, 9.0, 0.0)
    lines["bl7"] = (30.0, 20.0, 0.0)        # heavier but faster
    lines["rbl"] = (30.0, 12.0, 0.0)
    figures = model_bench.core_figures(ramp_waves(lines), TIMING, SUPPLY, TRIP)
    assert figures["bl_column"] == slow
    assert figures["c_bl_ff"] == pytest.approx(24.0, rel=0.01)
    assert figures["i_cell_ua"] == pytest.approx(9.0, rel=0.01)
    assert figures["c_rbl_ff"] == pytest.approx(30.0, rel=0.01)
    assert figures["i_rep_ua"] == pytest.approx(12.0, rel=0.01)
    assert figures["t_wlr_wl_ns"] == pytest.approx(0.45, abs=0.01)


@pytest.mark.parametrize("falling", [True, False])
def test_sense_trip_in_either_sweep_direction(falling):
    level = np.linspace(0.0, SUPPLY, 501)
    if falling:
        level = level[::-1]
    output = SUPPLY / (1.0 + np.exp((level - 0.58) / 0.01))
    assert model_bench.sense_trip({"v(rbl)": level, "v(rep)": output}, SUPPLY) == \
        pytest.approx(0.58, abs=1e-3)


def test_sense_trip_needs_one_crossing():
    level = np.linspace(0.0, SUPPLY, 501)
    with pytest.raises(SweepError, match="0 times"):
        model_bench.sense_trip({"v(rbl)": level, "v(rep)": np.zeros_like(level)}, SUPPLY)


def edge(time, at_ns, rising=True, length_ns=0.1):
    step = np.clip((time - at_ns * NS) / (length_ns * NS) + 0.5, 0, 1) * SUPPLY
    return step if rising else SUPPLY - step


def test_sense_delay():
    time = np.linspace(0, 5, 5001) * NS
    line = SUPPLY - np.clip((time - 1 * NS) / (2 * NS), 0, 1) * 0.75 * SUPPLY
    waves = {"time": time, "v(rbl)": line, "v(rep)": edge(time, 1.0 + 2 * 0.4 / 0.75 + 0.3)}
    assert model_bench.sense_delay(waves, SUPPLY, TRIP) == pytest.approx(0.3, abs=0.005)


def test_clock_figures_and_swapped_output_edge():
    timing = model_bench.clock_timing(1)
    time = np.linspace(0, timing["stop_ns"], 9001) * NS
    clk = timing["edge_ns"] + 0.05
    rep = timing["rep_ns"] + 0.05
    waves = {"time": time, "v(clk)": edge(time, clk), "v(gclk)": edge(time, clk + 0.2),
             "v(wlr)": edge(time, clk + 1.3), "v(rep)": edge(time, rep),
             "v(latch_en)": edge(time, rep + 0.4), "v(q0)": edge(time, rep + 0.9),
             "v(dout0)": edge(time, rep + 1.15)}
    figures = model_bench.clock_figures(waves, timing, SUPPLY)
    assert figures["t_clk_gclk_ns"] == pytest.approx(0.2, abs=0.005)
    assert figures["t_gclk_wlr_ns"] == pytest.approx(1.1, abs=0.005)
    assert figures["t_rep_le_ns"] == pytest.approx(0.4, abs=0.005)
    assert figures["t_le_q_ns"] == pytest.approx(0.5, abs=0.005)
    assert figures["t_q_dout_ns"] == pytest.approx(0.25, abs=0.005)

    # q falling, as it would with the latch preset missing, has no rising edge to time
    waves["v(q0)"] = edge(time, rep + 0.9, rising=False)
    with pytest.raises(SweepError, match="q0"):
        model_bench.clock_figures(waves, timing, SUPPLY)


def test_agreement():
    assert model_bench.agreement(3.6, 4.0) == pytest.approx(10.0)
    assert model_bench.agreement(4.4, 4.0) == pytest.approx(10.0)
    for model_ns, transistor_ns in ((math.nan, 4.0), (4.0, 0.0), (4.0, math.inf)):
        with pytest.raises(SweepError):
            model_bench.agreement(model_ns, transistor_ns)


def test_preloaded_read_expects_the_stored_word():
    sequence = SEQUENCES["model_read_lp"]
    preloaded = model_bench.Preloaded(**{key: getattr(sequence, key)
                                         for key in sequence.__dataclass_fields__})
    assert preloaded.expected_reads() == [(0, 10, 0x5555)]
    assert SEQUENCES["model_read"].expected_reads() == [(1, 10, 0x5555)]


def test_missing_header_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SweepError, match="SIGNOFF_HEADER"):
        model_bench.fill_deck("benches/model_sense.sp", tmp_path, "model_sense")


def fake_ngspice(folder, text, status):
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\necho '{text}'\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("text, status", [("doAnalyses: TRAN:  Timestep too small", 0),
                                          ("Note: Simulation executed", 1)])
def test_failed_simulation_raises(tmp_path, monkeypatch, text, status):
    fake_ngspice(tmp_path, text, status)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(SweepError, match="failed"):
        model_bench.run_spice(deck, tmp_path)
