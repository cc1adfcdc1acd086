"""Layout of hantic_array: four placements of the storage cell hantic_cell between two edge columns, and the gate pre-rail."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).parent))
from prims import METAL2, METAL3, METAL5, TOPMETAL1, TOPVIA1, TOPVIA_SIZE, Rows, cmim, cut, label, rect, rppd, via_stack

# SIZES
CELLS = 4
CAP_SIZE = 40.0
WRITE_CASCODE_W = 32.0
WRITE_CASCODE_L = 0.13
WRITE_CASCODE_FINGERS = 4
WRITE_DRIVER_W = 8.0            # XWDN, the tallest nmos
CAP_GAP = 2.4                   # MIM to MIM, left dummy to cell
CELL_GAP = 4.4                  # MIM to MIM between cells, room for a grounded TopMetal1 shield at TM1.b
SHIELD_WIDTH = 1.64
RIGHT_GAP = 2.6                 # last cell's edge to the right dummy's MIM, whose top plate reaches its MIM edge
DUMMY_CAP_WIDTH = 10.0
EDGE_WIDTH = 15.0               # left column, wide enough for the shared devices left of the dummy's plate tabs
RIGHT_MARGIN = 1.8              # last MIM edge to the block's edge
RESERVED_WIDTH = 6.0            # pins and the plate column right of each cell's devices
RAIL_CAP_SIZE = 36.0            # XCGP
RGP_W, RGP_L = 0.5, 6.0
READ_GAP = 1.0                  # extra space right of the read switch, so its gates stay off X and VGL
TRACK_PITCH = 0.5
M3_WIDTH = 0.20

# ROUTING TRACKS, BOTTOM TO TOP
# R, X, RBUS and VRST each run between two grounded tracks. The cell node C has no track: every
# C strip leaves its device away from the channel, onto a bus above the pmos row or below the
# nmos row, and both buses meet the plate column right of the devices.
TRACKS = ["VSSA", "RA", "VSSA", "HA", "VSSA", "R", "VSSA", "RUN", "ER", "NR", "SB", "RSEL", "VSSA", "RBUS", "VSSA",
          "VCLR", "CB", "CLR", "VSSA", "VRST", "VSSA", "EH", "HP", "NH", "TB", "WSEL", "P", "WA", "NW", "EW", "VGL", "GW",
          "VSSA", "X", "VSSA"]
GROUNDS = [index for index, net in enumerate(TRACKS) if net == "VSSA"]
GLOBAL_NETS = {"VSSA", "X", "R", "RBUS", "RUN", "VCLR", "VRST", "TB", "P", "VGL"}

# The left column's own nets take the heights of cell nets, which do not reach it. Y and VBNC
# sit where only grounded tracks are beside them, and VRD beside a grounded track and a gap.
EDGE_TRACKS = {"Y": TRACKS.index("RA"), "VBNC": TRACKS.index("HA"), "RB": TRACKS.index("ER"),
               "TAKEN": TRACKS.index("NR"), "BB": TRACKS.index("SB"), "BRST": TRACKS.index("RSEL"),
               "VRD": TRACKS.index("EH")}
PORTS = ["X", "VRST", "VCLR", "RBUS", "P", "RUN"]
EDGE_PORTS = ["Y", "VBNC", "VRD"]

# DEVICES: name, width, length, fingers, nets of the strips left to right, gate net
# VDDA strips of the pmos row run up to the rail, VSSA strips of the nmos row down to theirs.
# The read switch comes first, so no gate column runs beside R's long wires and R ends early in the last cell.
CELL_PMOS = [
    ("RSP", 2.0, 0.13, 1, ["R", "C"], "NR"),
    ("MW", WRITE_CASCODE_W, WRITE_CASCODE_L, WRITE_CASCODE_FINGERS, ["X", "C"] * (WRITE_CASCODE_FINGERS // 2) + ["X"], "GW"),
    ("WDP", 2.0, 0.5, 1, ["VDDA", "GW"], "EW"),
    ("WIP", 2.4, 0.13, 1, ["VDDA", "EW"], "NW"),
    ("WAP1", 1.0, 0.13, 1, ["VDDA", "NW"], "P"),
    ("WAP2", 0.5, 0.13, 1, ["VDDA", "NW"], "WSEL"),
    ("HAP1", 0.5, 0.13, 1, ["VDDA", "NH"], "TB"),
    ("HAP2", 0.5, 0.13, 1, ["VDDA", "NH"], "WSEL"),
    ("HIP", 0.6, 0.13, 1, ["VDDA", "HP"], "NH"),
    ("HIQ", 0.6, 0.13, 1, ["HP", "EH"], "EW"),
    ("CIP", 0.6, 0.13, 1, ["VDDA", "CB"], "CLR"),
    ("CSP", 4.0, 0.13, 1, ["VCLR", "C"], "CB"),
    ("SIP", 0.6, 0.13, 1, ["VDDA", "SB"], "RSEL"),
    ("SSP", 2.0, 0.13, 1, ["RBUS", "C"], "SB"),
    ("RIP", 0.6, 0.13, 1, ["VDDA", "ER"], "NR"),
    ("RAP1", 0.5, 0.13, 1, ["VDDA", "NR"], "RUN"),
    ("RAP2", 0.5, 0.13, 1, ["VDDA", "NR"], "RSEL"),
]
CELL_NMOS = [
    ("RSN", 1.0, 0.13, 1, ["R", "C"], "ER"),
    ("WDN", WRITE_DRIVER_W, 0.13, 1, ["VGL", "GW"], "EW"),
    ("WIN", 2.0, 0.13, 1, ["VSSA", "EW"], "NW"),
    ("WAN2", 1.4, 0.13, 1, ["VSSA", "WA"], "WSEL"),
    ("WAN1", 1.4, 0.13, 1, ["WA", "NW"], "P"),
    ("HAN2", 0.7, 0.13, 1, ["VSSA", "HA"], "WSEL"),
    ("HAN1", 0.7, 0.13, 1, ["HA", "NH"], "TB"),
    ("HIN", 0.3, 0.13, 1, ["VSSA", "EH"], "NH"),
    ("HIW", 2.0, 0.13, 1, ["VSSA", "EH"], "EW"),
    ("HSN", 4.0, 0.13, 1, ["VRST", "C"], "EH"),
    ("CIN", 0.3, 0.13, 1, ["VSSA", "CB"], "CLR"),
    ("CSN", 4.0, 0.13, 1, ["VCLR", "C"], "CLR"),
    ("SIN", 0.3, 0.13, 1, ["VSSA", "SB"], "RSEL"),
    ("SSN", 1.0, 0.13, 1, ["RBUS", "C"], "RSEL"),
    ("RIN", 0.3, 0.13, 1, ["VSSA", "ER"], "NR"),
    ("RAN2", 0.7, 0.13, 1, ["VSSA", "RA"], "RSEL"),
    ("RAN1", 0.7, 0.13, 1, ["RA", "NR"], "RUN"),
]
CELL_PINS = ["WSEL", "CLR", "RSEL"]

# The read and sense switches have half strips, so their C strips and the R and RBUS strips
# beside them leave in opposite directions and do not run side by side. A grounded wire then
# takes the C strip's place between R or RBUS and the switch's gate.
SPLIT = {"RSP", "RSN", "SSP", "SSN"}

# The read cascode comes first, so the short Y and VBNC tracks reach the left side and no other
# device's wire crosses them. Pmos drops never reach as low as Y and VBNC.
EDGE_PMOS = [
    ("DSP", 2.0, 0.13, 1, ["R", "VRD"], "RUN"),
    ("IRP", 0.6, 0.13, 1, ["VDDA", "RB"], "RUN"),
    ("SBP", 2.0, 0.13, 1, ["VCLR", "RBUS"], "BB"),
    ("IBP", 0.6, 0.13, 1, ["VDDA", "BB"], "BRST"),
    ("ITP", 0.6, 0.13, 1, ["VDDA", "TB"], "TAKEN"),
]
EDGE_NMOS = [
    ("MR", 2.0, 0.5, 1, ["Y", "R"], "VBNC"),
    ("DSN", 1.0, 0.13, 1, ["R", "VRD"], "RB"),
    ("IRN", 0.3, 0.13, 1, ["VSSA", "RB"], "RUN"),
    ("SBN", 1.0, 0.13, 1, ["VCLR", "RBUS"], "BRST"),
    ("IBN", 0.3, 0.13, 1, ["VSSA", "BB"], "BRST"),
    ("ITN", 0.3, 0.13, 1, ["VSSA", "TB"], "TAKEN"),
]

# GATE PRE-RAIL, RIGHT OF THE LAST CELL
# The switches come first, so VGL ends just past the last cell and VGW joins two neighbouring
# strips. The switch gates take the lowest slots between grounded tracks, so a gate column runs
# beside a VGL or VGW strip for 2 um only. With the gate tracks above VGW, APD's column rose
# between both VGW strips and took 1.9 fF of VGW. The logic sits right of XCGP's plate column.
RAIL_TRACKS = {"NPD": TRACKS.index("RA"), "APD": TRACKS.index("HA"), "IDL": TRACKS.index("R"),
               "PD1": TRACKS.index("RUN"), "PD2": TRACKS.index("ER"), "PD3": TRACKS.index("NR"),
               "GNA": TRACKS.index("SB"), "GIA": TRACKS.index("RSEL"), "VGP": TRACKS.index("RBUS"),
               "VGR": TRACKS.index("CB"), "VGW": TRACKS.index("VRST"), "PD": TRACKS.index("TB")}
RAIL_SWITCHES = [
    ("SGP", 8.0, 0.13, 1, ["VGP", "VGL"], "NPD"),
    ("SGW", 4.0, 0.13, 1, ["VGL", "VGW"], "APD"),
    ("SGR", 4.0, 0.13, 1, ["VGW", "VGR"], "IDL"),
]
RAIL_PMOS = [
    ("GAP", 0.6, 0.13, 1, ["VDDA", "APD"], "NPD"),
    ("GNP1", 0.6, 0.13, 1, ["VDDA", "NPD"], "P"),
    ("GNP2", 0.6, 0.13, 1, ["VDDA", "NPD"], "PD"),
    ("GIP1", 1.2, 0.13, 1, ["VDDA", "GIA"], "P"),
    ("GIP2", 1.2, 0.13, 1, ["GIA", "IDL"], "PD"),
    ("PDDP", 0.6, 0.3, 1, ["VDDA", "PD"], "PD3"),
    ("PDCP", 0.6, 0.3, 1, ["VDDA", "PD3"], "PD2"),
    ("PDBP", 0.6, 0.3, 1, ["VDDA", "PD2"], "PD1"),
    ("PDAP", 0.6, 0.3, 1, ["VDDA", "PD1"], "P"),
]
RAIL_NMOS = [
    ("GAN", 0.3, 0.13, 1, ["VSSA", "APD"], "NPD"),
    ("GNN1", 0.6, 0.13, 1, ["NPD", "GNA"], "P"),
    ("GNN2", 0.6, 0.13, 1, ["GNA", "VSSA"], "PD"),
    ("GIN1", 0.3, 0.13, 1, ["VSSA", "IDL"], "P"),
    ("GIN2", 0.3, 0.13, 1, ["VSSA", "IDL"], "PD"),
    ("PDDN", 0.3, 0.3, 1, ["VSSA", "PD"], "PD3"),
    ("PDCN", 0.3, 0.3, 1, ["VSSA", "PD3"], "PD2"),
    ("PDBN", 0.3, 0.3, 1, ["VSSA", "PD2"], "PD1"),
    ("PDAN", 0.3, 0.3, 1, ["VSSA", "PD1"], "P"),
]

# HEIGHTS
PMOS_HEIGHT = max(WRITE_CASCODE_W / WRITE_CASCODE_FINGERS, 2.0)
TOP_TRACK = len(TRACKS) - 1

LOGIC_WIDTH = max(Rows.width(CELL_PMOS), Rows.width(CELL_NMOS)) + 0.5
CELL_PITCH = max(CAP_SIZE + CELL_GAP, LOGIC_WIDTH + RESERVED_WIDTH)
# The plate column stays beside the devices rather than at the MIM's right edge, which keeps
# C's buses and the pin tracks short.
PLATE_X = 35.2
RESERVED_X = PLATE_X - 3.2
RAIL_CAP_X = EDGE_WIDTH + CELLS * CELL_PITCH + RIGHT_GAP + DUMMY_CAP_WIDTH + CAP_GAP
WIDTH = RAIL_CAP_X + RAIL_CAP_SIZE + RIGHT_MARGIN


def new_rows():
    return Rows(y_vss=1.0, nmos_depth=WRITE_DRIVER_W, tracks=len(TRACKS), pmos_height=PMOS_HEIGHT, pitch=TRACK_PITCH)


ROWS = new_rows()
Y_PLATE = ROWS.y_vdd + 3.0                                     # bottom of the Metal5 plates
Y_PLATE_STACK = Y_PLATE - 1.6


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


def cell_plate(cell, rows):
    """The cell's plate tab down to Metal3, and the plate column on down to the C bus under the
    nmos row, with cuts onto both C buses."""
    rect(cell, TOPMETAL1, PLATE_X - 0.82, Y_PLATE_STACK - 0.82, PLATE_X + 0.82, Y_PLATE + 2.0)
    via_stack(cell, PLATE_X, Y_PLATE_STACK, 3, 6, across=True)
    low = rows.away_y["nmos"]
    rect(cell, METAL3, PLATE_X - M3_WIDTH / 2, low - 0.145, PLATE_X + M3_WIDTH / 2, Y_PLATE_STACK)
    for kind in ("pmos", "nmos"):
        y = rows.away_y[kind]
        start, _ = rows.spans[("away", kind)]
        rect(cell, METAL2, start - 0.2, y - Rows.TRACK_WIDTH / 2, PLATE_X + 0.2, y + Rows.TRACK_WIDTH / 2)
        cut(cell, PLATE_X, y, 2)


def guard_column(cell, rows, x):
    """A grounded Metal3 column between the plate column and the next cell's read and sense drops."""
    low, high = GROUNDS[1], GROUNDS[-2]
    rect(cell, METAL3, x - M3_WIDTH / 2, rows.track_y(low) - 0.145, x + M3_WIDTH / 2, rows.track_y(high) + 0.145)
    for index in GROUNDS[1:-1]:
        cut(cell, x, rows.track_y(index), 2)


