#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# datasheet_plots.py    datasheet plots from the bench runs
# -----------------------------------------------------------------------------
# Makes doc/butterfly.png, doc/write_trip.png, doc/access.png and
# doc/sleep_current.png from the run folders of make datasheet-plots.
import argparse
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from gislatch import butterfly, readout, write_margin  # noqa: E402
from gislatch.pattern import BITS, SEQUENCES  # noqa: E402
from gislatch.sweep import SweepError, read_sweep  # noqa: E402

NS = 1e-9
ROOT2 = np.sqrt(2.0)
LIMITS = ROOT / "signoff" / "gislatch.limits.toml"
SIZE_INCHES = (6.0, 4.0)
DPI = 100
MAX_BYTES = 100_000

SLEEP_DEVICES = ("xmha", "xmhp", "xmcl")
ACCESS_TRACES = [("CLK", "v(clk)"), ("WL10", "v(xm.wl10)"), ("BL0", "v(xm.xcore.bl0)"),
                 ("RBL", "v(xm.xcore.rbl)"), ("LE", "v(xm.le)"), ("DOUT0", "v(dout0)")]


# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

def find_run(runs, bench, corner):
    """The one run folder of bench at corner that signoff sim left under runs/bench."""
    folder = Path(runs) / bench / "spec" / bench
    if not folder.is_dir():
        raise SweepError(f"{folder}: no run folder of {bench}")
    found = [path for path in sorted(folder.iterdir())
             if path.is_dir() and (path.name == corner or path.name.startswith(corner + "_"))]
    if len(found) != 1:
        raise SweepError(f"{folder}: {len(found)} runs at {corner}, exactly one expected")
    return found[0]


def spec_limit(name, bound):
    rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
    for row in rows:
        if row.get("name") == name and bound in row:
            return float(row[bound]), row.get("unit", "")
    raise SweepError(f"{LIMITS}: no {bound} of row {name}")


def save(figure, png):
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)
    size = png.stat().st_size
    if size >= MAX_BYTES:
        raise SweepError(f"{png}: {size} bytes, under {MAX_BYTES} expected")


def new_figure():
    return plt.subplots(figsize=SIZE_INCHES)


# -----------------------------------------------------------------------------
# Read butterfly
# -----------------------------------------------------------------------------

def lobe_squares(q_sweep, qb_of_q, qb_sweep, q_of_qb, vdd, points=4001):
    """Largest square of each lobe as ((q, qb) of its lower-left corner, side), upper lobe first.

    Uses the turned axes of gislatch.butterfly, where the square's diagonal is the
    widest gap in v between the two curves at one u.
    """
    ua, va = _rising((q_sweep - qb_of_q) / ROOT2, (q_sweep + qb_of_q) / ROOT2)
    ub, vb = _rising((q_of_qb - qb_sweep) / ROOT2, (q_of_qb + qb_sweep) / ROOT2)
    low, high = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if high <= low:
        raise SweepError("the two curves share no range along the diagonal")
    u = np.linspace(low, high, points)
    curve1 = np.interp(u, ua, va)
    curve2 = np.interp(u, ub, vb)

    squares = []
    for inside, gap in ((u < 0, curve1 - curve2), (u > 0, curve2 - curve1)):
        if not np.any(inside):
            raise SweepError("a butterfly lobe lies outside the sweep")
        index = int(np.argmax(np.where(inside, gap, -np.inf)))
        bottom = min(curve1[index], curve2[index])
        corner = ((u[index] + bottom) / ROOT2, (bottom - u[index]) / ROOT2)
        squares.append((corner, max(float(gap[index]), 0.0) / ROOT2))

    # the squares must be the extractor's own
    sides = butterfly.lobes(q_sweep, qb_of_q, qb_sweep, q_of_qb, vdd, points)
    for (_, side), expected in zip(squares, sides):
        if abs(side - expected) > 1e-4:
            raise SweepError(f"square of {side * 1e3:.2f} mV against the extractor's "
                             f"{expected * 1e3:.2f} mV")
    return squares


