"""Frames of a sequence bench: which were converted, which the LOST counter took, and their codes."""
import dataclasses

import numpy as np

from post import conversions, linearity
from post.waves import MeasureError, crossings

SLOPE = 1e3 / linearity.LSB_PS      # codes per ns
LOST_SETTLE_NS = 12.0               # frame edge to LOST, through the synchroniser and the guard
STOP_CYCLES = 3                     # STOP rises on the 3rd counter edge after the CLKTS edge that ended P


@dataclasses.dataclass
class Frame:
    start_ns: float
    write: object = None            # conversions.Write when the frame started P
    read: object = None             # conversions.Read when its code came out
    lost: bool = False              # LOST counted it


def frames(waves, vdd):
    """Every FRAME rise with its P pulse, LOST count and code; writes that LOST took are not read."""
    time, mid = waves["time"], vdd / 2
    starts = crossings(time, waves["frame"], mid, "rise") * 1e9
    if not starts.size:
        raise MeasureError("no frame in the waveform")
    ends = np.append(starts[1:] - 0.5, time[-1] * 1e9)
    after = np.minimum(starts + LOST_SETTLE_NS, ends)
    counted = conversions.lost_at(waves, vdd, after) - conversions.lost_at(waves, vdd, starts - 0.5)
    found = [Frame(float(start), lost=bool(step == 1)) for start, step in zip(starts, counted)]
    for frame, step in zip(found, counted):
        if step not in (0, 1):
            raise MeasureError(f"LOST moved by {step} after the frame at {frame.start_ns:.2f} ns")

    for write in conversions.writes(waves, vdd):
        owner = [frame for frame in found if abs(frame.start_ns - write.launch_ns) < 1e-6]
        owner[0].write = write
    kept = [frame for frame in found if frame.write is not None and not frame.lost]
    reads = conversions.reads(waves, vdd, conversions.LATENCY_CYCLES)
    if len(reads) != len(kept):
        raise MeasureError(f"{len(kept)} frames were written and not counted lost, but {len(reads)} rundowns ran")
    for frame, read in zip(kept, reads):
        if not read.timeout:
            conversions.check_floor(read)
        frame.read = read
    return found


def offset(chosen):
    """Offset of the 16 codes/ns line through the codes of the chosen frames."""
    if not chosen or any(frame.read is None for frame in chosen):
        raise MeasureError("a clean frame gave no code")
    return float(np.mean([frame.read.code - SLOPE * frame.write.interval_ns for frame in chosen]))


def error_lsb(frame, line_offset):
    """Distance of a frame's integer code from the line, in LSB."""
    return abs(frame.read.code - (SLOPE * frame.write.interval_ns + line_offset))


def wrong(frame, line_offset, limit=1.0):
    """A frame must be converted with a code within the limit, or counted lost, and never both."""
    if frame.lost:
        return frame.read is not None
    if frame.read is None:
        return True
    return error_lsb(frame, line_offset) > limit


def nearest(edges_ns, when_ns):
    return float(edges_ns[np.argmin(np.abs(edges_ns - when_ns))])


def stop_edge(waves, vdd, frame, line_offset, period_ns=linearity.TCNT_NS):
    """The CLKTS edges that the code and the STOP strobe point at, and the STOP latency from the code's edge."""
    time, mid = waves["time"], vdd / 2
    clock = crossings(time, waves["clkts"], mid, "rise") * 1e9
    if frame.read is None:
        return np.nan, np.nan, np.nan
    by_code = nearest(clock, frame.start_ns + (frame.read.code - line_offset) / SLOPE)
    stops = crossings(time, waves["stop"], mid, "rise") * 1e9
    stops = stops[stops > frame.start_ns]
    if not stops.size:
        return by_code, np.nan, np.nan
    by_stop = nearest(clock, stops[0] - STOP_CYCLES * period_ns)
    return by_code, by_stop, stops[0] - by_code


def disagrees(by_code, by_stop, latency_ns, period_ns=linearity.TCNT_NS):
    """STOP must come 3 counter cycles (within half a cycle) after the edge that the code gives."""
    if np.isnan(by_stop) or np.isnan(latency_ns):
        return True
    return by_code != by_stop or abs(latency_ns - STOP_CYCLES * period_ns) > period_ns / 2


def finished(reads):
    """Reads whose code was latched before the next rundown started; a reset cuts the others short."""
    kept = []
    for index, read in enumerate(reads):
        following = reads[index + 1].run_ns if index + 1 < len(reads) else np.inf
        if not np.isnan(read.valid_ns) and read.valid_ns < following:
            kept.append(read)
    return kept
