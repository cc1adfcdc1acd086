import dataclasses

import numpy as np
import pytest

from post import conversions, linearity, sequence, waves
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


def test_repeat_error_takes_out_the_interval_difference():
    # 0.05 ns longer the second time is 0.8 codes at 16 codes/ns, so 41.3 to 42.6 is 0.5 LSB off
    assert linearity.repeat_error_lsb(2.2, 41.3, 2.25, 42.6) == pytest.approx(0.5)
    # the same pair in the other order
    assert linearity.repeat_error_lsb(2.25, 42.6, 2.2, 41.3) == pytest.approx(0.5)
    # intervals swapped against their codes: the difference adds instead of cancelling
    assert linearity.repeat_error_lsb(2.25, 41.3, 2.2, 42.6) == pytest.approx(2.1)


@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_repeat_error_fails_on_a_missing_code(value):
    with pytest.raises(MeasureError, match="repeated conversion"):
        linearity.repeat_error_lsb(2.2, 41.3, 2.2, value)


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


# SEQUENCES

def lost_bits(time, steps):
    """LOST counter bits that step up by one at each given time."""
    count = np.searchsorted(np.asarray(steps), time, side="right")
    return {f"lost{bit}": VDD * ((count >> bit) & 1).astype(float) for bit in range(8)}


def test_lost_at_reads_the_counter():
    time = np.arange(0, 100e-9, 10e-12)
    signals = {"time": time, **lost_bits(time, [10e-9, 20e-9, 30e-9, 40e-9, 50e-9])}
    assert list(conversions.lost_at(signals, VDD, [5, 25, 60])) == [0, 2, 5]


def test_lost_at_fails_without_a_bit():
    time = np.arange(0, 100e-9, 10e-12)
    signals = {"time": time, **lost_bits(time, [10e-9])}
    del signals["lost3"]
    with pytest.raises(MeasureError, match="lost3"):
        conversions.lost_at(signals, VDD, [50])


def sequence_waves():
    # a frame at 5.3 ns that LOST takes, then one at 30.3 ns ended by the CLKTS edge at 33 ns
    # and read as 25.3 counter periods (code 55, 25.0 after the 2.5-cycle latency)
    signals = rundown_waves(40.0, 90.6, 55, 1, 100.0)
    time = signals["time"]
    signals["clkts"] = square(time, np.arange(1e-9, 400e-9, 2e-9))
    signals["frame"] = square(time, [5.3e-9, 8e-9, 30.3e-9, 32e-9])
    signals["p"] = square(time, [30.4e-9, 33.05e-9])
    signals.update(lost_bits(time, [12e-9]))
    return signals


def test_frames_sort_lost_and_converted():
    first, second = sequence.frames(sequence_waves(), VDD)
    assert first.lost and first.write is None and first.read is None
    assert not second.lost and second.read.cell == 1
    assert second.write.interval_ns == pytest.approx(2.7, abs=1e-3)
    assert second.read.code == pytest.approx(25.0)


def test_frames_fail_when_a_counted_frame_is_also_read():
    signals = sequence_waves()
    signals.update(lost_bits(signals["time"], [12e-9, 35e-9]))
    with pytest.raises(MeasureError, match="rundowns ran"):
        sequence.frames(signals, VDD)


def converted(interval_ns, code):
    return sequence.Frame(0.0, conversions.Write(0.0, interval_ns, interval_ns, 0.0),
                          conversions.Read(10.0, 50.0, code, code, 0, False, 60.0))


def test_offset_and_wrong_codes():
    clean = [converted(2.8, 51.5), converted(2.8, 52.0)]
    line = sequence.offset(clean)
    assert line == pytest.approx(51.75 - 44.8)
    assert not sequence.wrong(converted(3.3, 60.0), line)            # 0.25 LSB off
    assert sequence.wrong(converted(3.3, 57.5), line)                # a late P, 2.25 LSB short
    assert not sequence.wrong(sequence.Frame(0.0, lost=True), line)
    assert sequence.wrong(sequence.Frame(0.0), line)                 # neither read nor counted
    assert sequence.wrong(dataclasses.replace(converted(3.3, 60.0), lost=True), line)


def test_offset_fails_without_a_clean_code():
    with pytest.raises(MeasureError):
        sequence.offset([])
    with pytest.raises(MeasureError):
        sequence.offset([sequence.Frame(0.0)])


def test_stop_and_code_must_name_one_edge():
    assert not sequence.disagrees(89.0, 89.0, 6.2)
    assert sequence.disagrees(89.0, 93.0, 2.2)                       # STOP from the other edge
    assert sequence.disagrees(89.0, 89.0, 8.2)                       # one cycle late
    assert sequence.disagrees(89.0, np.nan, np.nan)                  # no STOP


def test_stop_edge_on_a_waveform():
    signals = sequence_waves()
    signals["stop"] = square(signals["time"], [39.2e-9, 41.2e-9])
    first, second = sequence.frames(signals, VDD)
    by_code, by_stop, latency = sequence.stop_edge(signals, VDD, second, 25.0 - 16 * 2.7)
    assert by_code == pytest.approx(33.0, abs=0.02) and by_stop == by_code
    assert latency == pytest.approx(6.2, abs=0.02)


def test_finished_drops_a_read_cut_short():
    cut = conversions.Read(10.0, np.nan, np.nan, 40.0, 0, False, 300.0)
    done = conversions.Read(200.0, 280.0, 40.0, 40.0, 0, False, 300.0)
    assert sequence.finished([cut, done]) == [done]
