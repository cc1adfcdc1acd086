"""Layout of hantic_isrc: the PMOS unit array over the cascode logic and regulation amplifier over the NMOS sink mirror."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).parent))
from prims import (CONT_SIZE, CONT_TO_GATE, METAL1, METAL2, METAL3, METAL5, NWELL, PSD, SAL_TO_CONT, TOPMETAL1, Mos,
                   Rows, cmim, cut, label, rect, rppd, tap, via_stack)

# SIZES
UNIT_W = 19.0
UNIT_L = 8.0
UNIT_FINGERS = 2
UNIT_ROWS = 5                   # core array, without the dummy ring
UNIT_COLUMNS = 7
MIRROR_W = 11.0
MIRROR_L = 8.7
MIRROR_SERIES = 3               # devices in one string
WRITE_DUMMY_W = 32.0
WRITE_DUMMY_FINGERS = 4
DIODE_W = 40.0                  # XMDD, the tallest logic nmos
DIODE_FINGERS = 4
SITE_GAP = 1.1                  # unit gate column to the next unit's first strip
LEFT = 4.0                      # devices start right of the edge straps

# UNIT ARRAY
# Unit 33 sits in the middle. The left spare core site is XMAB; the right one and the ring are dummies.
CENTRE = (UNIT_ROWS // 2 + 1, UNIT_COLUMNS // 2 + 1)
SPARES = {(CENTRE[0], 1), (CENTRE[0], UNIT_COLUMNS)}
BIAS_SITE = (CENTRE[0], 1)      # XMAB, a unit copy that biases the amplifier
UNIT_TRACKS = ["VBP", "U33", "X"]
UNIT_PITCH_X = UNIT_FINGERS * (0.38 + UNIT_L) + 0.55 + SITE_GAP
UNIT_PITCH_Y = 0.8 + 1.0 + 1.2 + UNIT_W / UNIT_FINGERS + 0.9 + 0.9

# LOGIC TRACKS, BOTTOM TO TOP
# Nets named on one line take turns along x: the cascode logic on the left, the pre-rail group, then
# the amplifier. NG, VGPD, NAB, VGW, U33 and X each run between two grounded tracks, and P and PB
# have no neighbour under the amplifier.
LOGIC_TRACKS = ["VSSA", "NG VGPD", "VSSA", "Y NAB", "VSSA", "VGW", "VSSA", "VBNC NOPD", "VDDA OPD", "PB", "P",
                "GWD PD", "VBPC PD3 VBP", "NIN VGLD", "NA PD2 T1", "DD PD1 O1", "OPA D2", "FS",
                "VSSA", "U33", "VSSA", "X", "VSSA"]
LOGIC_PORTS = ["Y", "VBNC", "P", "VBPC", "X", "VGW"]

# CASCODE LOGIC
# XMCI, the follower and unit 33's cascode sit at the left end with the head of XRNG below them,
# so NG stays a few microns long. Each write-dummy pmos stands over its nmos partner.
NG_NMOS = [
    ("MCI", 2.0, 0.5, 1, ["NG", "NA"], "VBNC"),
    ("MLS", 8.0, 8.0, 1, ["VDDA", "NIN"], "NG"),
    ("MLB", 6.0, 2.0, 1, ["NIN", "VSSA"], "NAB"),
]
DUMMY_NMOS = [
    ("MDD", DIODE_W, 0.13, DIODE_FINGERS, ["VSSA", "DD"] * (DIODE_FINGERS // 2) + ["VSSA"], "DD"),
    ("IWN", 0.5, 0.13, 1, ["VSSA", "PB"], "P"),
    ("DWN", 8.0, 0.13, 1, ["GWD", "VGLD"], "PB"),
]
NG_PMOS = [("MC33", 1.0, 0.13, 1, ["NG", "U33"], "VBPC")]
DUMMY_PMOS = [
    ("MWD", WRITE_DUMMY_W, 0.13, WRITE_DUMMY_FINGERS, ["X", "DD"] * (WRITE_DUMMY_FINGERS // 2) + ["X"], "GWD"),
    ("IWP", 1.0, 0.13, 1, ["VDDA", "PB"], "P"),
    ("DWP", 0.6, 0.13, 1, ["VDDA", "GWD"], "PB"),
]

# DUMMY GATE PRE-RAIL
# The switches come last, next to the amplifier, so VGW does not run over the delay chain.
# XSDW's VGW strip runs on below the row to XRGP's lower head, clear of the switching gates.
PRE_RAIL_NMOS = [
    ("PDAN", 0.3, 0.3, 1, ["PD1", "VSSA"], "P"),
    ("PDBN", 0.3, 0.3, 1, ["PD2", "VSSA"], "PD1"),
    ("PDCN", 0.3, 0.3, 1, ["PD3", "VSSA"], "PD2"),
    ("PDDN", 0.3, 0.3, 1, ["PD", "VSSA"], "PD3"),
    ("GON1", 0.3, 0.13, 1, ["OPD", "VSSA"], "P"),
    ("GON2", 0.3, 0.13, 1, ["OPD", "VSSA"], "PD"),
    ("GON", 0.3, 0.13, 1, ["NOPD", "VSSA"], "OPD"),
    ("SDW", 4.0, 0.13, 1, ["VGLD", "VGW"], "OPD"),
]
PRE_RAIL_SWITCH = ("SDP", 8.0, 0.13, 1, ["VGPD", "VGLD"], "NOPD")
PRE_RAIL_PMOS = [
    ("PDAP", 0.6, 0.3, 1, ["VDDA", "PD1"], "P"),
    ("PDBP", 0.6, 0.3, 1, ["VDDA", "PD2"], "PD1"),
    ("PDCP", 0.6, 0.3, 1, ["VDDA", "PD3"], "PD2"),
    ("PDDP", 0.6, 0.3, 1, ["VDDA", "PD"], "PD3"),
    ("GOP1", 1.2, 0.13, 1, ["VDDA", "OPA"], "P"),
    ("GOP2", 1.2, 0.13, 1, ["OPA", "OPD"], "PD"),
    ("GOP", 0.6, 0.13, 1, ["VDDA", "NOPD"], "OPD"),
]
TIE_W = 0.5                     # XRGP
TIE_L = 6.0
GATE_CAP = 36.0                 # XCGP, VGPD over VSSA, over the cascode logic

# REGULATION AMPLIFIER
# The input pair is ABBA in two-finger segments and the mirror load one shared-source
# Activ, each between dummies of its own size. XMAB is the spare unit site BIAS_SITE.
PAIR_DUMMY = ("PD", 5.0, 0.5, 1, ["VSSA", "VSSA"], "VSSA")
PAIR_A = ("MA1", 10.0, 0.5, 2, ["T1", "O1", "T1"], "U33")
PAIR_B = ("MA2", 10.0, 0.5, 2, ["T1", "D2", "T1"], "X")
AMP_PAIR = [PAIR_DUMMY, PAIR_A, PAIR_B, PAIR_B, PAIR_A, PAIR_DUMMY]
AMP_NMOS = [
    ("MA5", 8.0, 2.0, 2, ["VSSA", "T1", "VSSA"], "NAB"),
    ("MABN", 4.0, 2.0, 1, ["VSSA", "NAB"], "NAB"),
    ("MA7", 64.0, 2.0, 16, ["VSSA", "VGW"] * 8 + ["VSSA"], "NAB"),
]
AMP_LOAD = [
    ("LD", 4.0, 0.5, 1, ["VDDA", "VDDA"], "VDDA"),
    ("MA34", 8.0, 0.5, 2, ["D2", "VDDA", "O1"], "D2"),          # XMA3 left finger, XMA4 right
    ("LD", 4.0, 0.5, 1, ["VDDA", "VDDA"], "VDDA"),
]
# The feedforward switches sit right of the load and share FS with XFF through one short track.
FEEDFORWARD = [
    ("FS1", 0.3, 0.13, 1, ["O1", "FS"], "PB"),
    ("FS2", 0.3, 0.13, 1, ["D2", "FS"], "P"),
    ("FF", 2.4, 8.0, 1, ["FS", "VDDA"], "VBP"),
]
AMP_OUTPUT = [("MA6", 64.0, 0.5, 8, ["VDDA", "VGW"] * 4 + ["VDDA"], "O1")]
COMP_CAP = 8.0                  # XCC, NZ over VGW, right of XCNG
ZERO_W = 0.5                    # XRZ
ZERO_L = 3.0

# SINK MIRROR
# Each string is one Activ with three gates; the two rows cross-couple input and output strings.
MIRROR_TRACKS = ["NA", "Y", "NIN"]
STRING_INPUT = ("IN", MIRROR_W * MIRROR_SERIES, MIRROR_L, MIRROR_SERIES, ["NA"] + [None] * (MIRROR_SERIES - 1) + ["VSSA"], "NIN")
STRING_OUTPUT = ("OUT", MIRROR_W * MIRROR_SERIES, MIRROR_L, MIRROR_SERIES, ["Y"] + [None] * (MIRROR_SERIES - 1) + ["VSSA"], "NIN")
STRING_DUMMY = ("DUMMY", MIRROR_W * MIRROR_SERIES, MIRROR_L, MIRROR_SERIES, ["VSSA"] * (MIRROR_SERIES + 1), "VSSA")
MIRROR_ROWS = [
    [STRING_DUMMY, STRING_INPUT, STRING_OUTPUT, STRING_INPUT, STRING_DUMMY],
    [STRING_DUMMY, STRING_OUTPUT, STRING_INPUT, STRING_OUTPUT, STRING_DUMMY],
]
RISERS = {"NA": 0.9, "Y": 1.7, "NIN": 2.5}        # Metal3 from the mirror tracks to the logic tracks
GROUND_STRAP = 0.5
SUPPLY_STRAP = 3.3

# NG COMPENSATION
# XRNG lies straight in a lane of its own between the mirror and the logic, NG head on the left.
# XCNG is centred on the middle mirror strings and spans both rows, so input and output strings
# lie under it alike; above the lane it covers the amplifier's nmos row.
LOOP_RES_W = 0.5                # XRNG
LOOP_RES_L = 100.0
LOOP_CAP = 60.0                 # XCNG, NGZ over VSSA
STRING_PITCH = Rows.width([STRING_DUMMY])
LOOP_CAP_X = LEFT + 2.5 * STRING_PITCH - LOOP_CAP / 2
LOOP_CAP_EDGE = LOOP_CAP_X + LOOP_CAP + 0.6     # right edge of its Metal5
HEAD_CONTACT = SAL_TO_CONT + CONT_SIZE / 2


def mirror_rows():
    rows, y = [], 1.0
    for _ in MIRROR_ROWS:
        row = Rows(y_vss=y, nmos_depth=MIRROR_W, tracks=len(MIRROR_TRACKS), pmos_height=0.0)
        rows.append(row)
        y = row.track_y(len(MIRROR_TRACKS) - 1) + 1.5
    return rows, y - 0.3


def track_of(net):
    return next(index for index, names in enumerate(LOGIC_TRACKS) if net in names.split())


MIRRORS, Y_LANE = mirror_rows()
Y_LOGIC = Y_LANE + 1.5
LOGIC = Rows(y_vss=Y_LOGIC, nmos_depth=DIODE_W / DIODE_FINGERS, tracks=len(LOGIC_TRACKS),
             pmos_height=WRITE_DUMMY_W / WRITE_DUMMY_FINGERS)
Y_UNITS = LOGIC.y_vdd + 0.9
ARRAY_COLUMNS = UNIT_COLUMNS + 2
ARRAY_ROWS = UNIT_ROWS + 2
WIDTH = LEFT + ARRAY_COLUMNS * UNIT_PITCH_X + 1.5
X_BUS = WIDTH - 1.0
SCOPE = lambda net: "all"


def unit_row(cell, row, y_base):
    """One row of unit sites: tracks at the bottom, the units, and the VDDA rail with its tap on top."""
    tracks = {net: y_base + 0.8 + index * 0.5 for index, net in enumerate(UNIT_TRACKS)}
    y_pmos = tracks["X"] + 1.2
    y_vdd = y_pmos + UNIT_W / UNIT_FINGERS + 0.9
    used = {"VBP": [], "X": [], "U33": [], "NAB": []}
    for column in range(ARRAY_COLUMNS):
        x = LEFT + column * UNIT_PITCH_X
        unit = Mos(cell, "pmos", x, y_pmos, UNIT_W, UNIT_L, UNIT_FINGERS, gate_side=-1, implants=False)
        core = 0 < row < ARRAY_ROWS - 1 and 0 < column < ARRAY_COLUMNS - 1 and (row, column) not in SPARES
        core = core or (row, column) == BIAS_SITE
        drains = unit.strips[1::2]
        for strip in unit.strips[0::2]:
            rect(cell, METAL1, strip - 0.08, unit.y1, strip + 0.08, y_vdd)
        if not core:
            # dummy: gate and drain tied to VDDA, dropped by LVS
            for strip in drains:
                rect(cell, METAL1, strip - 0.08, unit.y1, strip + 0.08, y_vdd)
            rect(cell, METAL1, unit.gate_x - 0.08, unit.gate_y, unit.gate_x + 0.08, y_vdd)
            continue
        net = {CENTRE: "U33", BIAS_SITE: "NAB"}.get((row, column), "X")
        for strip in drains:
            stub(cell, strip, tracks["U33" if net == "NAB" else net], unit.y0)
            used[net].append(strip)
        stub(cell, unit.gate_x, tracks["VBP"], unit.gate_y)
        used["VBP"].append(unit.gate_x)

    # tracks, Metal3 buses at the edges
    if used["VBP"]:
        rect(cell, METAL2, GROUND_STRAP + 0.1, tracks["VBP"] - 0.13, max(used["VBP"]) + 0.3, tracks["VBP"] + 0.13)
        rect(cell, METAL2, min(used["X"]) - 0.3, tracks["X"] - 0.13, X_BUS + 0.3, tracks["X"] + 0.13)
        cut(cell, GROUND_STRAP + 0.4, tracks["VBP"], 2)
        cut(cell, X_BUS, tracks["X"], 2)
    # U33 and XMAB's drain share the track height, each with its own piece and Metal3 riser
    for net in ("U33", "NAB"):
        if not used[net]:
            continue
        x = used[net][0]
        rect(cell, METAL2, x - 0.3, tracks["U33"] - 0.13, x + 0.3, tracks["U33"] + 0.13)
        cut(cell, x, tracks["U33"], 2)
        rect(cell, METAL3, x - 0.1, LOGIC.track_y(track_of(net)) - 0.145, x + 0.1, tracks["U33"] + 0.145)
        cut(cell, x, LOGIC.track_y(track_of(net)), 2)
        LOGIC.reach(("all", net), x)

    # rail, tap and implant
    tap(cell, "ntap", 0.3, WIDTH - 0.3, y_vdd)
    rect(cell, METAL1, 0.3, y_vdd - 0.5, WIDTH - 0.3, y_vdd + 0.5)
    rect(cell, PSD, 0.0, y_pmos - 0.6, WIDTH, y_pmos + UNIT_W / UNIT_FINGERS + 0.3)
    return tracks, y_vdd


def stub(cell, x, y_track, start):
    """Metal1 down from a unit terminal to its track."""
    rect(cell, METAL1, x - 0.08, y_track, x + 0.08, start)
    rect(cell, METAL1, x - 0.105, y_track - 0.145, x + 0.105, y_track + 0.145)
    cut(cell, x, y_track, 1)


def strips(x, device):
    """Strip centres and gate column of a device that Rows.place puts at x."""
    _, _, l, fingers, _, _ = device
    pitch = CONT_SIZE + 2 * CONT_TO_GATE + l
    columns = [round(x + index * pitch, 3) for index in range(fingers + 1)]
    return columns, round(columns[-1] + 0.55, 3)


def place(cell, devices, x, kind):
    """Rows.place one device at a time; returns the start of each and the end."""
    starts = {}
    for device in devices:
        starts[device[0]] = x
        x = LOGIC.place(cell, [device], x, kind, SCOPE, track_of)
    return starts, x


def lane_resistor(cell, x, y, w, l):
    """A straight rppd lying along x, body [x, x + l] centred on y: the kit's vertical drawing turned a
    quarter clockwise. Returns the contact centres of the left and right heads."""
    scratch = gdstk.Cell("scratch")
    rppd(scratch, 0.0, 0.0, w, l)
    for polygon in scratch.polygons:
        points = [(x + py, y + w / 2 - px) for px, py in polygon.points]
        cell.add(gdstk.Polygon(points, layer=polygon.layer, datatype=polygon.datatype))
    return x - HEAD_CONTACT, x + l + HEAD_CONTACT


def ground_stacks(cell, x0, x1, y, count):
    """A Metal5 bottom plate down to the VSSA rail at y."""
    for index in range(count):
        via_stack(cell, x0 + (x1 - x0) * (index + 0.5) / count, y, 1, 5)


def build_logic(cell):
    """Cascode logic and pre-rail group, with XCGP over them. Returns where the amplifier may start."""
    # NG CLUSTER AND WRITE DUMMY
    _, x = place(cell, NG_NMOS, LEFT, "nmos")
    place(cell, NG_PMOS, LEFT, "pmos")
    starts, x = place(cell, DUMMY_NMOS, x, "nmos")
    for device in DUMMY_PMOS:
        partner = {"MWD": "MDD", "IWP": "IWN", "DWP": "DWN"}[device[0]]
        place(cell, [device], starts[partner], "pmos")

    # PRE-RAIL
    # The pmos half starts past XMAB's NAB riser, which comes down from the unit array.
    starts, x = place(cell, PRE_RAIL_NMOS, x, "nmos")
    nab_riser = LEFT + BIAS_SITE[1] * UNIT_PITCH_X + UNIT_L + 0.38
    place(cell, PRE_RAIL_PMOS, nab_riser + 0.51, "pmos")

    switch = next(device for device in PRE_RAIL_NMOS if device[0] == "SDW")
    columns, _ = strips(starts["SDW"], switch)
    tie_x = x + 0.5
    bottom_head, top_head = rppd(cell, tie_x, LOGIC.y_nmos - 0.5 - TIE_L, TIE_W, TIE_L)
    tie_centre = tie_x + TIE_W / 2
    LOGIC.rise(cell, tie_centre, top_head[3], LOGIC.track_y(track_of("VGPD")))
    LOGIC.reach(("all", "VGPD"), tie_centre)
    head_y = (bottom_head[1] + bottom_head[3]) / 2
    rect(cell, METAL1, columns[-1] - 0.08, head_y - 0.15, columns[-1] + 0.08, LOGIC.y_nmos - switch[1] + 0.1)
    rect(cell, METAL1, columns[-1] - 0.08, head_y - 0.15, tie_centre, head_y + 0.15)
    _, x = place(cell, [PRE_RAIL_SWITCH], tie_x + TIE_W + 1.0, "nmos")

    # XCGP
    # Its VGPD plate meets the VGPD track just right of the Metal5, over the switch row.
    cap_x, cap_y = LEFT + 0.6, LOGIC.y_vss - 0.5
    top, bottom = cmim(cell, cap_x, cap_y, GATE_CAP, GATE_CAP)
    ground_stacks(cell, bottom[0] + 6.0, bottom[2], LOGIC.y_vss, 3)
    stack_x = bottom[2] + 0.8
    y_vgpd = LOGIC.track_y(track_of("VGPD"))
    via_stack(cell, stack_x, y_vgpd, 2, 6, lower=False)
    rect(cell, TOPMETAL1, top[2] - 1.0, y_vgpd - 0.82, stack_x + 0.82, y_vgpd + 0.82)
    LOGIC.reach(("all", "VGPD"), stack_x)
    return x


def build_amplifier(cell, x):
    """The regulation amplifier right of the pre-rail group, pair first so P and PB stay short.
    XRZ, XCC and XMA6 sit right of XCNG. Returns the end and the gate column of XFF."""
    # NMOS ROW
    pair_end = LOGIC.place(cell, AMP_PAIR, x, "nmos", SCOPE, track_of)
    end = LOGIC.place(cell, AMP_NMOS, pair_end + 0.5, "nmos", SCOPE, track_of)
    zero_x = max(end + 0.5, LOOP_CAP_EDGE + 0.5)
    bottom_head, top_head = rppd(cell, zero_x, LOGIC.y_nmos - 0.5 - ZERO_L, ZERO_W, ZERO_L)
    zero_centre = zero_x + ZERO_W / 2
    LOGIC.rise(cell, zero_centre, top_head[3], LOGIC.track_y(track_of("O1")))
    LOGIC.reach(("all", "O1"), zero_centre)

    # PMOS ROW
    load_x = (x + pair_end - Rows.width(AMP_LOAD)) / 2
    after_load = LOGIC.place(cell, AMP_LOAD, load_x, "pmos", SCOPE, track_of)
    starts, _ = place(cell, FEEDFORWARD, after_load, "pmos")
    _, feed_gate = strips(starts["FF"], FEEDFORWARD[-1])

    # XCC
    # Its VGW plate rises on Metal5 to a stack at XMA6's first VGW drop; the NZ plate meets a
    # TopMetal1 strap from XRZ's lower head.
    comp_x = zero_x + ZERO_W + 2.0
    join_x = comp_x + 1.0
    output_columns, _ = strips(0.0, AMP_OUTPUT[0])
    end = max(end, LOGIC.place(cell, AMP_OUTPUT, join_x - output_columns[1], "pmos", SCOPE, track_of))
    comp_top, comp_bottom = cmim(cell, comp_x, LOGIC.y_vss + 1.0, COMP_CAP, COMP_CAP)
    y_vgw = LOGIC.track_y(track_of("VGW"))
    via_stack(cell, join_x, y_vgw, 2, 5, lower=False)
    rect(cell, METAL5, join_x - 0.41, comp_bottom[3] - 0.5, join_x + 0.41, y_vgw + 0.41)
    LOGIC.reach(("all", "VGW"), join_x)

    zero_y = (bottom_head[1] + bottom_head[3]) / 2
    via_stack(cell, zero_centre, zero_y, 1, 6)
    rect(cell, TOPMETAL1, zero_centre - 0.82, zero_y - 0.82, comp_top[0] + 1.0, zero_y + 0.82)
    return max(end, comp_bottom[2]), feed_gate


def build_loop_compensation(cell):
    """XRNG in its lane and XCNG over the mirror, with its ground stacks on two VSSA rails."""
    top, bottom = cmim(cell, LOOP_CAP_X, MIRRORS[0].y_vss + 0.6, LOOP_CAP, LOOP_CAP)
    for y in (MIRRORS[-1].y_vss, LOGIC.y_vss):
        ground_stacks(cell, bottom[0], bottom[2], y, 4)

    right = LOOP_CAP_EDGE + 0.9
    left, right = lane_resistor(cell, right - HEAD_CONTACT - LOOP_RES_L, Y_LANE, LOOP_RES_W, LOOP_RES_L)
    assert left > max(RISERS.values()) + 1.0, "XRNG runs into the mirror risers"
    via_stack(cell, right, Y_LANE, 1, 6)
    rect(cell, TOPMETAL1, top[2] - 1.0, Y_LANE - 0.82, right + 0.82, Y_LANE + 0.82)

    # NG head up to its track on Metal3
    y_ng = LOGIC.track_y(track_of("NG"))
    via_stack(cell, left, Y_LANE, 1, 3)
    rect(cell, METAL3, left - 0.1, Y_LANE, left + 0.1, y_ng + 0.145)
    cut(cell, left, y_ng, 2)
    LOGIC.reach(("all", "NG"), left)


def draw_tracks(cell):
    """Logic tracks from the spans, after a check that nets sharing a height do not meet."""
    ends = {}
    for (_, net), (low, high) in LOGIC.spans.items():
        if net != "VSSA":
            ends.setdefault(track_of(net), []).append((low - 0.3, high + 0.3, net))
    for index, pieces in ends.items():
        pieces.sort()
        for (_, high, net), (low, _, other) in zip(pieces, pieces[1:]):
            assert low - high >= 0.3, f"{net} meets {other} on track {index}"
        for low, high, net in pieces:
            LOGIC.track(cell, index, low, high)
            if net in LOGIC_PORTS:
                label(cell, 2, net, low + 0.2, LOGIC.track_y(index))


def build():
    library = gdstk.Library("hantic_isrc", unit=1e-6, precision=1e-9)
    cell = library.new_cell("hantic_isrc")

    # SINK MIRROR
    for strings, row in zip(MIRROR_ROWS, MIRRORS):
        row.place(cell, strings, LEFT, "nmos", lambda net: "mirror", MIRROR_TRACKS.index)
        tap(cell, "ptap", 0.3, WIDTH - 0.3, row.y_vss)
        rect(cell, METAL1, 0.3, row.y_vss - 0.5, WIDTH - 0.3, row.y_vss + 0.5)
        low = min(RISERS.values()) - 0.3
        for index, net in enumerate(MIRROR_TRACKS):
            high = row.spans[("mirror", net)][1]
            row.track(cell, index, low, high + 0.2)
            cut(cell, RISERS[net], row.track_y(index), 2)
    for net, x in RISERS.items():
        bottom = MIRRORS[0].track_y(MIRROR_TRACKS.index(net))
        top = LOGIC.track_y(track_of(net))
        rect(cell, METAL3, x - 0.1, bottom - 0.145, x + 0.1, top + 0.145)
        cut(cell, x, top, 2)
        LOGIC.reach(("all", net), x)
    rect(cell, METAL1, GROUND_STRAP - 0.08, MIRRORS[0].y_vss, GROUND_STRAP + 0.08, LOGIC.y_vss)

    # LOGIC AND AMPLIFIER
    amplifier_x = build_logic(cell) + 0.5
    amplifier_end, feed_gate = build_amplifier(cell, amplifier_x)
    build_loop_compensation(cell)
    for index, names in enumerate(LOGIC_TRACKS):
        if names == "VSSA":
            LOGIC.rise(cell, GROUND_STRAP, LOGIC.y_vss, LOGIC.track_y(index))
            LOGIC.track(cell, index, GROUND_STRAP - 0.3, X_BUS + 0.3)
    LOGIC.rise(cell, SUPPLY_STRAP, LOGIC.y_vdd, LOGIC.track_y(track_of("VDDA")))
    LOGIC.reach(("all", "VDDA"), SUPPLY_STRAP)
    LOGIC.reach(("all", "X"), X_BUS)
    LOGIC.rails(cell, 0.3, WIDTH - 0.3)
    cut(cell, X_BUS, LOGIC.track_y(track_of("X")), 2)

    # UNIT ARRAY
    y, first = Y_UNITS, None
    for row in range(ARRAY_ROWS):
        tracks, y_vdd = unit_row(cell, row, y)
        if 0 < row < ARRAY_ROWS - 1:
            first = first or tracks
            last = tracks
        y = y_vdd + 0.9
    rect(cell, METAL3, GROUND_STRAP + 0.3, first["VBP"] - 0.145, GROUND_STRAP + 0.5, last["VBP"] + 0.145)
    rect(cell, METAL3, X_BUS - 0.1, LOGIC.track_y(track_of("X")) - 0.145, X_BUS + 0.1, last["X"] + 0.145)
    label(cell, 3, "VBP", GROUND_STRAP + 0.4, first["VBP"])
    for x in (1.2, WIDTH - 1.2):
        rect(cell, METAL1, x - 0.08, LOGIC.y_vdd, x + 0.08, y_vdd)
    rect(cell, NWELL, 0.0, LOGIC.y_vdd, WIDTH, y_vdd + 0.8)

    # XFF takes VBP from the first core row on Metal3, straight down its gate column
    rect(cell, METAL3, feed_gate - 0.1, LOGIC.track_y(track_of("VBP")) - 0.145, feed_gate + 0.1, first["VBP"] + 0.145)
    cut(cell, feed_gate, first["VBP"], 2)

    draw_tracks(cell)
    label(cell, 1, "VDDA", 2.0, LOGIC.y_vdd)
    label(cell, 1, "VSSA", 2.0, LOGIC.y_vss)
    return library, (amplifier_x, amplifier_end)


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/hantic_isrc.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    library, amplifier = build()
    library.write_gds(out)
    (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
    print(f"wrote {out}: {x1 - x0:.2f} x {y1 - y0:.2f} um; amplifier x {amplifier[0]:.1f} to {amplifier[1]:.1f} um")
