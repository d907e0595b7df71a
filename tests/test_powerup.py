# -----------------------------------------------------------------------------
# test_powerup.py    power-up figures on synthetic waveforms
# -----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from gislatch import powerup
from gislatch.sweep import SweepError

CASES = Path(__file__).parent / "cases"
NS = 1e-9


def ramp(time, start, level):
    return level * np.clip((time - start) / (100 * NS), 0.0, 1.0)


def bump(time, centre, height):
    return height * np.clip(1.0 - np.abs(time - centre) / (20 * NS), 0.0, None)


def waves(vdd_first=True, bumps=((3, 300, 0.08), (7, 700, 0.02)),
          injected=((450, 10e-6),), junctions=((450, 25e-6),)):
    """VDD and VWWL ramp 10 and 410 ns (or the other way) to 1.2 V; each bump is (row, ns, V).

    VNW sits on the higher rail but dips 0.65 V at 450 ns. Each injected and junction
    pulse is (ns, A) on a 2 nA reverse leakage.
    """
    time = np.unique(np.concatenate([np.linspace(0, 800, 161), np.linspace(280, 320, 41),
                                     np.linspace(430, 470, 41), np.linspace(680, 720, 41),
                                     [60, 250, 460, 600]])) * NS
    first, second = ramp(time, 10 * NS, 1.2), ramp(time, 410 * NS, 1.2)
    vdd, vwwl = (first, second) if vdd_first else (second, first)
    result = {"time": time, "v(vdd)": vdd, "v(vwwl)": vwwl, "v(vdda)": vdd.copy(),
              "v(vnw)": np.maximum(vdd, vwwl) - bump(time, 450 * NS, 0.65)}
    for name, pulses in (("well_inject", injected), ("well_all", junctions)):
        result[name] = np.full_like(time, -2e-9)
        for centre, height in pulses:
            result[name] += bump(time, centre * NS, height)
        result[f"{name}_terms"] = np.full_like(time, powerup.WELL_SUMS[name])
    for row in range(16):
        result[f"v(wl{row})"] = np.zeros_like(time)
        result[f"v(w{row})"] = vdd.copy()
        result[f"v(wb{row})"] = np.zeros_like(time)
    for row, centre, height in bumps:
        result[f"v(wl{row})"] += bump(time, centre * NS, height)
    result["v(wb2)"] += bump(time, 250 * NS, 0.03)
    result["v(w9)"] -= bump(time, 600 * NS, 0.01)

    # 1 mA from the rail that is up alone, 50 nA once both are up, 2 mA peaks on the ramps
    one_rail = (time > 110 * NS) & (time < 420 * NS)
    drawn_first = np.where(one_rail, 1e-3, 5e-8) + bump(time, 60 * NS, 2e-3)
    drawn_second = np.where(one_rail, 2e-9, 1e-8) + bump(time, 460 * NS, 0.5e-3)
    drawn_vdd, drawn_vwwl = (drawn_first, drawn_second) if vdd_first else (drawn_second,
                                                                           drawn_first)
    result["i(vsup)"], result["i(vwsup)"] = -drawn_vdd, -drawn_vwwl
    return result


def write_case(path, data):
    names = ["time"] + powerup.COLUMNS
    np.savetxt(path, np.column_stack([data[name] for name in names]), fmt="%.6g",
               header=" ".join(names), comments="")


