# -----------------------------------------------------------------------------
# wake_timing.py    SLEEP timing against a write, sequence and figures
# -----------------------------------------------------------------------------
import sys
from dataclasses import dataclass, field

import numpy as np

from gislatch.pattern import BITS, MASK, WORDS, checkerboard
from gislatch.readout import crossings, first_after, read_waves, word_at
from gislatch.sweep import SweepError, run_dir

NS = 1e-9


@dataclass
class SleepTiming:
    period_ns: float = 10.0
    write_edge_ns: float = 10.0
    address: int = 5
    neighbour: int = 4
    sleep_delay_ns: float = 10.0        # SLEEP rise after the write edge, legal by default
    # VDDP falls to 0.02 V in 20 us at fs_hot, but at ss_cold it was still at 0.88 V
    # after 400 us, so the sleep is as long as the hot corner needs and no longer.
    wake_ns: float = 20015.0            # SLEEP fall
    wake_high_ns: float = 2.5           # CLK high on either side of SLEEP fall, when asked
    settle_ns: float = 5.0              # first edge after the wake starts, 2 ns before tWAKE
    edge_ns: float = 0.1
    tmax_ns: float = 500.0
    grid_ns: float = 0.1
    reltol: float = 1e-3
    stored: list = field(default_factory=lambda: [checkerboard(a) for a in range(WORDS)])

    @property
    def written(self):
        return self.stored[self.address] ^ MASK

    @property
    def reads(self):
        return [(self.address, self.written), (self.neighbour, self.stored[self.neighbour])]

    @property
    def change_ns(self):
        """Input changes of the two reads, relative to SLEEP fall, low in both variants."""
        return [-5.0, 13.5, 23.5]

    @property
    def stop_ns(self):
        return self.wake_ns + 27.5

    def windows(self):
        """Spans in ns that need the short step: write and sleep entry, and the wake."""
        return [(self.write_edge_ns - 5.0, self.write_edge_ns + 25.0),
                (self.wake_ns - 6.0, self.stop_ns)]

    def breakpoints(self):
        times = []
        for start, stop in self.windows():
            count = int(round((stop - start) / self.grid_ns))
            times += [round(start + k * self.grid_ns, 6) for k in range(count + 1)]
        return [t for t in times if 0 < t < self.stop_ns]


SEQUENCE = SleepTiming()
COLUMNS = (["v(clk)", "v(sleep)", "v(vdd)"] + [f"v(dout{bit})" for bit in range(BITS)]
           + ["v(xm.vdda)", "v(xm.vddp)", "v(xm.iso_n)", "v(xm.gclk)"]
           + [f"v(xm.wl{row})" for row in range(WORDS)]
           + [f"v(xm.xcore.xarray_xc{SEQUENCE.address}_{bit}_q)" for bit in range(BITS)])


def sleep_edges(waves, vdd):
    time = waves["time"]
    rises = crossings(time, waves["v(sleep)"], vdd / 2, rising=True)
    falls = crossings(time, waves["v(sleep)"], vdd / 2, rising=False)
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise SweepError("SLEEP must rise once and then fall once")
    return float(rises[0]), float(falls[0])


def legal_edges(waves, fall, vdd, settle):
    """The wake starts at SLEEP fall, or at the next CLK fall if CLK is high then.

    The bench's first rising edge is the first one settle or more after that, and the
    reads are taken at it and at the next one. settle is shorter than tWAKE, so the
    reads come earlier than a host may start them.
    """
    time = waves["time"]
    clock = waves["v(clk)"]
    start = fall
    high = np.interp(fall, time, clock) > vdd / 2
    if high:
        start = first_after(crossings(time, clock, vdd / 2, rising=False), fall)
        if start is None:
            raise SweepError("CLK never falls after SLEEP")
    rises = crossings(time, clock, vdd / 2, rising=True)
    edges = rises[rises >= start + settle - 0.05 * NS]
    if len(edges) < 2:
        raise SweepError("fewer than two clock edges after the wake")
    return bool(high), start, [float(e) for e in edges[:2]]


def wordline_rises(waves, start, stop, vdd):
    count = 0
    for row in range(WORDS):
        rises = crossings(waves["time"], waves[f"v(xm.wl{row})"], vdd / 2, rising=True)
        count += int(np.count_nonzero((rises >= start) & (rises < stop)))
    return count


def figures(waves, sequence=SEQUENCE, partial=False):
    time = waves["time"]
    vdd = float(np.median(waves["v(vdd)"]))
    rise, fall = sleep_edges(waves, vdd)
    writes = crossings(time, waves["v(clk)"], vdd / 2, rising=True)
    write_edge = first_after(writes, 0.0, rise + 0.5 * NS)
    if write_edge is None:
        raise SweepError("no write edge before SLEEP rises")
    high, start, edges = legal_edges(waves, fall, vdd, sequence.settle_ns * NS)
    period = sequence.period_ns * NS

    result = {"sleep_delay_ns": (rise - write_edge) / NS, "wake_during_high": int(high),
              "vddp_at_wake_v": float(np.interp(fall, time, waves["v(xm.vddp)"])),
              "vdda_at_wake_v": float(np.interp(fall, time, waves["v(xm.vdda)"]))}
    if result["vddp_at_wake_v"] > 0.1 * vdd and not partial:
        raise SweepError(f"VDDP is still at {result['vddp_at_wake_v']:.3f} V when SLEEP falls, "
                         "so the sleep is too short to test retention")

    # the written word in the array just before SLEEP falls
    cells = 0
    for bit in range(BITS):
        if np.interp(fall, time, waves[f"v(xm.xcore.xarray_xc{sequence.address}_{bit}_q)"]) > \
                result["vdda_at_wake_v"] / 2:
            cells |= 1 << bit
    result["cells_wrong_in_sleep"] = bin(cells ^ sequence.written).count("1")

    # reads after the wake, a read whose wordline never rose counts every bit
    lost = 0
    for (address, expected), edge in zip(sequence.reads, edges):
        word = word_at(waves, edge + 0.9 * period, vdd)
        rises = crossings(time, waves[f"v(xm.wl{address})"], vdd / 2, rising=True)
        if first_after(rises, edge, edge + period) is None:
            lost += BITS
        else:
            lost += bin((word ^ expected) & MASK).count("1")
    result["lost_bits"] = lost

    # wordlines outside the accesses
    result["early_wordlines"] = wordline_rises(waves, fall, edges[0], vdd)
    result["sleep_wordlines"] = wordline_rises(waves, rise + period, fall, vdd)
    keep = (time >= fall) & (time < edges[0])
    result["wl_peak_before_edge_mv"] = float(max(np.max(waves[f"v(xm.wl{row})"][keep])
                                                 for row in range(WORDS))) * 1e3
    result["t_first_edge_ns"] = (edges[0] - fall) / NS
    release = first_after(crossings(time, waves["v(xm.iso_n)"], vdd / 2, rising=True), fall)
    if release is None:
        raise SweepError("isolation is never released after SLEEP falls")
    result["t_iso_release_ns"] = (release - fall) / NS
    return result


def main(argv, sequence=SEQUENCE):
    # --partial reads a sleep that ends before VDDP collapses, which is all that
    # a short sleep reaches at ss_cold, where the leakage is lowest.
    if argv not in ([], ["--partial"]):
        raise SweepError("usage: wake_timing [--partial]")
    waves = read_waves(run_dir() / "sleep_timing_waves.txt", COLUMNS)
    for key, value in figures(waves, sequence, partial=bool(argv)).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SweepError as error:
        print(f"wake_timing: {error}", file=sys.stderr)
        sys.exit(1)
