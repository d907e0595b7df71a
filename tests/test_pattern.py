# -----------------------------------------------------------------------------
# test_pattern.py    access sequences and the step grid of the low-power deck
# -----------------------------------------------------------------------------
import pytest

from gislatch.pattern import SEQUENCES


def test_fast_decks_have_no_grid():
    for name in ("pattern_fast", "access", "power", "wake", "sleep"):
        assert SEQUENCES[name].breakpoints() == []


def test_low_power_grid_follows_every_edge():
    sequence = SEQUENCES["pattern_lp"]
    times = sequence.breakpoints()
    fine = round(sequence.fine_for_ns / sequence.fine_ns)
    after_fall = fine + round((sequence.grid_fall_ns - sequence.fine_for_ns) / sequence.grid_ns)
    per_cycle = fine + round((sequence.grid_rise_ns - sequence.fine_for_ns) / sequence.grid_ns) \
        + after_fall
    # one more falling edge, before the first cycle, where its inputs change
    assert len(times) == per_cycle * len(sequence.cycles) + after_fall
    assert times == sorted(times)
    before = sequence.first_edge_ns + sequence.edge_ns - sequence.period_ns / 2
    assert times[0] == pytest.approx(before + sequence.fine_ns)
    for time in times:
        after = (time - sequence.first_edge_ns - sequence.edge_ns) % sequence.period_ns
        half = sequence.period_ns / 2
        assert 0 < after <= sequence.grid_rise_ns + 1e-9 \
            or 0 < after - half <= sequence.grid_fall_ns + 1e-9
    assert times[-1] < sequence.stop_ns


def test_quiet_step_is_longer_than_the_grid():
    sequence = SEQUENCES["pattern_lp"]
    assert sequence.tmax_ns > sequence.grid_ns


def test_grid_is_finer_just_after_each_edge():
    sequence = SEQUENCES["pattern_lp"]
    edge = sequence.first_edge_ns + sequence.edge_ns
    gaps = []
    previous = edge
    for time in sequence.breakpoints():
        if time < edge:
            continue
        if time > edge + sequence.grid_rise_ns + 1e-9:
            break
        gaps.append((time - edge, time - previous))
        previous = time
    for after, gap in gaps:
        expected = sequence.fine_ns if after <= sequence.fine_for_ns + 1e-9 else sequence.grid_ns
        assert gap == pytest.approx(expected)
    assert gaps[-1][0] == pytest.approx(sequence.grid_rise_ns)
    assert sequence.fine_ns < sequence.grid_ns


def test_hold_inputs_change_just_after_the_rising_edge():
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
    from bench_spice import stimulus

    for name in ("hold_fast", "hold_lp"):
        sequence = SEQUENCES[name]
        waves = stimulus(sequence)
        edges = [sequence.edge(index) for index in range(-1, len(sequence.cycles))]
        starts = [time for pin in ("en", "we", "addr0", "din2") for time, _ in
                  waves[pin].points[1::2]]
        assert starts
        for time in starts:
            assert min(abs(time - edge - sequence.change_after_ns) for edge in edges) < 1e-9
        # the read with a one-cycle EN pulse at the end, then EN falls
        assert waves["en"].points[-1][1] == 0
