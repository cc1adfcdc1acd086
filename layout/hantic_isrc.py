"""Layout of hantic_isrc: the PMOS unit array over the cascode logic and regulation amplifier over the NMOS sink mirror."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).parent))
from prims import METAL1, METAL2, METAL3, METAL5, NWELL, PSD, TOPMETAL1, Mos, Rows, cmim, cut, label, rect, rppd, tap, via_stack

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

# LOGIC ROWS, TRACKS BOTTOM TO TOP
# VGW, U33, X and Y each run between two grounded tracks.
LOGIC_TRACKS = ["VSSA", "Y", "VSSA", "VGW", "VSSA", "VBNC", "VDDA", "PB", "P", "GWD", "VBPC",
                "NIN", "NA", "NAB", "T1", "O1", "D2", "DD", "VSSA", "U33", "VSSA", "X", "VSSA"]
LOGIC_PMOS = [
    ("MWD", WRITE_DUMMY_W, 0.13, WRITE_DUMMY_FINGERS, ["X", "DD"] * (WRITE_DUMMY_FINGERS // 2) + ["X"], "GWD"),
    ("MC33", 1.0, 0.13, 1, ["U33", "NIN"], "VBPC"),
    ("DWP", 0.6, 0.13, 1, ["VDDA", "GWD"], "PB"),
    ("IWP", 1.0, 0.13, 1, ["VDDA", "PB"], "P"),
]
# XDWN comes last, so the VGW track leaves it towards the amplifier without passing any P gate.
# Its VGW strip is kept apart from XMCI's VBNC gate by a grounded column.
LOGIC_NMOS = [
    ("MDD", DIODE_W, 0.13, DIODE_FINGERS, ["VSSA", "DD"] * (DIODE_FINGERS // 2) + ["VSSA"], "DD"),
    ("IWN", 0.5, 0.13, 1, ["VSSA", "PB"], "P"),
    ("MCI", 2.0, 0.5, 1, ["NA", "NIN"], "VBNC"),
    ("DWN", 8.0, 0.13, 1, ["VGW", "GWD"], "PB"),
]
LOGIC_PORTS = ["Y", "VBNC", "P", "VBPC", "X", "VGW"]

# REGULATION AMPLIFIER
# The input pair is ABBA in two-finger segments and the mirror load one shared-source
# Activ, each between dummies of its own size. XMAB is the spare unit site BIAS_SITE.
PAIR_DUMMY = ("PD", 5.0, 0.5, 1, ["VSSA", "VSSA"], "VSSA")
PAIR_A = ("MA1", 10.0, 0.5, 2, ["T1", "O1", "T1"], "U33")
PAIR_B = ("MA2", 10.0, 0.5, 2, ["T1", "D2", "T1"], "X")
AMP_NMOS = [
    ("MA7", 64.0, 2.0, 16, ["VSSA", "VGW"] * 8 + ["VSSA"], "NAB"),
    ("MABN", 4.0, 2.0, 1, ["VSSA", "NAB"], "NAB"),
    ("MA5", 8.0, 2.0, 2, ["VSSA", "T1", "VSSA"], "NAB"),
]
AMP_PAIR = [PAIR_DUMMY, PAIR_A, PAIR_B, PAIR_B, PAIR_A, PAIR_DUMMY]
AMP_OUTPUT = [("MA6", 64.0, 0.5, 8, ["VDDA", "VGW"] * 4 + ["VDDA"], "O1")]
AMP_LOAD = [
    ("LD", 4.0, 0.5, 1, ["VDDA", "VDDA"], "VDDA"),
    ("MA34", 8.0, 0.5, 2, ["D2", "VDDA", "O1"], "D2"),          # XMA3 left finger, XMA4 right
    ("LD", 4.0, 0.5, 1, ["VDDA", "VDDA"], "VDDA"),
]
LOAD_CAP = 26.0                 # XCL, VGW over VSSA
COMP_CAP = 14.0                 # XCC, NZ over VGW
CAP_GAP = 4.4                   # XCL to XCC, holds the VGW stack that joins them (TM1.b 1.64)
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


def mirror_rows():
    rows, y = [], 1.0
    for _ in MIRROR_ROWS:
        row = Rows(y_vss=y, nmos_depth=MIRROR_W, tracks=len(MIRROR_TRACKS), pmos_height=0.0)
        rows.append(row)
        y = row.track_y(len(MIRROR_TRACKS) - 1) + 1.5
    return rows, y


MIRRORS, Y_LOGIC = mirror_rows()
LOGIC = Rows(y_vss=Y_LOGIC, nmos_depth=DIODE_W / DIODE_FINGERS, tracks=len(LOGIC_TRACKS),
             pmos_height=WRITE_DUMMY_W / WRITE_DUMMY_FINGERS)
Y_UNITS = LOGIC.y_vdd + 0.9
ARRAY_COLUMNS = UNIT_COLUMNS + 2
ARRAY_ROWS = UNIT_ROWS + 2
WIDTH = LEFT + ARRAY_COLUMNS * UNIT_PITCH_X + 1.5
X_BUS = WIDTH - 1.0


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
        rect(cell, METAL3, x - 0.1, LOGIC.track_y(LOGIC_TRACKS.index(net)) - 0.145, x + 0.1, tracks["U33"] + 0.145)
        cut(cell, x, LOGIC.track_y(LOGIC_TRACKS.index(net)), 2)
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


def build_amplifier(cell, x, scope, track_of):
    """The regulation amplifier right of the cascode logic, with both MIMs over its output stage."""
    # NMOS ROW
    after = LOGIC.place(cell, AMP_NMOS, x, "nmos", scope, track_of)
    zero_x = after + 0.5
    body_top = LOGIC.y_nmos - 0.5
    bottom_head, top_head = rppd(cell, zero_x, body_top - ZERO_L, ZERO_W, ZERO_L)
    zero_centre = zero_x + ZERO_W / 2
    LOGIC.rise(cell, zero_centre, top_head[3], LOGIC.track_y(track_of("O1")))
    LOGIC.reach(("all", "O1"), zero_centre)
    pair_x = zero_x + ZERO_W + 1.0
    end = LOGIC.place(cell, AMP_PAIR, pair_x, "nmos", scope, track_of)

    # CAPACITORS
    # XCL's VSSA plate drops to the rail, its VGW plate joins XCC's VGW plate in the gap over the
    # VGW track, and XCC's NZ plate comes down on XRZ's lower head.
    load_x, cap_y = x + 1.0, LOGIC.y_vss + 1.0
    comp_x = load_x + LOAD_CAP + CAP_GAP
    load_top, load_bottom = cmim(cell, load_x, cap_y, LOAD_CAP, LOAD_CAP)
    comp_top, comp_bottom = cmim(cell, comp_x, cap_y, COMP_CAP, COMP_CAP)

    ground_x = load_x + 2.0
    via_stack(cell, ground_x, LOGIC.y_vss, 1, 5)
    rect(cell, METAL5, ground_x - 0.41, LOGIC.y_vss - 0.38, ground_x + 0.41, load_bottom[1] + 0.1)

    join_x = load_bottom[2] + 0.7
    y_vgw = LOGIC.track_y(track_of("VGW"))
    via_stack(cell, join_x, y_vgw, 2, 6, lower=False)
    rect(cell, METAL5, join_x - 0.41, y_vgw - 0.41, comp_bottom[0] + 0.1, y_vgw + 0.41)
    rect(cell, TOPMETAL1, load_top[2] - 1.0, y_vgw - 0.82, join_x + 0.82, y_vgw + 0.82)
    LOGIC.reach(("all", "VGW"), join_x)

    zero_y = (bottom_head[1] + bottom_head[3]) / 2
    via_stack(cell, zero_centre, zero_y, 1, 6)
    rect(cell, TOPMETAL1, comp_top[2] - 1.0, zero_y - 0.82, zero_centre + 0.82, zero_y + 0.82)

    # PMOS ROW
    LOGIC.place(cell, AMP_OUTPUT, join_x + 1.5, "pmos", scope, track_of)
    load_width = Rows.width(AMP_LOAD)
    end = max(end, LOGIC.place(cell, AMP_LOAD, (pair_x + end - load_width) / 2, "pmos", scope, track_of))
    return x, end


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
        top = LOGIC.track_y(LOGIC_TRACKS.index(net))
        rect(cell, METAL3, x - 0.1, bottom - 0.145, x + 0.1, top + 0.145)
        cut(cell, x, top, 2)
        LOGIC.reach(("all", net), x)
    rect(cell, METAL1, GROUND_STRAP - 0.08, MIRRORS[0].y_vss, GROUND_STRAP + 0.08, LOGIC.y_vss)

    # CASCODE LOGIC
    scope = lambda net: "all"
    track_of = LOGIC_TRACKS.index
    end = LOGIC.place(cell, LOGIC_PMOS, LEFT, "pmos", scope, track_of)
    end = max(end, LOGIC.place(cell, LOGIC_NMOS[:-1], LEFT, "nmos", scope, track_of))

    # A grounded Metal1 line keeps XMCI's VBNC gate column off XDWN's VGW strip.
    LOGIC.rise(cell, end, LOGIC.y_vss, LOGIC.track_y(track_of("VGW") + 1))
    end = LOGIC.place(cell, LOGIC_NMOS[-1:], end + Rows.GAP, "nmos", scope, track_of)
    amplifier = build_amplifier(cell, end + 0.5, scope, track_of)
    for index, net in enumerate(LOGIC_TRACKS):
        if net == "VSSA":
            LOGIC.rise(cell, GROUND_STRAP, LOGIC.y_vss, LOGIC.track_y(index))
            LOGIC.track(cell, index, GROUND_STRAP - 0.3, X_BUS + 0.3)
    LOGIC.rise(cell, SUPPLY_STRAP, LOGIC.y_vdd, LOGIC.track_y(LOGIC_TRACKS.index("VDDA")))
    LOGIC.reach(("all", "VDDA"), SUPPLY_STRAP)
    LOGIC.reach(("all", "X"), X_BUS)
    LOGIC.rails(cell, 0.3, WIDTH - 0.3)
    cut(cell, X_BUS, LOGIC.track_y(LOGIC_TRACKS.index("X")), 2)

    # UNIT ARRAY
    y, first = Y_UNITS, None
    for row in range(ARRAY_ROWS):
        tracks, y_vdd = unit_row(cell, row, y)
        if 0 < row < ARRAY_ROWS - 1:
            first = first or tracks
            last = tracks
        y = y_vdd + 0.9
    rect(cell, METAL3, GROUND_STRAP + 0.3, first["VBP"] - 0.145, GROUND_STRAP + 0.5, last["VBP"] + 0.145)
    rect(cell, METAL3, X_BUS - 0.1, LOGIC.track_y(LOGIC_TRACKS.index("X")) - 0.145, X_BUS + 0.1, last["X"] + 0.145)
    label(cell, 3, "VBP", GROUND_STRAP + 0.4, first["VBP"])
    for x in (1.2, WIDTH - 1.2):
        rect(cell, METAL1, x - 0.08, LOGIC.y_vdd, x + 0.08, y_vdd)
    rect(cell, NWELL, 0.0, LOGIC.y_vdd, WIDTH, y_vdd + 0.8)

    # LOGIC TRACKS
    for (_, net), (low, high) in LOGIC.spans.items():
        if net == "VSSA":
            continue
        index = LOGIC_TRACKS.index(net)
        LOGIC.track(cell, index, low - 0.3, high + 0.3)
        if net in LOGIC_PORTS:
            label(cell, 2, net, low - 0.1, LOGIC.track_y(index))

    label(cell, 1, "VDDA", 2.0, LOGIC.y_vdd)
    label(cell, 1, "VSSA", 2.0, LOGIC.y_vss)
    return library, amplifier


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/hantic_isrc.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    library, amplifier = build()
    library.write_gds(out)
    (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
    print(f"wrote {out}: {x1 - x0:.2f} x {y1 - y0:.2f} um; amplifier x {amplifier[0]:.1f} to {amplifier[1]:.1f} um")
