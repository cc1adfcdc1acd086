import numpy as np

from post import bench, linearity

EXPECTED_NS = [5.7, 2.3, 3.4, 4.6, 3.8]
EXPECTED_CELLS = [0, 1, 2, 3, 0]


def body():
    signals = bench.waves()
    supply = bench.vdd()
    first_p = bench.first_rise(signals, "p", supply)
    valid_rises = bench.crossings(signals["time"], signals["valid"], supply / 2, "rise") * 1e9
    early = int(np.sum(valid_rises < first_p))
    print(f"early_valid = {early}")
    if early:
        raise bench.MeasureError(f"{early} codes came out before the first frame")

    rows = bench.pairs(signals, supply)
    bench.table(rows)
    if len(rows) != len(EXPECTED_NS):
        raise bench.MeasureError(f"{len(rows)} conversions, expected {len(EXPECTED_NS)}")
    order = [read.cell for _, read in rows]
    if order != EXPECTED_CELLS:
        raise bench.MeasureError(f"cells read in the order {order}, expected {EXPECTED_CELLS}")
    for (write, _), wanted in zip(rows, EXPECTED_NS):
        bench.check_interval(write, wanted)

    intervals = [write.interval_ns for write, _ in rows]
    codes = [read.code for _, read in rows]
    print(f"conversions = {len(rows)}")
    print(f"error_lsb = {linearity.fixed_slope_error_lsb(intervals, codes):.4f}")
    print(f"unrounded_error_lsb = {linearity.fixed_slope_error_lsb(intervals, [r.unrounded for _, r in rows]):.4f}")

    # RESIDUALS
    # The unrounded codes against their own line through all five, so a conversion that
    # remembers the traffic before it stands out (the first follows a quiet spell).
    unrounded = [read.unrounded for _, read in rows]
    slope, offset = linearity.line(intervals, unrounded)
    print(f"line_codes_per_ns = {slope:.3f}")
    for index, (interval, code) in enumerate(zip(intervals, unrounded)):
        print(f"residual{index}_lsb = {code - (slope * interval + offset):.3f}")


bench.main(body)