def _rising(u, v):
    order = np.argsort(u, kind="stable")
    u, v = u[order], v[order]
    keep = np.concatenate(([True], np.diff(u) > 0))
    return u[keep], v[keep]


def draw_butterfly(run, png, corner):
    inv1 = read_sweep(run / "snm_inv1.txt", ["v-sweep", "v(xcell.qb)", "v(vdd)"])
    inv2 = read_sweep(run / "snm_inv2.txt", ["v-sweep", "v(xcell.q)", "v(vdd)"])
    vdd = float(np.median(inv1["v(vdd)"]))
    q, qb_of_q = inv1["v-sweep"], inv1["v(xcell.qb)"]
    qb, q_of_qb = inv2["v-sweep"], inv2["v(xcell.q)"]
    squares = lobe_squares(q, qb_of_q, qb, q_of_qb, vdd)
    smaller = min(range(2), key=lambda lobe: squares[lobe][1])

    figure, axes = new_figure()
    axes.plot(q, qb_of_q, color="tab:blue", label="QB against forced Q")
    axes.plot(q_of_qb, qb, color="tab:orange", label="Q against forced QB")
    for lobe, (corner_point, side) in enumerate(squares):
        marked = lobe == smaller
        label = f"SNM {side * 1e3:.1f} mV" if marked else f"other lobe {side * 1e3:.1f} mV"
        axes.add_patch(Rectangle(corner_point, side, side, fill=False, label=label,
                                 color="black" if marked else "grey",
                                 linestyle="-" if marked else "--",
                                 linewidth=1.5 if marked else 1.0))
    axes.set_xlim(0.0, vdd)
    axes.set_ylim(0.0, vdd)
    axes.set_aspect("equal")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title(f"Read butterfly of one cell, {corner}, VDD {vdd:.2f} V")
    axes.legend(loc="center left", bbox_to_anchor=(1.02, 0.5), fontsize="small")
    save(figure, png)
    return {"snm_mv": squares[smaller][1] * 1e3, "vdd_v": vdd}


# -----------------------------------------------------------------------------
# Write trip
# -----------------------------------------------------------------------------

def draw_write_trip(run, png, corner):
    names = ["v-sweep", "v(xcell.qb)", "v(xcell.q)", "v(vdd)"]
    down = read_sweep(run / "wm_write0.txt", names)
    up = read_sweep(run / "wm_write1.txt", names)
    vdd = float(np.median(down["v(vdd)"]))
    trip0 = write_margin.trip_point(down["v-sweep"], down["v(xcell.qb)"], vdd, from_top=True)
    trip1 = write_margin.trip_point(up["v-sweep"], up["v(xcell.qb)"], vdd, from_top=False)
    wm0, wm1 = trip0, vdd - trip1

    figure, axes = new_figure()
    # the two sweeps can lie on one another, so write 1 is drawn thin over write 0
    for sweep, width, what in ((down, 3.0, "write 0"), (up, 1.2, "write 1")):
        axes.plot(sweep["v-sweep"], sweep["v(xcell.qb)"], color="tab:blue", linewidth=width,
                  alpha=0.5 if width > 2 else 1.0, label=f"QB, {what}")
        axes.plot(sweep["v-sweep"], sweep["v(xcell.q)"], color="tab:orange", linewidth=width,
                  alpha=0.5 if width > 2 else 1.0, label=f"Q, {what}")
    axes.plot([trip0, trip1], [vdd / 2, vdd / 2], "ko", label="trip points")

    # margins as arrows along the bitline axis
    for start, stop, level, text in ((0.0, trip0, 0.80 * vdd, f"WM0 {wm0 * 1e3:.1f} mV"),
                                     (trip1, vdd, 0.20 * vdd, f"WM1 {wm1 * 1e3:.1f} mV")):
        axes.annotate("", xy=(stop, level), xytext=(start, level),
                      arrowprops={"arrowstyle": "<->", "color": "black"})
        axes.text((start + stop) / 2, level + 0.03 * vdd, text, ha="center", fontsize="small")
        axes.axvline(stop if start == 0.0 else start, color="grey", linestyle=":", linewidth=1.0)

    axes.set_xlim(0.0, vdd)
    axes.set_ylim(-0.02 * vdd, 1.05 * vdd)
    axes.set_xlabel("Bitline drive, 2 kohm source (V)")
    axes.set_ylabel("Cell node (V)")
    axes.set_title(f"Write trip of one cell, {corner}, VDD {vdd:.2f} V")
    axes.legend(loc="center right", fontsize="small")
    save(figure, png)
    return {"wm0_mv": wm0 * 1e3, "wm1_mv": wm1 * 1e3, "vdd_v": vdd}


