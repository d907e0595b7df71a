# -----------------------------------------------------------------------------
# test_pin_timing.py    setup and hold at the pin on synthetic registers
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from gislatch import pin_timing
from gislatch.sweep import SweepError

NS = 1e-9
VDD = 1.2
PERIOD = 8 * NS
STEP = 50e-12
FIRST = -1.0 * NS
EDGES = 31


def ramp(time, start, edge=0.05 * NS):
    return np.clip((time - start) / edge, 0.0, 1.0)


def toggling(time, first, period, start_high=False):
    """Level that toggles every period from first on, as the bench's vernier inputs."""
    count = np.floor((time - first) / period).astype(int) + 1
    count[time < first] = 0
    level = count % 2 == 1
    return level != start_high


def synthetic(sample_ns, edge_ns=0.1):
    """Registers that take their pin sample_ns after the clock pin's edge."""
    time = np.arange(0.0, (5 + EDGES * 8 + 4) * NS, 5e-12)
    edges = 5 * NS + np.arange(EDGES + 1) * PERIOD
    clk = np.zeros_like(time)
    for edge in edges:
        clk = np.maximum(clk, ramp(time, edge - 0.025 * NS) - ramp(time, edge + PERIOD / 2))
    a = toggling(time, 5 * NS + FIRST, PERIOD + STEP)
    b = ~a
    waves = {"time": time, "v(clk)": clk * VDD, "v(vdd)": np.full_like(time, VDD),
             "v(a)": a * VDD, "v(b)": b * VDD}
    waves["v(en_d)"] = np.interp(time - edge_ns * NS, time, waves["v(a)"])
    waves["v(gclk)"] = np.interp(time - edge_ns * NS, time, clk * VDD)
    for register, pin in pin_timing.CAPTURES:
        level = np.zeros_like(time)
        held = 0.0
        for edge in edges:
            held = np.interp(edge + sample_ns * NS, time, waves[pin])
            level[time >= edge + 0.3 * NS] = held
        waves[register] = level
    return waves


@pytest.mark.parametrize("sample_ns", [0.1, 0.2, 0.4, -0.3])
def test_hold_follows_the_sampling_instant(sample_ns):
    figures = pin_timing.figures(synthetic(sample_ns), PERIOD, STEP)
    late, early = max(sample_ns, 0.0), max(-sample_ns, 0.0)
    assert late - 1e-3 <= figures["hold_ns"] <= late + 0.05 + 1e-3
    assert early - 1e-3 <= figures["setup_ns"] <= early + 0.05 + 1e-3


def test_hold_of_0p2_is_not_taken_for_0p4():
    assert pin_timing.figures(synthetic(0.2), PERIOD, STEP)["hold_ns"] < 0.3
    assert pin_timing.figures(synthetic(0.4), PERIOD, STEP)["hold_ns"] > 0.35


def test_insertion_and_input_delay():
    figures = pin_timing.figures(synthetic(0.2, edge_ns=0.3), PERIOD, STEP)
    assert figures["t_clk_gclk_ns"] == pytest.approx(0.3, abs=0.02)
    assert figures["t_input_ns"] == pytest.approx(0.3, abs=0.02)


def test_window_beyond_the_sweep_fails():
    with pytest.raises(SweepError):
        pin_timing.figures(synthetic(0.6), PERIOD, STEP)


def test_register_that_never_fails_is_an_error():
    waves = synthetic(0.2)
    found = [(offset, register, True) for offset, register, _ in
             pin_timing.captures(waves, PERIOD)]
    with pytest.raises(SweepError):
        pin_timing.window(found, STEP)


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(SweepError):
        pin_timing.read_waves(tmp_path / "pin_timing_waves.txt", pin_timing.NAMES)
    garbled = tmp_path / "pin_timing_waves.txt"
    garbled.write_text("time " + " ".join(pin_timing.NAMES) + "\n0 1 2\nx y\n")
    with pytest.raises(SweepError):
        pin_timing.read_waves(garbled, pin_timing.NAMES)
