# -----------------------------------------------------------------------------
# readout.py    figures of the macro benches from their waveforms
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

from gislatch.pattern import BITS, SEQUENCES
from gislatch.sweep import SweepError, run_dir

NS = 1e-9


def read_waves(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, time in s."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: waveform file missing")
    with path.open() as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise SweepError(f"{path}: expected a header starting with time")
        missing = [name for name in names if name not in header]
        if missing:
            raise SweepError(f"{path}: no column {', '.join(missing)}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SweepError(f"{path}: unparsed line ({error})") from None
    if data.shape[0] < 10 or data.shape[1] != len(header):
        raise SweepError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"{len(header)} columns expected")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise SweepError(f"{path}: non-finite values or time not rising")
    waves = {name: data[:, header.index(name)] for name in names}
    waves["time"] = data[:, 0]
    return waves


def crossings(time, value, level, rising=None):
    """Interpolated times where value crosses level."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(times, start, stop=np.inf):
    inside = times[(times >= start) & (times < stop)]
    return float(inside[0]) if len(inside) else None


def word_at(waves, time, vdd):
    word = 0
    for bit in range(BITS):
        if np.interp(time, waves["time"], waves[f"v(dout{bit})"]) > vdd / 2:
            word |= 1 << bit
    return word


def supply_level(waves, start):
    keep = waves["time"] >= start
    return float(np.median(waves["v(vdd)"][keep]))


def clock_edge(waves, sequence, index, vdd):
    """Measured 50% rise of the clock pin at the edge of cycle index."""
    nominal = sequence.edge(index) * NS
    rises = crossings(waves["time"], waves["v(clk)"], vdd / 2, rising=True)
    edge = first_after(rises, nominal - 1 * NS, nominal + 2 * NS)
    if edge is None:
        raise SweepError(f"no clock edge near {sequence.edge(index):g} ns")
    return edge


def read_checks(waves, sequence, vdd):
    """Bit errors, and per read the word, its access time and the toggling bits."""
    period = sequence.period_ns * NS
    errors = 0
    results = []
    for index, address, expected in sequence.expected_reads():
        edge = clock_edge(waves, sequence, index, vdd)
        sample = edge + 0.9 * period
        before = word_at(waves, edge - 0.05 * period, vdd)
        word = word_at(waves, sample, vdd)
        wrong = bin((word ^ expected) & ((1 << BITS) - 1)).count("1") if expected is not None \
            else BITS
        errors += wrong
        toggled = before ^ expected if expected is not None else 0
        access = None
        for bit in range(BITS):
            if not (toggled >> bit) & 1:
                continue
            found = first_after(crossings(waves["time"], waves[f"v(dout{bit})"], vdd / 2),
                                edge, sample)
            if found is None:
                access = np.inf
                break
            access = max(access or 0.0, found - edge)
        results.append({"index": index, "address": address, "word": word,
                        "expected": expected, "wrong": wrong, "toggled": toggled,
                        "edge": edge, "access": access})
    return errors, results


def access_time_ns(results):
    measured = [r["access"] for r in results if r["access"] is not None]
    if not measured:
        raise SweepError("no read toggled a bit, so no access time can be taken")
    return max(measured) / NS


def edge_faults(waves, sequence, vdd):
    """(bit, cycle) pairs whose DOUT edge count is not the one a read allows."""
    faults = 0
    expected_reads = {index: word for index, _, word in sequence.expected_reads()}
    previous = None
    for index, cycle in enumerate(sequence.cycles):
        start = clock_edge(waves, sequence, index, vdd)
        stop = start + sequence.period_ns * NS
        if index == len(sequence.cycles) - 1:
            stop = waves["time"][-1]
        for bit in range(BITS):
            count = len([t for t in crossings(waves["time"], waves[f"v(dout{bit})"], vdd / 2)
                         if start <= t < stop])
            if cycle.op == "read" and previous is not None:
                allowed = ((previous ^ expected_reads[index]) >> bit) & 1
            elif cycle.op == "read":
                allowed = None
            else:
                allowed = 0
            if allowed is not None and count != allowed:
                faults += 1
        if cycle.op == "read":
            previous = expected_reads[index]
    return faults


def average(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 3:
        raise SweepError("too few points in the averaging window")
    return float(np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def slowest_edge_ns(time, value, vdd):
    """Longest 10 to 90% rise or 90 to 10% fall of a clock net, in ns.

    Each edge runs from the last crossing of its starting level before it reaches
    the far one, so a glitch that turns back is not counted as an edge.
    """
    low, high = 0.1 * vdd, 0.9 * vdd
    lengths = []
    for rising, first, last in ((True, low, high), (False, high, low)):
        starts = crossings(time, value, first, rising=rising)
        previous = -np.inf
        for end in crossings(time, value, last, rising=rising):
            before = starts[(starts < end) & (starts > previous)]
            if len(before):
                lengths.append(end - before[-1])
            previous = end
    if not lengths:
        raise SweepError("the clock net has no complete edge")
    return max(lengths) / NS


def pattern(name, waves):
    sequence = SEQUENCES[name]
    vdd = supply_level(waves, sequence.first_edge_ns * NS)
    errors, results = read_checks(waves, sequence, vdd)
    figures = {"errors": errors, "t_access_ns": access_time_ns(results), "vdd_v": vdd}
    if "v(xm.gclk)" in waves:
        figures["gclk_edge_ns"] = slowest_edge_ns(waves["time"], waves["v(xm.gclk)"], vdd)
    return figures


def access(waves):
    sequence = SEQUENCES["access"]
    vdd = supply_level(waves, sequence.first_edge_ns * NS)
    errors, results = read_checks(waves, sequence, vdd)
    figures = {"errors": errors, "t_access_ns": access_time_ns(results),
               "dout_edge_faults": edge_faults(waves, sequence, vdd)}

    # each step of the read of 0 from word 10, from the clock pin
    read0 = next(r for r in results if r["address"] == 10)
    edge = read0["edge"]
    steps = [("gclk", "v(xm.gclk)", True), ("wlr", "v(xm.wlr)", True),
             ("wl", "v(xm.wl10)", True), ("bl", "v(xm.xcore.bl0)", False),
             ("rbl", "v(xm.xcore.rbl)", False), ("rep", "v(xm.rep)", True),
             ("le", "v(xm.le)", True), ("q", "v(xm.q0)", False), ("dout", "v(dout0)", False)]
    for label, column, rising in steps:
        found = first_after(crossings(waves["time"], waves[column], vdd / 2, rising), edge,
                            edge + sequence.period_ns * NS)
        if found is None:
            raise SweepError(f"step {label} never crossed vdd/2 in the read of word 10")
        figures[f"t_{label}_ns"] = (found - edge) / NS
    return figures


def input_change_ns(waves, sequence, vdd):
    """Latest change of EN, WE, ADDR0 or DIN0 after each rising edge of the clock pin."""
    latest = 0.0
    changed = 0
    for index in range(len(sequence.cycles)):
        edge = clock_edge(waves, sequence, index, vdd)
        for pin in ("v(en)", "v(we)", "v(addr0)", "v(din0)"):
            found = first_after(crossings(waves["time"], waves[pin], vdd / 2), edge,
                                edge + 0.5 * sequence.period_ns * NS)
            if found is not None:
                latest = max(latest, found - edge)
                changed += 1
    if not changed:
        raise SweepError("no input changes after a rising clock edge")
    return latest / NS


def hold(name, waves):
    sequence = SEQUENCES[name]
    vdd = supply_level(waves, sequence.first_edge_ns * NS)
    errors, results = read_checks(waves, sequence, vdd)
    return {"errors": errors, "t_access_ns": access_time_ns(results),
            "dout_edge_faults": edge_faults(waves, sequence, vdd),
            "input_change_ns": input_change_ns(waves, sequence, vdd), "vdd_v": vdd}


def power(waves):
    sequence = SEQUENCES["power"]
    start = sequence.edge(sequence.notes["measure_from_cycle"]) * NS
    stop = sequence.stop_ns * NS
    time = waves["time"]
    drawn = -waves["i(vsup)"] * waves["v(vdd)"] - waves["i(vwsup)"] * waves["v(vwwl)"]
    vdd = supply_level(waves, start)
    errors, _ = read_checks(waves, sequence, vdd)
    return {"p_active_mw": average(time, drawn, start, stop) * 1e3, "errors": errors}


def sleep(waves):
    sequence = SEQUENCES["sleep"]
    devices = {name: f"@n.xm.xpower.{device}.nsg13_lv_pmos[ids]"
               for name, device in (("header_a", "xmha"), ("header_p", "xmhp"), ("clamp", "xmcl"))}
    cells = [f"v(xm.xcore.xarray_xc{row}_{bit}_q)" for row in range(len(sequence.notes["stored"]))
             for bit in range(BITS)]
    time = waves["time"]
    stop = time[-1]
    window = stop - sequence.notes["window"] * (stop - time[0])

    def mean(column, sign=1.0):
        return sign * average(time, waves[column], window, stop)

    i_vdd = mean("i(vsup)", -1.0)
    i_vwwl = mean("i(vwsup)", -1.0)
    header_a = mean(devices["header_a"])
    header_p = mean(devices["header_p"])
    clamp = mean(devices["clamp"])
    keep = time >= window
    slope = np.polyfit(time[keep], waves["v(xm.vdda)"][keep], 1)[0]
    vdda = float(waves["v(xm.vdda)"][-1])
    vddp = float(waves["v(xm.vddp)"][-1])
    vdd = float(waves["v(vdd)"][-1])
    figures = {"i_sleep_ua": (i_vdd + i_vwwl) * 1e6, "i_vdd_ua": i_vdd * 1e6,
               "i_vwwl_ua": i_vwwl * 1e6, "i_header_a_na": header_a * 1e9,
               "i_header_p_na": header_p * 1e9, "i_clamp_na": clamp * 1e9,
               "i_vdda_na": (header_a + clamp) * 1e9,
               "i_always_on_na": (i_vdd - header_a - header_p - clamp) * 1e9,
               "vdda_v": vdda, "vdda_slope_mv_us": slope * 1e-3, "vddp_v": vddp,
               "vnw_v": float(waves["v(xm.vnw)"][-1])}

    # bitlines
    floating = 0
    for bit in range(BITS):
        level = float(waves[f"v(xm.xcore.bl{bit})"][-1])
        figures[f"bl{bit}_v"] = level
        if vddp > vdd / 2 and 0.2 < level < vdda - 0.2:
            floating += 1
    figures["rbl_v"] = float(waves["v(xm.xcore.rbl)"][-1])
    figures["bl_powered_midlevel"] = floating

    # stored state, first point against last
    ones, flipped = 0, 0
    for column in cells:
        first, last = waves[column][0] > vdda / 2, waves[column][-1] > vdda / 2
        ones += int(last)
        flipped += int(first != last)
    figures["ones_stored"] = ones
    figures["cells_flipped"] = flipped
    return figures


def wake(waves, name="wake"):
    sequence = SEQUENCES[name]
    stored = sequence.notes["stored"]
    time = waves["time"]
    period = sequence.period_ns * NS
    vdd = supply_level(waves, 0.0)

    falls = crossings(time, waves["v(sleep)"], vdd / 2, rising=False)
    # SLEEP is high from the operating point on, so its first fall is the wake; the deck's
    # twake sets when it comes
    fall = first_after(falls, 0.0)
    if fall is None:
        raise SweepError("SLEEP never falls")
    if fall < (sequence.notes["slope_from_ns"] + 2) * NS:
        raise SweepError("SLEEP falls before the window of the VDDA slope")
    # the window ends 1 ns before the fall, clear of the SLEEP edge
    keep = (time >= sequence.notes["slope_from_ns"] * NS) & (time < fall - 1 * NS)
    if np.count_nonzero(keep) < 3:
        raise SweepError("too few points before the wake for the VDDA slope")
    slope = np.polyfit(time[keep], waves["v(xm.vdda)"][keep], 1)[0]
    figures = {"vdda_at_wake_v": float(np.interp(fall, time, waves["v(xm.vdda)"])),
               "vdda_slope_mv_us": slope * 1e-3}

    # every word read back against the stored data
    lost = 0
    settled = None
    for index, cycle in enumerate(sequence.cycles):
        edge = clock_edge(waves, sequence, index, vdd)
        sample = edge + 0.9 * period
        expected = stored[cycle.address]
        word = word_at(waves, sample, vdd)
        wrong = bin(word ^ expected).count("1")
        lost += wrong
        if not index:
            figures["t_first_edge_ns"] = (edge - fall) / NS
            figures["first_read_errors"] = wrong
        if wrong or settled is not None:
            continue
        # a read that toggles no bit is taken as settled at its sampling time
        toggled = word_at(waves, edge - 0.05 * period, vdd) ^ expected
        settled = edge
        for bit in range(BITS):
            if (toggled >> bit) & 1:
                found = first_after(crossings(time, waves[f"v(dout{bit})"], vdd / 2), edge, sample)
                settled = max(settled, found if found is not None else sample)
        if not toggled:
            settled = sample
    if settled is None:
        raise SweepError("no read after wake is correct")

    # steps of the wake, from SLEEP fall; wl0 is the wordline of the first read, which
    # never rises when the first edge starts no access
    steps = [("vddp90", "v(xm.vddp)", 0.9 * vdd), ("iso_release", "v(xm.iso_n)", vdd / 2),
             ("gclk", "v(xm.gclk)", vdd / 2), ("wl", "v(xm.wl0)", vdd / 2)]
    for label, column, level in steps:
        found = first_after(crossings(time, waves[column], level, rising=True), fall)
        if found is None and label == "wl" and figures["first_read_errors"]:
            print("readout: the first read's wordline never rose, so t_wl_ns is not given",
                  file=sys.stderr)
            continue
        if found is None:
            raise SweepError(f"step {label} never rose after SLEEP fell")
        figures[f"t_{label}_ns"] = (found - fall) / NS
    figures["t_wake_ns"] = (settled - fall) / NS
    figures["lost_bits"] = lost

    # DOUT between the release of isolation and the first read
    release = fall + figures["t_iso_release_ns"] * NS
    first_edge = clock_edge(waves, sequence, 0, vdd)
    pulses = 0
    for bit in range(BITS):
        rises = crossings(time, waves[f"v(dout{bit})"], vdd / 2, rising=True)
        pulses += int(np.count_nonzero((rises >= release) & (rises < first_edge)))
    figures["dout_pulses_before_read"] = pulses
    return figures


def main(argv):
    if len(argv) != 1 or argv[0] not in SEQUENCES:
        raise SweepError(f"usage: readout BENCH, with BENCH one of {', '.join(SEQUENCES)}")
    name = argv[0]
    columns = {
        "pattern_fast": ["v(xm.gclk)"],
        "pattern_lp": ["v(xm.gclk)"],
        "access": ["v(xm.gclk)", "v(xm.wlr)", "v(xm.wl10)", "v(xm.xcore.bl0)", "v(xm.xcore.rbl)",
                   "v(xm.rep)", "v(xm.le)", "v(xm.q0)"],
        "power": ["i(vsup)", "i(vwsup)", "v(vwwl)"],
        "hold_fast": ["v(en)", "v(we)", "v(addr0)", "v(din0)"],
        "hold_lp": ["v(en)", "v(we)", "v(addr0)", "v(din0)"],
        "sleep": ["i(vsup)", "i(vwsup)", "v(xm.vdda)", "v(xm.vddp)", "v(xm.vnw)", "v(xm.xcore.rbl)"]
        + [f"v(xm.xcore.bl{bit})" for bit in range(BITS)]
        + [f"@n.xm.xpower.{device}.nsg13_lv_pmos[ids]" for device in ("xmha", "xmhp", "xmcl")]
        + [f"v(xm.xcore.xarray_xc{row}_{bit}_q)" for row in range(len(SEQUENCES["sleep"].notes["stored"]))
           for bit in range(BITS)],
        "wake": ["v(xm.vdda)", "v(xm.vddp)", "v(xm.iso_n)", "v(xm.gclk)", "v(xm.wl0)"],
        "wake_first": ["v(xm.vdda)", "v(xm.vddp)", "v(xm.iso_n)", "v(xm.gclk)", "v(xm.wl0)"],
    }.get(name, [])
    names = ["v(clk)", "v(sleep)", "v(vdd)"] + [f"v(dout{bit})" for bit in range(BITS)] + columns
    waves = read_waves(run_dir() / f"{name}_waves.txt", names)
    if name.startswith("pattern"):
        figures = pattern(name, waves)
    elif name.startswith("hold"):
        figures = hold(name, waves)
    elif name.startswith("wake"):
        figures = wake(waves, name)
    else:
        figures = {"access": access, "power": power, "sleep": sleep}[name](waves)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SweepError as error:
        print(f"readout: {error}", file=sys.stderr)
        sys.exit(1)
