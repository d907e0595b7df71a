# -----------------------------------------------------------------------------
# test_model_pattern.py    block margins on synthetic slice waveforms
# -----------------------------------------------------------------------------
import shutil
from pathlib import Path

import numpy as np
import pytest

from gislatch import model_pattern
from gislatch.sweep import SweepError

CASES = Path(__file__).parent / "cases"
NS = 1e-9
SUPPLY = 0.7
RAIL = 1.08
TRIP_INV1 = 0.30
TRIP_SENSE = 0.40

# edges of a passing write (clock at 20 ns) and read (clock at 120 ns), in ns
EDGES = {
    "pre_off_w": 25, "fb_open": 26, "wd_on": 26, "wl_rise_w": 30, "q_write": 31,
    "qf0_flip": 34, "qf2_flip": 34, "qf1_flip": 36, "fb_close": 72, "wl_fall_w": 75,
    "wd_off": 80, "pre_on_w": 85,
    "pre_off_r": 125, "wl_rise_r": 130, "sn0_trip": 137, "sn2_trip": 138, "le_rise": 140,
    "wl_fall_r": 172, "le_fall": 178, "pre_on_r": 185,
}


def cross(at_ns, fraction, edge_ns=0.2):
    """Time in ns at which a step of EDGES crosses fraction of its swing."""
    return at_ns + fraction * edge_ns


def step(time, at_ns, low, high, edge_ns=0.2):
    """Linear edge from low to high that starts at at_ns."""
    return low + (high - low) * np.clip((time - at_ns * NS) / (edge_ns * NS), 0.0, 1.0)


def pulse(time, rise_ns, fall_ns, low, high, edge_ns=0.2):
    return step(time, rise_ns, low, high, edge_ns) - step(time, fall_ns, 0.0, high - low, edge_ns)


def slice_waves(bitline_low=0.62, q_written=0.55, **changes):
    """Write of 0xAAAA over 0x5555 and its read, every edge from EDGES with changes applied.

    An edge set to None never happens.
    """
    edges = dict(EDGES, **changes)
    never = 1e3
    at = {name: (never if value is None else value) for name, value in edges.items()}
    time = np.arange(0.0, 200.0, 0.05) * NS
    waves = {"time": time, "v(vdda)": np.full_like(time, SUPPLY),
             "v(vddp)": np.full_like(time, SUPPLY)}
    waves["v(clk)"] = pulse(time, 20, 70, 0, SUPPLY) + pulse(time, 120, 170, 0, SUPPLY)
    waves["v(wl10)"] = (pulse(time, at["wl_rise_w"], at["wl_fall_w"], 0, RAIL)
                        + pulse(time, at["wl_rise_r"], at["wl_fall_r"], 0, SUPPLY))
    waves["v(w10)"] = SUPPLY - pulse(time, at["fb_open"], at["fb_close"], 0, SUPPLY)
    waves["v(wb10)"] = pulse(time, at["fb_open"], at["fb_close"], 0, SUPPLY)
    waves["v(pre_n)"] = (pulse(time, at["pre_off_w"], at["pre_on_w"], 0, SUPPLY)
                         + pulse(time, at["pre_off_r"], at["pre_on_r"], 0, SUPPLY))
    waves["v(wd_en)"] = pulse(time, at["wd_on"], at["wd_off"], 0, SUPPLY)
    waves["v(latch_en)"] = pulse(time, at["le_rise"], at["le_fall"], 0, SUPPLY)

    # cells, bits 0 and 2 written to 0 and bit 1 to 1
    for bit in (0, 2):
        waves[f"v(xc{bit}.q)"] = step(time, at["q_write"], SUPPLY, 0.02)
        waves[f"v(xc{bit}.qf)"] = step(time, at[f"qf{bit}_flip"] - 0.1, SUPPLY, 0)
    waves["v(xc1.q)"] = (step(time, at["q_write"], 0, q_written)
                         + step(time, at["fb_close"] + 0.1, 0, SUPPLY - q_written))
    waves["v(xc1.qf)"] = step(time, at["qf1_flip"] - 0.1, 0, SUPPLY)

    # read, bit 1 held between falling neighbours, which trip their sense
    droop = pulse(time, at["wl_rise_r"] + 1, at["wl_fall_r"], 0, SUPPLY - bitline_low, 5.0)
    waves["v(bl1)"] = SUPPLY - droop
    for bit in (0, 2):
        waves[f"v(sn{bit})"] = pulse(time, at[f"sn{bit}_trip"] - 0.1, at["pre_on_r"] + 1, 0,
                                     SUPPLY)
    waves["v(sn1)"] = np.zeros_like(time)
    return waves


