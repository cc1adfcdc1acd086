"""Conversions read off a whole-converter waveform: intervals, unrounded and integer codes."""
import dataclasses

import numpy as np

from post.linearity import TCNT_NS
from post.waves import MeasureError, crossings, first_after, level_at

BLANK_CYCLES = 4        # CMP is ignored this long after RUN rises
CODE_BITS = 9           # code[8:0] = {count[7:0], half}

# code/2 less this many counter periods is the rundown from the counter edge that raised RUN,
# rounded down to a half period: CMP is sampled low first on a falling edge, through two
# falling-edge flip-flops and one rising-edge flip-flop, and the stop on edge N leaves N - 1
# in the counter.
LATENCY_CYCLES = 2.5


@dataclasses.dataclass
class Write:
    start_ns: float     # P rising
    end_ns: float       # P falling
    interval_ns: float  # FRAME (or launch edge) to the CLKTS (or stop) edge that ended P
    launch_ns: float    # the FRAME (or launch) edge itself


@dataclasses.dataclass
class Read:
    run_ns: float       # RUN rising
    cross_ns: float     # CMP falling through mid-rail, or nan
    unrounded: float    # (cross - run) / Tcnt
    code: float         # integer code in LSB (count plus half), or nan
    cell: int           # cell number latched with the code, or -1
    timeout: bool
    valid_ns: float     # VALID rising that latched the code, or nan
    tflag: bool = False
    tlong: bool = False


def _ns(seconds):
    return np.asarray(seconds) * 1e9


def writes(waves, vdd, stop_clock="clkts", start_edge="frame", since_ns=-np.inf, until_ns=np.inf):
    """Every P pulse with the interval that set it.

    start_edge is 'frame' (the FRAME crossing before P rose) or 'clkcnt' (the counter
    edge before P rose, for test mode). The stop edge is the last rising edge of
    stop_clock before P fell. The interval is read from the pins, not from P.
    """
    time, mid = waves["time"], vdd / 2
    rises = crossings(time, waves["p"], mid, "rise")
    rises = rises[(rises * 1e9 >= since_ns) & (rises * 1e9 < until_ns)]
    falls = crossings(time, waves["p"], mid, "fall")
    starts = crossings(time, waves[start_edge], mid, "rise")
    stops = crossings(time, waves[stop_clock], mid, "rise")
    found = []
    for rise in rises:
        fall = first_after(falls, rise)
        if fall is None:
            raise MeasureError(f"P rose at {rise * 1e9:.3f} ns and never fell")
        before = starts[(starts <= rise) & (starts > rise - 1.5e-9)]
        if not before.size:
            raise MeasureError(f"P rose at {rise * 1e9:.3f} ns with no {start_edge} edge in the 1.5 ns before")
        ended = stops[(stops <= fall) & (stops > fall - 1.0e-9)]
        if not ended.size:
            raise MeasureError(f"P fell at {fall * 1e9:.3f} ns with no {stop_clock} rising edge in the 1 ns before")
        found.append(Write(float(_ns(rise)), float(_ns(fall)), float(_ns(ended[-1] - before[-1])),
                           float(_ns(before[-1]))))
    return found


def integer_codes(waves, vdd, latency_cycles):
    """Integer codes latched at each VALID rising edge: (time_ns, code in LSB, cell, timeout, tflag, tlong)."""
    time, mid = waves["time"], vdd / 2
    out = []
    for edge in crossings(time, waves["valid"], mid, "rise"):
        when = edge + 0.4e-9
        bits = [level_at(time, waves[f"code{bit}"], when) > mid for bit in range(CODE_BITS)]
        value = sum(1 << bit for bit, high in enumerate(bits) if high)
        cell = int(level_at(time, waves["cell1"], when) > mid) * 2 + int(level_at(time, waves["cell0"], when) > mid)
        flags = [bool(level_at(time, waves[name], when) > mid) if name in waves else False
                 for name in ("timeout", "tflag", "tlong")]
        out.append((float(_ns(edge)), value / 2 - latency_cycles, cell, *flags))
    return out


def reads(waves, vdd, latency_cycles):
    """Every rundown: RUN rising to the first CMP fall after the blanking, with its integer code."""
    time, mid = waves["time"], vdd / 2
    runs = crossings(time, waves["run"], mid, "rise")
    run_falls = crossings(time, waves["run"], mid, "fall")
    cmp_falls = crossings(time, waves["cmp"], mid, "fall")
    codes = integer_codes(waves, vdd, latency_cycles)
    found = []
    for run in runs:
        end = first_after(run_falls, run)
        end = np.inf if end is None else end
        cross = first_after(cmp_falls, run + BLANK_CYCLES * TCNT_NS * 1e-9, end)
        unrounded = np.nan if cross is None else float(_ns(cross - run) / TCNT_NS)
        latched = [c for c in codes if c[0] > _ns(run)]
        if latched:
            valid, code, cell, timeout, tflag, tlong = latched[0]
        else:
            valid, code, cell, timeout, tflag, tlong = np.nan, np.nan, -1, False, False, False
        found.append(Read(float(_ns(run)), np.nan if cross is None else float(_ns(cross)), unrounded, code, cell,
                          timeout, valid, tflag, tlong))
    return found


def check_floor(read, slack=1.0):
    """The integer code must be the unrounded one, rounded down to a half code, within one count."""
    if np.isnan(read.unrounded) or np.isnan(read.code):
        raise MeasureError(f"rundown at {read.run_ns:.1f} ns has no CMP crossing or no latched code")
    if abs(read.code - read.unrounded) > slack:
        raise MeasureError(f"rundown at {read.run_ns:.1f} ns: integer code {read.code} is not the floor of "
                           f"{read.unrounded:.3f} within {slack} count")


LOST_BITS = 8


def lost_at(waves, vdd, when_ns):
    """Value of the LOST counter at the given times (ns), from its bridged bits lost7 to lost0."""
    time, mid = waves["time"], vdd / 2
    when = np.asarray(when_ns, float) * 1e-9
    total = np.zeros_like(when, dtype=int)
    for bit in range(LOST_BITS):
        name = f"lost{bit}"
        if name not in waves:
            raise MeasureError(f"no {name} in the waveform")
        total += (level_at(time, waves[name], when) > mid).astype(int) << bit
    return total
