# -----------------------------------------------------------------------------
# test_run_times.py    CPU time table of the sign-off runs
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import run_times  # noqa: E402

FINISHED = """Total elapsed time (seconds) = {seconds}
Total iterations = 1820
Transient iterations = {iterations}
Transient timepoints = {points}
"""


def write_run(folder, bench, corner, text):
    run = folder / "spec" / bench / corner
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def test_times_summed_by_bench(tmp_path, capsys):
    write_run(tmp_path, "access", "tt", FINISHED.format(seconds=120.0, iterations=6000, points=1200))
    write_run(tmp_path, "access", "ff_hot", FINISHED.format(seconds=60.0, iterations=3000,
                                                             points=600))
    write_run(tmp_path, "snm", "tt", "Total elapsed time (seconds) = 6.0\n")
    assert run_times.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    access = next(line for line in out.splitlines() if line.startswith("access "))
    assert access.split()[1:4] == ["2", "3.0", "120.0"]
    assert "total of 3 runs" in out
    assert out.splitlines()[-1].split()[-1] == "3.1"


def test_last_time_of_a_log_counts(tmp_path):
    text = "Total elapsed time (seconds) = 5.0\n" + FINISHED.format(seconds=50.0, iterations=9,
                                                                  points=3)
    write_run(tmp_path, "wake", "tt", text)
    rows, missing = run_times.collect(tmp_path)
    assert missing == []
    assert rows[0][1:] == (50.0, 9, 3)


def test_unfinished_run_fails(tmp_path, capsys):
    write_run(tmp_path, "pattern_fast", "tt", "Circuit: gislatch\nUsing KLU\n")
    write_run(tmp_path, "access", "tt", FINISHED.format(seconds=1.0, iterations=1, points=1))
    assert run_times.main([str(tmp_path)]) == 1
    assert "pattern_fast/tt" in capsys.readouterr().err


def test_garbled_time_fails(tmp_path):
    write_run(tmp_path, "sleep", "ff_hot", "Total elapsed time (seconds) = n/a\n")
    rows, missing = run_times.collect(tmp_path)
    assert rows == [] and len(missing) == 1


def test_no_logs_fails(tmp_path):
    assert run_times.main([str(tmp_path)]) == 1
    with pytest.raises(run_times.TimesError):
        run_times.collect(tmp_path)


def test_command_bench_decks_count(tmp_path, capsys):
    run = tmp_path / "spec" / "model" / "ss_cold"
    run.mkdir(parents=True)
    (run / "command.log").write_text("model_access_ns = 4.0\n")
    (run / "model_core.log").write_text(FINISHED.format(seconds=30.0, iterations=900, points=300))
    (run / "model_core.sp").write_text("model core\n")
    (run / "blocks").mkdir()
    (run / "blocks" / "model_read.log").write_text(FINISHED.format(seconds=90.0, iterations=4000,
                                                                   points=900))
    (run / "blocks" / "model_read.sp").write_text("model read\n")
    assert run_times.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "spec/model/ss_cold/blocks/model_read" in out
    model = next(line for line in out.splitlines() if line.startswith("model "))
    assert model.split()[1:4] == ["2", "2.0", "90.0"]


def test_unfinished_command_deck_fails(tmp_path, capsys):
    run = tmp_path / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text("")
    (run / "model_read.log").write_text("Circuit: gislatch\n")
    (run / "model_read.sp").write_text("model read\n")
    assert run_times.main([str(tmp_path)]) == 1
    assert "model_read.log" in capsys.readouterr().err


def test_fault_runs_count_and_its_own_log_does_not(tmp_path, capsys):
    fault = tmp_path / "faults" / "model_dout_load"
    fault.mkdir(parents=True)
    (fault / "run.log").write_text("signoff 1.6c: gislatch\nFAIL  spec\n")
    run = fault / "run" / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text("access_error_pct = 190\n")
    (run / "model_clock.log").write_text(FINISHED.format(seconds=40.0, iterations=900, points=300))
    (run / "model_clock.sp").write_text("model clock\n")
    write_run(tmp_path, "access", "tt", FINISHED.format(seconds=60.0, iterations=3000, points=600))
    assert run_times.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "faults/model_dout_load/run/spec/model/tt/model_clock" in out
    assert "total of 2 runs" in out


def test_logs_of_other_tools_do_not_count(tmp_path, capsys):
    run = tmp_path / "spec" / "sequencer_flow" / "tt"
    logs = run / "orfs" / "logs"
    logs.mkdir(parents=True)
    (run / "command.log").write_text("route_violations = 0\n")
    (logs / "5_2_route.log").write_text("[INFO DRT-0199] Number of violations = 0.\n")
    write_run(tmp_path, "access", "tt", FINISHED.format(seconds=60.0, iterations=3000, points=600))
    assert run_times.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "5_2_route" not in out
    assert "total of 1 runs" in out
