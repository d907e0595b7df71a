# -----------------------------------------------------------------------------
# logic.py    synthesis and simulator runs of the sequencer benches
# -----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from gislatch.sweep import SweepError

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
CASES = ROOT / "tests" / "cases"


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise SweepError(f"{name} is not on the PATH, so the logic bench cannot run")
    return path


def run_folder(prefix):
    """The run's folder: SIGNOFF_DIR under signoff, a new temporary folder by hand."""
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        return folder
    return Path(tempfile.mkdtemp(prefix=f"{prefix}_"))


def cell_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SweepError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for model in models:
        if not model.is_file():
            raise SweepError(f"{model}: cell model missing")
    return models


def run(command, folder, name):
    """Run command in folder, keep its output as NAME.transcript and return stdout.

    The transcript is not named .log, because tools/run_times.py reads every
    .log of a run folder as an ngspice log.
    """
    result = subprocess.run([str(part) for part in command], cwd=folder,
                            capture_output=True, text=True)
    (Path(folder) / f"{name}.transcript").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-30:])
        raise SweepError(f"{name} failed with exit code {result.returncode}:\n{tail}")
    return result.stdout


def synthesize(folder, rtl=ROOT / "rtl"):
    """Synthesise gl_sequencer.sv with synth.tcl of rtl into folder; return the netlist.

    synth.tcl reads rtl/ and writes build/rtl/ relative to where it runs, so it
    runs in folder with rtl/ linked in, and the tree's own build/ is left alone.
    """
    folder = Path(folder).resolve()
    link = folder / "rtl"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(Path(rtl).resolve(), target_is_directory=True)
    run([tool("yosys"), "-q", "-c", "rtl/synth.tcl"], folder, "synthesis")
    netlist = folder / "build" / "rtl" / "gl_sequencer.v"
    if not netlist.is_file():
        raise SweepError(f"synthesis wrote no {netlist}")
    return netlist


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def count(text, name):
    """The count printed exactly once as 'name = N' in text."""
    values = []
    for line in text.splitlines():
        found = FIGURE.match(line)
        if found and found.group(1) == name:
            values.append(found.group(2))
    if not values:
        raise SweepError(f"the run printed no '{name} = N' line")
    if len(values) > 1:
        raise SweepError(f"the run printed {len(values)} '{name} = N' lines")
    if not re.fullmatch(r"\d+", values[0]):
        raise SweepError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])
