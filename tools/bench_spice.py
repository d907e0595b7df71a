#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# bench_spice.py    writes the macro bench decks
# -----------------------------------------------------------------------------
import argparse
import sys
import textwrap
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gislatch.pattern import BITS, SEQUENCES  # noqa: E402

RULE = "* " + "-" * 77
TITLES = {
    "pattern_fast": "checkerboard then inverse, fast mode, 100 MHz",
    "pattern_lp": "checkerboard then inverse, low-power mode, 10 MHz",
    "access": "fast-mode read access, write then read of one word",
    "power": "active power, alternating read and write",
    "hold_fast": "input hold at the CLK pin, fast mode",
    "hold_lp": "input hold at the CLK pin, low-power mode",
    "model_read": "one write and one read for the model agreement",
    "model_read_lp": "low-power read of one preloaded word",
}
LOW_POWER = {"pattern_lp", "hold_lp", "model_read_lp"}


class Wave:
    """Piecewise-linear logic level with edges of a fixed length."""

    def __init__(self, level, edge_ns):
        self.points = [(0.0, level)]
        self.level = level
        self.edge = edge_ns

    def set(self, time_ns, level):
        if level == self.level:
            return
        self.points.append((time_ns, self.level))
        self.points.append((time_ns + self.edge, level))
        self.level = level

    def pwl(self, supply):
        words = []
        for time, level in self.points:
            words.append(f"{time:g}n")
            words.append(f"{{{supply}}}" if level else "0")
        return words


def stimulus(sequence):
    edge = sequence.edge_ns
    half = sequence.period_ns / 2
    clk = Wave(0, edge)
    sleep = Wave(0 if sequence.sleep_fall_ns is None else 1, edge)
    en, we = Wave(0, edge), Wave(0, edge)
    addr = [Wave(0, edge) for _ in range(4)]
    din = [Wave(0, edge) for _ in range(BITS)]

    if sequence.sleep_fall_ns is not None:
        sleep.set(sequence.sleep_fall_ns, 0)
    memory = {}
    for index, cycle in enumerate(sequence.cycles):
        rise = sequence.edge(index)
        change = rise - half
        if sequence.change_after_ns is not None:
            change = rise - sequence.period_ns + sequence.change_after_ns
        if sequence.sleep_after is not None and index == sequence.sleep_after:
            change = sequence.sleep_end_ns
        en.set(change, int(cycle.op != "idle"))
        we.set(change, int(cycle.op == "write"))
        for bit in range(4):
            addr[bit].set(change, (cycle.address >> bit) & 1)
        # reads carry the complement of the stored word on DIN, so a write path left open
        # shows, and idle cycles leave DIN as it was
        if cycle.op == "write":
            memory[cycle.address] = cycle.data
            word = cycle.data
        elif cycle.op == "read":
            word = ~memory.get(cycle.address, 0) & ((1 << BITS) - 1)
        for bit in range(BITS):
            if cycle.op != "idle":
                din[bit].set(change, (word >> bit) & 1)
        clk.set(rise, 1)
        clk.set(rise + half, 0)
        if sequence.sleep_after is not None and index == sequence.sleep_after - 1:
            en.set(rise + half, 0)
            we.set(rise + half, 0)
            sleep.set(sequence.sleep_rise_ns, 1)
            sleep.set(sequence.sleep_end_ns, 0)
    if sequence.sleep_after is None and sequence.sleep_rise_ns is not None:
        last = sequence.edge(len(sequence.cycles) - 1)
        en.set(last + half, 0)
        we.set(last + half, 0)
        sleep.set(sequence.sleep_rise_ns, 1)
    if sequence.change_after_ns is not None:
        last = sequence.edge(len(sequence.cycles) - 1)
        en.set(last + sequence.change_after_ns, 0)
        we.set(last + sequence.change_after_ns, 0)

    waves = {"clk": clk, "sleep": sleep, "en": en, "we": we}
    waves.update({f"addr{bit}": addr[bit] for bit in range(4)})
    waves.update({f"din{bit}": din[bit] for bit in range(BITS)})
    return waves


def wrap(words, first, width=96):
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line + ")")
    return lines


def saved(name):
    douts = [f"v(dout{bit})" for bit in range(BITS)]
    common = ["v(clk)", "v(sleep)", "v(vdd)"] + douts
    inner = {
        "pattern_fast": ["v(xm.gclk)"],
        "pattern_lp": ["v(xm.gclk)"],
        "access": ["v(xm.gclk)", "v(xm.wlr)", "v(xm.wl5)", "v(xm.wl10)", "v(xm.xcore.bl0)", "v(xm.xcore.rbl)",
                   "v(xm.rep)", "v(xm.le)", "v(xm.q0)"],
        "power": ["i(vsup)", "i(vwsup)", "v(vwwl)"],
        "hold_fast": ["v(xm.gclk)", "v(en)", "v(we)", "v(addr0)", "v(din0)"],
        "hold_lp": ["v(xm.gclk)", "v(en)", "v(we)", "v(addr0)", "v(din0)"],
    }
    return common + inner.get(name, [])