def shield(cell, x):
    """A grounded TopMetal1 strip between two top plates, on TopVia1s down to Metal5 joined to the bottom plate."""
    top = Y_PLATE + 0.6 + CAP_SIZE + 0.6
    half = SHIELD_WIDTH / 2
    rect(cell, METAL5, CELL_GAP / 2 + CAP_SIZE, Y_PLATE, x + half + 0.1, top)
    rect(cell, TOPMETAL1, x - half, Y_PLATE, x + half, top)
    y = Y_PLATE + 1.0
    while y + TOPVIA_SIZE < top - 0.8:
        rect(cell, TOPVIA1, x - TOPVIA_SIZE / 2, y, x + TOPVIA_SIZE / 2, y + TOPVIA_SIZE)
        y += 2.0


def capacitor(cell, x, width, plate_x=None):
    """A cap_cmim with its left MIM edge at x, its plate tab near its right edge unless given, and
    its ground tab left of the plate tab."""
    cmim(cell, x, Y_PLATE + 0.6, width, CAP_SIZE)
    plate_x = x + width - 1.6 if plate_x is None else plate_x
    return plate_x, plate_x - 2.2


def ground_column(cell, x):
    for index, net in enumerate(TRACKS):
        if net == "VSSA":
            ROWS.rise(cell, x, ROWS.y_vss, ROWS.track_y(index))


