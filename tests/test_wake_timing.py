# -----------------------------------------------------------------------------
# test_wake_timing.py    SLEEP timing figures on synthetic waveforms
# -----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from gislatch import wake_timing
from gislatch.sweep import SweepError

CASES = Path(__file__).parent / "cases"
NS = 1e-9
VDD = 1.08
SEQUENCE = wake_timing.SleepTiming(wake_ns=100.0)


class Signals:
    """Pulses with 50 ps edges, sampled at every corner so that crossings are exact."""

    def __init__(self):
        self.pulses = {}

    def add(self, name, start, stop, level=VDD):
        self.pulses.setdefault(name, []).append((start, stop, level))

    def sample(self, names, stop_ns=130.0):
        corners = [0.0, stop_ns] + list(np.linspace(0, stop_ns, 131))
        for pulses in self.pulses.values():
            for start, stop, _ in pulses:
                corners += [start, start + 0.05, stop, stop + 0.05]
        time = np.unique(np.round(corners, 6))
        time = time[time <= stop_ns]
        data = {"time": time * NS}
        for name in names:
            wave = np.zeros_like(time)
            for start, stop, level in self.pulses.get(name, []):
                wave += np.interp(time, [start, start + 0.05, stop, stop + 0.05],
                                  [0, level, level, 0], left=0, right=0)
            data[name] = wave
        return data


def waves(sleep_delay=2.0, wake_high=False, flipped=0, early_row=None, vddp_asleep=0.02,
          skip_second=False):
    """Write at 10 ns, sleep, wake at 100 ns and two reads, as the bench runs them."""
    first = 107.5 if wake_high else 105.0
    signals = Signals()
    for edge in (10.0, first, first + 10.0):
        signals.add("v(clk)", edge, edge + 5)
        if edge > 100:
            signals.add("v(xm.gclk)", edge, edge + 5)
    signals.add("v(xm.gclk)", 10.0, 15.0)
    if wake_high:
        signals.add("v(clk)", 97.5, 102.5)
    signals.add("v(sleep)", 10 + sleep_delay, 100)
    signals.add("v(vdd)", -1, 1000)
    signals.add("v(xm.vdda)", -1, 1000, 0.95)
    signals.add("v(xm.iso_n)", -1, 16)
    signals.add("v(xm.iso_n)", 103.5, 1000)
    signals.add("v(xm.wl5)", 11, 16)
    signals.add("v(xm.wl5)", first + 1, first + 5)
    if not skip_second:
        signals.add("v(xm.wl4)", first + 11, first + 15)
    if early_row is not None:
        signals.add(f"v(xm.wl{early_row})", 101, 101.5)

    written = SEQUENCE.written ^ flipped
    for bit in range(16):
        cell = f"v(xm.xcore.xarray_xc5_{bit}_q)"
        if (SEQUENCE.stored[5] >> bit) & 1:
            signals.add(cell, -1, 12, 0.95)
        if (written >> bit) & 1:
            signals.add(cell, 12, 1000, 0.95)
        if (written >> bit) & 1:
            signals.add(f"v(dout{bit})", first + 3, first + 13)
        if (SEQUENCE.stored[4] >> bit) & 1:
            signals.add(f"v(dout{bit})", first + 13, 1000)
    data = signals.sample(wake_timing.COLUMNS)
    time = data["time"]
    data["v(xm.vddp)"] = np.interp(time, [0, 16 * NS, 60 * NS, 100.5 * NS, 102.5 * NS, 1],
                                   [VDD, VDD, vddp_asleep, vddp_asleep, VDD, VDD])
    return data


def figures(**options):
    return wake_timing.figures(waves(**options), SEQUENCE)


def write_case(path, data):
    names = ["time"] + list(wake_timing.COLUMNS)
    np.savetxt(path, np.column_stack([data[name] for name in names]), fmt="%.6g",
               header=" ".join(names), comments="")


def test_clean_sleep_and_wake():
    result = figures()
    assert result["sleep_delay_ns"] == pytest.approx(2.0)
    assert result["wake_during_high"] == 0
    assert result["lost_bits"] == 0
    assert result["cells_wrong_in_sleep"] == 0
    assert result["early_wordlines"] == 0
    assert result["sleep_wordlines"] == 0
    assert result["t_first_edge_ns"] == pytest.approx(5.0)
    assert result["t_iso_release_ns"] == pytest.approx(3.5)
    assert result["vddp_at_wake_v"] == pytest.approx(0.02)


def test_wake_during_clock_high_moves_the_legal_edge():
    result = figures(wake_high=True, sleep_delay=0.5)
    assert result["wake_during_high"] == 1
    assert result["sleep_delay_ns"] == pytest.approx(0.5)
    assert result["t_first_edge_ns"] == pytest.approx(7.5)
    assert result["lost_bits"] == 0


def test_lost_bits_counted_in_the_array_and_at_dout():
    result = figures(flipped=0b1001)
    assert result["lost_bits"] == 2
    assert result["cells_wrong_in_sleep"] == 2


def test_read_that_never_happened_loses_the_word():
    assert figures(skip_second=True)["lost_bits"] == 16


@pytest.mark.parametrize("wake_high", [False, True])
def test_early_wordline(wake_high):
    result = figures(early_row=9, wake_high=wake_high)
    assert result["early_wordlines"] == 1
    assert result["wl_peak_before_edge_mv"] == pytest.approx(1080.0)
    assert figures(wake_high=wake_high)["wl_peak_before_edge_mv"] == pytest.approx(0.0)


def test_sleep_too_short_fails():
    with pytest.raises(SweepError, match="too short"):
        figures(vddp_asleep=0.5)


def test_partial_sleep_reads_the_words_and_the_rail():
    result = wake_timing.figures(waves(vddp_asleep=0.9), SEQUENCE, partial=True)
    assert result["vddp_at_wake_v"] == pytest.approx(0.9)
    assert result["lost_bits"] == 0
    assert result["cells_wrong_in_sleep"] == 0


def test_partial_flag_and_unknown_argument(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_case(tmp_path / "sleep_timing_waves.txt", waves(vddp_asleep=0.9))
    with pytest.raises(SweepError, match="too short"):
        wake_timing.main([], SEQUENCE)
    wake_timing.main(["--partial"], SEQUENCE)
    assert "vddp_at_wake_v = 0.9" in capsys.readouterr().out
    with pytest.raises(SweepError, match="usage"):
        wake_timing.main(["--partial", "--partial"], SEQUENCE)


def test_case_file_and_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SweepError, match="missing"):
        wake_timing.main([])
    (tmp_path / "sleep_timing_waves.txt").write_text(
        (CASES / "sleep_timing_waves_good.txt").read_text())
    wake_timing.main([], SEQUENCE)
    out = capsys.readouterr().out
    assert "lost_bits = 0" in out
    assert "early_wordlines = 0" in out


@pytest.mark.parametrize("old, new, message", [
    ("v(xm.wl15)", "v(xm.wl16)", "no column"),
    ("\n1e-09", "\n1e-0x", "unparsed"),
])
def test_garbled_file_fails(tmp_path, monkeypatch, old, new, message):
    text = (CASES / "sleep_timing_waves_good.txt").read_text()
    assert old in text
    (tmp_path / "sleep_timing_waves.txt").write_text(text.replace(old, new, 1))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SweepError, match=message):
        wake_timing.main([], SEQUENCE)


if __name__ == "__main__":
    write_case(CASES / "sleep_timing_waves_good.txt", waves())
