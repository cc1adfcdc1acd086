from post import bench, linearity

INTERVAL_NS = 4.1


def body():
    signals = bench.waves()
    supply = bench.vdd()
    rows = bench.pairs(signals, supply)
    bench.table(rows)

    cells = [read.cell for _, read in rows]
    if sorted(cells) != [0, 1, 2, 3]:
        raise bench.MeasureError(f"cells {cells} were read, expected each of 0 to 3 once")
    for write, _ in rows:
        bench.check_interval(write, INTERVAL_NS)

    # the frames' intervals differ by picoseconds; each code is taken back to 4.1 ns
    # at the nominal LSB before the cells are compared
    codes = [read.unrounded - (write.interval_ns - INTERVAL_NS) * 1e3 / linearity.LSB_PS for write, read in rows]
    for cell, code in sorted(zip(cells, codes)):
        print(f"cell{cell}_code = {code:.4f}")
    print(f"spread_lsb = {linearity.spread_lsb(codes):.4f}")
    print(f"integer_spread_lsb = {linearity.spread_lsb([read.code for _, read in rows]):.4f}")


bench.main(body)
