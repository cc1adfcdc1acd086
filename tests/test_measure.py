import numpy as np
import pytest

from post import conversions, linearity, waves
from post.waves import MeasureError

VDD = 1.2


def square(time, edges, start_high=False):
    """A full-swing signal that toggles at the given times, with 20 ps edges."""
    value = np.full_like(time, VDD if start_high else 0.0)
    level = start_high
    for edge in edges:
        level = not level
        ramp = np.clip((time - edge) / 20e-12 + 0.5, 0, 1)
        value = value + (ramp if level else -ramp) * VDD
    return value


# EDGES

def test_crossings_rise_and_fall_of_a_ramp():
    time = np.linspace(0, 10e-9, 1001)
    value = np.interp(time, [0, 2e-9, 4e-9, 6e-9, 10e-9], [0, 0, 1.2, 1.2, 0])
    assert waves.crossings(time, value, 0.6, "rise") == pytest.approx([3e-9], abs=1e-15)
    assert waves.crossings(time, value, 0.6, "fall") == pytest.approx([8e-9], abs=1e-15)


def test_crossings_refuses_an_unknown_edge():
    with pytest.raises(ValueError):
        waves.crossings(np.arange(3.0), np.arange(3.0), 1, "up")


def test_load_reads_pairs_of_columns(tmp_path):
    path = tmp_path / "w.txt"
    np.savetxt(path, [[0, 1, 0, 5], [1, 2, 1, 6]])
    got = waves.load(path, ["a", "b"])
    assert list(got["a"]) == [1, 2] and list(got["b"]) == [5, 6]


@pytest.mark.parametrize("text", ["", "0 1 0\n1 2 1\n", "0 1 0 x\n1 2 1 3\n", "1 1 1 1\n0 1 0 1\n"])
def test_load_fails_on_garbled_input(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        waves.load(path, ["a", "b"])


def test_load_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        waves.load(tmp_path / "none.txt", ["a"])


# LINE FITS

def staircase(lsb_ps, pedestal, intervals):
    return np.asarray(intervals) * 1e3 / lsb_ps + pedestal


def test_lsb_of_unrounded_codes_is_exact():
    intervals = 2.15 + 0.4625 * np.arange(9)
    assert linearity.lsb_ps(intervals, staircase(61.88, 0.85, intervals)) == pytest.approx(61.88, rel=1e-9)
    assert linearity.lsb_ps(intervals, staircase(125.0, 3.0, intervals)) == pytest.approx(125.0, rel=1e-9)


def test_lsb_refuses_falling_codes_and_too_few_points():
    with pytest.raises(MeasureError):
        linearity.lsb_ps([2, 4, 6], [96, 64, 32])
    with pytest.raises(MeasureError):
        linearity.lsb_ps([2], [32])
    with pytest.raises(MeasureError):
        linearity.lsb_ps([2, 2], [32, 33])


def test_inl_finds_one_bent_code():
    intervals = np.linspace(2, 6, 9)
    codes = staircase(62.5, 0, intervals)
    codes[4] += 0.9
    # the fit takes 0.1 of the bend, so the residual at the bent point is 0.8
    assert linearity.inl_lsb(intervals, codes) == pytest.approx(0.8, abs=1e-9)


def test_fixed_slope_error_sees_a_gain_error():
    intervals = np.array([2.0, 6.0])
    codes = staircase(62.5 * 1.02, 5, intervals)
    # 2% low gain over 4 ns is 1.255 codes, split evenly about the best offset
    assert linearity.fixed_slope_error_lsb(intervals, codes) == pytest.approx(64 * (1 - 1 / 1.02) / 2, rel=1e-9)


@pytest.mark.parametrize("codes", [[40.0, 40.3, 41.2, 40.9], [41.2, 40.9, 40.3, 40.0]])
def test_spread_in_both_orders(codes):
    assert linearity.spread_lsb(codes) == pytest.approx(1.2)


def test_testmode_error_has_its_sign_and_order():
    intervals = [2.2, 4.0, 5.8]
    codes = staircase(62.5, 2, intervals)
    assert linearity.testmode_error_lsb(34.0, 98.5, intervals, codes) == pytest.approx(0.5)
    # the short and long codes swapped give a difference of the wrong sign
    assert linearity.testmode_error_lsb(98.5, 34.0, intervals, codes) == pytest.approx(128.5)


# CONVERSIONS

def test_writes_read_the_interval_from_the_pins():
    time = np.arange(0, 20e-9, 5e-12)
    clkts = square(time, np.arange(0, 20e-9, 2e-9), start_high=False)  # rises at 0, 4, 8 ... ns
    frame = square(time, [5.3e-9])
    p = square(time, [5.4e-9, 12.1e-9])                                  # ended by the 12 ns edge
    got = conversions.writes({"time": time, "clkts": clkts, "frame": frame, "p": p}, VDD)
    assert len(got) == 1
    assert got[0].interval_ns == pytest.approx(12.0 - 5.3, abs=1e-3)


def test_writes_fail_when_p_has_no_stop_edge():
    time = np.arange(0, 20e-9, 5e-12)
    clkts = square(time, np.arange(0, 20e-9, 2e-9))
    frame = square(time, [5.3e-9])
    p = square(time, [5.4e-9, 10.9e-9])                                  # 10.9 ns is no rising CLKTS edge
    with pytest.raises(MeasureError, match="no clkts rising edge"):
        conversions.writes({"time": time, "clkts": clkts, "frame": frame, "p": p}, VDD)


def rundown_waves(run_ns, cross_ns, code_value, cell, latch_ns):
    time = np.arange(0, 400e-9, 10e-12)
    signals = {"time": time,
               "run": square(time, [run_ns * 1e-9, (cross_ns + 6) * 1e-9]),
               "cmp": square(time, [(run_ns + 1) * 1e-9, cross_ns * 1e-9]),
               "valid": square(time, [latch_ns * 1e-9, (latch_ns + 2) * 1e-9]),
               "timeout": np.zeros_like(time)}
    for bit in range(9):
        signals[f"code{bit}"] = np.full_like(time, VDD * ((code_value >> bit) & 1))
    signals["cell1"] = np.full_like(time, VDD * (cell >> 1))
    signals["cell0"] = np.full_like(time, VDD * (cell & 1))
    return signals


def test_reads_give_unrounded_and_integer_codes():
    # crossing 80.6 ns after RUN: 40.3 counter periods; latched 2*(40+2)+1 = 85 with a latency of 2 cycles
    signals = rundown_waves(10.0, 90.6, 85, 2, 100.0)
    (read,) = conversions.reads(signals, VDD, latency_cycles=2)
    assert read.unrounded == pytest.approx(40.3, abs=1e-3)
    assert read.code == pytest.approx(40.5)
    assert read.cell == 2
    conversions.check_floor(read)


def test_check_floor_catches_an_integer_code_far_from_the_crossing():
    signals = rundown_waves(10.0, 90.6, 2 * (20 + 2), 1, 100.0)          # half the right count
    (read,) = conversions.reads(signals, VDD, latency_cycles=2)
    with pytest.raises(MeasureError, match="not the floor"):
        conversions.check_floor(read)


def test_reads_ignore_a_crossing_inside_the_blanking():
    signals = rundown_waves(10.0, 15.0, 5, 0, 30.0)                      # CMP falls 5 ns after RUN: blanked
    (read,) = conversions.reads(signals, VDD, latency_cycles=2)
    assert np.isnan(read.unrounded)
    with pytest.raises(MeasureError):
        conversions.check_floor(read)
