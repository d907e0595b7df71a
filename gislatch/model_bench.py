# -----------------------------------------------------------------------------
# model_bench.py    block runs, the model and one transistor read
# -----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from gislatch import readout
from gislatch.model import run_model
from gislatch.pattern import BITS, SEQUENCES, Sequence
from gislatch.readout import crossings, first_after, read_waves
from gislatch.sweep import SweepError, read_sweep, run_dir

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FAILURES = re.compile(r"timestep too small|simulation\(s\) aborted|error on line|"
                      r"fatal error|could not find|unknown subckt|syntax error",
                      re.IGNORECASE)


# -----------------------------------------------------------------------------
# Decks and ngspice
# -----------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SweepError(f"{name} is not set")
    return value


def subcircuits(text):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE)}


def missing_stdcells(deck, netlist):
    """Kit subcircuits of the standard cells that the deck uses and the netlist lacks."""
    used = {name.lower() for name in re.findall(r"\b(sg13g2_[a-z0-9_]+)\s*$", deck,
                                                  re.MULTILINE)}
    needed = used - subcircuits(netlist)
    if not needed:
        return ""
    library = Path(environment("PDK_ROOT")) / STDCELLS
    if not library.is_file():
        raise SweepError(f"{library}: standard-cell netlist missing")
    blocks, keep = [], False
    for line in library.read_text().splitlines():
        start = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if start:
            keep = start.group(1).lower() in needed
        if keep:
            blocks.append(line)
        if re.match(r"\s*\.ends", line, re.IGNORECASE):
            keep = False
    found = subcircuits("\n".join(blocks))
    if needed - found:
        raise SweepError(f"no kit netlist of {', '.join(sorted(needed - found))}")
    return "\n".join(blocks) + "\n"


def fill_deck(source, folder, name, values=None):
    """Write a deck of benches/ into folder with the corner's header and netlist.

    The title line stays first; {key} fields of values are filled in.
    """
    text = (ROOT / source).read_text()
    if values:
        for key, value in values.items():
            text = text.replace("{" + key + "}", f"{value:.6g}")
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    cells = Path(netlist).read_text()
    title, _, body = text.partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    extra = missing_stdcells(body, cells)
    deck = [title, f".include {header}", f".include {netlist}"]
    if extra:
        (folder / f"{name}_stdcells.spice").write_text(extra)
        deck.append(f".include {folder / (name + '_stdcells.spice')}")
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n" + body)
    return path


def run_spice(deck, folder):
    """Run ngspice on deck in folder; return (log text, CPU seconds)."""
    log = folder / (deck.stem + ".log")
    with log.open("w") as handle:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    cpu = usage.ru_utime + usage.ru_stime
    print(f"{deck.stem}_cpu_s = {cpu:.4g}")
    if process.returncode != 0 or FAILURES.search(text):
        found = FAILURES.search(text)
        reason = found.group(0) if found else f"exit status {process.returncode}"
        raise SweepError(f"{deck.name} failed ({reason}), see {log}")
    return text, cpu


# -----------------------------------------------------------------------------
# Timing of the block runs
# -----------------------------------------------------------------------------

def core_timing(mode):
    """Forced bitline ramps and the wordline edge of the core bench, in ns."""
    ramp, settle, step = (1.5, 2.5, 0.05) if mode else (8.0, 12.0, 0.2)
    ramp_a = 1.0
    wlr = ramp_a + 2 * ramp + 1.5
    ramp_b = wlr + settle
    return {"ramp_a_ns": ramp_a, "ramp_a_low_ns": ramp_a + ramp,
            "ramp_a_back_ns": ramp_a + ramp + 0.5, "ramp_a_end_ns": ramp_a + 2 * ramp + 0.5,
            "wlr_ns": wlr, "wlr_end_ns": wlr + 0.1, "ramp_b_ns": ramp_b,
            "ramp_b_low_ns": ramp_b + ramp, "stop_ns": ramp_b + ramp + 0.2, "tmax_ns": step}


