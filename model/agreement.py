"""The nine sweep intervals on the transistors and on the model fitted at the same corner.

The transistor codes come from benches/sweep.sp, the whole converter with hantic_isrc and
hantic_array extracted from their layouts, hantic_bias, hantic_cmp and hantic_wgen as schematics
and the logic in d_cosim, measured by post/sweep.py. The model codes come from model/bench.py's
fit of the block benches (the same extracted and schematic blocks) and the model's own sweep.
"""
import os
import pathlib
import re
import sys

from model import bench, fit
from post import linearity
from post import sweep as sweep_post
from post.waves import MeasureError, load

SWEEP_DECK = "benches/sweep.sp"
SUPPLIED = {"sg13g2_stdcell.spice"}          # the kit's standard cells, included by bench.prepare
LISTED = {f"cells/{name}.spice" for name in ["hantic_bias", "hantic_isrc", "hantic_array", "hantic_cmp",
                                             "hantic_wgen"]}
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", flags=re.IGNORECASE)
ROOT_PATH = re.compile(r"\$ROOT/([^\"\]\s]+)")


def expand(path, links):
    """The deck's text with the project's includes written in, as signoff writes a run deck.

    The leaf cells come from the netlist and the standard cells from the kit, so their includes
    are dropped. A $ROOT path becomes a link in the run folder, named in lower case because
    ngspice lowers the case of d_cosim's sim_args.
    """
    lines = []
    for line in (bench.ROOT / path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            target = match[1]
            if target in SUPPLIED or target in LISTED:
                continue
            if not (bench.ROOT / target).exists():
                raise MeasureError(f"{path} includes {target}, which is not in the project")
            lines.append(expand(target, links))
            continue

        def link(found):
            name = pathlib.Path(found[1]).name.lower()
            target = bench.ROOT / found[1]
            if not target.exists():
                raise MeasureError(f"{path} names {found[0]}, which is not built (make rtl)")
            links.append((name, target))
            return f"./{name}"

        lines.append(ROOT_PATH.sub(link, line))
    return "\n".join(lines)


def body():
    base = pathlib.Path(bench.environment("SIGNOFF_DIR"))
    header = bench.environment("SIGNOFF_HEADER")
    netlist = bench.environment("SIGNOFF_NETLIST")
    vdd = float(bench.environment("SIGNOFF_VDD"))
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))

    # TRANSISTORS AND FIT, ONE POOL
    links = []
    title = (bench.ROOT / SWEEP_DECK).read_text().split("\n", 1)[0]
    deck_body = expand(SWEEP_DECK, links).split("\n", 1)[1]
    sweep_folder = bench.prepare(base / "sweep", title, deck_body, header, netlist, links)
    parameters, check, _ = bench.fit_corner(base, header, netlist, vdd, vddd, extra=[sweep_folder])
    parameters_path = base / "hantic.params"
    fit.write_parameters(parameters_path, parameters, "fitted for the agreement bench")

    # TRANSISTOR CODES
    rows = sweep_post.measure(load(sweep_folder / "conv.txt", sweep_post.bench.SIGNALS), vdd)
    intervals = [write.interval_ns for write, _ in rows]
    transistor = [read.unrounded for _, read in rows]

    # MODEL CODES
    _, model_rows = bench.model_sweep(base, parameters_path)
    model = [row[1] for row in model_rows]
    for wanted, row in zip(sweep_post.INTERVALS_NS, model_rows):
        if abs(row[0] - wanted) > 1e-3:
            raise MeasureError(f"the model's interval {row[0]} ns is not the sweep's {wanted} ns")

    print(f"{'interval ns':>12} {'transistors':>12} {'model':>10} {'model code':>11} {'difference':>11}")
    for interval, measured, row in zip(intervals, transistor, model_rows):
        print(f"{interval:12.4f} {measured:12.3f} {row[1]:10.3f} {row[2]:11.1f} {row[1] - measured:11.3f}")
    errors = [abs(m - t) for m, t in zip(model, transistor)]
    print(f"transistor_inl_lsb = {linearity.inl_lsb(intervals, transistor):.4f}")
    print(f"transistor_lsb_ps = {linearity.lsb_ps(intervals, transistor):.4f}")
    print(f"model_inl_lsb = {linearity.inl_lsb(sweep_post.INTERVALS_NS, model):.4f}")
    print(f"model_lsb_ps = {linearity.lsb_ps(sweep_post.INTERVALS_NS, model):.4f}")
    print(f"cmp_in_place_ns = {check['cmp_in_place_ns']:.4f}")
    print(f"error_lsb = {max(errors):.4f}")


def main():
    try:
        body()
    except MeasureError as error:
        print(f"agreement bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