# -----------------------------------------------------------------------------
# Access waveform
# -----------------------------------------------------------------------------

def draw_access(run, png, corner):
    sequence = SEQUENCES["access"]
    columns = sorted({name for _, name in ACCESS_TRACES} | set(_readout_columns("access")))
    waves = readout.read_waves(run / "access_waves.txt", columns)
    figures = readout.access(waves)
    vdd = readout.supply_level(waves, sequence.first_edge_ns * NS)
    _, results = readout.read_checks(waves, sequence, vdd)
    read0 = next(result for result in results if result["address"] == 10)
    edge = read0["edge"]
    if read0["access"] is None or not np.isfinite(read0["access"]):
        raise SweepError("the read of word 10 toggles no DOUT")
    access = read0["access"] / NS

    # the arrow is t_access itself where this read is the slowest of the bench
    slowest = abs(access - figures["t_access_ns"]) < 1e-3
    text = f"t_access {access:.2f} ns" if slowest else f"this read {access:.2f} ns"

    time = (waves["time"] - edge) / NS
    keep = (time >= -1.0) & (time <= 9.0)
    figure, axes = new_figure()
    for label, name in ACCESS_TRACES:
        axes.plot(time[keep], waves[name][keep], label=label, linewidth=1.2)
    axes.axvline(access, color="black", linestyle=":", linewidth=1.0)
    axes.annotate("", xy=(access, 1.08 * vdd), xytext=(0.0, 1.08 * vdd),
                  arrowprops={"arrowstyle": "<->", "color": "black"})
    axes.text(access / 2, 1.11 * vdd, text, ha="center", fontsize="small")
    axes.set_xlim(-1.0, 9.0)
    axes.set_ylim(-0.05 * vdd, 1.2 * vdd)
    axes.set_xlabel("Time from CLK rise (ns)")
    axes.set_ylabel("Voltage (V)")
    axes.set_title(f"Fast-mode read of a 0 (word 10), {corner}, VDD {vdd:.2f} V")
    axes.legend(loc="center left", bbox_to_anchor=(1.02, 0.5), fontsize="small")
    save(figure, png)
    return {"t_access_ns": figures["t_access_ns"], "t_read0_ns": access, "vdd_v": vdd}


def _readout_columns(name):
    """Columns that readout needs from a macro bench's waveform file."""
    base = ["v(clk)", "v(sleep)", "v(vdd)"] + [f"v(dout{bit})" for bit in range(BITS)]
    if name == "access":
        return base + ["v(xm.gclk)", "v(xm.wlr)", "v(xm.wl10)", "v(xm.xcore.bl0)", "v(xm.xcore.rbl)",
                       "v(xm.rep)", "v(xm.le)", "v(xm.q0)"]
    words = len(SEQUENCES["sleep"].notes["stored"])
    return (base + ["i(vsup)", "i(vwsup)", "v(xm.vdda)", "v(xm.vddp)", "v(xm.vnw)", "v(xm.xcore.rbl)"]
            + [f"v(xm.xcore.bl{bit})" for bit in range(BITS)]
            + [f"@n.xm.xpower.{device}.nsg13_lv_pmos[ids]" for device in SLEEP_DEVICES]
            + [f"v(xm.xcore.xarray_xc{row}_{bit}_q)" for row in range(words) for bit in range(BITS)])


