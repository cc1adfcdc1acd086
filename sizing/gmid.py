#!/usr/bin/env python3
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from ngspice DC sweeps."""
import argparse
import pathlib

import numpy as np

from kit import MODELS, run

CORNERS = {"tt": ("mos_tt", 27), "ss_cold": ("mos_ss", -20), "ff_hot": ("mos_ff", 85)}
LENGTHS = [0.13, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0]
WIDTH = 10.0  # um, wide enough that narrow-width effects stay out of the density
VDS = 0.3     # magnitude, near the saturation edge of the current sources


def sweep(device, corner, length, folder):
    section, temp = CORNERS[corner]
    sign = 1 if device == "nmos" else -1
    table = folder / f"{device}_{corner}_{length:g}.txt"
    deck = folder / f"{device}_{corner}_{length:g}.sp"
    deck.write_text(f"""gm/ID sweep
.lib {MODELS}/cornerMOSlv.lib {section}
.temp {temp}
VG g 0 0
VD d 0 {sign * VDS}
XM d g 0 0 sg13_lv_{device} w={WIDTH}u l={length}u
.control
dc VG 0 {sign * 1.2} {sign * 0.005}
wrdata {table} -i(VD)
.endc
.end
""")
    run(deck, table)
    data = np.loadtxt(table)
    vgs, current = np.abs(data[:, 0]), np.abs(data[:, 1]) * 1.0
    return vgs, current


def table_rows(vgs, current, length):
    gm = np.gradient(current, vgs)
    keep = current > 1e-12
    gmid = gm[keep] / current[keep]
    density = current[keep] / WIDTH          # A/um
    return [(length, v, d, g) for v, d, g in zip(vgs[keep], density, gmid)]


def lookup(rows, length, gmid):
    """Current density (A/um) and VGS at a wanted gm/ID, for one length."""
    chosen = [r for r in rows if r[0] == length]
    gmids = np.array([r[3] for r in chosen])
    vgs = np.array([r[1] for r in chosen])
    density = np.array([r[2] for r in chosen])
    order = np.argsort(gmids)
    return np.interp(gmid, gmids[order], density[order]), np.interp(gmid, gmids[order], vgs[order])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sizing", help="folder for the tables")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold"])
    args = parser.parse_args()
    folder = pathlib.Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    for device in ("nmos", "pmos"):
        for corner in args.corners:
            rows = []
            for length in LENGTHS:
                rows += table_rows(*sweep(device, corner, length, folder), length)
            out = folder / f"gmid_{device}_{corner}.csv"
            with out.open("w") as handle:
                handle.write("l_um,vgs_v,id_per_w_a_um,gm_id_per_v\n")
                for row in rows:
                    handle.write("%g,%.4f,%.5e,%.3f\n" % row)

            # SUMMARY AT THE PLAN'S OPERATING POINTS
            print(f"{device} {corner}: width per uA at gm/ID 11, 15 and 20 (um), VGS (V)")
            for length in LENGTHS:
                cells = []
                for target in (11, 15, 20):
                    density, vgs = lookup(rows, length, target)
                    cells.append(f"{1e-6 / density:8.3f} um {vgs:.3f} V" if density > 0 else "   -   ")
                print(f"  L={length:5.2f}  " + "  ".join(cells))


if __name__ == "__main__":
    main()
