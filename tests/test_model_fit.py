import numpy as np
import pytest

from model import fit
from post.conversions import LATENCY_CYCLES
from post.waves import MeasureError

V_RST = 0.36
V_REF = 0.355


# MODEL EQUATIONS

def test_write_ramp_is_linear_without_bend():
    volts = fit.write_ramp(V_RST, [2e-9, 6e-9], 44e6, 0.0, 0.0, V_RST)
    assert volts == pytest.approx([V_RST + 0.088, V_RST + 0.264], abs=1e-9)


def test_rundown_time_inverts_rundown_ramp():
    shape = (1.39e6, 0.3, -0.5)
    end = fit.rundown_ramp(0.6, [150e-9], *shape, V_REF)[0]
    assert fit.rundown_time(0.6, end, *shape, V_REF) == pytest.approx(150e-9, rel=1e-6)


# FITS

def test_write_fit_finds_slope_bend_and_offset():
    time = np.linspace(0, 8e-9, 400)
    p_rise, p_fall = 1e-9, 7.5e-9
    during = np.clip(time - p_rise, 0, None)
    cell = fit.write_ramp(V_RST, during, 44e6, -0.4, 0.0, V_RST) - 2e-3
    result = fit.fit_write(time, cell, p_rise, p_fall, V_RST)
    assert result["sw0"] == pytest.approx(44e6, rel=1e-4)
    assert result["sw1"] == pytest.approx(-0.4, abs=0.01)
    assert result["offset"] == pytest.approx(-2e-3, abs=1e-5)


def test_rundown_fit_finds_slope_and_start():
    run_rise = 10e-9
    time = np.linspace(0, 240e-9, 2000)
    elapsed = np.clip(time - run_rise, 0, None)
    bus = fit.rundown_ramp(0.62, elapsed, 1.2e6, 0.5, 0.0, V_REF)
    result = fit.fit_rundown(time, bus, run_rise, V_REF)
    assert result["sr0"] == pytest.approx(1.2e6, rel=1e-4)
    assert result["sr1"] == pytest.approx(0.5, abs=0.01)
    assert result["start"] == pytest.approx(0.62, abs=1e-5)
    start = fit.fit_start(time, bus, run_rise, (1.2e6, 0.5, 0.0), V_REF)
    assert start == pytest.approx(0.62, abs=1e-6)


def test_rundown_fit_refuses_a_rising_cell():
    time = np.linspace(0, 100e-9, 500)
    with pytest.raises(MeasureError):
        fit.fit_rundown(time, V_REF - 0.02 + 1e6 * time, 5e-9, V_REF)


def test_hold_droop_is_positive_when_the_cell_falls():
    time = np.linspace(0, 200e-9, 100)
    level, droop = fit.fit_hold(time, 0.6 - 300.0 * time, 20e-9, 180e-9)
    assert droop == pytest.approx(300.0, rel=1e-6)
    assert level == pytest.approx(0.6 - 300.0 * 20e-9, abs=1e-9)


def test_comparator_delay_and_line():
    vdd, a, k = 1.2, 2.0e-9, 1.0e-3
    time = np.linspace(0, 300e-9, 30001)
    vref = np.full_like(time, 0.36)
    rbus = vref.copy()
    out = np.full_like(time, vdd)
    for start, slope in [(20e-9, 0.9e6), (120e-9, 1.4e6), (210e-9, 2.0e6)]:
        ramp = (time >= start) & (time < start + 60e-9)
        rbus[ramp] = 0.36 + slope * (start + 45e-9 - time[ramp])
        fall = start + 45e-9 + a + k / slope
        out[(time >= fall) & (time < start + 60e-9)] = 0.0
    slopes, delays = fit.fit_comparator(time, out, rbus, vref, vdd, [20e-9, 120e-9, 210e-9])
    assert slopes == pytest.approx([0.9e6, 1.4e6, 2.0e6], rel=1e-3)
    fitted_a, fitted_k = fit.delay_line(slopes, delays)
    assert fitted_a == pytest.approx(a, abs=0.02e-9)
    assert fitted_k == pytest.approx(k, rel=0.02)


def test_delay_line_needs_two_slopes():
    with pytest.raises(MeasureError):
        fit.delay_line([1.4e6], [3e-9])


# FIGURES AND FILES