def margins(waves):
    return model_pattern.slice_margins(waves, TRIP_INV1, TRIP_SENSE)


def write_waves(path, waves):
    names = ["time"] + [name for name in model_pattern.SLICE_NODES]
    data = np.column_stack([waves[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.6e")


def test_passing_slice_has_the_margins_of_its_edges():
    found = margins(slice_waves())
    write_rise = cross(30, 0.1 * SUPPLY / RAIL)
    write_fall = cross(75, 1 - 0.1 * SUPPLY / RAIL)
    expected = {
        "margin_any_pre_off_ns": min(write_rise - cross(25, 0.5),
                                     cross(130, 0.1) - cross(125, 0.5)),
        "margin_any_fb_open_ns": write_rise - cross(26, 0.5),
        "margin_any_fb_close_ns": cross(75, 0.1) - cross(72, 0.5),
        "margin_any_wd_release_ns": cross(80, 0.5) - write_fall,
        "margin_any_pre_on_ns": min(cross(85, 0.5) - write_fall, cross(185, 0.5) - cross(172, 0.9)),
        "margin_write0_pulse_ns": cross(75, 0.5) - 34.0,
        "margin_write1_pulse_ns": cross(75, 0.5) - 36.0,
        "margin_write1_level_mv": 250.0,
        "margin_write0_level_mv": 280.0,
        "margin_read1_bitline_mv": 220.0,
        "margin_read0_sense_ns": cross(140, 0.5) - 138.0,
        "margin_read0_latch_ns": cross(185, 0.5) - cross(178, 0.5),
    }
    assert set(found) == set(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=0.01 if name.endswith("_ns") else 1.0), name
        assert value > 0


@pytest.mark.parametrize("changes, name", [
    ({"pre_off_r": 131}, "margin_any_pre_off_ns"),
    ({"fb_open": 31}, "margin_any_fb_open_ns"),
    ({"fb_close": 76}, "margin_any_fb_close_ns"),
    ({"wd_off": 74}, "margin_any_wd_release_ns"),
    ({"pre_on_r": 171}, "margin_any_pre_on_ns"),
    ({"qf1_flip": 76}, "margin_write1_pulse_ns"),
    ({"qf2_flip": 76}, "margin_write0_pulse_ns"),
    ({"sn2_trip": 141}, "margin_read0_sense_ns"),
    ({"le_fall": 186}, "margin_read0_latch_ns"),
])
def test_late_edge_gives_a_negative_margin(changes, name):
    found = margins(slice_waves(**changes))
    assert found[name] < 0
    assert margins(slice_waves())[name] > 0


def test_levels_below_the_trips_are_negative():
    found = margins(slice_waves(bitline_low=0.35, q_written=0.26))
    assert found["margin_read1_bitline_mv"] == pytest.approx(-50.0, abs=1.0)
    assert found["margin_write1_level_mv"] == pytest.approx(-40.0, abs=1.0)


@pytest.mark.parametrize("first, second", [(137, 139), (139, 137)])
def test_slowest_zero_sets_the_sense_margin_in_either_order(first, second):
    found = margins(slice_waves(sn0_trip=first, sn2_trip=second))
    assert found["margin_read0_sense_ns"] == pytest.approx(cross(140, 0.5) - 139.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(40, 60), (60, 40)])
def test_slowest_write_sets_the_pulse_margin_in_either_order(first, second):
    found = margins(slice_waves(qf0_flip=first, qf2_flip=second))
    assert found["margin_write0_pulse_ns"] == pytest.approx(15.0 + 0.1, abs=0.01)


@pytest.mark.parametrize("write, read", [(27, 124), (23, 128)])
def test_worse_cycle_sets_the_precharge_margin(write, read):
    found = margins(slice_waves(pre_off_w=write, pre_off_r=read))
    expected = min(cross(30, 0.1 * SUPPLY / RAIL) - cross(write, 0.5),
                   cross(130, 0.1) - cross(read, 0.5))
    assert expected < 3.0
    assert found["margin_any_pre_off_ns"] == pytest.approx(expected, abs=0.01)


def test_block_that_stops_gives_negative_margins():
    # the replica never trips, so le never rises
    found = margins(slice_waves(le_rise=None, le_fall=None))
    assert found["margin_read0_sense_ns"] < -50
    # the write never flips the cell
    found = margins(slice_waves(qf1_flip=None))
    assert found["margin_write1_pulse_ns"] < -50


def test_missing_or_extra_clock_edge_fails():
    waves = slice_waves()
    waves["v(clk)"] = pulse(waves["time"], 20, 70, 0, SUPPLY)
    with pytest.raises(SweepError):
        margins(waves)


def test_supply_not_up_fails():
    waves = slice_waves()
    waves["v(vddp)"] = np.zeros_like(waves["time"])
    with pytest.raises(SweepError):
        margins(waves)


def test_trip_sweep_case(tmp_path):
    shutil.copy(CASES / "model_pattern_trip_sweep.txt", tmp_path / model_pattern.TRIP_SWEEP)
    found = model_pattern.trips(tmp_path)
    assert found["v_trip_inv1_v"] == pytest.approx(0.30, abs=0.002)
    assert found["v_trip_sense_v"] == pytest.approx(0.40, abs=0.002)


def test_truncated_trip_sweep_fails(tmp_path):
    lines = (CASES / "model_pattern_trip_sweep.txt").read_text().splitlines()
    (tmp_path / model_pattern.TRIP_SWEEP).write_text("\n".join(lines[:200]) + "\n")
    with pytest.raises(SweepError):
        model_pattern.trips(tmp_path)


def test_garbled_trip_sweep_fails(tmp_path):
    lines = (CASES / "model_pattern_trip_sweep.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e-01", "e-0x", 1)
    (tmp_path / model_pattern.TRIP_SWEEP).write_text("\n".join(lines) + "\n")
    with pytest.raises(SweepError):
        model_pattern.trips(tmp_path)


def test_margins_from_files(tmp_path):
    shutil.copy(CASES / "model_pattern_trip_sweep.txt", tmp_path / model_pattern.TRIP_SWEEP)
    write_waves(tmp_path / model_pattern.SLICE_WAVES, slice_waves())
    found = model_pattern.margins(tmp_path)
    assert found["margin_write1_level_mv"] == pytest.approx(250.0, abs=3.0)


def test_missing_slice_column_fails(tmp_path):
    shutil.copy(CASES / "model_pattern_trip_sweep.txt", tmp_path / model_pattern.TRIP_SWEEP)
    waves = slice_waves()
    names = ["time"] + [name for name in model_pattern.SLICE_NODES if name != "v(latch_en)"]
    data = np.column_stack([waves[name] for name in names])
    np.savetxt(tmp_path / model_pattern.SLICE_WAVES, data, header=" ".join(names),
               comments="", fmt="%.6e")
    with pytest.raises(SweepError):
        model_pattern.margins(tmp_path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(SweepError):
        model_pattern.margins(tmp_path)


def test_run_without_the_corner_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(SweepError):
        model_pattern.run_deck(model_pattern.SLICE_DECK, tmp_path)
