"""Fits of the real-number model's parameters to block bench waveforms, and the model's figures."""
import math
import pathlib
import re

import numpy as np
from scipy.optimize import brentq, least_squares

from post.conversions import LATENCY_CYCLES
from post.waves import MeasureError, crossings, first_after

STEPS = 64              # RK4 steps over a write or a rundown, as in the model's package
TCNT_S = 2e-9

# Names and order of the parameter file
PARAMETERS = ["v_rst", "v_clr", "v_ref", "cmp_offset", "cmp_delay_a", "cmp_delay_b",
              "wgen_start", "wgen_stop", "wgen_d", "test_start", "test_stop",
              "sw0", "sw1", "sw2", "sr0", "sr1", "sr2",
              "wstep0", "wstep1", "wstep2", "wstep3",
              "droop0", "droop1", "droop2", "droop3",
              "rstep0", "rstep1", "rstep2", "rstep3"]


# MODEL EQUATIONS

def _integrate(v_start, spans_s, slope):
    """Voltage after each span from v_start, dV/dt = slope(V), by STEPS steps of RK4."""
    spans = np.atleast_1d(np.asarray(spans_s, float))
    v = np.full(spans.shape, float(v_start))
    h = spans / STEPS
    for _ in range(STEPS):
        k1 = slope(v)
        k2 = slope(v + 0.5 * h * k1)
        k3 = slope(v + 0.5 * h * k2)
        k4 = slope(v + h * k3)
        v = v + h / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4)
    return v


def write_ramp(v_start, widths_s, sw0, sw1, sw2, v_rst):
    """Cell voltage after writing for each width from v_start, dV/dt = sw0 (1 + sw1 x + sw2 x^2), x = V - v_rst."""
    def slope(volts):
        x = volts - v_rst
        return sw0 * (1.0 + sw1 * x + sw2 * x * x)

    return _integrate(v_start, widths_s, slope)


def rundown_ramp(v_start, times_s, sr0, sr1, sr2, v_ref):
    """Cell voltage after running down for each time from v_start, dV/dt = -sr0 (1 + sr1 y + sr2 y^2), y = V - v_ref."""
    def slope(volts):
        y = volts - v_ref
        return -sr0 * (1.0 + sr1 * y + sr2 * y * y)

    return _integrate(v_start, times_s, slope)


def rundown_time(v0, v_trip, sr0, sr1, sr2, v_ref, intervals=256):
    """Time for a rundown from v0 to v_trip (Simpson on 1/sr)."""
    volts = np.linspace(v_trip, v0, intervals + 1)
    y = volts - v_ref
    inverse = 1.0 / (sr0 * (1.0 + sr1 * y + sr2 * y * y))
    weights = np.ones(intervals + 1)
    weights[1:-1:2] = 4.0
    weights[2:-1:2] = 2.0
    return float(np.sum(weights * inverse) * (v0 - v_trip) / intervals / 3.0)


# WAVEFORM PIECES

