"""Layout of hantic_array: four storage cells in a row between two dummy edge columns."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).parent))
from prims import METAL1, METAL2, METAL3, METAL5, NWELL, PSD, TOPMETAL1, Mos, cmim, cut, label, rect, tap, via_stack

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
DEVICE_GAP = 0.55               # gate column to the next device's first strip
RESERVED_WIDTH = 6.0            # pins and plate stacks right of each cell's devices
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.26
RAIL_WIDTH = 1.0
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
Y_VSS = 1.0
Y_NMOS = Y_VSS + RAIL_WIDTH / 2 + 1.0 + WRITE_DRIVER_W      # top edge of every nmos
Y_TRACK = Y_NMOS + 1.2
Y_STACK = Y_TRACK + (len(TRACKS) - 1) * TRACK_PITCH + 0.9     # pmos Metal1 to Metal3 drops
Y_PMOS = Y_STACK + 1.0                                         # bottom edge of every pmos
Y_VDD = Y_PMOS + PMOS_HEIGHT + 0.9
Y_PLATE = Y_VDD + 3.0                                          # bottom of the Metal5 plates
Y_PLATE_STACK = Y_PLATE - 1.6


def track_y(index):
    return Y_TRACK + index * TRACK_PITCH


def row_width(devices):
    width = 0.0
    for _, w, l, fingers, _, _ in devices:
        width += fingers * (0.38 + l) + 2 * DEVICE_GAP
    return width


LOGIC_WIDTH = max(row_width(CELL_PMOS), row_width(CELL_NMOS)) + 0.5
CELL_PITCH = max(CAP_SIZE + CAP_GAP, LOGIC_WIDTH + RESERVED_WIDTH)
WIDTH = 2 * EDGE_WIDTH + CELLS * CELL_PITCH


class Wiring:
    """Terminals gathered by net: pmos ones drop on Metal3, nmos ones rise on Metal1."""

    def __init__(self):
        self.spans = {}

    def reach(self, key, x):
        low, high = self.spans.get(key, (x, x))
        self.spans[key] = (min(low, x), max(high, x))


def place_row(cell, devices, x, kind, wiring, scope, track_of):
    for name, w, l, fingers, nets, gate in devices:
        if kind == "pmos":
            device = Mos(cell, "pmos", x, Y_PMOS, w, l, fingers, gate_side=-1, implants=False)
        else:
            device = Mos(cell, "nmos", x, Y_NMOS - w / fingers, w, l, fingers, gate_side=+1)
        columns = list(zip(device.strips, nets)) + [(device.gate_x, gate)]
        for column, (cx, net) in enumerate(columns):
            is_gate = column == len(columns) - 1
            start = device.gate_y if is_gate else (device.y0 if kind == "pmos" else device.y1)
            if net == "VDDA":
                rect(cell, METAL1, cx - 0.08, device.y1, cx + 0.08, Y_VDD)
                continue
            if net == "VSSA":
                rect(cell, METAL1, cx - 0.08, Y_VSS, cx + 0.08, device.y0)
                continue
            y = track_y(track_of(net))
            if kind == "pmos":
                rect(cell, METAL1, cx - 0.08, Y_STACK, cx + 0.08, start)
                drop(cell, cx, y)
            else:
                rise(cell, cx, start, y)
            wiring.reach((scope(net), net), cx)
        x = device.gate_x + DEVICE_GAP
    return x


def drop(cell, x, y):
    """Metal1 to Metal3 under the pmos row, then Metal3 down to the track at y."""
    rect(cell, METAL1, x - 0.105, Y_STACK - 0.145, x + 0.105, Y_STACK + 0.145)
    cut(cell, x, Y_STACK, 1)
    rect(cell, METAL2, x - 0.13, Y_STACK - 0.445, x + 0.13, Y_STACK + 0.145)
    cut(cell, x, Y_STACK - 0.30, 2)
    rect(cell, METAL3, x - M3_WIDTH / 2, y - 0.145, x + M3_WIDTH / 2, Y_STACK - 0.155)
    cut(cell, x, y, 2)


def rise(cell, x, start, y):
    """Metal1 up from an nmos terminal to the track at y."""
    rect(cell, METAL1, x - 0.08, start, x + 0.08, y)
    rect(cell, METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    cut(cell, x, y, 1)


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
    rect(cell, METAL1, x - 0.08, Y_VSS, x + 0.08, track_y(len(TRACKS) - 1))
    for index, net in enumerate(TRACKS):
        if net == "VSSA":
            rise(cell, x, Y_VSS, track_y(index))


def build():
    library = gdstk.Library("hantic_array", unit=1e-6, precision=1e-9)
    cell = library.new_cell("hantic_array")
    wiring = Wiring()

    # LEFT EDGE: SHARED INVERTERS AND RBUS RESET, DUMMY CAPACITOR
    edge_track = lambda net: EDGE_TRACKS.get(net, TRACKS.index(net) if net in TRACKS else None)
    edge_scope = lambda net: "all" if net in GLOBAL_NETS else "edge"
    place_row(cell, EDGE_PMOS, 1.5, "pmos", wiring, edge_scope, edge_track)
    place_row(cell, EDGE_NMOS, 1.5, "nmos", wiring, edge_scope, edge_track)
    plate_x, tab_x = capacitor(cell, EDGE_WIDTH - CAP_GAP / 2 - DUMMY_CAP_WIDTH, DUMMY_CAP_WIDTH)
    plate_stack(cell, plate_x, track_y(len(TRACKS) - 1))
    ground_tab(cell, tab_x, track_y(len(TRACKS) - 1))
    ground_column(cell, 0.6)

    # STORAGE CELLS
    for index in range(CELLS):
        origin = EDGE_WIDTH + index * CELL_PITCH
        scope = lambda net, index=index: "all" if net in GLOBAL_NETS else index
        track = lambda net: TRACKS.index(net)
        end = place_row(cell, CELL_PMOS, origin + 0.5, "pmos", wiring, scope, track)
        assert end - origin < CELL_PITCH - RESERVED_WIDTH + DEVICE_GAP, "pmos row too long"
        end = place_row(cell, CELL_NMOS, origin + 0.5, "nmos", wiring, scope, track)
        assert end - origin < CELL_PITCH - RESERVED_WIDTH + DEVICE_GAP, "nmos row too long"

        # inputs leave on Metal3 at the bottom edge
        for pin, net in enumerate(CELL_PINS):
            x = origin + CELL_PITCH - RESERVED_WIDTH + 0.6 + pin * 0.8
            y = track_y(TRACKS.index(net))
            rect(cell, METAL3, x - M3_WIDTH / 2, 0.0, x + M3_WIDTH / 2, y + 0.145)
            cut(cell, x, y, 2)
            label(cell, 3, f"{net}{index}", x, 0.3)
            wiring.reach((index, net), x)

        plate_x, tab_x = capacitor(cell, origin + CAP_GAP / 2, CAP_SIZE)
        plate_stack(cell, plate_x, track_y(TRACKS.index("C")))
        wiring.reach((index, "C"), plate_x)
        ground_tab(cell, tab_x, track_y(len(TRACKS) - 1))

    # RIGHT EDGE: DUMMY CAPACITOR
    right = EDGE_WIDTH + CELLS * CELL_PITCH
    plate_x, tab_x = capacitor(cell, right + CAP_GAP / 2, DUMMY_CAP_WIDTH)
    plate_stack(cell, plate_x, track_y(len(TRACKS) - 1))
    ground_tab(cell, tab_x, track_y(len(TRACKS) - 1))
    ground_column(cell, WIDTH - 0.6)

    # TRACKS
    for index, net in enumerate(TRACKS):
        y = track_y(index)
        if net in GLOBAL_NETS:
            rect(cell, METAL2, 0.3, y - TRACK_WIDTH / 2, WIDTH - 0.3, y + TRACK_WIDTH / 2)
            if net in PORTS:
                label(cell, 2, net, 0.9, y)
    for (scope, net), (low, high) in wiring.spans.items():
        if scope == "all":
            continue
        index = EDGE_TRACKS[net] if scope == "edge" and net in EDGE_TRACKS else TRACKS.index(net)
        y = track_y(index)
        high = max(high, low + 0.2)                             # Metal2 area
        rect(cell, METAL2, low - 0.2, y - TRACK_WIDTH / 2, high + 0.2, y + TRACK_WIDTH / 2)
        if net in ("TAKEN", "BRST"):
            label(cell, 2, net, low, y)

    # RAILS, TAPS AND WELLS
    tap(cell, "ptap", 0.3, WIDTH - 0.3, Y_VSS)
    rect(cell, METAL1, 0.3, Y_VSS - RAIL_WIDTH / 2, WIDTH - 0.3, Y_VSS + RAIL_WIDTH / 2)
    tap(cell, "ntap", 0.3, WIDTH - 0.3, Y_VDD)
    rect(cell, METAL1, 0.3, Y_VDD - RAIL_WIDTH / 2, WIDTH - 0.3, Y_VDD + RAIL_WIDTH / 2)
    rect(cell, PSD, 0.0, Y_PMOS - 0.6, WIDTH, Y_PMOS + PMOS_HEIGHT + 0.3)
    rect(cell, NWELL, 0.0, Y_PMOS - 0.6, WIDTH, Y_VDD + 0.8)
    label(cell, 1, "VDDA", 0.8, Y_VDD)
    label(cell, 1, "VSSA", 0.8, Y_VSS)
    return library


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/hantic_array.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(out)
    print(f"wrote {out}: {WIDTH:.2f} x {Y_PLATE + 0.6 + CAP_SIZE + 0.6:.2f} um, cell pitch {CELL_PITCH:.2f} um")
