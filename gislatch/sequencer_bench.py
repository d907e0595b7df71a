# -----------------------------------------------------------------------------
# sequencer_bench.py    Verilator bench of the sequencer against the model
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

from gislatch.logic import CASES, MODEL, count, run, run_folder, synthesize, tool
from gislatch.sweep import SweepError

# fast-mode parameters of the model from block runs at tt (make march), so
# that the model's access fits the 10 ns cycle and the 100 ns one
PARAMETERS = CASES / "sequencer_model_parameters.txt"
TOP = "gl_sequencer_tb"

# packages first, the gate netlist between the model and the testbench
BEHAVIOUR = ["gl_macro_timing.sv", "sg13g2_cells.sv", "gl_power_behaviour.sv",
             "gl_input_behaviour.sv", "gl_core_behaviour.sv", "gl_phase_checks.sv",
             "gl_macro_model.sv"]

# MULTIDRIVEN is the model's q, set by the clock and by SLEEP. ZERODLY is every
# delay read from a variable.
WARNINGS = ["-Wno-lint", "-Wno-style", "-Wno-MULTIDRIVEN", "-Wno-ZERODLY"]


def build(folder, netlist):
    """Compile the bench around netlist with Verilator; return the executable."""
    folder = Path(folder).resolve()
    sources = [MODEL / name for name in BEHAVIOUR] + [Path(netlist), MODEL / f"{TOP}.sv"]
    for source in sources:
        if not source.is_file():
            raise SweepError(f"{source}: source missing")
    run([tool("verilator"), "--binary", "--timing", "-j", "2", *WARNINGS,
         "--top-module", TOP, "-Mdir", folder / "verilated", *sources], folder, "verilator")
    executable = folder / "verilated" / f"V{TOP}"
    if not executable.is_file():
        raise SweepError(f"Verilator built no {executable}")
    return executable


def simulate(folder, executable, parameters=PARAMETERS):
    """Run the bench; return the figures that it prints."""
    if not Path(parameters).is_file():
        raise SweepError(f"{parameters}: model parameters missing")
    text = run([executable, f"+parameters={Path(parameters).resolve()}"], folder, "bench")
    figures = {"failures": count(text, "failures"), "checks": count(text, "checks"),
               "reads": count(text, "reads")}
    if figures["checks"] == 0 or figures["reads"] == 0:
        raise SweepError("the bench ran no check or no read")
    return figures


def main(argv):
    if argv:
        raise SweepError("usage: sequencer_bench, with no arguments")
    folder = run_folder("sequencer_bench")
    netlist = synthesize(folder)
    figures = simulate(folder, build(folder, netlist))
    for name in ("checks", "reads", "failures"):
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SweepError as error:
        print(f"sequencer_bench: {error}", file=sys.stderr)
        sys.exit(1)