def pin_x(pin):
    return RESERVED_X + 0.6 + pin * 0.8


def storage_cell(library):
    """hantic_cell with its left side at x = 0: devices, its own tracks, input pins and capacitor.
    The shared tracks, rails and wells are drawn by the array over every placement."""
    cell = library.new_cell("hantic_cell")
    rows = new_rows()
    scope = lambda net: "all" if net in GLOBAL_NETS else "cell"
    for kind, devices in (("pmos", CELL_PMOS), ("nmos", CELL_NMOS)):
        end = rows.place(cell, devices[:1], 0.5, kind, scope, TRACKS.index, "C", SPLIT, GROUNDS)
        end = rows.place(cell, devices[1:], end + READ_GAP, kind, scope, TRACKS.index, "C", SPLIT, GROUNDS)
        assert end < RESERVED_X + Rows.GAP, f"{kind} row too long"

    # inputs leave on Metal3 at the bottom edge
    for pin, net in enumerate(CELL_PINS):
        x, y = pin_x(pin), rows.track_y(TRACKS.index(net))
        rect(cell, METAL3, x - M3_WIDTH / 2, 0.0, x + M3_WIDTH / 2, y + 0.145)
        cut(cell, x, y, 2)
        rows.reach(("cell", net), x)

    _, tab_x = capacitor(cell, CELL_GAP / 2, CAP_SIZE, PLATE_X)
    cell_plate(cell, rows)
    ground_tab(cell, tab_x, rows.track_y(TOP_TRACK))
    guard_column(cell, rows, CELL_PITCH - 0.8)
    shield(cell, CELL_PITCH)

    for (where, net), (low, high) in rows.spans.items():
        if where == "cell":
            rows.track(cell, TRACKS.index(net), low - 0.2, high + 0.2)
    return cell, rows


