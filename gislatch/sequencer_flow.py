# -----------------------------------------------------------------------------
# sequencer_flow.py    routes gl_sequencer through ORFS and reads its slack
# -----------------------------------------------------------------------------
import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "gl_sequencer" / "config.mk"
STAGE = Path("ihp-sg13g2") / "gl_sequencer" / "base"
CORNERS = ("slow", "fast")
CORES = 2

SLACK_LINE = re.compile(r"corner (\S+) (setup|hold) slack (\S+) ns at (\S+)$")


class FlowError(ValueError):
    pass


def corner_slack(text):
    """Worst setup and hold slack (ns) over the corners of a corner_slack report."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise FlowError(f"line {number} of the slack report is not understood: {line!r}")
        corner, check, value, _ = match.groups()
        try:
            slack = float(value)
        except ValueError:
            slack = math.nan
        if not math.isfinite(slack):
            raise FlowError(f"slack {value!r} at line {number} is not a number")
        if (corner, check) in found:
            raise FlowError(f"{check} slack of corner {corner} is given twice")
        found[corner, check] = slack

    missing = [f"{check} at {corner}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in found]
    if missing:
        raise FlowError("the slack report lacks " + ", ".join(missing))
    return (min(found[corner, "setup"] for corner in CORNERS),
            min(found[corner, "hold"] for corner in CORNERS))


def route_violations(text):
    """Count of violations in the detailed router's DRC report (empty when clean)."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (line[0].isspace() and count):
            raise FlowError(f"line {number} of the DRC report is not understood: {line!r}")
    return count


def read_report(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def run_flow(work):
    """Run the stock ORFS Makefile with every output under work."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with status {result.returncode}, see {work}/flow.log")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sequencer_flow")))
    parser.add_argument("--reports-only", action="store_true")
    args = parser.parse_args()
    work = args.work.resolve() / "orfs"

    start = time.monotonic()
    if not args.reports_only:
        run_flow(work)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    reports = work / "reports" / STAGE
    if not (reports / "6_finish.rpt").is_file():
        raise FlowError("the flow wrote no final report")
    setup, hold = corner_slack(read_report(reports / "6_corner_slack.rpt"))
    violations = route_violations(read_report(reports / "5_route_drc.rpt"))

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"flow wall {time.monotonic() - start:.0f} s, CPU {used.ru_utime + used.ru_stime:.0f} s",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"sequencer_flow: {error}", file=sys.stderr)
        sys.exit(1)
