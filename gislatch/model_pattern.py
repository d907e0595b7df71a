# -----------------------------------------------------------------------------
# model_pattern.py    0.7 V pattern from block margins
# -----------------------------------------------------------------------------
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from gislatch.model import run_model
from gislatch.model_bench import access_parameters, agreement, environment, transistor_read
from gislatch.readout import crossings, read_waves
from gislatch.sweep import SweepError, read_sweep, require_span, run_dir

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9
MV = 1e-3

TRIP_DECK = "model_pattern_trip"
SLICE_DECK = "model_pattern_slice"
TRIP_SWEEP = "model_pattern_trip_sweep.txt"
SLICE_WAVES = "model_pattern_slice_waves.txt"

# slice columns, by the data that word 10 takes in the write (0xAAAA over 0x5555)
WRITTEN = {0: 0, 1: 1, 2: 0}

SLICE_NODES = ["v(clk)", "v(vdda)", "v(vddp)", "v(wl10)", "v(w10)", "v(wb10)", "v(pre_n)",
               "v(wd_en)", "v(latch_en)", "v(bl1)"]
SLICE_NODES += [f"v(sn{bit})" for bit in WRITTEN]
SLICE_NODES += [f"v(xc{bit}.{node})" for bit in WRITTEN for node in ("q", "qf")]
TRIP_NODES = ["v(bl)", "v(sn)", "v(xcell.q)", "v(xcell.qb)", "v(vddp)"]

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) =\s*([0-9.eE+-]+)", re.M)
ITERATIONS = re.compile(r"^Transient iterations =\s*([0-9]+)", re.M)
FAILURES = ("timestep too small", "simulation(s) aborted", "error on line", "syntax error",
            "fatal", "unknown subckt", "could not find")


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def fill_deck(deck, folder):
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    for path in (header, netlist):
        if not path.is_file():
            raise SweepError(f"{path}: missing")
    text = (ROOT / "benches" / f"{deck}.sp").read_text()
    text = (text.replace("$SIGNOFF_HEADER", str(header))
                .replace("$SIGNOFF_NETLIST", str(netlist))
                .replace("$ROOT", str(ROOT)))
    path = folder / f"{deck}.sp"
    path.write_text(text)
    return path


def run_deck(deck, folder):
    """Run one deck in folder and return its CPU seconds and iterations."""
    folder = Path(folder)
    path = fill_deck(deck, folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / f"{deck}.log").write_text(log)
    failed = [word for word in FAILURES if word in log.lower()]
    if result.returncode != 0 or failed:
        raise SweepError(f"{deck}: ngspice failed ({', '.join(failed) or result.returncode}), "
                         f"see {folder / (deck + '.log')}")
    if not ELAPSED.findall(log):
        raise SweepError(f"{deck}: no rusage lines in the log, so the run did not finish")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    iterations = ITERATIONS.findall(log)
    return seconds, int(iterations[-1]) if iterations else 0


# -----------------------------------------------------------------------------
# Events
# -----------------------------------------------------------------------------

def event(time, value, level, rising, start, stop=np.inf):
    """First crossing of level in [start, stop), or None."""
    if start is None:
        return None
    times = crossings(time, value, level, rising=rising)
    inside = times[(times >= start) & (times < stop)]
    return float(inside[0]) if len(inside) else None


def latest(*times):
    return None if any(t is None for t in times) else max(times)


def ordered(early, late, start, stop, late_needed=False):
    """Time by which early comes before late, in s.

    An early event that never comes loses the whole window, and so does a late
    one where late_needed. Otherwise a late event that never comes is taken at
    the end of the window.
    """
    if early is None or (late is None and late_needed):
        return -(stop - start)
    if late is None:
        late = stop
    return late - early


