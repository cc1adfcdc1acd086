"""Layout of hantic_isrc: the PMOS unit array over the cascode logic over the NMOS sink mirror."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).parent))
from prims import METAL1, METAL2, METAL3, NWELL, PSD, Mos, Rows, cut, label, rect, tap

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
DRIVER_W = 8.0                  # XDWN, the tallest logic nmos
SITE_GAP = 1.1                  # unit gate column to the next unit's first strip
REGULATOR_ROOM = 40.0           # left free beside the X node for the regulation amplifier
LEFT = 4.0                      # devices start right of the edge straps

# UNIT ARRAY
# Unit 33 sits in the middle; the two spare core sites and the ring are dummies.
CENTRE = (UNIT_ROWS // 2 + 1, UNIT_COLUMNS // 2 + 1)
SPARES = {(CENTRE[0], 1), (CENTRE[0], UNIT_COLUMNS)}
UNIT_TRACKS = ["VBP", "U33", "X"]
UNIT_PITCH_X = UNIT_FINGERS * (0.38 + UNIT_L) + 0.55 + SITE_GAP
UNIT_PITCH_Y = 0.8 + 1.0 + 1.2 + UNIT_W / UNIT_FINGERS + 0.9 + 0.9

# LOGIC ROWS, TRACKS BOTTOM TO TOP
LOGIC_TRACKS = ["VSSA", "Y", "VSSA", "GRD", "RB", "RUN", "VBNC", "VDDA", "PB", "P", "GWD", "VBPC", "NIN", "NA",
                "U33", "VSSA", "X", "VSSA"]
LOGIC_PMOS = [
    ("MWD", WRITE_DUMMY_W, 0.13, WRITE_DUMMY_FINGERS, ["X", "VSSA"] * (WRITE_DUMMY_FINGERS // 2) + ["X"], "GWD"),
    ("MC33", 1.0, 0.13, 1, ["U33", "NIN"], "VBPC"),
    ("DWP", 0.6, 0.13, 1, ["VDDA", "GWD"], "PB"),
    ("IWP", 1.0, 0.13, 1, ["VDDA", "PB"], "P"),
    ("IRP", 1.0, 0.13, 1, ["VDDA", "RB"], "RUN"),
    ("DRP", 2.0, 0.13, 1, ["VBNC", "GRD"], "RUN"),
]
LOGIC_NMOS = [
    ("DWN", DRIVER_W, 0.13, 1, ["VBPC", "GWD"], "PB"),
    ("IWN", 0.5, 0.13, 1, ["VSSA", "PB"], "P"),
    ("MCI", 2.0, 0.5, 1, ["NA", "NIN"], "VBNC"),
    ("MRD", 2.0, 0.5, 1, ["VDDA", "Y"], "GRD"),
    ("IRN", 0.5, 0.13, 1, ["VSSA", "RB"], "RUN"),
    ("DRN", 1.0, 0.13, 1, ["VBNC", "GRD"], "RB"),
    ("DRD", 0.3, 0.5, 1, ["VSSA", "GRD"], "RUN"),
]
LOGIC_PORTS = ["Y", "VBNC", "RUN", "P", "VBPC", "X"]
SHIELD = LOGIC_TRACKS.index("X") - 1                 # the grounded track that the write dummy drains to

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
LOGIC = Rows(y_vss=Y_LOGIC, nmos_depth=DRIVER_W, tracks=len(LOGIC_TRACKS), pmos_height=WRITE_DUMMY_W / WRITE_DUMMY_FINGERS)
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
    used = {"VBP": [], "X": [], "U33": []}
    for column in range(ARRAY_COLUMNS):
        x = LEFT + column * UNIT_PITCH_X
        unit = Mos(cell, "pmos", x, y_pmos, UNIT_W, UNIT_L, UNIT_FINGERS, gate_side=-1, implants=False)
        core = 0 < row < ARRAY_ROWS - 1 and 0 < column < ARRAY_COLUMNS - 1 and (row, column) not in SPARES
        drains = unit.strips[1::2]
        for strip in unit.strips[0::2]:
            rect(cell, METAL1, strip - 0.08, unit.y1, strip + 0.08, y_vdd)
        if not core:
            # dummy: gate and drain tied to VDDA, dropped by LVS
            for strip in drains:
                rect(cell, METAL1, strip - 0.08, unit.y1, strip + 0.08, y_vdd)
            rect(cell, METAL1, unit.gate_x - 0.08, unit.gate_y, unit.gate_x + 0.08, y_vdd)
            continue
        net = "U33" if (row, column) == CENTRE else "X"
        for strip in drains:
            stub(cell, strip, tracks[net], unit.y0)
            used[net].append(strip)
        stub(cell, unit.gate_x, tracks["VBP"], unit.gate_y)
        used["VBP"].append(unit.gate_x)

    # tracks, Metal3 buses at the edges
    if used["VBP"]:
        rect(cell, METAL2, GROUND_STRAP + 0.1, tracks["VBP"] - 0.13, max(used["VBP"]) + 0.3, tracks["VBP"] + 0.13)
        rect(cell, METAL2, min(used["X"]) - 0.3, tracks["X"] - 0.13, X_BUS + 0.3, tracks["X"] + 0.13)
        cut(cell, GROUND_STRAP + 0.4, tracks["VBP"], 2)
        cut(cell, X_BUS, tracks["X"], 2)
    if used["U33"]:
        x = used["U33"][0]
        rect(cell, METAL2, x - 0.3, tracks["U33"] - 0.13, x + 0.3, tracks["U33"] + 0.13)
        cut(cell, x, tracks["U33"], 2)
        rect(cell, METAL3, x - 0.1, LOGIC.track_y(LOGIC_TRACKS.index("U33")) - 0.145, x + 0.1, tracks["U33"] + 0.145)
        cut(cell, x, LOGIC.track_y(LOGIC_TRACKS.index("U33")), 2)
        LOGIC.reach(("all", "U33"), x)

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
    track_of = lambda net: SHIELD if net == "VSSA" else LOGIC_TRACKS.index(net)
    end = LOGIC.place(cell, LOGIC_PMOS, LEFT, "pmos", scope, track_of)
    end = max(end, LOGIC.place(cell, LOGIC_NMOS, LEFT, "nmos", scope, track_of))
    regulator = (end, LOGIC.y_vss, end + REGULATOR_ROOM, LOGIC.y_vdd)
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
        if net in ("X", "Y"):
            high = max(high, regulator[2])                 # shielded X and Y reach the amplifier's room
        LOGIC.track(cell, index, low - 0.3, high + 0.3)
        if net in LOGIC_PORTS:
            label(cell, 2, net, low - 0.1, LOGIC.track_y(index))

    label(cell, 1, "VDDA", 2.0, LOGIC.y_vdd)
    label(cell, 1, "VSSA", 2.0, LOGIC.y_vss)
    return library, regulator


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/hantic_isrc.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    library, regulator = build()
    library.write_gds(out)
    x0, y0, x1, y1 = regulator
    print(f"wrote {out}: {WIDTH:.2f} um wide; amplifier room x {x0:.1f} to {x1:.1f}, y {y0:.1f} to {y1:.1f} um")
