# -----------------------------------------------------------------------------
# test_sequencer_bench.py    sequencer bench and reset test runners
# -----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gislatch import logic, sequencer_bench, sequencer_reset
from gislatch.sweep import SweepError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FAULT = Path(__file__).parent / "faults" / "wordline_early_feedback.patch"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return logic.synthesize(tmp_path_factory.mktemp("synthesis"))


# figure lines

def test_count_reads_its_line():
    text = "reads = 75\nchecks = 6507\nfailures = 3\n"
    assert logic.count(text, "failures") == 3
    assert logic.count(text, "checks") == 6507


def test_count_fails_on_a_missing_line():
    with pytest.raises(SweepError, match="no 'failures = N'"):
        logic.count("checks = 6507\n", "failures")


def test_count_fails_on_two_lines():
    with pytest.raises(SweepError, match="2 'failures = N'"):
        logic.count("failures = 0\nfailures = 4\n", "failures")


@pytest.mark.parametrize("value", ["x", "1.5", "-1", ""])
def test_count_fails_on_a_garbled_value(value):
    with pytest.raises(SweepError):
        logic.count(f"failures = {value}\n", "failures")


# Verilator bench

def test_bench_passes_the_sequencer(netlist, tmp_path):
    figures = sequencer_bench.simulate(tmp_path, sequencer_bench.build(tmp_path, netlist))
    assert figures["failures"] == 0
    assert figures["reads"] == 75
    assert figures["checks"] > 6000


def test_bench_catches_the_planted_fault(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True,
                   capture_output=True)
    (tmp_path / "run").mkdir()
    faulty = logic.synthesize(tmp_path / "run", rtl)
    figures = sequencer_bench.simulate(tmp_path, sequencer_bench.build(tmp_path, faulty))

    # eleven low-power writes, each with an early rise and an early fall
    assert figures["failures"] == 22
    transcript = (tmp_path / "bench.transcript").read_text()
    assert len(re.findall(r"write wordline rose within the margin", transcript)) == 11
    assert len(re.findall(r"write wordline fell within the margin", transcript)) == 11


def test_bench_fails_on_a_compile_error(tmp_path):
    with pytest.raises(SweepError, match="verilator failed"):
        sequencer_bench.build(tmp_path, CASES / "sequencer_garbled.v")


def test_bench_fails_without_its_parameters(netlist, tmp_path):
    with pytest.raises(SweepError, match="model parameters missing"):
        sequencer_bench.simulate(tmp_path, tmp_path / "none", tmp_path / "missing.txt")


# Icarus reset test

def test_reset_passes_the_sequencer(netlist, tmp_path):
    figures = sequencer_reset.simulate(tmp_path, netlist)
    assert figures["unknown_outputs"] == 0
    assert figures["samples"] > 4000


def test_reset_catches_a_register_without_reset(netlist, tmp_path):
    text = netlist.read_text()
    register = re.search(r"sg13g2_dfrbpq_1 \w+ \(\s*\.CLK\(clk\),\s*\.D\(din\[0\]\),"
                         r"\s*\.Q\(dq\[0\]\),\s*\.RESET_B\(rst_n\)", text)
    assert register, "the dq[0] register is not in the netlist"
    broken = register.group(0).replace(".RESET_B(rst_n)", ".RESET_B(1'b1)")
    faulty = tmp_path / "gl_sequencer.v"
    faulty.write_text(text.replace(register.group(0), broken))

    figures = sequencer_reset.simulate(tmp_path, faulty)
    assert figures["unknown_outputs"] == 1
    assert "dq[0] is x" in (tmp_path / "reset.transcript").read_text()


def test_reset_fails_on_a_compile_error(tmp_path):
    with pytest.raises(SweepError, match="iverilog failed"):
        sequencer_reset.simulate(tmp_path, CASES / "sequencer_garbled.v")