def window(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise SweepError("too few points in a measurement window")
    return value[keep]


# -----------------------------------------------------------------------------
# Trips
# -----------------------------------------------------------------------------

def trips(folder):
    """INV1 trip (qb equal to q) and sense trip (sn at half vddp), in V."""
    sweep = read_sweep(Path(folder) / TRIP_SWEEP, TRIP_NODES)
    bitline = sweep["v(bl)"]
    supply = float(np.median(sweep["v(vddp)"]))
    require_span(bitline, 0.0, supply, "trip sweep", tolerance=0.02)

    inverter = crossings(bitline, sweep["v(xcell.qb)"] - sweep["v(xcell.q)"], 0.0)
    cell_q = np.interp(inverter, bitline, sweep["v(xcell.q)"])
    sense = crossings(bitline, sweep["v(sn)"], supply / 2)
    if len(inverter) != 1 or len(sense) != 1:
        raise SweepError(f"trip sweep: {len(inverter)} INV1 and {len(sense)} sense crossings, "
                         "one of each expected")
    return {"v_trip_inv1_v": float(cell_q[0]), "v_trip_sense_v": float(sense[0])}


# -----------------------------------------------------------------------------
# Margins
# -----------------------------------------------------------------------------

def clock_edges(waves, supply):
    edges = crossings(waves["time"], waves["v(clk)"], supply / 2, rising=True)
    if len(edges) != 2:
        raise SweepError(f"slice: {len(edges)} rising clock edges, a write and a read expected")
    return float(edges[0]), float(edges[1])


def cycle_events(waves, start, stop, array, logic):
    """Phase edges of one cycle at the accessed row, in s."""
    time = waves["time"]
    wordline = waves["v(wl10)"]
    found = {}
    found["pre_off"] = event(time, waves["v(pre_n)"], logic / 2, True, start, stop)
    found["wl_rise"] = event(time, wordline, 0.1 * array, True, start, stop)
    # The wordline bumps 40 to 60 mV above its rail for about 1 ns as its pull-up
    # turns off, so its high level is the median of the high stretch, not the peak.
    cycle = window(time, wordline, start, stop)
    level = float(np.median(cycle[cycle > 0.5 * cycle.max()]))
    after = found["wl_rise"]
    found["wl_level"] = level
    found["wl_high_end"] = event(time, wordline, 0.9 * level, False, after, stop)
    found["wl_half_fall"] = event(time, wordline, 0.5 * level, False, after, stop)
    found["wl_fall"] = event(time, wordline, 0.1 * array, False, after, stop)
    found["pre_on"] = event(time, waves["v(pre_n)"], logic / 2, False,
                            found["pre_off"] or start, stop)

    found["fb_open"] = latest(event(time, waves["v(w10)"], array / 2, False, start, stop),
                              event(time, waves["v(wb10)"], array / 2, True, start, stop))
    found["fb_closing"] = event(time, waves["v(w10)"], 0.1 * array, True, found["fb_open"],
                                stop)
    found["fb_close"] = latest(event(time, waves["v(w10)"], array / 2, True,
                                     found["fb_open"], stop),
                               event(time, waves["v(wb10)"], array / 2, False,
                                     found["fb_open"], stop))
    driver_on = event(time, waves["v(wd_en)"], logic / 2, True, start, stop)
    found["wd_release"] = event(time, waves["v(wd_en)"], logic / 2, False, driver_on, stop)

    found["le_rise"] = event(time, waves["v(latch_en)"], logic / 2, True, start, stop)
    found["le_fall"] = event(time, waves["v(latch_en)"], logic / 2, False, found["le_rise"],
                             stop)
    return found


def margins(folder):
    """Every margin of the slice and trip runs, ns and mV, named margin_<group>_<what>_<unit>."""
    folder = Path(folder)
    levels = trips(folder)
    waves = read_waves(folder / SLICE_WAVES, SLICE_NODES)
    return slice_margins(waves, levels["v_trip_inv1_v"], levels["v_trip_sense_v"])


def slice_margins(waves, trip_inv1, trip_sense):
    time = waves["time"]
    logic = float(np.median(waves["v(vddp)"]))
    array = float(np.median(waves["v(vdda)"]))
    if logic <= 0.1 or array <= 0.1:
        raise SweepError("slice: supply not up")
    write_start, read_start = clock_edges(waves, logic)
    end = float(time[-1])
    write = cycle_events(waves, write_start, read_start, array, logic)
    read = cycle_events(waves, read_start, end, array, logic)

    def both(early, late, late_needed=False):
        return min(ordered(write[early], write[late], write_start, read_start, late_needed),
                   ordered(read[early], read[late], read_start, end, late_needed))

    def in_write(early, late, late_needed=False):
        return ordered(early, late, write_start, read_start, late_needed)

    result = {}

    # sequencer and row phases
    result["margin_any_pre_off_ns"] = both("pre_off", "wl_rise")
    result["margin_any_fb_open_ns"] = in_write(write["fb_open"], write["wl_rise"])
    result["margin_any_fb_close_ns"] = in_write(write["fb_close"], write["wl_high_end"])
    result["margin_any_wd_release_ns"] = in_write(write["wl_fall"], write["wd_release"], True)
    result["margin_any_pre_on_ns"] = both("wl_fall", "pre_on", True)

    # cell write
    # The written level is taken before the feedback starts to close, since the
    # closed loop then pulls q to the rail whatever T1 passed.
    for value in (0, 1):
        pulse, level = [], []
        open_start = write["wl_rise"] or write_start
        open_stop = write["fb_closing"] or read_start
        for bit in (b for b, v in WRITTEN.items() if v == value):
            flip = event(time, waves[f"v(xc{bit}.qf)"], array / 2, bool(value),
                         write_start, read_start)
            pulse.append(in_write(flip, write["wl_half_fall"]))
            cell = window(time, waves[f"v(xc{bit}.q)"], open_start, open_stop)
            level.append(cell.max() - trip_inv1 if value else trip_inv1 - cell.min())
        result[f"margin_write{value}_pulse_ns"] = min(pulse)
        result[f"margin_write{value}_level_mv"] = min(level)

    # read
    read_stop = read["pre_on"] or end
    held = window(time, waves["v(bl1)"], read["wl_rise"] or read_start, read_stop)
    result["margin_read1_bitline_mv"] = held.min() - trip_sense
    sense = [event(time, waves[f"v(sn{bit})"], logic / 2, True, read_start, end)
             for bit, value in WRITTEN.items() if value == 0]
    result["margin_read0_sense_ns"] = min(ordered(t, read["le_rise"], read_start, end, True)
                                          for t in sense)
    result["margin_read0_latch_ns"] = ordered(read["le_fall"], read["pre_on"], read_start, end)

    for name in result:
        result[name] /= NS if name.endswith("_ns") else MV
    return result


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def main(argv):
    if argv:
        raise SweepError("usage: model_pattern, with no arguments")
    folder = run_dir()
    supply = float(environment("SIGNOFF_VLP"))

    # block runs at vlp and their margins
    for deck in (TRIP_DECK, SLICE_DECK):
        seconds, iterations = run_deck(deck, folder)
        print(f"{deck}_cpu_s = {seconds:.4g}")
        if iterations:
            print(f"{deck}_iterations = {iterations}")
    for name, value in trips(folder).items():
        print(f"{name} = {value:.4f}")
    found = margins(folder)
    for name, value in sorted(found.items()):
        print(f"{name} = {value:.6g}")

    # access parameters of low-power mode, then the model
    parameters = access_parameters(0, supply, folder / "blocks")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    parameters.update(found)
    pattern = run_model(parameters, "pattern", folder / "model_pattern")
    access = run_model(parameters, "access", folder / "model_access")
    for name, value in sorted(pattern.items()):
        if name.startswith("margin_") and name not in found:
            print(f"{name} = {value:.6g}")
    print(f"errors = {pattern['errors']:.6g}")

    # one read on transistors against the model's access
    transistor = transistor_read("model_read_lp", folder)
    print(f"model_access_ns = {access['t_access_ns']:.6g}")
    print(f"model_access_errors = {access['errors']:.6g}")
    print(f"transistor_access_ns = {transistor['t_access_ns']:.6g}")
    print(f"transistor_errors = {transistor['errors']:.6g}")
    print(f"access_error_pct = {agreement(access['t_access_ns'], transistor['t_access_ns']):.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SweepError as error:
        print(f"model_pattern: {error}", file=sys.stderr)
        sys.exit(1)