def pre_rail(cell, right):
    """The gate pre-rail under the right dummy and XCGP, with its own tracks."""
    track_of = lambda net: RAIL_TRACKS.get(net, TRACKS.index(net) if net in TRACKS else None)
    scope = lambda net: "all" if net in GLOBAL_NETS else "rail"
    after = ROWS.place(cell, RAIL_SWITCHES, right + 1.0, "nmos", scope, track_of)

    # XRGP beside XSGR: its upper head rises to VGP, its lower head climbs to VGR on Metal3
    x = after + 0.5
    bottom_head, top_head = rppd(cell, x, ROWS.y_nmos - 0.5 - RGP_L, RGP_W, RGP_L)
    centre = x + RGP_W / 2
    ROWS.rise(cell, centre, top_head[3], ROWS.track_y(track_of("VGP")))
    y_head, y_track = (bottom_head[1] + bottom_head[3]) / 2, ROWS.track_y(track_of("VGR"))
    via_stack(cell, centre, y_head, 1, 3)
    rect(cell, METAL3, centre - M3_WIDTH / 2, y_head, centre + M3_WIDTH / 2, y_track + 0.145)
    cut(cell, centre, y_track, 2)
    ROWS.reach(("rail", "VGP"), centre)
    ROWS.reach(("rail", "VGR"), centre)

    # XCGP, top plate down to VGP
    cap_x = RAIL_CAP_X
    cmim(cell, cap_x, Y_PLATE + 0.6, RAIL_CAP_SIZE, RAIL_CAP_SIZE)
    plate_x = cap_x + 1.6
    plate_stack(cell, plate_x, ROWS.track_y(track_of("VGP")))
    ROWS.reach(("rail", "VGP"), plate_x)
    ground_tab(cell, cap_x + RAIL_CAP_SIZE - 1.6, ROWS.track_y(TOP_TRACK))

    # LOGIC
    end = max(ROWS.place(cell, RAIL_PMOS, plate_x + 1.0, "pmos", scope, track_of),
              ROWS.place(cell, RAIL_NMOS, plate_x + 1.0, "nmos", scope, track_of))
    assert end < cap_x + RAIL_CAP_SIZE - 2.6, "pre-rail logic reaches XCGP's ground tab"

    for (where, net), (low, high) in ROWS.spans.items():
        if where == "rail":
            ROWS.track(cell, track_of(net), low - 0.2, high + 0.2)
    low, high = ROWS.spans[("rail", "VGW")]
    label(cell, 2, "VGW", (low + high) / 2, ROWS.track_y(track_of("VGW")))


