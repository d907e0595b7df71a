#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# run_times.py    run time of every ngspice run of a sign-off
# -----------------------------------------------------------------------------
import re
import sys
from collections import defaultdict
from pathlib import Path

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) =\s*([0-9.eE+-]+)", re.M)
ITERATIONS = re.compile(r"^Transient iterations =\s*([0-9]+)", re.M)
POINTS = re.compile(r"^Transient timepoints =\s*([0-9]+)", re.M)


class TimesError(Exception):
    pass


def read_log(path):
    """(seconds, iterations, points) of one run; iterations and points are None for DC runs."""
    text = path.read_text(errors="replace")
    elapsed = ELAPSED.findall(text)
    if not elapsed:
        raise TimesError(f"{path}: no 'Total elapsed time' line, so the run either did not "
                         f"finish or its deck has no 'rusage all'")
    iterations = ITERATIONS.findall(text)
    points = POINTS.findall(text)
    return (float(elapsed[-1]), int(iterations[-1]) if iterations else None,
            int(points[-1]) if points else None)


def in_spec(path, folder):
    """True for a run folder of a bench, which signoff keeps under spec/.

    A fault's folder also holds signoff's own run.log, which is no ngspice log.
    """
    return "spec" in path.relative_to(folder).parts[:-1]


def command_logs(folder):
    """ngspice logs that a command bench wrote in its run folder, one beside each deck.

    The logic benches and the flow write logs of other tools, which have no deck beside them.
    """
    logs = []
    for command in Path(folder).rglob("command.log"):
        if in_spec(command, folder):
            logs += [log for log in command.parent.rglob("*.log")
                     if log.name not in ("command.log", "post.log")
                     and log.with_suffix(".sp").is_file()]
    return logs


def collect(folder):
    folder = Path(folder)
    runs = [log for log in folder.rglob("run.log") if in_spec(log, folder)]
    logs = sorted(runs + command_logs(folder))
    if not logs:
        raise TimesError(f"no ngspice run.log under {folder}")
    rows, missing = [], []
    for log in logs:
        name = log.parent if log.name == "run.log" else log.with_suffix("")
        try:
            rows.append((str(name.relative_to(folder)),) + read_log(log))
        except TimesError as error:
            missing.append(str(error))
    return rows, missing


def report(rows):
    lines = [f"{'run':<58} {'elapsed s':>9} {'iterations':>10} {'points':>8}"]
    for name, seconds, iterations, points in rows:
        lines.append(f"{name:<58} {seconds:9.1f} {iterations if iterations else '-':>10} "
                     f"{points if points else '-':>8}")

    # totals by bench
    benches = defaultdict(lambda: [0, 0.0, 0.0])
    for name, seconds, _, _ in rows:
        parts = name.split("/")
        bench = parts[1] if parts[0] == "spec" and len(parts) > 1 else parts[0]
        benches[bench][0] += 1
        benches[bench][1] += seconds
        benches[bench][2] = max(benches[bench][2], seconds)
    lines.append("")
    lines.append(f"{'bench':<24} {'runs':>5} {'minutes':>12} {'longest s':>10}")
    for bench, (count, total, longest) in sorted(benches.items()):
        lines.append(f"{bench:<24} {count:5d} {total / 60:12.1f} {longest:10.1f}")
    total = sum(row[1] for row in rows)
    lines.append(f"{'total of ' + str(len(rows)) + ' runs':<24} {'':>5} {total / 60:12.1f}")
    return "\n".join(lines)


def main(argv):
    folder = argv[0] if argv else "build/signoff/gislatch"
    try:
        rows, missing = collect(folder)
    except TimesError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    if rows:
        print(report(rows))
    for message in missing:
        print(f"run_times: {message}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
