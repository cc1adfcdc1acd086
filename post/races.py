import numpy as np

from post import bench, sequence
from post.waves import crossings

NAMES = bench.SIGNALS + ["stop"] + [f"lost{bit}" for bit in range(7, -1, -1)]
ROLES = ["race", "clean", "race", "clean", "race", "race", "race", "edge", "edge"]


def body():
    signals = bench.waves("races.txt", NAMES)
    supply = bench.vdd()
    found = sequence.frames(signals, supply)
    if len(found) != len(ROLES):
        raise bench.MeasureError(f"{len(found)} frames, expected {len(ROLES)}")
    line = sequence.offset([frame for frame, role in zip(found, ROLES) if role == "clean"])
    print(f"line_offset_codes = {line:.3f}")

    # ARM RACE
    arm = crossings(signals["time"], signals["arm"], supply / 2, "rise") * 1e9
    print(f"{'frame ns':>9} {'role':>5} {'from ARM ns':>11} {'P':>2} {'lost':>4} {'interval ns':>11} "
          f"{'cell':>4} {'code':>6} {'unrounded':>9} {'error':>6}")
    wrong = 0
    for frame, role in zip(found, ROLES):
        if role == "edge":
            continue
        from_arm = frame.start_ns - arm[arm <= frame.start_ns + 2.0][-1]
        interval = frame.write.interval_ns if frame.write else np.nan
        code = frame.read.code if frame.read else np.nan
        cell = frame.read.cell if frame.read else -1
        unrounded = frame.read.unrounded if frame.read else np.nan
        error = sequence.error_lsb(frame, line) if frame.read else np.nan
        print(f"{frame.start_ns:9.3f} {role:>5} {from_arm:11.3f} {int(frame.write is not None):2d} "
              f"{int(frame.lost):4d} {interval:11.4f} {cell:4d} {code:6.1f} {unrounded:9.3f} {error:6.2f}")
        wrong += sequence.wrong(frame, line)
    print(f"lost_total = {int(sequence.conversions.lost_at(signals, supply, [signals['time'][-1] * 1e9])[0])}")
    print(f"wrong_frames = {wrong}")

    # DECISION POINT
    falls = crossings(signals["time"], signals["clkts"], supply / 2, "fall") * 1e12
    print(f"{'frame ns':>9} {'to fall ps':>10} {'interval ns':>11} {'code':>6} {'unrounded':>9} "
          f"{'edge by code':>12} {'edge by STOP':>12} {'STOP after ns':>13}")
    disagreements = 0
    sides = set()
    for frame, role in zip(found, ROLES):
        if role != "edge":
            continue
        before_fall = sequence.nearest(falls, frame.start_ns * 1e3) - frame.start_ns * 1e3
        by_code, by_stop, latency = sequence.stop_edge(signals, supply, frame, line)
        interval = frame.write.interval_ns if frame.write else np.nan
        code = frame.read.code if frame.read else np.nan
        unrounded = frame.read.unrounded if frame.read else np.nan
        print(f"{frame.start_ns:9.3f} {before_fall:10.1f} {interval:11.4f} {code:6.1f} {unrounded:9.3f} "
              f"{by_code:12.3f} {by_stop:12.3f} {latency:13.3f}")
        disagreements += sequence.disagrees(by_code, by_stop, latency)
        if frame.write:
            sides.add(int(frame.write.interval_ns > 4))
    if sides != {0, 1}:
        raise bench.MeasureError("the two frames at the decision point did not land on both sides of it")
    print(f"stop_disagreements = {disagreements}")


bench.main(body)
