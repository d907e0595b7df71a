# -----------------------------------------------------------------------------
# sequencer_reset.py    Icarus reset test of the sequencer gate netlist
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

from gislatch.logic import MODEL, cell_models, count, run, run_folder, synthesize, tool
from gislatch.sweep import SweepError

BENCH = MODEL / "gl_sequencer_reset_tb.sv"


def simulate(folder, netlist):
    """Compile netlist with the kit's cell models in Icarus and run the reset test."""
    folder = Path(folder).resolve()
    for source in (BENCH, Path(netlist)):
        if not source.is_file():
            raise SweepError(f"{source}: source missing")
    compiled = folder / "sequencer_reset.vvp"
    run([tool("iverilog"), "-g2012", "-o", compiled, BENCH, netlist, *cell_models()],
        folder, "iverilog")
    text = run([tool("vvp"), "-n", compiled], folder, "reset")
    figures = {"unknown_outputs": count(text, "unknown_outputs"),
               "samples": count(text, "samples")}
    if figures["samples"] == 0:
        raise SweepError("the reset test judged no sample")
    return figures


def main(argv):
    if argv:
        raise SweepError("usage: sequencer_reset, with no arguments")
    folder = run_folder("sequencer_reset")
    figures = simulate(folder, synthesize(folder))
    for name in ("samples", "unknown_outputs"):
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SweepError as error:
        print(f"sequencer_reset: {error}", file=sys.stderr)
        sys.exit(1)
