# -----------------------------------------------------------------------------
# test_readout.py    macro bench figures on synthetic waveforms
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from gislatch import readout
from gislatch.pattern import BITS, SEQUENCES
from gislatch.sweep import SweepError

NS = 1e-9
VDD = 1.2


def ramp(time, start, low, high, edge=0.1 * NS):
    return low + (high - low) * np.clip((time - start) / edge, 0.0, 1.0)


def synthetic(name, delay_ns=3.0, slow_bit=None, slow_read=None, flip=None):
    """Clock and DOUT of a macro that returns every read delay_ns after the edge."""
    sequence = SEQUENCES[name]
    time = np.arange(0.0, sequence.stop_ns * NS, 0.02 * NS)
    clk = np.zeros_like(time)
    for index in range(len(sequence.cycles)):
        rise = sequence.edge(index) * NS
        clk = np.maximum(clk, ramp(time, rise, 0, VDD) - ramp(time, rise + 5 * NS, 0, VDD))
    douts = {bit: np.zeros_like(time) for bit in range(BITS)}
    word = 0
    for number, (index, address, expected) in enumerate(sequence.expected_reads()):
        if flip is not None and flip == number:
            expected ^= 1
        edge = sequence.edge(index) * NS
        for bit in range(BITS):
            delay = delay_ns
            if bit == slow_bit and number == slow_read:
                delay += 1.0
            old, new = (word >> bit) & 1, (expected >> bit) & 1
            if old != new:
                start = edge + delay * NS
                level = ramp(time, start, old * VDD, new * VDD)
                douts[bit] = np.where(time >= edge, level, douts[bit])
        word = expected
    waves = {"time": time, "v(clk)": clk, "v(vdd)": np.full_like(time, VDD),
             "v(sleep)": np.zeros_like(time)}
    waves.update({f"v(dout{bit})": douts[bit] for bit in range(BITS)})
    return waves


def test_access_time_and_no_errors():
    figures = readout.pattern("pattern_fast", synthetic("pattern_fast", 3.0))
    assert figures["errors"] == 0
    assert figures["t_access_ns"] == pytest.approx(3.0, abs=0.02)


def test_a_factor_of_two_in_delay_shows():
    figures = readout.pattern("pattern_fast", synthetic("pattern_fast", 1.5))
    assert figures["t_access_ns"] == pytest.approx(1.5, abs=0.02)


def test_worst_read_is_taken_in_either_place():
    early = readout.pattern("pattern_fast", synthetic("pattern_fast", 2.0, slow_bit=3, slow_read=1))
    late = readout.pattern("pattern_fast", synthetic("pattern_fast", 2.0, slow_bit=12, slow_read=20))
    assert early["t_access_ns"] == pytest.approx(3.0, abs=0.02)
    assert late["t_access_ns"] == pytest.approx(3.0, abs=0.02)


def test_a_wrong_bit_is_counted():
    figures = readout.pattern("pattern_fast", synthetic("pattern_fast", 2.0, flip=5))
    assert figures["errors"] == 1


def test_dout_edges_of_a_clean_run():
    sequence = SEQUENCES["access"]
    assert readout.edge_faults(synthetic("access", 2.5), sequence, VDD) == 0


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(SweepError, match="missing"):
        readout.read_waves(tmp_path / "none.txt", ["v(clk)"])
    path = tmp_path / "waves.txt"
    path.write_text(" time v(clk)\n0 0\n1e-9 0.5\n2e-9 x\n")
    with pytest.raises(SweepError, match="unparsed"):
        readout.read_waves(path, ["v(clk)"])
    path.write_text(" time v(dout0)\n" + "".join(f"{i}e-9 0\n" for i in range(20)))
    with pytest.raises(SweepError, match="no column"):
        readout.read_waves(path, ["v(clk)"])


def test_unknown_bench_fails():
    with pytest.raises(SweepError, match="usage"):
        readout.main(["pattern_slow"])


def test_slowest_clock_edge():
    time = np.arange(0.0, 100 * NS, 0.01 * NS)
    gclk = ramp(time, 10 * NS, 0, VDD, edge=0.5 * NS) - ramp(time, 30 * NS, 0, VDD, edge=2.0 * NS)
    # a glitch through the 10% level that turns back is no edge
    gclk += ramp(time, 60 * NS, 0, 0.3 * VDD) - ramp(time, 61 * NS, 0, 0.3 * VDD)
    assert readout.slowest_edge_ns(time, gclk, VDD) == pytest.approx(0.8 * 2.0, abs=0.02)


def test_a_clock_that_never_moves_fails():
    time = np.arange(0.0, 10 * NS, 0.01 * NS)
    with pytest.raises(SweepError, match="no complete edge"):
        readout.slowest_edge_ns(time, np.zeros_like(time), VDD)