def clock_timing(mode):
    """Pin edges of the clock bench: a read of address 10 and a replica edge, in ns."""
    edge, after, tail, step = (4.0, 2.5, 9.0, 0.05) if mode else (20.0, 15.0, 15.0, 0.2)
    rep = edge + after
    return {"input_ns": 1.0, "input_end_ns": 1.1, "edge_ns": edge, "edge_end_ns": edge + 0.1,
            "fall_ns": rep + tail + 1.0, "fall_end_ns": rep + tail + 1.1,
            "rep_ns": rep, "rep_end_ns": rep + 0.1, "rep_fall_ns": rep + tail + 1.0,
            "rep_fall_end_ns": rep + tail + 1.1, "stop_ns": rep + tail, "tmax_ns": step}


def sense_timing(supply, slope):
    """Replica bitline ramp at slope (V/ns) from supply to a quarter of it, in ns."""
    low = 0.25 * supply
    length = (supply - low) / slope
    return {"ramp_ns": 0.5, "ramp_end_ns": 0.5 + length, "ramp_low": low,
            "stop_ns": 0.5 + 1.5 * length + 0.5, "tmax_ns": length / 200}


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def crossing(time, value, level, rising, start, what):
    found = first_after(crossings(time, value, level, rising), start)
    if found is None:
        raise SweepError(f"{what} never crosses {level:.4g} V after {start / NS:.3g} ns")
    return found


def window(waves, start, stop):
    keep = (waves["time"] >= start) & (waves["time"] <= stop)
    if np.count_nonzero(keep) < 10:
        raise SweepError(f"fewer than 10 points between {start / NS:.3g} and {stop / NS:.3g} ns")
    return keep


def bitline_figures(waves, line, timing, supply, trip):
    """Load (fF) and effective read current (uA) of one forced bitline, from vdd to trip.

    The current into the forcing source is the capacitive one on the first ramp and that
    less the cell's read current on the second.
    """
    voltage, current = waves[f"v({line})"], waves[f"i(v{line})"]
    first = window(waves, timing["ramp_a_ns"] * NS, timing["ramp_a_low_ns"] * NS)
    second = window(waves, timing["ramp_b_ns"] * NS, timing["ramp_b_low_ns"] * NS)
    top = 0.99 * supply
    for keep in (first, second):
        if voltage[keep].max() < top or voltage[keep].min() > trip:
            raise SweepError(f"{line} does not ramp from {top:.3f} V to {trip:.3f} V")

    # load, from the charge of the first ramp
    time_a, level_a, current_a = waves["time"][first], voltage[first], current[first]
    start = crossing(time_a, level_a, top, False, time_a[0], line)
    stop = crossing(time_a, level_a, trip, False, start, line)
    keep = (time_a >= start) & (time_a <= stop)
    span = np.concatenate([[start], time_a[keep], [stop]])
    flow = np.interp(span, time_a, current_a)
    load = np.trapezoid(flow, span) / (top - trip)

    # read current against the bitline level
    grid = np.linspace(trip, top, 201)
    capacitive = np.interp(grid, level_a[::-1], current_a[::-1])
    level_b, current_b = voltage[second], current[second]
    total = np.interp(grid, level_b[::-1], current_b[::-1])
    read = capacitive - total
    if np.any(read <= 0):
        raise SweepError(f"{line}: no read current over part of the fall")
    effective = (top - trip) / np.trapezoid(1.0 / read, grid)
    return load * 1e15, effective * 1e6


