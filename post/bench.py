"""Common steps of the whole-converter bench posts."""
import os
import pathlib
import sys

import numpy as np

from post import conversions
from post.waves import MeasureError, crossings, load

SIGNALS = ["frame", "clkts", "clkcnt", "p", "taken", "arm", "run", "cmp", "valid",
           "code8", "code7", "code6", "code5", "code4", "code3", "code2", "code1", "code0",
           "cell1", "cell0", "timeout", "tflag", "tlong", "test", "rbus", "c0", "c1", "c2", "c3"]

LATENCY_CYCLES = conversions.LATENCY_CYCLES


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set; run this post from signoff")
    return pathlib.Path(folder)


def vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise MeasureError("SIGNOFF_VDD is not set; run this post from signoff")
    return float(value)


def waves(name="conv.txt", names=SIGNALS):
    return load(run_folder() / name, names)


def first_rise(signals, name, supply):
    """Time of the first rising edge of a signal, in ns, or infinity if it never rises."""
    rises = crossings(signals["time"], signals[name], supply / 2, "rise")
    return float(rises[0] * 1e9) if rises.size else np.inf


def check_interval(write, wanted_ns, slack_ns=0.5):
    """P must have ended on the CLKTS edge that the frame's timing meant."""
    if abs(write.interval_ns - wanted_ns) > slack_ns:
        raise MeasureError(f"interval {write.interval_ns:.3f} ns where {wanted_ns} ns was meant: "
                           "P ended on another CLKTS edge")


def pairs(signals, supply, start_edge="frame", stop_clock="clkts", since_ns=-np.inf, until_ns=np.inf):
    """Writes and reads whose P or RUN edge lies in the window, paired in order, every integer code checked."""
    writes = conversions.writes(signals, supply, stop_clock, start_edge, since_ns, until_ns)
    reads = [read for read in conversions.reads(signals, supply, LATENCY_CYCLES)
             if since_ns <= read.run_ns < until_ns]
    if len(writes) != len(reads):
        raise MeasureError(f"{len(writes)} intervals were written but {len(reads)} rundowns ran")
    for read in reads:
        conversions.check_floor(read)
    return list(zip(writes, reads))


def table(rows):
    print(f"{'P rise ns':>10} {'interval ns':>12} {'cell':>5} {'unrounded':>10} {'code':>7} {'cross ns':>9}")
    for write, read in rows:
        print(f"{write.start_ns:10.2f} {write.interval_ns:12.4f} {read.cell:5d} {read.unrounded:10.3f} "
              f"{read.code:7.1f} {read.cross_ns - read.run_ns:9.2f}")


def main(body):
    try:
        body()
    except MeasureError as error:
        print(f"post failed: {error}", file=sys.stderr)
        sys.exit(1)