# -----------------------------------------------------------------------------
# Sleep current
# -----------------------------------------------------------------------------

# bar, its label, the readout figure and its scale to uA
SLEEP_PARTS = [
    ("vdda_ua",      "VDDA\n(header A, clamp)", "i_vdda_na",      1e-3, "tab:blue"),
    ("vddp_ua",      "VDDP\n(header P)",        "i_header_p_na",  1e-3, "tab:green"),
    ("always_on_ua", "VDD\nalways-on",          "i_always_on_na", 1e-3, "tab:purple"),
    ("vwwl_ua",      "VWWL",                    "i_vwwl_ua",      1.0,  "tab:orange"),
]


def sleep_shares(figures):
    """Sleep current of each part in uA, in the order of the bars."""
    return {key: figures[figure] * scale for key, _, figure, scale, _ in SLEEP_PARTS}


def draw_sleep_current(run, png, corner):
    waves = readout.read_waves(run / "sleep_waves.txt", _readout_columns("sleep"))
    figures = readout.sleep(waves)
    shares = sleep_shares(figures)
    total = figures["i_sleep_ua"]
    if abs(sum(shares.values()) - total) > 1e-6 * max(abs(total), 1.0):
        raise SweepError("the parts do not add up to the sleep current")
    limit, unit = spec_limit("sleep_current", "max")
    if unit != "uA":
        raise SweepError(f"sleep_current is limited in {unit!r}, uA expected")
    vdd = float(waves["v(vdd)"][-1])

    figure, axes = new_figure()
    values = list(shares.values())
    colors = [color for *_, color in SLEEP_PARTS]
    positions = np.arange(len(values) + 1)
    axes.bar(positions[:-1], values, color=colors, width=0.6)
    axes.bar(np.full(len(values), positions[-1]), values, bottom=np.cumsum(values) - values,
             color=colors, width=0.6)
    for position, value in zip(positions, values + [total]):
        axes.text(position, value + 0.02 * limit, f"{value * 1e3:.0f} nA", ha="center",
                  fontsize="small")
    axes.axhline(limit, color="red", linestyle="--", linewidth=1.0)
    axes.text(positions[0] - 0.3, 1.02 * limit, f"limit {limit:g} uA", color="red",
              fontsize="small")
    axes.set_xticks(positions, [label for _, label, *_ in SLEEP_PARTS] + ["Total"],
                    fontsize="small")
    axes.set_ylim(0.0, 1.15 * max(limit, total))
    axes.set_ylabel("Current (uA)")
    axes.set_title(f"Sleep current by rail, {corner}, VDD {vdd:.2f} V, checkerboard stored")
    save(figure, png)
    return {"i_sleep_ua": total, **shares}


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

PLOTS = {
    "butterfly":     ("snm",          "tt",     draw_butterfly,     "butterfly.png"),
    "write_trip":    ("write_margin", "tt",     draw_write_trip,    "write_trip.png"),
    "access":        ("access",       "tt",     draw_access,        "access.png"),
    "sleep_current": ("sleep",        "ff_hot", draw_sleep_current, "sleep_current.png"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the datasheet plots from bench runs.")
    parser.add_argument("--runs", type=Path, default=Path("build/datasheet"),
                        help="folder holding one signoff sim output folder a bench")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for the PNG files")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"some of {', '.join(PLOTS)}, all when none is given")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")

    status = 0
    for name in args.plots or list(PLOTS):
        bench, corner, draw, png = PLOTS[name]
        try:
            run = find_run(args.runs, bench, corner)
            figures = draw(run, args.out / png, corner)
        except (SweepError, KeyError) as error:
            print(f"datasheet_plots: {name}: {error}", file=sys.stderr)
            status = 1
            continue
        shown = ", ".join(f"{key} = {value:.4g}" for key, value in figures.items())
        print(f"{args.out / png}: {shown}")
    return status


if __name__ == "__main__":
    sys.exit(main())