def core_figures(waves, timing, supply, trip):
    wlr = crossing(waves["time"], waves["v(wlr)"], supply / 2, True, timing["wlr_ns"] * NS, "wlr")
    wordline = crossing(waves["time"], waves["v(wl10)"], supply / 2, True, wlr, "wl10")
    figures = {"t_wlr_wl_ns": (wordline - wlr) / NS}

    # the slowest data column sets the bitline figures
    slowest = None
    for bit in range(BITS):
        load, current = bitline_figures(waves, f"bl{bit}", timing, supply, trip)
        if slowest is None or load / current > slowest[1] / slowest[2]:
            slowest = (bit, load, current)
    figures["bl_column"] = slowest[0]
    figures["c_bl_ff"], figures["i_cell_ua"] = slowest[1], slowest[2]
    figures["c_rbl_ff"], figures["i_rep_ua"] = bitline_figures(waves, "rbl", timing, supply, trip)
    return figures


def sense_trip(sweep, supply):
    """Replica bitline level where the sense output crosses vdd/2, from the DC sweep."""
    order = np.argsort(sweep["v(rbl)"])
    level, output = sweep["v(rbl)"][order], sweep["v(rep)"][order]
    found = crossings(level, output, supply / 2, rising=False)
    if len(found) != 1:
        raise SweepError(f"the sense output crosses vdd/2 {len(found)} times in the sweep")
    return float(found[0])


def sense_delay(waves, supply, trip):
    time = waves["time"]
    line = crossing(time, waves["v(rbl)"], trip, False, time[0], "rbl")
    output = crossing(time, waves["v(rep)"], supply / 2, True, time[0], "rep")
    if output < line - 0.5 * NS:
        raise SweepError("rep rises before the replica bitline reaches the trip")
    return (output - line) / NS


def clock_figures(waves, timing, supply):
    time, half = waves["time"], supply / 2
    clk = crossing(time, waves["v(clk)"], half, True, (timing["edge_ns"] - 0.5) * NS, "clk")
    gclk = crossing(time, waves["v(gclk)"], half, True, clk, "gclk")
    wlr = crossing(time, waves["v(wlr)"], half, True, gclk, "wlr")
    rep = crossing(time, waves["v(rep)"], half, True, (timing["rep_ns"] - 0.5) * NS, "rep")
    if np.interp(rep, time, waves["v(latch_en)"]) > half:
        raise SweepError("le is high before rep rises")
    enable = crossing(time, waves["v(latch_en)"], half, True, rep, "le")
    output = crossing(time, waves["v(q0)"], half, True, enable, "q0")
    pin = crossing(time, waves["v(dout0)"], half, True, output, "dout0")
    return {"t_clk_gclk_ns": (gclk - clk) / NS, "t_gclk_wlr_ns": (wlr - gclk) / NS,
            "t_rep_le_ns": (enable - rep) / NS, "t_le_q_ns": (output - enable) / NS,
            "t_q_dout_ns": (pin - output) / NS}


# -----------------------------------------------------------------------------
# Block runs and the transistor read
# -----------------------------------------------------------------------------

def block_run(name, folder, values, columns):
    deck = fill_deck(f"benches/{name}.sp", folder, name, values)
    run_spice(deck, folder)
    return read_waves(folder / f"{name}_waves.txt", columns)