def test_vdd_first(tmp_path):
    figures = powerup.figures(waves())
    assert figures["vdd_first"] == 1
    assert figures["wl_peak_mv"] == pytest.approx(80.0)
    assert figures["wl_peak_ramp_mv"] == pytest.approx(80.0)
    assert figures["wl_peak_after_mv"] == pytest.approx(20.0)
    assert figures["t_wl_peak_ns"] == pytest.approx(300.0)
    assert figures["wl_peak_row"] == 3
    assert figures["wb_peak_ramp_mv"] == pytest.approx(30.0)
    assert figures["w_drop_after_mv"] == pytest.approx(10.0)
    assert figures["i_vdd_peak_ma"] == pytest.approx(2.0, rel=1e-3)
    assert figures["i_vdd_one_rail_ua"] == pytest.approx(1000.0)
    assert figures["i_vdd_settled_ua"] == pytest.approx(0.05)
    assert figures["i_vwwl_one_rail_ua"] == pytest.approx(0.002)
    assert figures["i_vwwl_settled_ua"] == pytest.approx(0.01)
    assert figures["well_forward_peak_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["well_inject_peak_ua"] == pytest.approx(9.998)
    assert figures["t_well_inject_peak_ns"] == pytest.approx(450.0)
    assert figures["well_inject_charge_pc"] == pytest.approx(0.2, rel=1e-3)
    assert figures["well_all_peak_ua"] == pytest.approx(24.998)
    assert figures["well_all_charge_pc"] == pytest.approx(0.5, rel=1e-3)


def test_vwwl_first_swaps_rails():
    figures = powerup.figures(waves(vdd_first=False))
    assert figures["vdd_first"] == 0
    assert figures["i_vwwl_one_rail_ua"] == pytest.approx(1000.0)
    assert figures["i_vdd_one_rail_ua"] == pytest.approx(0.002)
    assert figures["well_forward_peak_mv"] == pytest.approx(650.0)
    assert figures["t_well_forward_peak_ns"] == pytest.approx(450.0)


def test_highest_wordline_in_either_order():
    late_high = powerup.figures(waves(bumps=((3, 300, 0.02), (7, 700, 0.15))))
    assert late_high["wl_peak_mv"] == pytest.approx(150.0)
    assert late_high["wl_peak_ramp_mv"] == pytest.approx(20.0)
    assert late_high["wl_peak_row"] == 3
    early_high = powerup.figures(waves(bumps=((7, 300, 0.15), (3, 700, 0.02))))
    assert early_high["wl_peak_mv"] == pytest.approx(150.0)
    assert early_high["wl_peak_row"] == 7


def test_highest_well_current_in_either_order():
    early_high = powerup.figures(waves(injected=((450, 10e-6), (700, 4e-6))))
    assert early_high["well_inject_peak_ua"] == pytest.approx(9.998)
    assert early_high["t_well_inject_peak_ns"] == pytest.approx(450.0)
    assert early_high["well_inject_charge_pc"] == pytest.approx(0.28, rel=1e-3)
    late_high = powerup.figures(waves(injected=((450, 4e-6), (700, 10e-6))))
    assert late_high["well_inject_peak_ua"] == pytest.approx(9.998)
    assert late_high["t_well_inject_peak_ns"] == pytest.approx(700.0)
    assert late_high["well_inject_charge_pc"] == pytest.approx(0.28, rel=1e-3)


def test_reverse_leakage_alone_gives_no_injection():
    figures = powerup.figures(waves(injected=()))
    assert figures["well_inject_peak_ua"] == 0.0
    assert figures["well_inject_charge_pc"] == 0.0


@pytest.mark.parametrize("name", list(powerup.WELL_SUMS))
def test_short_junction_sum_fails(name):
    data = waves()
    data[f"{name}_terms"][100:] -= 1
    with pytest.raises(SweepError, match=f"{name} sums {powerup.WELL_SUMS[name] - 1} to"):
        powerup.figures(data)


def test_rail_never_up_fails():
    data = waves()
    data["v(vwwl)"] = np.zeros_like(data["time"])
    with pytest.raises(SweepError, match="never came up"):
        powerup.figures(data)


def test_case_file_and_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SweepError, match="missing"):
        powerup.main([])
    (tmp_path / "powerup_waves.txt").write_text((CASES / "powerup_waves_good.txt").read_text())
    powerup.main([])
    output = capsys.readouterr().out
    assert "wl_peak_mv = 80" in output
    assert "well_inject_peak_ua = 9.998" in output


@pytest.mark.parametrize("old, new, message", [
    ("v(wl15)", "v(wl16)", "no column"),
    ("v(vnw)", "v(vnwx)", "no column"),
    ("well_inject ", "well_injected ", "no column"),
    ("well_all_terms", "well_all_count", "no column"),
    ("\n1e-08", "\n1e-0x", "unparsed"),
])
def test_garbled_file_fails(tmp_path, monkeypatch, old, new, message):
    text = (CASES / "powerup_waves_good.txt").read_text()
    assert old in text
    (tmp_path / "powerup_waves.txt").write_text(text.replace(old, new, 1))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SweepError, match=message):
        powerup.main([])


if __name__ == "__main__":
    write_case(CASES / "powerup_waves_good.txt", waves())
