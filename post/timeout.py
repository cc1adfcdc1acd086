from post import bench, conversions, linearity
from post.waves import crossings, level_at

NAMES = bench.SIGNALS + ["vclr", "vrst"]
WANTED_NS = 2.2
TIMEOUT_CODE = 511 / 2 - bench.LATENCY_CYCLES     # code 0x1ff in LSB, as integer_codes gives it


def body():
    signals = bench.waves("conv.txt", NAMES)
    supply = bench.vdd()
    writes = conversions.writes(signals, supply)
    reads = conversions.reads(signals, supply, bench.LATENCY_CYCLES)
    if len(writes) != 3 or len(reads) != 3:
        raise bench.MeasureError(f"{len(writes)} intervals written and {len(reads)} rundowns run, expected 3 and 3")
    for write in writes:
        bench.check_interval(write, WANTED_NS)
    before, timed_out, after = reads
    if [read.cell for read in reads] != [0, 0, 0]:
        raise bench.MeasureError(f"cells {[read.cell for read in reads]} read, expected the held cell 0 each time")
    if not timed_out.timeout or timed_out.code != TIMEOUT_CODE:
        raise bench.MeasureError(f"the forced read latched code {timed_out.code} with timeout {timed_out.timeout}, "
                                 f"expected {TIMEOUT_CODE} with the timeout flag")
    for read in (before, after):
        if read.timeout:
            raise bench.MeasureError(f"the read at {read.run_ns:.1f} ns carries the timeout flag")
        conversions.check_floor(read)

    time = signals["time"]
    arm = crossings(time, signals["arm"], supply / 2, "rise") * 1e9
    run_end = crossings(time, signals["run"], supply / 2, "fall") * 1e9
    end_of_timeout = run_end[run_end > timed_out.run_ns][0]
    print(f"{'P rise ns':>10} {'interval ns':>12} {'run ns':>8} {'timeout':>7} {'code':>7} {'unrounded':>9}")
    for write, read in zip(writes, reads):
        print(f"{write.start_ns:10.2f} {write.interval_ns:12.4f} {read.run_ns:8.2f} {int(read.timeout):7d} "
              f"{read.code:7.1f} {read.unrounded:9.3f}")
    rest = [float(level_at(time, signals["c0"], (edge - 0.5) * 1e-9)) for edge in arm[:3]]
    print(f"cell_at_timeout_end_v = {float(level_at(time, signals['c0'], end_of_timeout * 1e-9)):.4f}")
    print(f"cell_rest_shift_mv = {1e3 * (rest[2] - rest[0]):.3f}")
    window = (time * 1e9 > end_of_timeout) & (time * 1e9 < arm[2])
    print(f"vclr_dip_mv = {1e3 * (level_at(time, signals['vclr'], end_of_timeout * 1e-9) - signals['vclr'][window].min()):.2f}")
    print(f"third_arm_after_valid_ns = {arm[2] - timed_out.valid_ns:.1f}")

    first, last = writes[0].interval_ns, writes[2].interval_ns
    print(f"unrounded_error_lsb = {linearity.repeat_error_lsb(first, before.unrounded, last, after.unrounded):.4f}")
    print(f"error_lsb = {linearity.repeat_error_lsb(first, before.code, last, after.code):.4f}")


bench.main(body)
