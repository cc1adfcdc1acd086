#!/usr/bin/env python3
"""Inverter delay tables of kit-style sg13_lv inverters from ngspice transients."""
import argparse
import pathlib

from kit import MODELS, run

CORNERS = {"tt": ("mos_tt", 27, 1.2), "ss_cold": ("mos_ss", -20, 1.08), "ff_hot": ("mos_ff", 85, 1.32)}

# name: (nmos width, pmos width, length) in um, the kit's inv_1 ratio
SIZES = {
    "half": (0.37, 0.56, 0.13),
    "inv_1": (0.74, 1.12, 0.13),
    "inv_2": (1.48, 2.24, 0.13),
    "inv_4": (2.96, 4.48, 0.13),
    "long_0.5": (0.37, 0.56, 0.5),
}
FANOUTS = [1, 4]
LOADS_FF = [20, 60]  # wire and gate loads of the width generator outputs


def inverter(name, node_in, node_out, size):
    wn, wp, length = size
    fingers = max(1, round(wp / 1.12))
    return (f"XN{name} {node_out} {node_in} 0 0 sg13_lv_nmos w={wn}u l={length}u ng={fingers}\n"
            f"XP{name} {node_out} {node_in} vdd vdd sg13_lv_pmos w={wp}u l={length}u ng={fingers}\n")


def measure(corner, label, size, fanout, folder, load_ff=0):
    section, temp, vdd = CORNERS[corner]
    stem = f"delay_{corner}_{label}_fo{fanout}_c{load_ff}"
    deck = folder / f"{stem}.sp"
    table = folder / f"{stem}.txt"

    # SHAPER, DEVICE UNDER TEST, FAN-OUT LOAD
    # Each load inverter drives one more copy, so its Miller capacitance is that of a chain.
    body = inverter("shape", "in", "a", size) + inverter("dut", "a", "b", size)
    for k in range(fanout):
        body += inverter(f"load{k}", "b", f"c{k}", size) + inverter(f"end{k}", f"c{k}", f"d{k}", size)
    if load_ff:
        body += f"CLOAD b 0 {load_ff}f\n"
    deck.write_text(f"""inverter delay {label} fan-out {fanout}
.lib {MODELS}/cornerMOSlv.lib {section}
.temp {temp}
VDD vdd 0 {vdd}
VIN in 0 pulse(0 {vdd} 0.2n 30p 30p 1.97n 4n)
{body}.tran 1p 4.4n
.control
run
meas tran tphl trig v(a) val={vdd / 2} rise=1 targ v(b) val={vdd / 2} fall=1
meas tran tplh trig v(a) val={vdd / 2} fall=1 targ v(b) val={vdd / 2} rise=1
echo "$&tphl $&tplh" > {table}
.endc
.end
""")
    run(deck, table)
    fall, rise = (float(value) for value in table.read_text().split())
    table.unlink()
    return fall, rise


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sizing", help="folder for the decks")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold"])
    args = parser.parse_args()
    folder = pathlib.Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    out = folder / "delay.csv"
    with out.open("w") as handle:
        handle.write("corner,size,wn_um,wp_um,l_um,fanout,tphl_ps,tplh_ps\n")
        for corner in args.corners:
            print(f"{corner}: tpHL / tpLH / mean at fan-out 1 and 4, mean into a fixed load (ps)")
            for label, size in SIZES.items():
                cells = []
                for fanout in FANOUTS:
                    fall, rise = measure(corner, label, size, fanout, folder)
                    handle.write(f"{corner},{label},{size[0]},{size[1]},{size[2]},{fanout},"
                                 f"{fall * 1e12:.2f},{rise * 1e12:.2f}\n")
                    cells.append(f"FO{fanout} {fall * 1e12:6.1f} {rise * 1e12:6.1f} {(fall + rise) * 5e11:6.1f}")
                for load in LOADS_FF:
                    fall, rise = measure(corner, label, size, 0, folder, load)
                    handle.write(f"{corner},{label},{size[0]},{size[1]},{size[2]},{load}fF,"
                                 f"{fall * 1e12:.2f},{rise * 1e12:.2f}\n")
                    cells.append(f"{load}fF {(fall + rise) * 5e11:6.1f}")
                wn, wp, length = size
                print(f"  {label:9s} {wn:4.2f}/{wp:4.2f}/{length:4.2f}  " + "   ".join(cells))


if __name__ == "__main__":
    main()
