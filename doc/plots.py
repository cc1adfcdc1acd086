"""Datasheet plots from named signoff run folders (python3 doc/plots.py --help)."""
import argparse
import pathlib
import re
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from post import bench, conversions, linearity  # noqa: E402
from post.waves import MeasureError, load  # noqa: E402

FIGURE = {"figsize": (5.0, 3.4), "dpi": 110}


def figures(log_path):
    """Every 'name = number' line of a run log."""
    found = {}
    for line in pathlib.Path(log_path).read_text().splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def sweep_rows(folder, supply):
    signals = load(pathlib.Path(folder) / "conv.txt", bench.SIGNALS)
    writes = conversions.writes(signals, supply)
    reads = conversions.reads(signals, supply, bench.LATENCY_CYCLES)
    if len(writes) != len(reads) or not writes:
        raise MeasureError(f"{folder}: {len(writes)} writes against {len(reads)} reads")
    return writes, reads


def transfer(writes, reads, label, out):
    intervals = np.array([write.interval_ns for write in writes])
    unrounded = np.array([read.unrounded for read in reads])
    codes = np.array([read.code for read in reads])
    slope, offset = linearity.line(intervals, unrounded)
    residual = unrounded - (slope * intervals + offset)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [2, 1]}, **FIGURE)
    top.plot(intervals, unrounded, "o", label="unrounded code")
    top.plot(intervals, codes, "s", markerfacecolor="none", label="integer code")
    top.plot(intervals, slope * intervals + offset, "-", linewidth=0.8,
             label=f"fit: {1e3 / slope:.2f} ps a code")
    top.set_ylabel("code")
    top.legend(fontsize=7)
    top.set_title(f"Transfer and INL, {label}", fontsize=9)
    bottom.plot(intervals, residual, "o-")
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_ylabel("INL, LSB")
    bottom.set_xlabel("interval, ns")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def conversion_time(writes, reads, label, out):
    intervals = np.array([write.interval_ns for write in writes])
    times = np.array([read.valid_ns - write.launch_ns for write, read in zip(writes, reads)])
    slope, offset = np.polyfit(intervals, times, 1)
    figure, axes = plt.subplots(**FIGURE)
    axes.plot(intervals, times, "o")
    axes.plot(intervals, slope * intervals + offset, "-", linewidth=0.8,
              label=f"{offset:.1f} ns + {slope:.1f} x interval")
    axes.set_xlabel("interval, ns")
    axes.set_ylabel("FRAME to VALID, ns")
    axes.set_title(f"Conversion time, {label}", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def cell_spread(logs, label, out):
    figure, axes = plt.subplots(**FIGURE)
    for corner, log in logs:
        values = figures(log)
        codes = [values.get(f"cell{cell}_code") for cell in range(4)]
        if any(code is None for code in codes):
            raise MeasureError(f"{log}: cell codes missing")
        axes.plot(range(4), np.array(codes) - np.mean(codes), "o-",
                  label=f"{corner}: spread {max(codes) - min(codes):.2f} LSB")
    axes.set_xticks(range(4))
    axes.set_xlabel("cell")
    axes.set_ylabel("code less the mean of four, LSB")
    axes.set_title(f"Cell spread, 4.1 ns into each cell, {label}", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", required=True, help="run folder of the sweep bench (holds conv.txt)")
    parser.add_argument("--vdd", type=float, default=1.2, help="supply of the sweep run, V")
    parser.add_argument("--label", default="tt", help="corner and run named in the titles")
    parser.add_argument("--cells", nargs="+", required=True, metavar="CORNER=RUN_LOG",
                        help="run.log of the cells bench at each corner")
    parser.add_argument("--cells-label", default="", help="runs named in the cell spread title")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()

    out = pathlib.Path(arguments.out)
    writes, reads = sweep_rows(arguments.sweep, arguments.vdd)
    transfer(writes, reads, arguments.label, out / "transfer.png")
    conversion_time(writes, reads, arguments.label, out / "conversion_time.png")
    cell_spread([item.split("=", 1) for item in arguments.cells], arguments.cells_label, out / "cell_spread.png")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)
