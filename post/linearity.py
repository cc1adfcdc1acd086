"""Line fits and the figures taken from them."""
import numpy as np

from post.waves import MeasureError

TCNT_NS = 2.0          # counter clock period
RATIO = 32             # charge to sink current ratio
LSB_PS = TCNT_NS * 1e3 / RATIO


def line(intervals_ns, codes):
    """Least-squares line code = slope * interval + offset; slope in codes per ns."""
    intervals_ns = np.asarray(intervals_ns, float)
    codes = np.asarray(codes, float)
    if intervals_ns.size != codes.size or intervals_ns.size < 2:
        raise MeasureError(f"a line needs two or more (interval, code) pairs, got {intervals_ns.size} and {codes.size}")
    if np.ptp(intervals_ns) <= 0:
        raise MeasureError("a line needs at least two different intervals")
    slope, offset = np.polyfit(intervals_ns, codes, 1)
    return slope, offset


def lsb_ps(intervals_ns, codes):
    """LSB in ps from the fitted slope (codes per ns)."""
    slope, _ = line(intervals_ns, codes)
    if slope <= 0:
        raise MeasureError(f"codes fall with the interval (slope {slope:.3f} codes/ns)")
    return 1e3 / slope


def inl_lsb(intervals_ns, codes):
    """Largest distance of the codes from their own least-squares line, in LSB."""
    slope, offset = line(intervals_ns, codes)
    residual = np.asarray(codes, float) - (slope * np.asarray(intervals_ns, float) + offset)
    return float(np.max(np.abs(residual)))


def fixed_slope_error_lsb(intervals_ns, codes, slope=1e3 / LSB_PS):
    """Largest distance of the codes from a line of the ideal slope whose offset fits them best."""
    intervals_ns = np.asarray(intervals_ns, float)
    codes = np.asarray(codes, float)
    if intervals_ns.size != codes.size or intervals_ns.size < 1:
        raise MeasureError("no (interval, code) pairs")
    residual = codes - slope * intervals_ns
    return float(np.max(np.abs(residual - residual.mean())))


def repeat_error_lsb(first_ns, first_code, second_ns, second_code, slope=1e3 / LSB_PS):
    """Distance of a later conversion from an earlier one, with their interval difference taken out at the ideal slope."""
    values = np.array([first_ns, first_code, second_ns, second_code], float)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"a repeated conversion needs two intervals and two codes, got {values.tolist()}")
    return float(abs((second_code - first_code) - slope * (second_ns - first_ns)))


def spread_lsb(codes):
    """Largest less smallest of a set of codes."""
    codes = np.asarray(codes, float)
    if codes.size < 2:
        raise MeasureError("a spread needs two or more codes")
    return float(codes.max() - codes.min())


def testmode_error_lsb(short_code, long_code, intervals_ns, codes, short_ns=2.0, long_ns=6.0):
    """Test-mode code difference against the difference that the fitted line predicts."""
    slope, _ = line(intervals_ns, codes)
    predicted = slope * (long_ns - short_ns)
    return float(abs((long_code - short_code) - predicted))