def access_parameters(mode, supply_v, folder):
    """Model parameters of one mode at supply_v from block runs at the corner of the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    supply = float(supply_v)
    common = {"supply_v": supply, "mode_v": supply if mode else 0.0}
    figures = {}

    # sense trip, which ends the bitline fall
    deck = fill_deck("benches/model_sense.sp", folder, "model_sense",
                     dict(common, **sense_timing(supply, 0.5 if mode else 0.05)))
    run_spice(deck, folder)
    sweep = read_sweep(folder / "model_sense_dc.txt", ["v(rbl)", "v(rep)"])
    figures["v_trip_v"] = sense_trip(sweep, supply)

    # core: wordline, bitline loads and read currents
    well = supply if mode else float(environment("SIGNOFF_VWWL"))
    timing = core_timing(mode)
    columns = (["v(wlr)", "v(wl10)", "v(rbl)", "i(vrbl)"]
               + [f"v(bl{bit})" for bit in range(BITS)] + [f"i(vbl{bit})" for bit in range(BITS)])
    waves = block_run("model_core", folder, dict(common, well_v=well, **timing), columns)
    figures.update(core_figures(waves, timing, supply, figures["v_trip_v"]))

    # sense delay at the slope of the replica bitline
    slope = figures["i_rep_ua"] / figures["c_rbl_ff"]
    waves = block_run("model_sense", folder, dict(common, **sense_timing(supply, slope)),
                      ["v(rbl)", "v(rep)"])
    figures["t_sense_ns"] = sense_delay(waves, supply, figures["v_trip_v"])

    # clock gate, sequencer and output path
    timing = clock_timing(mode)
    columns = ["v(clk)", "v(gclk)", "v(wlr)", "v(rep)", "v(latch_en)", "v(q0)", "v(dout0)"]
    waves = block_run("model_clock", folder, dict(common, **timing), columns)
    figures.update(clock_figures(waves, timing, supply))

    parameters = {"mode": int(mode), "period_ns": 10.0 if mode else 100.0, "vdd_v": supply}
    for name in ("t_clk_gclk_ns", "t_gclk_wlr_ns", "t_wlr_wl_ns", "c_bl_ff", "c_rbl_ff",
                 "i_cell_ua", "i_rep_ua", "v_trip_v", "t_sense_ns", "t_rep_le_ns",
                 "t_le_q_ns", "t_q_dout_ns"):
        parameters[name] = figures[name]
    return parameters


class Preloaded(Sequence):
    """A sequence whose reads expect the words preloaded in notes["stored"]."""

    def expected_reads(self):
        stored = self.notes["stored"]
        return [(index, cycle.address, stored.get(cycle.address))
                for index, cycle in enumerate(self.cycles) if cycle.op == "read"]


def transistor_read(name, folder):
    """Access (ns) and bit errors of one transistor read of the whole macro."""
    folder = Path(folder)
    deck = fill_deck(f"benches/{name}.sp", folder, name)
    run_spice(deck, folder)
    sequence = SEQUENCES[name]
    if "stored" in sequence.notes:
        sequence = Preloaded(**{key: getattr(sequence, key)
                                for key in sequence.__dataclass_fields__})
    columns = ["v(clk)", "v(sleep)", "v(vdd)"] + [f"v(dout{bit})" for bit in range(BITS)]
    waves = read_waves(folder / f"{name}_waves.txt", columns)
    vdd = readout.supply_level(waves, sequence.first_edge_ns * NS)
    errors, results = readout.read_checks(waves, sequence, vdd)
    return {"t_access_ns": readout.access_time_ns(results), "errors": errors}


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def agreement(model_ns, transistor_ns):
    if not (math.isfinite(model_ns) and math.isfinite(transistor_ns)) or transistor_ns <= 0:
        raise SweepError(f"no access to compare ({model_ns} against {transistor_ns} ns)")
    return 100.0 * abs(model_ns - transistor_ns) / transistor_ns


def main(argv):
    if argv:
        raise SweepError("usage: model_bench, with no arguments")
    folder = run_dir()
    supply = float(environment("SIGNOFF_VDD"))

    parameters = access_parameters(1, supply, folder / "blocks")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")

    model = run_model(parameters, "access", folder / "model")
    for name, value in model.items():
        if name.startswith("margin_"):
            print(f"{name} = {value:.6g}")

    transistor = transistor_read("model_read", folder)
    error = agreement(model["t_access_ns"], transistor["t_access_ns"])
    print(f"model_access_ns = {model['t_access_ns']:.6g}")
    print(f"model_errors = {model['errors']:.6g}")
    print(f"transistor_access_ns = {transistor['t_access_ns']:.6g}")
    print(f"transistor_errors = {transistor['errors']:.6g}")
    print(f"access_error_pct = {error:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SweepError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