def test_dnl_of_even_codes_is_small_and_a_wide_code_is_seen():
    codes = np.repeat(np.arange(40.0, 100.0, 0.5), 30)
    assert fit.dnl_lsb(codes) == pytest.approx(0.0, abs=1e-12)
    wide = np.concatenate([codes, np.full(30, 70.0)])
    assert fit.dnl_lsb(wide) == pytest.approx(0.5, abs=0.02)
    narrow = codes[codes != 70.0]
    assert fit.dnl_lsb(narrow) == pytest.approx(0.5, abs=0.02)


def test_dnl_needs_codes():
    with pytest.raises(MeasureError):
        fit.dnl_lsb([50.0, 50.5])


def test_printed_values():
    text = "start_s = 1.5e-10\nnoise\nstop_s     =  -2.0e-11\n"
    assert fit.printed(text, ["start_s", "stop_s"]) == {"start_s": 1.5e-10, "stop_s": -2.0e-11}
    with pytest.raises(MeasureError):
        fit.printed(text, ["d_s"])
    with pytest.raises(MeasureError):
        fit.printed("d_s = nan\n", ["d_s"])
    with pytest.raises(MeasureError):
        fit.printed("d_s = garbled\n", ["d_s"])


def test_parameter_file_round_trip_and_refusals(tmp_path):
    values = {name: 0.001 * (index + 1) for index, name in enumerate(fit.PARAMETERS)}
    path = tmp_path / "hantic.params"
    fit.write_parameters(path, values, "test")
    assert fit.read_parameters(path) == pytest.approx(values)
    with pytest.raises(MeasureError):
        fit.write_parameters(path, {name: 1.0 for name in fit.PARAMETERS[1:]})
    path.write_text(path.read_text() + "unknown 1.0\n")
    with pytest.raises(MeasureError):
        fit.read_parameters(path)


def test_conversions_parse_and_count():
    raw = int(2 * (40.5 + LATENCY_CYCLES))
    line = "conversion {} interval_ns 2.150000 unrounded 40.6 code " + str(raw) + " cell 0 timeout 0"
    text = "\n".join(line.format(k) for k in range(9))
    rows = fit.conversions(text, 9)
    assert rows[0][:3] == (2.15, 40.6, 40.5)
    with pytest.raises(MeasureError):
        fit.conversions(text, 10)
    with pytest.raises(MeasureError):
        fit.conversions(text.replace(f"code {raw}", f"code {raw + 10}"), 9)
    with pytest.raises(MeasureError):
        fit.conversions(text.replace(f"code {raw}", "code 40.5"), 9)


def test_match_write_scales_the_slope_to_two_levels():
    ends = fit.write_ramp(V_RST, [6.5e-9, 2.5e-9], 0.99 * 44e6, 0.2, 0.0, V_RST)
    assert fit.match_write(V_RST, 6.5e-9, ends[0] + 1e-3, 2.5e-9, ends[1] + 1e-3, 44e6, 0.2, 0.0) \
        == pytest.approx(0.99 * 44e6, rel=1e-6)
    with pytest.raises(MeasureError):
        fit.match_write(V_RST, 2.5e-9, ends[1], 6.5e-9, ends[0], 44e6, 0.2, 0.0)


def test_sweep_deck_is_written_out_with_its_includes(tmp_path, monkeypatch):
    import shutil
    from model import agreement, bench
    for name in ["benches/sweep.sp", "benches/harness.inc", "benches/hantic_ctrl_short.spice",
                 "benches/hantic_logic.spice", "cells/hantic_core.spice"]:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(bench.ROOT / name, tmp_path / name)
    (tmp_path / "build" / "rtl").mkdir(parents=True)
    (tmp_path / "build" / "rtl" / "hantic_ctrl_short.vvp").write_text("")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    links = []
    text = agreement.expand("benches/sweep.sp", links)
    assert ".subckt hantic_core" in text
    assert ".include" not in text
    assert "$ROOT" not in text
    assert [name for name, _ in links] == ["hantic_ctrl_short.vvp"]


def test_sweep_deck_with_a_missing_include_fails(tmp_path, monkeypatch):
    from model import agreement, bench
    (tmp_path / "deck.sp").write_text("title\n.include benches/none.inc\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(MeasureError):
        agreement.expand("deck.sp", [])