def deck(name):
    sequence = SEQUENCES[name]
    supply = "vlp" if name in LOW_POWER else "vdd"
    mode = 0 if name in LOW_POWER else 1
    stop = sequence.stop_ns

    out = [f"gislatch {name} bench, {TITLES[name]}", "", RULE,
           f"* {name + '.sp':<15} {TITLES[name]}",
           "* generated by tools/bench_spice.py from gislatch/pattern.py, do not edit",
           RULE, "", "* gl_core is the drawn core's extraction, with no schematic to fall back on",
           ".include $ROOT/cells/gl_macro.sp", ""]

    out += ["* supplies",
            f"vsup   vdd_s  0 {{{supply}}}",
            "rsup   vdd_s  vdd 1",
            "vwsup  vwwl_s 0 {vwwl}",
            "rwsup  vwwl_s vwwl 1",
            f"vbus   bus    0 {{{supply}}}", ""]

    out.append("* inputs through bench buffers on their own supply")
    for pin, wave in stimulus(sequence).items():
        out += wrap(wave.pwl(supply), f"v{pin}_s {pin}_s 0 pwl(")
        out.append(f"r{pin}_s {pin}_s {pin}_r 50")
        out.append(f"xb{pin} {pin} {pin}_r bus 0 sg13g2_buf_1")
    out.append(f"vmode_s mode_s 0 {'{' + supply + '}' if mode else 0}")
    out.append("xbmode mode mode_s bus 0 sg13g2_buf_1")
    out.append("")

    out.append("* outputs into a gate and a wire")
    for bit in range(BITS):
        out.append(f"xld{bit:<3} dl{bit:<3} dout{bit:<3} bus 0 sg13g2_inv_1")
        out.append(f"xcd{bit:<3} dout{bit:<3} 0 cparasitic c=10f")
    out.append("")

    ports = (" ".join(["clk", "en", "we"] + [f"addr{b}" for b in range(4)]
                      + [f"din{b}" for b in range(BITS)] + [f"dout{b}" for b in range(BITS)]
                      + ["mode", "sleep", "vdd", "vwwl", "0"]))
    out += wrap(ports.split() + ["gl_macro"], "xm")
    out[-1] = out[-1][:-1]
    out.append("")

    out += wrap(saved(name), ".save")
    out[-1] = out[-1][:-1]
    out += ["", "* The run starts from the operating point of the idle, awake macro, because the",
            "* supply ramp and the wake are not what these rows test and stall the step. The",
            "* operating point holds every cell at 0 and the sequencer in reset, so that no",
            "* latch starts metastable."]
    stored = sequence.notes.get("stored", {})
    if stored:
        out += ["* Here the read word is preloaded instead, each 1 through qb so that no level",
                "* depends on the supply."]
    cells = []
    for row in range(16):
        for column in range(BITS):
            node = "qb" if (stored.get(row, 0) >> column) & 1 else "q"
            cells.append(f"v(xm.xcore.xarray_xc{row}_{column}_{node})=0")
    out += wrap(["v(xm.iso_n)=0"] + cells, ".ic")
    out[-1] = out[-1][:-1]
    grid = sequence.breakpoints()
    if grid:
        out += ["", "* step grid after the clock edges"]
        out += ["* " + line for line in textwrap.wrap(
            "This source drives only its resistor. Each corner of its wave is a breakpoint, "
            "after which ngspice starts the step again at a tenth of the gap to the next one. "
            f"So for {sequence.grid_rise_ns:g} ns after each rising clock edge and "
            f"{sequence.grid_fall_ns:g} ns after each falling one the step restarts every "
            f"{sequence.grid_ns:g} ns and stays below about {sequence.grid_ns / 2:g} ns, while registers, "
            "decoders and level shifters switch. In the quiet rest of the cycle it grows to "
            "TMAX. Without the grid, a 0.5 ns step across the edge of the register clocks "
            "stalled the run with NaN in a Newton iterate." + (
                f" For the first {sequence.fine_for_ns:g} ns after each edge the grid is "
                f"{sequence.fine_ns:g} ns, so the step stays below about 0.2 ns while the "
                "register latches regenerate together; with the 1 ns grid alone a 0.3 ns "
                "step across that regeneration stalled the run in the same way."
                if sequence.fine_ns else ""), 86)]
        words = ["0n", "0"]
        for k, time in enumerate(grid):
            words += [f"{time:.4f}n", "1m" if k % 2 else "0"]
        out += wrap(words, "vgrid grid 0 pwl(")
        out.append("rgrid grid 0 1meg")
    if sequence.method == "trap":
        out += ["", "* Trap, because gear stalled in this deck with NaN in a Newton iterate. The bit",
                "* count does not need gear's accuracy, and TMAX stays short so that trap does",
                "* not step over an edge."]
    out += ["", f".option method={sequence.method} reltol={sequence.reltol:g}",
            "", ".control", "set wr_singlescale", "set wr_vecnames", "set wr_precision = 6",
            f"tran 10p {stop:g}n 0 {sequence.tmax_ns:g}n",
            "rusage all",
            f"wrdata {name}_waves.txt " + " ".join(saved(name)),
            f"echo \"{name}_stop_ns = {stop:g}\"",
            ".endc", ".end", ""]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description="write the macro bench decks")
    parser.add_argument("--out", default="benches")
    folder = Path(parser.parse_args().out)
    for name in TITLES:
        (folder / f"{name}.sp").write_text(deck(name))


if __name__ == "__main__":
    main()
