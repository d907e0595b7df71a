# -----------------------------------------------------------------------------
# test_sleep_wake.py    sleep and wake figures on synthetic waveforms
# -----------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from gislatch import pattern, readout
from gislatch.sweep import SweepError

CASES = Path(__file__).parent / "cases"


def run(tmp_path, monkeypatch, capsys, bench, case):
    shutil.copy(CASES / case, tmp_path / f"{bench}_waves.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    readout.main([bench])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def garble(tmp_path, case, bench, old, new):
    text = (CASES / case).read_text()
    assert old in text
    (tmp_path / f"{bench}_waves.txt").write_text(text.replace(old, new, 1))


# -----------------------------------------------------------------------------
# Sleep
# -----------------------------------------------------------------------------

def test_sleep_currents_by_rail(tmp_path, monkeypatch, capsys):
    figures = run(tmp_path, monkeypatch, capsys, "sleep", "sleep_waves_checker.txt")
    assert figures["i_sleep_ua"] == pytest.approx(0.65)
    assert figures["i_vdd_ua"] == pytest.approx(0.60)
    assert figures["i_vwwl_ua"] == pytest.approx(0.05)
    assert figures["i_header_a_na"] == pytest.approx(20.0)
    assert figures["i_header_p_na"] == pytest.approx(90.0)
    assert figures["i_clamp_na"] == pytest.approx(400.0)
    assert figures["i_vdda_na"] == pytest.approx(420.0)
    assert figures["i_always_on_na"] == pytest.approx(90.0)


def test_sleep_levels_and_state(tmp_path, monkeypatch, capsys):
    figures = run(tmp_path, monkeypatch, capsys, "sleep", "sleep_waves_checker.txt")
    assert figures["vdda_v"] == pytest.approx(0.9525)
    assert figures["vdda_slope_mv_us"] == pytest.approx(0.5, rel=1e-3)
    assert figures["vddp_v"] == pytest.approx(0.03)
    assert figures["vnw_v"] == pytest.approx(1.31)
    assert figures["bl7_v"] == pytest.approx(0.07)
    assert figures["rbl_v"] == pytest.approx(0.002)
    assert figures["bl_powered_midlevel"] == 0
    assert figures["ones_stored"] == 127
    assert figures["cells_flipped"] == 1


def test_sleep_midlevel_bitline_with_vddp_powered(tmp_path, monkeypatch, capsys):
    text = (CASES / "sleep_waves_checker.txt").read_text().splitlines()
    names = text[0].split()
    vddp, bitline = names.index("v(xm.vddp)"), names.index("v(xm.xcore.bl12)")
    rows = [text[0]]
    for line in text[1:]:
        fields = line.split()
        fields[vddp], fields[bitline] = "1.32", "0.5"
        rows.append(" ".join(fields))
    (tmp_path / "sleep_waves.txt").write_text("\n".join(rows) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    readout.main(["sleep"])
    assert "bl_powered_midlevel = 1" in capsys.readouterr().out


# -----------------------------------------------------------------------------
# Wake
# -----------------------------------------------------------------------------

def test_wake_steps_from_sleep_fall(tmp_path, monkeypatch, capsys):
    figures = run(tmp_path, monkeypatch, capsys, "wake", "wake_waves_good.txt")
    assert figures["vdda_at_wake_v"] == pytest.approx(0.90008)
    assert figures["vdda_slope_mv_us"] == pytest.approx(2.0, rel=1e-3)
    assert figures["t_vddp90_ns"] == pytest.approx(3 * 1.05 / 1.17, abs=1e-3)
    assert figures["t_iso_release_ns"] == pytest.approx(3.5, abs=1e-3)
    assert figures["t_gclk_ns"] == pytest.approx(5.3, abs=1e-3)
    assert figures["t_wl_ns"] == pytest.approx(6.0, abs=1e-3)
    assert figures["t_wake_ns"] == pytest.approx(8.0, abs=1e-3)
    assert figures["lost_bits"] == 0
    assert figures["dout_pulses_before_read"] == 1
    assert figures["first_read_errors"] == 0


def test_wake_first_reads_two_words(tmp_path, monkeypatch, capsys):
    figures = run(tmp_path, monkeypatch, capsys, "wake_first", "wake_waves_good.txt")
    assert figures["first_read_errors"] == 0
    assert figures["t_wake_ns"] == pytest.approx(8.0, abs=1e-3)
    assert figures["lost_bits"] == 0


def test_wake_first_edge_from_sleep_fall(tmp_path, monkeypatch, capsys):
    figures = run(tmp_path, monkeypatch, capsys, "wake", "wake_waves_good.txt")
    sleep_fall, first_edge = 15.05, 20.05
    assert figures["t_first_edge_ns"] == pytest.approx(first_edge - sleep_fall, abs=1e-3)


def test_wake_first_access_lost(tmp_path, monkeypatch, capsys):
    # the first edge starts no access: DOUT stays low through the first read and wl0,
    # the first read's wordline, never rises
    text = (CASES / "wake_waves_good.txt").read_text().splitlines()
    names = text[0].split()
    douts = [names.index(f"v(dout{bit})") for bit in range(16)]
    wordline = names.index("v(xm.wl0)")
    rows = [text[0]]
    for line in text[1:]:
        fields = line.split()
        if float(fields[0]) < 30e-9:
            for column in douts:
                fields[column] = "0"
        fields[wordline] = "0"
        rows.append(" ".join(fields))
    (tmp_path / "wake_waves.txt").write_text("\n".join(rows) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    readout.main(["wake"])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    assert float(figures["first_read_errors"]) == 8
    assert float(figures["lost_bits"]) == 8
    assert "t_wl_ns" not in figures
    assert "wordline never rose" in captured.err
    assert float(figures["t_wake_ns"]) > 10


def test_wake_lost_bit(tmp_path, monkeypatch, capsys):
    figures = run(tmp_path, monkeypatch, capsys, "wake", "wake_waves_flip.txt")
    assert figures["lost_bits"] == 1
    assert figures["t_wake_ns"] == pytest.approx(8.0, abs=1e-3)


# -----------------------------------------------------------------------------
# Missing and garbled inputs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("bench", ["sleep", "wake"])
def test_file_missing(tmp_path, monkeypatch, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SweepError, match="missing"):
        readout.main([bench])


@pytest.mark.parametrize("case, bench, old, new, message", [
    ("sleep_waves_checker.txt", "sleep", "-6e-07", "-6e-0?", "unparsed"),
    ("sleep_waves_checker.txt", "sleep", "xmcl", "xmcx", "no column"),
    ("wake_waves_good.txt", "wake", "\n4.5", "\n4.5.", "unparsed"),
    ("wake_waves_good.txt", "wake", "v(xm.wl0)", "v(xm.wl1)", "no column"),
])
def test_garbled_input_fails(tmp_path, monkeypatch, case, bench, old, new, message):
    garble(tmp_path, case, bench, old, new)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SweepError, match=message):
        readout.main([bench])


# -----------------------------------------------------------------------------
# tWAKE of the datasheet is the first edge of the wake decks
# -----------------------------------------------------------------------------

def test_wake_decks_take_the_datasheet_twake():
    root = Path(__file__).parent.parent
    lines = (root / "doc" / "datasheet.rst").read_text().splitlines()
    row = lines.index("   * - tWAKE")
    value = lines[row + 2].strip()
    assert value.startswith("- ") and value.endswith(" ns"), value
    assert float(value[2:-3]) == pattern.TWAKE_NS
    for deck in ("wake.sp", "wake_first.sp"):
        assert f".param twake = {pattern.TWAKE_NS:g}" in (root / "benches" / deck).read_text()
