import numpy as np

from post import bench, linearity

EXTERNAL_NS = [2.2, 4.0, 5.8]
FULL_SCALE_NS = 6.0


def body():
    signals = bench.waves()
    supply = bench.vdd()
    test_rise = bench.first_rise(signals, "test", supply)

    external = bench.pairs(signals, supply, until_ns=test_rise)
    test = bench.pairs(signals, supply, start_edge="clkcnt", stop_clock="clkcnt", since_ns=test_rise)
    bench.table(external + test)

    if len(external) != len(EXTERNAL_NS):
        raise bench.MeasureError(f"{len(external)} external conversions, expected {len(EXTERNAL_NS)}")
    for (write, _), wanted in zip(external, EXTERNAL_NS):
        bench.check_interval(write, wanted)
    if len(test) != 2:
        raise bench.MeasureError(f"{len(test)} test-mode conversions, expected the pair")
    short, long = test[0][1], test[1][1]
    if not (short.tflag and long.tflag and long.tlong and not short.tlong):
        raise bench.MeasureError("the test pair does not carry TFLAG on both and TLONG on the second alone")

    intervals = [write.interval_ns for write, _ in external]
    unrounded = [read.unrounded for _, read in external]
    slope, _ = linearity.line(intervals, unrounded)

    # full scale: the longest conversion, from its frame edge to VALID, extended by the
    # rundown that the rest of 6 ns would add
    write, read = external[-1]
    measured = read.valid_ns - write.launch_ns
    full = measured + (FULL_SCALE_NS - write.interval_ns) * slope * linearity.TCNT_NS

    print(f"lsb_ps = {linearity.lsb_ps(intervals, unrounded):.4f}")
    print(f"pedestal_codes = {unrounded[0] - slope * intervals[0]:.4f}")
    print(f"testmode_error_lsb = {linearity.testmode_error_lsb(short.code, long.code, intervals, unrounded):.4f}")
    print(f"testmode_difference = {long.code - short.code:.4f}")
    print(f"conversion_measured_ns = {measured:.3f}")
    print(f"conversion_ns = {full:.3f}")


bench.main(body)
