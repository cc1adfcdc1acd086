import numpy as np

from post import bench, conversions, linearity, sequence
from post.waves import crossings, level_at

NAMES = bench.SIGNALS + ["rst_n", "vclr"]
CELLS = 4
FRAMES = 6
CLEAR_NS = 512.0                    # 256 counter cycles


def body():
    signals = bench.waves("restart.txt", NAMES)
    supply = bench.vdd()
    time, mid = signals["time"], supply / 2
    reset = crossings(time, signals["rst_n"], mid, "fall") * 1e9
    release = crossings(time, signals["rst_n"], mid, "rise") * 1e9
    if reset.size != 1 or release.size != 2:
        raise bench.MeasureError("expected one reset after the start")
    reset, release = reset[0], release[1]

    writes = conversions.writes(signals, supply)
    if len(writes) != FRAMES:
        raise bench.MeasureError(f"{len(writes)} intervals written, expected {FRAMES}")
    reads = sequence.finished(conversions.reads(signals, supply, bench.LATENCY_CYCLES))
    if len(reads) != 2 or not reads[0].valid_ns < reset < release < reads[1].run_ns:
        raise bench.MeasureError(f"expected one read before the reset and one after, got {len(reads)}")
    for read in reads:
        conversions.check_floor(read)
    reference, checked = reads
    if reference.cell != checked.cell:
        raise bench.MeasureError(f"reference in cell {reference.cell}, checked frame in cell {checked.cell}")

    # CELLS AT THE RESET
    clear_level = level_at(time, signals["vclr"], reset * 1e-9)
    charged = [(level_at(time, signals[f"c{cell}"], reset * 1e-9) - clear_level) * 1e3 for cell in range(CELLS)]
    for cell, millivolts in enumerate(charged):
        print(f"cell{cell}_at_reset_mv = {millivolts:.1f}")
    arm = crossings(time, signals["arm"], mid, "rise") * 1e9
    first_arm = arm[arm > release][0] - release
    print(f"arm_after_release_ns = {first_arm:.2f}")
    if first_arm < CLEAR_NS:
        raise bench.MeasureError(f"ARM rose {first_arm:.1f} ns after the reset, before the start-up clear ended")

    rows = [(writes[0], reference), (writes[-1], checked)]
    bench.table(rows)
    print(f"reference_code = {reference.code:.1f}")
    print(f"checked_code = {checked.code:.1f}")
    first, last = writes[0].interval_ns, writes[-1].interval_ns
    print(f"reset_unrounded_error_lsb = "
          f"{linearity.repeat_error_lsb(first, reference.unrounded, last, checked.unrounded):.4f}")
    print(f"reset_error_lsb = {linearity.repeat_error_lsb(first, reference.code, last, checked.code):.4f}")


bench.main(body)
