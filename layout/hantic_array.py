"""Layout of hantic_array: four storage cells in a row between two dummy edge columns."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).parent))
from prims import METAL3, METAL5, TOPMETAL1, Rows, cmim, cut, label, rect, via_stack

# SIZES
CELLS = 4
CAP_SIZE = 34.6
WRITE_CASCODE_W = 32.0
WRITE_CASCODE_L = 0.13
WRITE_CASCODE_FINGERS = 4
WRITE_DRIVER_W = 8.0            # XWDN, the tallest nmos
CAP_GAP = 2.4                   # MIM to MIM, cell to cell and cell to dummy
DUMMY_CAP_WIDTH = 10.0
EDGE_WIDTH = 13.0               # each dummy column
RESERVED_WIDTH = 6.0            # pins and plate stacks right of each cell's devices
TRACK_PITCH = 0.5
M3_WIDTH = 0.20

# ROUTING TRACKS, BOTTOM TO TOP
# X, Y and RBUS each run between two grounded tracks.
TRACKS = ["VSSA", "Y", "VSSA", "GR", "VBNC", "RUN", "RA", "ER", "NR", "SB", "RSEL", "VSSA", "RBUS", "VSSA",
          "VCLR", "CB", "CLR", "VRST", "EH", "HA", "NH", "TB", "WSEL", "P", "WA", "NW", "EW", "VGW", "GW", "C",
          "VSSA", "X", "VSSA"]
GLOBAL_NETS = {"VSSA", "Y", "X", "RBUS", "VBNC", "RUN", "VCLR", "VRST", "TB", "P", "VGW"}
EDGE_TRACKS = {"TAKEN": TRACKS.index("WA"), "BRST": TRACKS.index("NW"), "BB": TRACKS.index("EW")}
PORTS = ["X", "Y", "VGW", "VBNC", "VRST", "VCLR", "RBUS", "P", "RUN"]

# DEVICES: name, width, length, fingers, nets of the strips left to right, gate net
# VDDA strips of the pmos row run up to the rail, VSSA strips of the nmos row down to theirs.
CELL_PMOS = [
    ("MW", WRITE_CASCODE_W, WRITE_CASCODE_L, WRITE_CASCODE_FINGERS, ["X", "C"] * (WRITE_CASCODE_FINGERS // 2) + ["X"], "GW"),
    ("WDP", 0.6, 0.13, 1, ["VDDA", "GW"], "EW"),
    ("WIP", 0.6, 0.13, 1, ["VDDA", "EW"], "NW"),
    ("WAP1", 0.5, 0.13, 1, ["VDDA", "NW"], "P"),
    ("WAP2", 0.5, 0.13, 1, ["VDDA", "NW"], "WSEL"),
    ("HAP1", 0.5, 0.13, 1, ["VDDA", "NH"], "TB"),
    ("HAP2", 0.5, 0.13, 1, ["VDDA", "NH"], "WSEL"),
    ("HIP", 0.6, 0.13, 1, ["VDDA", "EH"], "NH"),
    ("HSP", 2.0, 0.13, 1, ["VRST", "C"], "NH"),
    ("CIP", 0.6, 0.13, 1, ["VDDA", "CB"], "CLR"),
    ("CSP", 2.0, 0.13, 1, ["VCLR", "C"], "CB"),
    ("SIP", 0.6, 0.13, 1, ["VDDA", "SB"], "RSEL"),
    ("SSP", 2.0, 0.13, 1, ["RBUS", "C"], "SB"),
    ("RIP", 0.6, 0.13, 1, ["VDDA", "ER"], "NR"),
    ("RTP", 2.0, 0.13, 1, ["VBNC", "GR"], "NR"),
    ("RAP1", 0.5, 0.13, 1, ["VDDA", "NR"], "RUN"),
    ("RAP2", 0.5, 0.13, 1, ["VDDA", "NR"], "RSEL"),
]
CELL_NMOS = [
    ("WDN", WRITE_DRIVER_W, 0.13, 1, ["VGW", "GW"], "EW"),
    ("WIN", 0.3, 0.13, 1, ["VSSA", "EW"], "NW"),
    ("WAN2", 0.7, 0.13, 1, ["VSSA", "WA"], "WSEL"),
    ("WAN1", 0.7, 0.13, 1, ["WA", "NW"], "P"),
    ("HAN2", 0.7, 0.13, 1, ["VSSA", "HA"], "WSEL"),
    ("HAN1", 0.7, 0.13, 1, ["HA", "NH"], "TB"),
    ("HIN", 0.3, 0.13, 1, ["VSSA", "EH"], "NH"),
    ("HSN", 1.0, 0.13, 1, ["VRST", "C"], "EH"),
    ("CIN", 0.3, 0.13, 1, ["VSSA", "CB"], "CLR"),
    ("CSN", 1.0, 0.13, 1, ["VCLR", "C"], "CLR"),
    ("SIN", 0.3, 0.13, 1, ["VSSA", "SB"], "RSEL"),
    ("SSN", 1.0, 0.13, 1, ["RBUS", "C"], "RSEL"),
    ("RIN", 0.3, 0.13, 1, ["VSSA", "ER"], "NR"),
    ("RTN", 1.0, 0.13, 1, ["VBNC", "GR"], "ER"),
    ("RDN", 0.3, 0.5, 1, ["VSSA", "GR"], "NR"),
    ("RAN2", 0.7, 0.13, 1, ["VSSA", "RA"], "RSEL"),
    ("RAN1", 0.7, 0.13, 1, ["RA", "NR"], "RUN"),
    ("MR", 2.0, 0.5, 1, ["Y", "C"], "GR"),
]
EDGE_PMOS = [
    ("ITP", 0.6, 0.13, 1, ["VDDA", "TB"], "TAKEN"),
    ("IBP", 0.6, 0.13, 1, ["VDDA", "BB"], "BRST"),
    ("SBP", 2.0, 0.13, 1, ["VCLR", "RBUS"], "BB"),
]
EDGE_NMOS = [
    ("ITN", 0.3, 0.13, 1, ["VSSA", "TB"], "TAKEN"),
    ("IBN", 0.3, 0.13, 1, ["VSSA", "BB"], "BRST"),
    ("SBN", 1.0, 0.13, 1, ["VCLR", "RBUS"], "BRST"),
]
CELL_PINS = ["WSEL", "CLR", "RSEL"]

# HEIGHTS
PMOS_HEIGHT = max(WRITE_CASCODE_W / WRITE_CASCODE_FINGERS, 2.0)
ROWS = Rows(y_vss=1.0, nmos_depth=WRITE_DRIVER_W, tracks=len(TRACKS), pmos_height=PMOS_HEIGHT, pitch=TRACK_PITCH)
Y_PLATE = ROWS.y_vdd + 3.0                                     # bottom of the Metal5 plates
Y_PLATE_STACK = Y_PLATE - 1.6
TOP_TRACK = len(TRACKS) - 1

LOGIC_WIDTH = max(Rows.width(CELL_PMOS), Rows.width(CELL_NMOS)) + 0.5
CELL_PITCH = max(CAP_SIZE + CAP_GAP, LOGIC_WIDTH + RESERVED_WIDTH)
WIDTH = 2 * EDGE_WIDTH + CELLS * CELL_PITCH


def plate_stack(cell, x, y_track):
    """TopMetal1 tab of a plate down to Metal3 at the plate stack, then Metal3 to a track."""
    rect(cell, TOPMETAL1, x - 0.82, Y_PLATE_STACK - 0.82, x + 0.82, Y_PLATE + 2.0)
    via_stack(cell, x, Y_PLATE_STACK, 3, 6, across=True)
    rect(cell, METAL3, x - M3_WIDTH / 2, y_track - 0.145, x + M3_WIDTH / 2, Y_PLATE_STACK)
    cut(cell, x, y_track, 2)


def ground_tab(cell, x, y_track):
    """Metal5 from a bottom plate down to a grounded track."""
    rect(cell, METAL5, x - 0.5, y_track - 0.5, x + 0.5, Y_PLATE + 0.1)
    via_stack(cell, x, y_track, 2, 5, lower=False, across=True)


def capacitor(cell, x, width):
    """A cap_cmim with its left MIM edge at x, its plate tab and ground tab near its right edge."""
    cmim(cell, x, Y_PLATE + 0.6, width, CAP_SIZE)
    return x + width - 1.6, x + width - 3.8


def ground_column(cell, x):
    for index, net in enumerate(TRACKS):
        if net == "VSSA":
            ROWS.rise(cell, x, ROWS.y_vss, ROWS.track_y(index))


def build():
    library = gdstk.Library("hantic_array", unit=1e-6, precision=1e-9)
    cell = library.new_cell("hantic_array")

    # LEFT EDGE: SHARED INVERTERS AND RBUS RESET, DUMMY CAPACITOR
    edge_track = lambda net: EDGE_TRACKS.get(net, TRACKS.index(net) if net in TRACKS else None)
    edge_scope = lambda net: "all" if net in GLOBAL_NETS else "edge"
    ROWS.place(cell, EDGE_PMOS, 1.5, "pmos", edge_scope, edge_track)
    ROWS.place(cell, EDGE_NMOS, 1.5, "nmos", edge_scope, edge_track)
    plate_x, tab_x = capacitor(cell, EDGE_WIDTH - CAP_GAP / 2 - DUMMY_CAP_WIDTH, DUMMY_CAP_WIDTH)
    plate_stack(cell, plate_x, ROWS.track_y(TOP_TRACK))
    ground_tab(cell, tab_x, ROWS.track_y(TOP_TRACK))
    ground_column(cell, 0.6)

    # STORAGE CELLS
    for index in range(CELLS):
        origin = EDGE_WIDTH + index * CELL_PITCH
        scope = lambda net, index=index: "all" if net in GLOBAL_NETS else index
        track = lambda net: TRACKS.index(net)
        end = ROWS.place(cell, CELL_PMOS, origin + 0.5, "pmos", scope, track)
        assert end - origin < CELL_PITCH - RESERVED_WIDTH + Rows.GAP, "pmos row too long"
        end = ROWS.place(cell, CELL_NMOS, origin + 0.5, "nmos", scope, track)
        assert end - origin < CELL_PITCH - RESERVED_WIDTH + Rows.GAP, "nmos row too long"

        # inputs leave on Metal3 at the bottom edge
        for pin, net in enumerate(CELL_PINS):
            x = origin + CELL_PITCH - RESERVED_WIDTH + 0.6 + pin * 0.8
            y = ROWS.track_y(TRACKS.index(net))
            rect(cell, METAL3, x - M3_WIDTH / 2, 0.0, x + M3_WIDTH / 2, y + 0.145)
            cut(cell, x, y, 2)
            label(cell, 3, f"{net}{index}", x, 0.3)
            ROWS.reach((index, net), x)

        plate_x, tab_x = capacitor(cell, origin + CAP_GAP / 2, CAP_SIZE)
        plate_stack(cell, plate_x, ROWS.track_y(TRACKS.index("C")))
        ROWS.reach((index, "C"), plate_x)
        ground_tab(cell, tab_x, ROWS.track_y(TOP_TRACK))

    # RIGHT EDGE: DUMMY CAPACITOR
    right = EDGE_WIDTH + CELLS * CELL_PITCH
    plate_x, tab_x = capacitor(cell, right + CAP_GAP / 2, DUMMY_CAP_WIDTH)
    plate_stack(cell, plate_x, ROWS.track_y(TOP_TRACK))
    ground_tab(cell, tab_x, ROWS.track_y(TOP_TRACK))
    ground_column(cell, WIDTH - 0.6)

    # TRACKS
    for index, net in enumerate(TRACKS):
        if net in GLOBAL_NETS:
            ROWS.track(cell, index, 0.3, WIDTH - 0.3)
            if net in PORTS:
                label(cell, 2, net, 0.9, ROWS.track_y(index))
    for (scope, net), (low, high) in ROWS.spans.items():
        if scope == "all":
            continue
        index = EDGE_TRACKS[net] if scope == "edge" and net in EDGE_TRACKS else TRACKS.index(net)
        ROWS.track(cell, index, low - 0.2, high + 0.2)
        if net in ("TAKEN", "BRST"):
            label(cell, 2, net, low, ROWS.track_y(index))

    # RAILS, TAPS AND WELLS
    ROWS.rails(cell, 0.3, WIDTH - 0.3)
    label(cell, 1, "VDDA", 0.8, ROWS.y_vdd)
    label(cell, 1, "VSSA", 0.8, ROWS.y_vss)
    return library


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/hantic_array.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(out)
    print(f"wrote {out}: {WIDTH:.2f} x {Y_PLATE + 0.6 + CAP_SIZE + 0.6:.2f} um, cell pitch {CELL_PITCH:.2f} um")