def build():
    library = gdstk.Library("hantic_array", unit=1e-6, precision=1e-9)
    top = library.new_cell("hantic_array")
    cell, cell_rows = storage_cell(library)

    # LEFT EDGE: SHARED INVERTERS, RBUS RESET, READ CASCODE AND READ DUMMY
    edge_track = lambda net: EDGE_TRACKS.get(net, TRACKS.index(net) if net in TRACKS else None)
    edge_scope = lambda net: "all" if net in GLOBAL_NETS else "edge"
    end = ROWS.place(top, EDGE_PMOS, 1.5, "pmos", edge_scope, edge_track)
    plate_x, tab_x = capacitor(top, EDGE_WIDTH - CAP_GAP / 2 - DUMMY_CAP_WIDTH, DUMMY_CAP_WIDTH)
    assert end - Rows.GAP + 0.31 < tab_x - 0.38, "pmos drops too close to the dummy's ground tab"
    ROWS.place(top, EDGE_NMOS, 1.5, "nmos", edge_scope, edge_track)
    plate_stack(top, plate_x, ROWS.track_y(TOP_TRACK))
    ground_tab(top, tab_x, ROWS.track_y(TOP_TRACK))
    ground_column(top, 0.6)
    for net in EDGE_PORTS:
        ROWS.reach(("edge", net), 0.5)

    # STORAGE CELLS
    for index in range(CELLS):
        origin = EDGE_WIDTH + index * CELL_PITCH
        top.add(gdstk.Reference(cell, (origin, 0)))
        # Labels count only on shapes of the top cell, so each pin has a stub of its own there.
        for pin, net in enumerate(CELL_PINS):
            x = origin + pin_x(pin)
            rect(top, METAL3, x - M3_WIDTH / 2, 0.0, x + M3_WIDTH / 2, 0.6)
            label(top, 3, f"{net}{index}", x, 0.3)

    # RIGHT EDGE: DUMMY CAPACITOR AND GATE PRE-RAIL
    right = EDGE_WIDTH + CELLS * CELL_PITCH
    plate_x, tab_x = capacitor(top, right + RIGHT_GAP, DUMMY_CAP_WIDTH)
    plate_stack(top, plate_x, ROWS.track_y(TOP_TRACK))
    ground_tab(top, tab_x, ROWS.track_y(TOP_TRACK))
    pre_rail(top, right)
    ground_column(top, WIDTH - 0.6)

    # TRACKS
    # R runs from the read cascode to the right side of the last cell, so every cell sees it alike.
    # The other shared tracks end there too, as the pre-rail reuses their heights, but P and the
    # grounds go on into it. VGL starts at the first cell's XWDN.
    ends = {"VSSA": WIDTH - 0.3, "P": ROWS.spans[("all", "P")][1] + 0.2}
    for index, net in enumerate(TRACKS):
        if net not in GLOBAL_NETS or net in ("R", "VGL"):
            continue
        ROWS.track(top, index, 0.3, ends.get(net, right))
        if net in PORTS:
            label(top, 2, net, 0.9, ROWS.track_y(index))
    low, _ = ROWS.spans[("all", "R")]
    ROWS.track(top, TRACKS.index("R"), low - 0.2, right)
    low = EDGE_WIDTH + cell_rows.spans[("all", "VGL")][0]
    ROWS.track(top, TRACKS.index("VGL"), low - 0.2, ROWS.spans[("all", "VGL")][1] + 0.2)
    for (scope, net), (low, high) in ROWS.spans.items():
        if scope != "edge":
            continue
        ROWS.track(top, EDGE_TRACKS[net], low - 0.2, high + 0.2)
        if net in EDGE_PORTS:
            label(top, 2, net, 0.9, ROWS.track_y(EDGE_TRACKS[net]))
        elif net in ("TAKEN", "BRST"):
            label(top, 2, net, low, ROWS.track_y(EDGE_TRACKS[net]))

    # RAILS, TAPS AND WELLS
    ROWS.rails(top, 0.3, WIDTH - 0.3)
    label(top, 1, "VDDA", 0.8, ROWS.y_vdd)
    label(top, 1, "VSSA", 0.8, ROWS.y_vss)
    return library


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/hantic_array.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(out)
    print(f"wrote {out}: {WIDTH:.2f} x {Y_PLATE + 0.6 + CAP_SIZE + 0.6:.2f} um, cell pitch {CELL_PITCH:.2f} um")