def window(time, value, start, stop, least=8):
    """Samples with start <= time <= stop; too few is a bench that did not run as planned."""
    chosen = (time >= start) & (time <= stop)
    if np.count_nonzero(chosen) < least:
        raise MeasureError(f"only {np.count_nonzero(chosen)} samples from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return time[chosen], value[chosen]


def edges(time, value, level, edge, count):
    """The crossings of one direction, which must number exactly count."""
    found = crossings(time, value, level, edge)
    if found.size != count:
        raise MeasureError(f"{found.size} {edge} crossings of {level:.3f} V where {count} were planned")
    return found


def mean_level(time, value, start, stop):
    return float(np.mean(window(time, value, start, stop, least=2)[1]))


# FITS

def fit_write(time, cell, p_rise, p_fall, v_rst, skip_s=2.0e-9):
    """sw0, sw1, sw2 and the offset of the cell's voltage from the ramp, fitted during one long P.

    The first skip_s of the write holds the cascode's turn-on and the hold switch letting go,
    which the offset takes up.
    """
    t, v = window(time, cell, p_rise + skip_s, p_fall - 20e-12, least=10)
    width = t - p_rise
    slope, _ = np.polyfit(width, v, 1)
    if slope <= 0:
        raise MeasureError(f"the cell does not charge during P ({slope:.3g} V/s)")

    def residual(x):
        return (write_ramp(v_rst, width, x[0] * 1e7, x[1], x[2], v_rst) + x[3] * 1e-3 - v) * 1e3

    result = least_squares(residual, [slope / 1e7, 0.0, 0.0, 0.0], method="lm")
    if not result.success:
        raise MeasureError(f"write fit failed: {result.message}")
    sw0, sw1, sw2, offset = result.x[0] * 1e7, result.x[1], result.x[2], result.x[3] * 1e-3
    return {"sw0": sw0, "sw1": sw1, "sw2": sw2, "offset": offset,
            "rms_v": float(np.sqrt(np.mean((residual(result.x) * 1e-3) ** 2)))}


def match_write(v_rst, long_s, long_level, short_s, short_level, sw0, sw1, sw2):
    """sw0 scaled so that two writes of different widths end their levels apart as the bench saw."""
    if long_s <= short_s or long_level <= short_level:
        raise MeasureError("two writes need different widths, the longer one ending higher")

    def gap(scale):
        ends = write_ramp(v_rst, [long_s, short_s], sw0 * scale, sw1, sw2, v_rst)
        return ends[0] - ends[1] - (long_level - short_level)

    if gap(0.5) * gap(1.5) > 0:
        raise MeasureError("the written levels are out of reach of the ramp's shape")
    return sw0 * brentq(gap, 0.5, 1.5, xtol=1e-12)


def fit_rundown(time, rbus, run_rise, v_ref, skip_s=8e-9, stop_above=8e-3):
    """sr0, sr1, sr2 and the starting level at RUN, fitted to one full rundown down to stop_above over v_ref."""
    late = (time > run_rise + skip_s) & (rbus < v_ref + stop_above)
    if not np.any(late):
        raise MeasureError("the rundown never reached the comparator's reference")
    end = time[np.argmax(late)]
    t, v = window(time, rbus, run_rise + skip_s, end, least=10)
    elapsed = t - run_rise
    slope, start = np.polyfit(elapsed, v, 1)
    if slope >= 0:
        raise MeasureError(f"the cell does not run down ({slope:.3g} V/s)")

    def residual(x):
        return (rundown_ramp(x[3], elapsed, x[0] * 1e6, x[1], x[2], v_ref) - v) * 1e3

    result = least_squares(residual, [-slope / 1e6, 0.0, 0.0, start], method="lm")
    if not result.success:
        raise MeasureError(f"rundown fit failed: {result.message}")
    return {"sr0": result.x[0] * 1e6, "sr1": result.x[1], "sr2": result.x[2], "start": result.x[3],
            "rms_v": float(np.sqrt(np.mean((residual(result.x) * 1e-3) ** 2)))}


def fit_start(time, rbus, run_rise, shape, v_ref, skip_s=8e-9, span_s=20e-9):
    """Starting level at RUN of a short read, with the rundown's shape (sr0, sr1, sr2) held."""
    t, v = window(time, rbus, run_rise + skip_s, run_rise + skip_s + span_s, least=5)
    elapsed = t - run_rise
    sr0, sr1, sr2 = shape

    def residual(x):
        return (rundown_ramp(x[0], elapsed, sr0, sr1, sr2, v_ref) - v) * 1e3

    guess = float(v[0] + sr0 * elapsed[0])
    result = least_squares(residual, [guess], method="lm")
    if not result.success:
        raise MeasureError(f"read start fit failed: {result.message}")
    return float(result.x[0])


def fit_hold(time, cell, start, stop):
    """Level at start and droop rate (positive = falls) of a held cell."""
    t, v = window(time, cell, start, stop, least=4)
    slope, level = np.polyfit(t - start, v, 1)
    return float(level), float(-slope)


def fit_comparator(time, out, rbus, vref, vdd, starts):
    """Delay from RBUS crossing VREF to OUT falling, and the ramp slope there, for each ramp starting after starts."""
    slopes, delays = [], []
    difference = rbus - vref
    cross_all = crossings(time, difference, 0.0, "fall")
    out_all = crossings(time, out, vdd / 2, "fall")
    for start in starts:
        cross = first_after(cross_all, start)
        if cross is None:
            raise MeasureError(f"RBUS never crossed VREF after {start * 1e9:.1f} ns")
        fall = first_after(out_all, cross - 5e-9)
        if fall is None or fall > cross + 40e-9:
            raise MeasureError(f"the comparator did not fall after the crossing at {cross * 1e9:.2f} ns")
        t, v = window(time, difference, cross - 15e-9, cross - 2e-9, least=4)
        slope = -np.polyfit(t, v, 1)[0]
        if slope <= 0:
            raise MeasureError(f"RBUS rises into the crossing at {cross * 1e9:.2f} ns")
        slopes.append(float(slope))
        delays.append(float(fall - cross))
    return np.array(slopes), np.array(delays)


def delay_line(slopes, delays):
    """delay = a + k / slope, least squares; k is cmp_delay_b less cmp_offset."""
    slopes = np.asarray(slopes, float)
    delays = np.asarray(delays, float)
    if slopes.size < 2 or np.ptp(1.0 / slopes) <= 0:
        raise MeasureError("the comparator's delay needs two or more ramp slopes")
    k, a = np.polyfit(1.0 / slopes, delays, 1)
    return float(a), float(k)


# PRINTED FIGURES AND FILES

def printed(text, names):
    """Values of 'name = number' lines printed by ngspice; each name must appear once or more (the last counts)."""
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, flags=re.MULTILINE)
        if not values:
            raise MeasureError(f"ngspice printed no {name}")
        try:
            found[name] = float(values[-1])
        except ValueError:
            raise MeasureError(f"{name} = {values[-1]} is not a number") from None
        if not math.isfinite(found[name]):
            raise MeasureError(f"{name} is not finite")
    return found


