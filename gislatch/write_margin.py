# -----------------------------------------------------------------------------
# write_margin.py    write trip points from bitline sweeps
# -----------------------------------------------------------------------------
import sys

import numpy as np

from gislatch.sweep import SweepError, read_sweep, require_span, run_dir


def trip_point(bitline, qb, vdd, from_top):
    """Bitline level where qb falls through vdd/2 as the bitline rises.

    The sweep comes rising. With more than one crossing, a write 0 (the
    bitline coming down from the supply) flips at the highest one and a
    write 1 (coming up from ground) at the lowest.
    """
    require_span(bitline, 0.0, vdd, "bitline sweep")
    half = vdd / 2
    above = qb > half
    edges = [i for i in range(len(qb) - 1) if above[i] and not above[i + 1]]
    if not edges:
        what = "write 0" if from_top else "write 1"
        raise SweepError(f"{what}: qb never crosses vdd/2 over the full sweep, the cell does not flip")
    i = edges[-1] if from_top else edges[0]
    x0, x1 = bitline[i], bitline[i + 1]
    y0, y1 = qb[i], qb[i + 1]
    return float(x0 + (half - y0) * (x1 - x0) / (y1 - y0))


def margins(write0, write1, vdd):
    """Write margins (wm0, wm1) in volts.

    wm0 is the highest bitline level that still writes a 0, and wm1 is how
    far below the supply the bitline may stay and still write a 1.
    """
    trip0 = trip_point(write0[0], write0[1], vdd, from_top=True)
    trip1 = trip_point(write1[0], write1[1], vdd, from_top=False)
    return trip0, vdd - trip1


def main():
    folder = run_dir()
    names = ["v-sweep", "v(xcell.qb)", "v(vdd)"]
    down = read_sweep(folder / "wm_write0.txt", names)
    up = read_sweep(folder / "wm_write1.txt", names)
    vdd = float(np.median(down["v(vdd)"]))
    wm0, wm1 = margins((down["v-sweep"], down["v(xcell.qb)"]),
                       (up["v-sweep"], up["v(xcell.qb)"]), vdd)
    print(f"wm0_mv = {wm0 * 1e3:.2f}")
    print(f"wm1_mv = {wm1 * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        print(f"write_margin: {error}", file=sys.stderr)
        sys.exit(1)
