# -----------------------------------------------------------------------------
# pin_timing.py    setup and hold at the CLK pin from the pin timing bench
# -----------------------------------------------------------------------------
import sys

import numpy as np

from gislatch.readout import crossings, read_waves
from gislatch.sweep import SweepError, run_dir

NS = 1e-9

# registers and the pin each one takes, with the sample time after the edge as a
# fraction of the period
CAPTURES = [("v(row0)", "v(a)"), ("v(dq0)", "v(a)"), ("v(xseq.en_q)", "v(a)"),
            ("v(xseq.ck_access)", "v(a)"), ("v(row1)", "v(b)"), ("v(dq1)", "v(b)"),
            ("v(xseq.we_q)", "v(b)")]
SAMPLE = {"v(xseq.ck_access)": 0.25}
NAMES = ["v(clk)", "v(vdd)", "v(a)", "v(b)", "v(gclk)", "v(en_d)"] + sorted(
    {register for register, _ in CAPTURES})


def level_at(waves, column, time, vdd):
    return bool(np.interp(time, waves["time"], waves[column]) > vdd / 2)


def captures(waves, period):
    """(offset, register, right) of every register at every clock edge.

    The offset is the time from the clock pin's rise to the input pin's nearest
    change. The register is right where it holds the input's level at the clock
    pin's edge.
    """
    vdd = float(np.median(waves["v(vdd)"]))
    edges = crossings(waves["time"], waves["v(clk)"], vdd / 2, rising=True)
    changes = {pin: crossings(waves["time"], waves[pin], vdd / 2) for pin in ("v(a)", "v(b)")}
    stop = waves["time"][-1]
    found = []
    for edge in edges[1:]:
        if edge + 0.5 * period > stop:
            break
        for register, pin in CAPTURES:
            nearest = changes[pin][np.argmin(np.abs(changes[pin] - edge))]
            offset = nearest - edge
            if abs(offset) > 0.45 * period:
                raise SweepError(f"{pin} has no change within half a period of the edge at "
                                 f"{edge / NS:.3f} ns")
            expected = level_at(waves, pin, edge, vdd)
            held = level_at(waves, register, edge + SAMPLE.get(register, 0.45) * period, vdd)
            found.append((offset, register, held == expected))
    if len(found) < 10 * len(CAPTURES):
        raise SweepError(f"only {len(found) // len(CAPTURES)} clock edges in the run")
    return found


def window(found, step):
    """Setup and hold at the pin, the edges of the offsets that every register passes."""
    wrong = sorted(offset for offset, _, right in found if not right)
    if not wrong:
        raise SweepError("no offset fails, so the sweep did not cross the sampling instant")
    offsets = sorted(offset for offset, _, _ in found)
    if wrong[-1] >= offsets[-1] - step / 2 or wrong[0] <= offsets[0] + step / 2:
        raise SweepError("a failing offset lies at the end of the sweep, so the window is open")
    return step - wrong[0], wrong[-1] + step


def delay(waves, start, end, vdd, period):
    """Largest delay from each change of start to the next change of end."""
    late = crossings(waves["time"], waves[end], vdd / 2)
    worst = 0.0
    for time in crossings(waves["time"], waves[start], vdd / 2)[1:]:
        after = late[(late > time) & (late < time + 0.45 * period)]
        if not len(after):
            raise SweepError(f"{end} does not follow {start} at {time / NS:.3f} ns")
        worst = max(worst, after[0] - time)
    return worst


def figures(waves, period, step):
    vdd = float(np.median(waves["v(vdd)"]))
    found = captures(waves, period)
    setup, hold = window(found, step)
    rising = crossings(waves["time"], waves["v(clk)"], vdd / 2, rising=True)
    gclk = crossings(waves["time"], waves["v(gclk)"], vdd / 2, rising=True)
    inserted = [gclk[gclk > t][0] - t for t in rising[1:] if np.any(gclk > t)]
    return {"hold_ns": hold / NS, "setup_ns": setup / NS,
            "t_clk_gclk_ns": max(inserted) / NS,
            "t_input_ns": delay(waves, "v(a)", "v(en_d)", vdd, period) / NS,
            "wrong_captures": sum(1 for _, _, right in found if not right),
            "edges": len(found) // len(CAPTURES)}


def main():
    waves = read_waves(run_dir() / "pin_timing_waves.txt", NAMES)
    for key, value in figures(waves, 8 * NS, 60e-12).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        print(f"pin_timing: {error}", file=sys.stderr)
        sys.exit(1)