def write_parameters(path, parameters, comment=""):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasureError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# {comment}"] if comment else []
    for name in PARAMETERS:
        value = float(parameters[name])
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} is not finite")
        lines.append(f"{name:12s} {value:.9e}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    parameters = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].split()
        if not line:
            continue
        if len(line) != 2 or line[0] not in PARAMETERS:
            raise MeasureError(f"{path} line {number} is not a known 'name value'")
        parameters[line[0]] = float(line[1])
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return parameters


CONVERSION = re.compile(r"^conversion (\d+) interval_ns (\S+) unrounded (\S+) code (\d+) cell (\d+) timeout (\d+)$")


def conversions(text, count=None):
    """(interval ns, unrounded, integer code, cell, timeout) of each conversion the model bench printed.

    The logic's code is in half counts; the integer code in LSB takes off its latency.
    """
    rows = []
    for line in text.splitlines():
        match = CONVERSION.match(line.strip())
        if match:
            code = int(match[4]) / 2 - LATENCY_CYCLES
            rows.append((float(match[2]), float(match[3]), code, int(match[5]), int(match[6])))
    if count is not None and len(rows) != count:
        raise MeasureError(f"the model gave {len(rows)} conversions where {count} were sent")
    for interval, unrounded, code, cell, timeout in rows:
        if interval <= 0 or unrounded <= 0 or timeout:
            raise MeasureError(f"a conversion of the model has no interval, no CMP fall or timed out "
                               f"({interval}, {unrounded}, {code})")
        if abs(code - unrounded) > 1.0:
            raise MeasureError(f"integer code {code} is not the floor of {unrounded:.3f} within one count")
    return rows


def dnl_lsb(codes, cells=None, step=0.5):
    """Largest width error of the half codes in a code-density run, in LSB.

    Each cell's first and last codes are cut by the ends of the interval range, at the cell's
    own offset, so only the codes inside every cell's range are counted.
    """
    codes = np.asarray(codes, float)
    cells = np.zeros(codes.size, int) if cells is None else np.asarray(cells, int)
    if codes.size < 100 or cells.size != codes.size:
        raise MeasureError(f"a code density needs many conversions with their cells, got {codes.size}")
    bins = np.round(codes / step).astype(int)
    low = max(bins[cells == cell].min() for cell in np.unique(cells)) + 1
    high = min(bins[cells == cell].max() for cell in np.unique(cells)) - 1
    if high - low < 3:
        raise MeasureError("the code density covers fewer than four inner codes")
    counts = np.array([np.count_nonzero(bins == b) for b in range(low, high + 1)])
    widths = counts / counts.mean() * step
    return float(np.max(np.abs(widths - step)))
