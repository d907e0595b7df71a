# -----------------------------------------------------------------------------
# powerup.py    wordline and supply figures of the power-up bench
# -----------------------------------------------------------------------------
import sys

import numpy as np

from gislatch.readout import average, crossings, read_waves
from gislatch.sweep import SweepError, run_dir

NS = 1e-9
ROWS = 16
RAILS = {"vdd": ("v(vdd)", "i(vsup)"), "vwwl": ("v(vwwl)", "i(vwsup)")}

# n-well junction sums and the device count each must hold
# well_inject has the PMOS with their source on vwwl (4 a row, 3 in the detector,
# xswa), well_all both junctions of every PMOS on vnw (12 a row, 6, 3).
WELL_SUMS = {"well_inject": 68, "well_all": 201}

COLUMNS = ([name for pair in RAILS.values() for name in pair] + ["v(vdda)", "v(vnw)"]
           + [f"v({line}{row})" for line in ("wl", "w", "wb") for row in range(ROWS)]
           + [name for well_sum in WELL_SUMS for name in (well_sum, f"{well_sum}_terms")])


def rail_times(time, level):
    """Start (1% of the final level) and end (99%) of a rail's ramp, in s."""
    final = float(np.median(level[time >= time[-1] - 0.1 * (time[-1] - time[0])]))
    if final < 0.3:
        raise SweepError(f"a rail ends at {final:.3f} V, so it never came up")
    starts = crossings(time, level, 0.01 * final, rising=True)
    ends = crossings(time, level, 0.99 * final, rising=True)
    if not len(starts) or not len(ends):
        raise SweepError("a rail has no complete ramp")
    return float(starts[0]), float(ends[0]), final


def peak(time, lines, start, stop):
    """Highest level of any line in [start, stop), with its time and line index."""
    keep = (time >= start) & (time < stop)
    if np.count_nonzero(keep) < 3:
        raise SweepError("too few points in a window of the power-up")
    block = lines[:, keep]
    line, index = np.unravel_index(np.argmax(block), block.shape)
    return float(block[line, index]), float(time[keep][index]), int(line)


def well_current(time, waves, name):
    """Peak (A), its time (s) and charge (C) of the forward part of a junction sum."""
    terms = waves[f"{name}_terms"]
    if not np.all(terms == WELL_SUMS[name]):
        raise SweepError(f"{name} sums {int(np.min(terms))} to {int(np.max(terms))} terms, "
                         f"{WELL_SUMS[name]} expected")
    forward = np.clip(waves[name], 0.0, None)
    index = int(np.argmax(forward))
    return float(forward[index]), float(time[index]), float(np.trapezoid(forward, time))


def figures(waves):
    time = waves["time"]
    ramps = {rail: rail_times(time, waves[columns[0]]) for rail, columns in RAILS.items()}
    first = min(ramps, key=lambda rail: ramps[rail][0])
    second = "vwwl" if first == "vdd" else "vdd"
    if ramps[second][0] < ramps[first][1]:
        raise SweepError("the second rail starts before the first is up")
    settled = max(ramps["vdd"][1], ramps["vwwl"][1])
    stop = time[-1]
    if stop - settled < 50 * NS:
        raise SweepError("the run ends less than 50 ns after the rails settle")

    wordlines = np.array([waves[f"v(wl{row})"] for row in range(ROWS)])
    feedback_low = np.array([waves["v(vdda)"] - waves[f"v(w{row})"] for row in range(ROWS)])
    feedback_high = np.array([waves[f"v(wb{row})"] for row in range(ROWS)])

    result = {"vdd_first": int(first == "vdd")}
    wl_ramp, t_ramp, row_ramp = peak(time, wordlines, time[0], settled)
    wl_after, _, _ = peak(time, wordlines, settled, stop + 1)
    result.update({"wl_peak_mv": max(wl_ramp, wl_after) * 1e3,
                   "wl_peak_ramp_mv": wl_ramp * 1e3, "wl_peak_after_mv": wl_after * 1e3,
                   "t_wl_peak_ns": t_ramp / NS, "wl_peak_row": row_ramp})
    result["w_drop_after_mv"] = peak(time, feedback_low, settled, stop + 1)[0] * 1e3
    result["wb_peak_ramp_mv"] = peak(time, feedback_high, time[0], settled)[0] * 1e3
    result["wb_peak_after_mv"] = peak(time, feedback_high, settled, stop + 1)[0] * 1e3

    # n-well forward bias and junction current
    forward = waves["v(vwwl)"] - waves["v(vnw)"]
    result["well_forward_peak_mv"] = float(np.max(forward)) * 1e3
    result["t_well_forward_peak_ns"] = float(time[np.argmax(forward)]) / NS
    inject_peak, inject_time, inject_charge = well_current(time, waves, "well_inject")
    all_peak, _, all_charge = well_current(time, waves, "well_all")
    result.update({"well_inject_peak_ua": inject_peak * 1e6,
                   "t_well_inject_peak_ns": inject_time / NS,
                   "well_inject_charge_pc": inject_charge * 1e12,
                   "well_all_peak_ua": all_peak * 1e6, "well_all_charge_pc": all_charge * 1e12})

    # supply currents: peak, with one rail missing, and settled
    hold_start = ramps[first][1] + 0.5 * (ramps[second][0] - ramps[first][1])
    settle_start = stop - 0.5 * (stop - settled)
    for rail, (_, current) in RAILS.items():
        drawn = -waves[current]
        result[f"i_{rail}_peak_ma"] = float(np.max(np.abs(drawn))) * 1e3
        result[f"i_{rail}_one_rail_ua"] = average(time, drawn, hold_start, ramps[second][0]) * 1e6
        result[f"i_{rail}_settled_ua"] = average(time, drawn, settle_start, stop) * 1e6
    return result


def main(argv):
    if argv:
        raise SweepError("usage: powerup, with no arguments")
    waves = read_waves(run_dir() / "powerup_waves.txt", COLUMNS)
    for key, value in figures(waves).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SweepError as error:
        print(f"powerup: {error}", file=sys.stderr)
        sys.exit(1)
