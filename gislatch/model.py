# -----------------------------------------------------------------------------
# model.py    runs the real-number model of the macro in Icarus
# -----------------------------------------------------------------------------
import math
import re
import shutil
import subprocess
from pathlib import Path

from gislatch.sweep import SweepError

MODEL = Path(__file__).resolve().parents[1] / "model"

PARAMETERS = ("mode", "period_ns", "vdd_v", "t_clk_gclk_ns", "t_gclk_wlr_ns", "t_wlr_wl_ns",
              "c_bl_ff", "c_rbl_ff", "i_cell_ua", "i_rep_ua", "v_trip_v", "t_sense_ns",
              "t_rep_le_ns", "t_le_q_ns", "t_q_dout_ns")
MARGIN = re.compile(r"margin_(read0|read1|write0|write1|any)_[a-z0-9]+(_[a-z0-9]+)*_[a-z]+$")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# figures each testbench must print
EXPECTED = {
    "access": ("errors", "reads", "t_access_ns", "margin_read0_le_ns"),
    "pattern": ("errors", "reads", "margin_read0_le_ns"),
    "march": ("errors", "reads", "margin_read0_le_ns"),
    "sleep": ("errors", "reads", "dout_high_in_sleep"),
}


def check_parameters(parameters):
    """Fail on a missing, unknown or non-finite parameter."""
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise SweepError(f"model parameter missing: {', '.join(missing)}")
    for name, value in parameters.items():
        if name not in PARAMETERS and not MARGIN.match(name):
            raise SweepError(f"model parameter {name} is neither a timing figure nor a margin")
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SweepError(f"model parameter {name} = {value!r} is not a finite number")


def write_parameters(parameters, path):
    lines = [f"{name} {float(value):.9g}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if not found:
            continue
        try:
            figures[found.group(1)] = float(found.group(2))
        except ValueError:
            raise SweepError(f"model printed an unparsed figure: {line!r}") from None
    return figures


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise SweepError(f"{name} is not on the PATH, so the model cannot run")
    return path


def run_model(parameters, test, folder):
    """Compile and run the model with the testbench of test in folder; return its figures."""
    if test not in EXPECTED:
        raise SweepError(f"no model test {test!r}, one of {', '.join(EXPECTED)}")
    check_parameters(parameters)
    iverilog, vvp = tool("iverilog"), tool("vvp")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_parameters(parameters, folder / "model_parameters.txt")

    compiled = folder / f"model_{test}.vvp"
    sources = [MODEL / "gl_macro_model.sv", MODEL / f"gl_{test}_tb.sv"]
    build = subprocess.run([iverilog, "-g2012", "-I", str(MODEL), "-o", str(compiled)]
                           + [str(source) for source in sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise SweepError(f"iverilog failed on the {test} model bench:\n{build.stderr}")

    # The transcript is not named .log, because every .log in a command bench's folder is read
    # as an ngspice log by tools/run_times.py.
    run = subprocess.run([vvp, "-n", str(compiled)], cwd=folder, capture_output=True, text=True)
    (folder / f"model_{test}.transcript").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise SweepError(f"the {test} model run failed:\n{run.stdout}{run.stderr}")

    figures = parse_figures(run.stdout)
    absent = [name for name in EXPECTED[test] if name not in figures]
    if absent:
        raise SweepError(f"the {test} model run printed no {', '.join(absent)}")
    return figures
