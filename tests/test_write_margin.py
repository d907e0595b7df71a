# -----------------------------------------------------------------------------
# test_write_margin.py    write margin extractor on known curves
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from gislatch import write_margin
from gislatch.sweep import SweepError


def inverter(bitline, trip, vdd, gain=20.0):
    """qb of a cell with open feedback: inv1 of the bitline level."""
    return vdd / (1.0 + np.exp(gain * (bitline - trip) / vdd * 4))


def sweep(trip, vdd=0.76, points=381):
    bitline = np.linspace(0.0, vdd, points)
    return bitline, inverter(bitline, trip, vdd)


def test_known_trip_gives_both_margins():
    wm0, wm1 = write_margin.margins(sweep(0.30), sweep(0.30), vdd=0.76)
    assert wm0 == pytest.approx(0.300, abs=0.002)
    assert wm1 == pytest.approx(0.460, abs=0.002)


def test_unequal_trips_in_both_orders():
    wm0, wm1 = write_margin.margins(sweep(0.25), sweep(0.45), vdd=0.76)
    assert (wm0, wm1) == pytest.approx((0.25, 0.31), abs=0.002)
    wm0, wm1 = write_margin.margins(sweep(0.45), sweep(0.25), vdd=0.76)
    assert (wm0, wm1) == pytest.approx((0.45, 0.51), abs=0.002)


def test_scales_with_supply():
    wm0, wm1 = write_margin.margins(sweep(0.6, vdd=1.52), sweep(0.6, vdd=1.52), vdd=1.52)
    assert (wm0, wm1) == pytest.approx((0.60, 0.92), abs=0.004)


def test_hysteresis_takes_the_first_flip_of_each_direction():
    bitline = np.linspace(0.0, 0.76, 381)
    double = np.where(bitline < 0.35, inverter(bitline, 0.2, 0.76), inverter(bitline, 0.5, 0.76))
    wm0, wm1 = write_margin.margins((bitline, double), (bitline, double), vdd=0.76)
    assert wm0 == pytest.approx(0.50, abs=0.003)
    assert wm1 == pytest.approx(0.56, abs=0.003)


def test_cell_that_never_flips_fails():
    bitline = np.linspace(0.0, 0.76, 381)
    stuck = np.full_like(bitline, 0.76)
    with pytest.raises(SweepError, match="does not flip"):
        write_margin.margins((bitline, stuck), sweep(0.3), vdd=0.76)


def test_truncated_sweep_fails():
    bitline, qb = sweep(0.3)
    keep = bitline <= 0.5
    with pytest.raises(SweepError, match="truncated"):
        write_margin.margins((bitline[keep], qb[keep]), sweep(0.3), vdd=0.76)
