# -----------------------------------------------------------------------------
# read_path.py    latch-enable margin over the slowest data column
# -----------------------------------------------------------------------------
import sys

import numpy as np

from gislatch.readout import crossings, read_waves
from gislatch.sweep import SweepError, run_dir

NS = 1e-9
COLUMNS = 16
WAVES = "read_path_waves.txt"


def first_rise(time, value, level, start, what):
    rises = crossings(time, value, level, rising=True)
    rises = rises[rises >= start]
    if not len(rises):
        raise SweepError(f"{what} never rises through {level:.3f} V after the wordline")
    return float(rises[0])


def margins(waves, columns=COLUMNS):
    """Slowest data trip, latch opening and their margin, in s from the wordline.

    Every time is the first rising crossing of half the supply after the
    wordline crosses half of the array supply.
    """
    time = waves["time"]
    supply = float(np.median(waves["v(vddp)"]))
    array_supply = float(np.median(waves["v(vdda)"]))
    if supply <= 0 or array_supply <= 0:
        raise SweepError("supply not up")

    wordline = first_rise(time, waves["v(wl)"], array_supply / 2, time[0], "wordline")
    trips = [first_rise(time, waves[f"v(sn{column})"], supply / 2, wordline, f"sn{column}")
             - wordline for column in range(columns)]
    latch = first_rise(time, waves["v(latch_en)"], supply / 2, wordline, "le") - wordline

    slowest = int(np.argmax(trips))
    return {"data_trip": trips[slowest], "le": latch, "margin": latch - trips[slowest],
            "slowest": slowest, "fastest": min(trips)}


def main():
    names = ["v(wl)", "v(vddp)", "v(vdda)", "v(latch_en)"] + [f"v(sn{c})" for c in range(COLUMNS)]
    waves = read_waves(run_dir() / WAVES, names)
    result = margins(waves)
    print(f"margin_ns = {result['margin'] / NS:.4f}")
    print(f"data_trip_ns = {result['data_trip'] / NS:.4f}")
    print(f"le_ns = {result['le'] / NS:.4f}")
    print(f"data_spread_ns = {(result['data_trip'] - result['fastest']) / NS:.4f}")
    print(f"slowest_column = {result['slowest']}")


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        print(f"read_path: {error}", file=sys.stderr)
        sys.exit(1)
