#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# run_times.py    CPU time of every ngspice run of a sign-off
# -----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

PATTERN = re.compile(r"Total elapsed time \(seconds\) =\s*([0-9.]+)")


def main(folder):
    rows = []
    for log in sorted(Path(folder).rglob("run.log")):
        match = PATTERN.search(log.read_text(errors="replace"))
        seconds = float(match.group(1)) if match else None
        rows.append((str(log.parent.relative_to(folder)), seconds))
    if not rows:
        print(f"run_times: no ngspice logs under {folder}", file=sys.stderr)
        return 1
    print(f"{'run':<64} {'seconds':>9}")
    for name, seconds in rows:
        print(f"{name:<64} {'unfinished' if seconds is None else f'{seconds:9.1f}':>9}")
    total = sum(s for _, s in rows if s is not None)
    print(f"{'total of ' + str(len(rows)) + ' runs':<64} {total:9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/gislatch"))
