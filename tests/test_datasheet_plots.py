# -----------------------------------------------------------------------------
# test_datasheet_plots.py    datasheet plots on known runs
# -----------------------------------------------------------------------------
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import datasheet_plots  # noqa: E402

CASES = Path(__file__).parent / "cases"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
WM_HEADER = "v-sweep v(xcell.qb) v(xcell.q) v(bl) v(vdd)"


def run_folder(runs, bench, corner, files):
    folder = runs / bench / "spec" / bench / corner
    folder.mkdir(parents=True)
    for name, case in files.items():
        shutil.copy(CASES / case, folder / name)
    return folder


def step_inverter(x, trip, vdd, width=0.002):
    return np.clip(0.5 - (x - trip) / width, 0.0, 1.0) * vdd


def curves(trip1, trip2, vdd=1.0, points=1001):
    x = np.linspace(0.0, vdd, points)
    return x, step_inverter(x, trip1, vdd), x, step_inverter(x, trip2, vdd)


def assert_png(path):
    assert path.read_bytes()[:8] == PNG_SIGNATURE
    assert path.stat().st_size < 100_000


# -----------------------------------------------------------------------------
# Butterfly squares
# -----------------------------------------------------------------------------

# each lobe of step inverters is a box (q from, q to, qb from, qb to), and its
# largest square has the box's shorter side
@pytest.mark.parametrize("trips, boxes", [
    ((0.3, 0.4), [(0.0, 0.3, 0.4, 1.0), (0.3, 1.0, 0.0, 0.4)]),
    ((0.4, 0.3), [(0.0, 0.4, 0.3, 1.0), (0.4, 1.0, 0.0, 0.3)]),
])
def test_squares_lie_in_their_lobes(trips, boxes):
    squares = datasheet_plots.lobe_squares(*curves(*trips), vdd=1.0)
    for ((q, qb), side), (q_low, q_high, qb_low, qb_high) in zip(squares, boxes):
        assert side == pytest.approx(min(q_high - q_low, qb_high - qb_low), abs=0.003)
        assert q >= q_low - 0.003 and q + side <= q_high + 0.003
        assert qb >= qb_low - 0.003 and qb + side <= qb_high + 0.003


def test_butterfly_draws_from_known_sweeps(tmp_path, capsys):
    run_folder(tmp_path / "runs", "snm", "tt_vdd_0.76",
               {"snm_inv1.txt": "sweep_step_inv1.txt", "snm_inv2.txt": "sweep_step_inv2.txt"})
    status = datasheet_plots.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path),
                                   "butterfly"])
    assert status == 0
    printed = re.search(r"snm_mv = ([0-9.]+)", capsys.readouterr().out)
    assert float(printed.group(1)) == pytest.approx(300, abs=3)
    assert_png(tmp_path / "butterfly.png")


# -----------------------------------------------------------------------------
# Write trip
# -----------------------------------------------------------------------------

def write_sweeps(folder, trip0, trip1, vdd=1.0):
    """Bitline sweeps whose QB falls at trip0 coming down and at trip1 going up."""
    folder.mkdir(parents=True)
    bitline = np.linspace(0.0, vdd, 101)
    for name, trip, order in (("wm_write0.txt", trip0, -1), ("wm_write1.txt", trip1, 1)):
        rows = [WM_HEADER]
        for level in bitline[::order]:
            qb = step_inverter(level, trip, vdd, width=0.02)
            rows.append(f"{level:.6e} {qb:.6e} {level:.6e} {level:.6e} {vdd:.6e}")
        (folder / name).write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("trip0, trip1", [(0.3, 0.5), (0.5, 0.3)])
def test_write_trip_marks_both_margins(tmp_path, trip0, trip1):
    write_sweeps(tmp_path / "run", trip0, trip1)
    figures = datasheet_plots.draw_write_trip(tmp_path / "run", tmp_path / "trip.png", "tt")
    assert figures["wm0_mv"] == pytest.approx(trip0 * 1e3, abs=2)
    assert figures["wm1_mv"] == pytest.approx((1.0 - trip1) * 1e3, abs=2)
    assert_png(tmp_path / "trip.png")


# -----------------------------------------------------------------------------
# Sleep current
# -----------------------------------------------------------------------------

def test_sleep_bars_take_each_rail_share(tmp_path):
    folder = run_folder(tmp_path, "sleep", "ff_hot", {"sleep_waves.txt": "sleep_waves_checker.txt"})
    figures = datasheet_plots.draw_sleep_current(folder, tmp_path / "sleep.png", "ff_hot")
    assert figures["vdda_ua"] == pytest.approx(0.42)
    assert figures["vddp_ua"] == pytest.approx(0.09)
    assert figures["always_on_ua"] == pytest.approx(0.09)
    assert figures["vwwl_ua"] == pytest.approx(0.05)
    assert figures["i_sleep_ua"] == pytest.approx(0.65)
    assert_png(tmp_path / "sleep.png")


# -----------------------------------------------------------------------------
# Missing and garbled runs
# -----------------------------------------------------------------------------

def test_missing_run_folder_fails(tmp_path, capsys):
    status = datasheet_plots.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path)])
    assert status == 1
    errors = capsys.readouterr().err
    for name in datasheet_plots.PLOTS:
        assert f"{name}: " in errors
    assert not list(tmp_path.glob("*.png"))


def test_two_runs_at_one_corner_fail(tmp_path, capsys):
    for corner in ("tt", "tt_vdd_0.76"):
        run_folder(tmp_path / "runs", "snm", corner,
                   {"snm_inv1.txt": "sweep_step_inv1.txt", "snm_inv2.txt": "sweep_step_inv2.txt"})
    status = datasheet_plots.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path),
                                   "butterfly"])
    assert status == 1
    assert "exactly one" in capsys.readouterr().err


def test_garbled_sweep_fails(tmp_path, capsys):
    run_folder(tmp_path / "runs", "snm", "tt",
               {"snm_inv1.txt": "sweep_garbled_inv1.txt", "snm_inv2.txt": "sweep_step_inv2.txt"})
    status = datasheet_plots.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path),
                                   "butterfly"])
    assert status == 1
    assert "unparsed line" in capsys.readouterr().err
    assert not (tmp_path / "butterfly.png").exists()


def test_garbled_waveform_fails(tmp_path, capsys):
    folder = run_folder(tmp_path / "runs", "sleep", "ff_hot",
                        {"sleep_waves.txt": "sleep_waves_checker.txt"})
    lines = (folder / "sleep_waves.txt").read_text().splitlines()
    lines[5] = lines[5][:40]
    (folder / "sleep_waves.txt").write_text("\n".join(lines) + "\n")
    status = datasheet_plots.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path),
                                   "sleep_current"])
    assert status == 1
    assert "unparsed line" in capsys.readouterr().err
    assert not (tmp_path / "sleep_current.png").exists()


def test_unknown_plot_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        datasheet_plots.main(["--runs", str(tmp_path), "butterfy"])
