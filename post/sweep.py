from post import bench, linearity

INTERVALS_NS = [2.15 + 0.4625 * k for k in range(9)]


def measure(signals, supply):
    """The nine conversions of the held cell, each P checked against its planned interval."""
    rows = bench.pairs(signals, supply)
    bench.table(rows)

    if len(rows) != len(INTERVALS_NS):
        raise bench.MeasureError(f"{len(rows)} conversions, expected {len(INTERVALS_NS)}")
    for write, wanted in zip([write for write, _ in rows], INTERVALS_NS):
        bench.check_interval(write, wanted)
    if len({read.cell for _, read in rows}) != 1:
        raise bench.MeasureError("the sweep left its held cell")
    return rows


def body():
    rows = measure(bench.waves(), bench.vdd())
    intervals = [write.interval_ns for write, _ in rows]
    unrounded = [read.unrounded for _, read in rows]
    print(f"inl_lsb = {linearity.inl_lsb(intervals, unrounded):.4f}")
    print(f"lsb_ps = {linearity.lsb_ps(intervals, unrounded):.4f}")
    print(f"integer_inl_lsb = {linearity.inl_lsb(intervals, [read.code for _, read in rows]):.4f}")


if __name__ == "__main__":
    bench.main(body)
