# -----------------------------------------------------------------------------
# test_read_path.py    latch-enable margin on synthetic read waveforms
# -----------------------------------------------------------------------------
import shutil
from pathlib import Path

import numpy as np
import pytest

from gislatch import read_path
from gislatch.readout import read_waves
from gislatch.sweep import SweepError

NS = 1e-9
CASES = Path(__file__).parent / "cases"
NAMES = ["v(wl)", "v(vddp)", "v(vdda)", "v(latch_en)"] + [f"v(sn{c})" for c in range(16)]


def ramp(time, start, high, edge=0.1 * NS):
    return high * np.clip((time - start) / edge, 0.0, 1.0)


def synthetic(trips_ns, le_ns, supply=1.08, wordline_ns=1.5, step_ns=0.01):
    """A read whose sn outputs and le cross half the supply at the given times after the wordline."""
    time = np.arange(0.0, 8.0, step_ns) * NS
    start = wordline_ns * NS
    waves = {"time": time,
             "v(vddp)": np.full_like(time, supply),
             "v(vdda)": np.full_like(time, supply),
             "v(wl)": ramp(time, start - 0.05 * NS, supply),
             "v(latch_en)": ramp(time, start + (le_ns - 0.05) * NS, supply)}
    for column, trip in enumerate(trips_ns):
        waves[f"v(sn{column})"] = ramp(time, start + (trip - 0.05) * NS, supply)
    return waves


def trips(slow_column=None, slow_ns=0.9):
    base = [0.70 + 0.01 * column for column in range(16)]
    if slow_column is not None:
        base[slow_column] = slow_ns
    return base


def test_known_margin():
    result = read_path.margins(synthetic(trips(5, 0.9), le_ns=1.4))
    assert result["data_trip"] == pytest.approx(0.9 * NS, abs=0.005 * NS)
    assert result["le"] == pytest.approx(1.4 * NS, abs=0.005 * NS)
    assert result["margin"] == pytest.approx(0.5 * NS, abs=0.005 * NS)
    assert result["slowest"] == 5


def test_slowest_column_in_either_place():
    early, late = trips(2, 1.1), trips(13, 1.1)
    early[13], late[2] = 1.0, 1.0
    first = read_path.margins(synthetic(early, le_ns=1.5))
    second = read_path.margins(synthetic(late, le_ns=1.5))
    assert (first["slowest"], second["slowest"]) == (2, 13)
    assert first["margin"] == pytest.approx(0.4 * NS, abs=0.005 * NS)
    assert second["margin"] == pytest.approx(0.4 * NS, abs=0.005 * NS)


def test_early_latch_gives_a_negative_margin():
    result = read_path.margins(synthetic(trips(7, 1.2), le_ns=0.95))
    assert result["margin"] == pytest.approx(-0.25 * NS, abs=0.005 * NS)


def test_low_supply_and_slow_edges_cross_at_half():
    waves = synthetic(trips(0, 3.0), le_ns=6.0, supply=0.76)
    time = waves["time"]
    start = 1.5 * NS + 2.0 * NS
    waves["v(sn0)"] = 0.76 * np.clip((time - start) / (2.0 * NS), 0.0, 1.0)
    result = read_path.margins(waves)
    assert result["data_trip"] == pytest.approx(3.0 * NS, abs=0.01 * NS)
    assert result["margin"] == pytest.approx(3.0 * NS, abs=0.01 * NS)


def test_column_that_never_trips_fails():
    waves = synthetic(trips(), le_ns=1.4)
    waves["v(sn9)"] = np.zeros_like(waves["time"])
    with pytest.raises(SweepError, match="sn9"):
        read_path.margins(waves)


def test_latch_that_never_opens_fails():
    waves = synthetic(trips(), le_ns=1.4)
    waves["v(latch_en)"] = np.zeros_like(waves["time"])
    with pytest.raises(SweepError, match="le never rises"):
        read_path.margins(waves)


def test_case_file_through_the_post_script(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "read_path_waves_good.txt", tmp_path / read_path.WAVES)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    read_path.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["margin_ns"]) == pytest.approx(0.5, abs=0.01)
    assert float(printed["data_trip_ns"]) == pytest.approx(0.9, abs=0.01)
    assert printed["slowest_column"] == "5"


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(SweepError, match="unparsed"):
        read_waves(CASES / "read_path_waves_garbled.txt", NAMES)
    with pytest.raises(SweepError, match="missing"):
        read_waves(tmp_path / read_path.WAVES, NAMES)
