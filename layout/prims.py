"""Layout primitives for IHP SG13G2: sg13_lv MOS, taps, cap_cmim, vias and labels, drawn with gdstk."""

import gdstk

GRID = 0.005

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
VMIM = (129, 0)

METALS = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5, 6: TOPMETAL1}
VIAS = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4, 5: TOPVIA1}
TEXT_DATATYPE = 25

# RULES
CONT_SIZE = 0.16
CONT_SPACE = 0.18
CONT_IN_ACTIV = 0.07
CONT_TO_GATE = 0.11
CONT_ON_POLY_TO_ACTIV = 0.14
POLY_ENDCAP = 0.18
POLY_OVER_CONT = 0.07
M1_ENDCAP = 0.05
VIA_SIZE = 0.19
VIA_ENDCAP = 0.05
TOPVIA_SIZE = 0.42
TOPVIA_IN_M5 = 0.10
TOPVIA_IN_TM1 = 0.42
TM1_MIN = 1.64
PSD_OVER_ACTIV = 0.18
PSD_OVER_GATE = 0.30
NWELL_OVER_ACTIV = 0.31
MIM_IN_M5 = 0.60
VMIM_IN_MIM = 0.36
VMIM_SPACE = 0.84


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def label(cell, metal, text, x, y):
    """A port label on the metal's own layer with datatype 25, which Magic reads as a port."""
    layer = METALS[metal][0]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=TEXT_DATATYPE))


def contact_positions(low, high):
    """Starts of the contacts along an Activ span [low, high], as the kit's PCells space them."""
    pitch = CONT_SIZE + CONT_SPACE
    count = max(1, int((high - low - 2 * CONT_IN_ACTIV + CONT_SPACE) / pitch + 1e-6))
    first = low + CONT_IN_ACTIV + snap((high - low - 2 * CONT_IN_ACTIV - count * CONT_SIZE - (count - 1) * CONT_SPACE) / 2)
    return [first + index * pitch for index in range(count)]


def contact_column(cell, x, y0, y1):
    for y in contact_positions(y0, y1):
        rect(cell, CONT, x - CONT_SIZE / 2, y, x + CONT_SIZE / 2, y + CONT_SIZE)


def contact_row(cell, y, x0, x1):
    for x in contact_positions(x0, x1):
        rect(cell, CONT, x, y - CONT_SIZE / 2, x + CONT_SIZE, y + CONT_SIZE / 2)


def via(cell, x, y, metal, lower=True, across=False):
    """One via from metal to metal + 1 with its pads. The pads of Metal2 and up are long enough for their
    0.144 um2 and run along y, or along x with across=True; lower=False leaves the lower pad to a wire."""
    if metal == 5:
        half = TOPVIA_SIZE / 2
        rect(cell, TOPVIA1, x - half, y - half, x + half, y + half)
        m5 = half + TOPVIA_IN_M5 + 0.1
        if lower:
            rect(cell, METAL5, x - m5, y - m5, x + m5, y + m5)
        tm1 = max(TM1_MIN, TOPVIA_SIZE + 2 * TOPVIA_IN_TM1) / 2
        rect(cell, TOPMETAL1, x - tm1, y - tm1, x + tm1, y + tm1)
        return
    half = VIA_SIZE / 2
    rect(cell, VIAS[metal], x - half, y - half, x + half, y + half)
    pad = half + VIA_ENDCAP
    for layer in (metal, metal + 1):
        if layer == metal and not lower:
            continue
        long = pad if layer == 1 else 0.38
        dx, dy = (long, pad) if across else (pad, long)
        rect(cell, METALS[layer], x - dx, y - dy, x + dx, y + dy)


def cut(cell, x, y, metal):
    """A bare via square, for a via whose pads are wires already."""
    half = VIA_SIZE / 2
    rect(cell, VIAS[metal], x - half, y - half, x + half, y + half)


def via_stack(cell, x, y, bottom, top, lower=True, across=False):
    for metal in range(bottom, top):
        via(cell, x, y, metal, lower=lower or metal > bottom, across=across)


class Mos:
    """An sg13_lv nmos or pmos with vertical gates, after the kit's nmos_code.py and pmos_code.py.

    The Activ spans [y, y + w/ng]. Gates leave the Activ on the side `gate_side` (-1 below, +1
    above), where a poly bar joins them to a contacted pad at `gate_x`, one column right of the last
    strip. `strips` are the centres of the source and drain Metal1 strips, left to right.
    """

    def __init__(self, cell, kind, x, y, w, l, ng=1, gate_side=-1, implants=True, halves=None):
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        finger = snap(w / ng)
        self.y0, self.y1 = y, y + finger
        pitch = CONT_SIZE + 2 * CONT_TO_GATE + l
        self.strips = [snap(x + index * pitch) for index in range(ng + 1)]
        self.gates = [snap(x + CONT_SIZE / 2 + CONT_TO_GATE + index * pitch) for index in range(ng)]
        self.gate_x = snap(self.strips[-1] + 0.55)
        self.gate_side = gate_side

        # ACTIVE AND STRIPS
        x0 = self.strips[0] - CONT_SIZE / 2 - CONT_IN_ACTIV
        x1 = self.strips[-1] + CONT_SIZE / 2 + CONT_IN_ACTIV
        self.activ = rect(cell, ACTIV, x0, self.y0, x1, self.y1)
        for strip, half in zip(self.strips, halves or [None] * len(self.strips)):
            if half is None:
                contact_column(cell, strip, self.y0, self.y1)
                rect(cell, METAL1, strip - CONT_SIZE / 2, self.y0, strip + CONT_SIZE / 2, self.y1)
                continue
            # A half strip keeps only the contacts on its own side of the middle, so two strips
            # that leave the device in opposite directions run side by side nowhere.
            middle = (self.y0 + self.y1) / 2
            kept = [y for y in contact_positions(self.y0, self.y1)
                    if (y + CONT_SIZE / 2 < middle) == (half == "low")]
            for y in kept:
                rect(cell, CONT, strip - CONT_SIZE / 2, y, strip + CONT_SIZE / 2, y + CONT_SIZE)
            if half == "low":
                rect(cell, METAL1, strip - CONT_SIZE / 2, self.y0, strip + CONT_SIZE / 2, kept[-1] + CONT_SIZE + M1_ENDCAP)
            else:
                rect(cell, METAL1, strip - CONT_SIZE / 2, kept[0] - M1_ENDCAP, strip + CONT_SIZE / 2, self.y1)

        # GATES, BAR AND PAD
        edge = self.y0 if gate_side < 0 else self.y1
        far = self.y1 + POLY_ENDCAP if gate_side < 0 else self.y0 - POLY_ENDCAP
        pad_near = edge + gate_side * 0.15
        pad_far = edge + gate_side * 0.45
        for gate in self.gates:
            rect(cell, GATPOLY, gate, far, gate + l, pad_far)
        rect(cell, GATPOLY, self.gates[0], pad_near, self.gate_x + 0.15, pad_far)
        rect(cell, GATPOLY, self.gate_x - 0.15, pad_near, self.gate_x + 0.15, pad_far)
        self.gate_y = snap((pad_near + pad_far) / 2)
        rect(cell, CONT, self.gate_x - 0.08, self.gate_y - 0.08, self.gate_x + 0.08, self.gate_y + 0.08)
        rect(cell, METAL1, self.gate_x - 0.13, self.gate_y - 0.13, self.gate_x + 0.13, self.gate_y + 0.13)

        if kind == "pmos" and implants:
            low = min(self.y0 - PSD_OVER_GATE, pad_far - 0.1)
            high = max(self.y1 + PSD_OVER_GATE, pad_far + 0.1)
            rect(cell, PSD, x0 - PSD_OVER_ACTIV, low, max(x1 + PSD_OVER_ACTIV, self.gate_x + 0.35), high)
            rect(cell, NWELL, x0 - NWELL_OVER_ACTIV, self.y0 - NWELL_OVER_ACTIV,
                 x1 + NWELL_OVER_ACTIV, self.y1 + NWELL_OVER_ACTIV)

    def far_edge(self):
        return self.y1 if self.gate_side < 0 else self.y0

    def near_edge(self):
        return self.y0 if self.gate_side < 0 else self.y1


def tap(cell, kind, x0, x1, y, height=0.36):
    """A substrate (ptap) or n-well (ntap) tie strip centred on y with one contact row and Metal1 over it.
    An ntap needs its NWell from the caller, 0.24 um or more beyond the strip."""
    rect(cell, ACTIV, x0, y - height / 2, x1, y + height / 2)
    contact_row(cell, y, x0, x1)
    rect(cell, METAL1, x0, y - height / 2, x1, y + height / 2)
    if kind == "ptap":
        rect(cell, PSD, x0 - PSD_OVER_ACTIV, y - height / 2 - PSD_OVER_ACTIV,
             x1 + PSD_OVER_ACTIV, y + height / 2 + PSD_OVER_ACTIV)


def cmim(cell, x, y, w, l):
    """A cap_cmim of w by l with its corner at (x, y), after the kit's cmim_code.py.
    Returns the TopMetal1 (first terminal) and Metal5 boxes."""
    pitch = TOPVIA_SIZE + VMIM_SPACE
    count_x = int((w - 2 * VMIM_IN_MIM + VMIM_SPACE) / pitch + 1e-6)
    count_y = int((l - 2 * VMIM_IN_MIM + VMIM_SPACE) / pitch + 1e-6)
    offset_x = snap((w - (count_x * pitch - VMIM_SPACE + 2 * VMIM_IN_MIM)) / 2)
    offset_y = snap((l - (count_y * pitch - VMIM_SPACE + 2 * VMIM_IN_MIM)) / 2)
    for row in range(count_y):
        for column in range(count_x):
            vx = x + VMIM_IN_MIM + offset_x + column * pitch
            vy = y + VMIM_IN_MIM + offset_y + row * pitch
            rect(cell, VMIM, vx, vy, vx + TOPVIA_SIZE, vy + TOPVIA_SIZE)
    rect(cell, MIM, x, y, x + w, y + l)
    bottom = rect(cell, METAL5, x - MIM_IN_M5, y - MIM_IN_M5, x + w + MIM_IN_M5, y + l + MIM_IN_M5)
    reach = VMIM_IN_MIM - TOPVIA_IN_TM1
    top = rect(cell, TOPMETAL1, x + reach + offset_x, y + reach + offset_y,
               x + w - reach - offset_x, y + l - reach - offset_y)
    return top, bottom


class Rows:
    """A pmos row over a channel of Metal2 tracks over an nmos row, each row with its rail and tap.

    Pmos terminals drop to their track on Metal3 and nmos ones rise on Metal1, so the two rows never
    cross. VDDA strips of the pmos row run up to its rail and VSSA strips of the nmos row down to theirs.
    `spans` gathers the x extent of every (scope, net) that reached a track.
    """

    TRACK_WIDTH = 0.26
    RAIL_WIDTH = 1.0
    GAP = 0.55          # gate column to the next device's first strip

    def __init__(self, y_vss, nmos_depth, tracks, pmos_height, pitch=0.5):
        self.pitch = pitch
        self.y_vss = y_vss
        self.y_nmos = y_vss + self.RAIL_WIDTH / 2 + 1.0 + nmos_depth     # top edge of every nmos
        self.y_track = self.y_nmos + 1.2
        self.y_stack = self.y_track + (tracks - 1) * pitch + 0.9         # pmos Metal1 to Metal3 drops
        self.y_pmos = self.y_stack + 1.0                                  # bottom edge of every pmos
        self.pmos_height = pmos_height
        self.y_vdd = self.y_pmos + pmos_height + 0.9
        self.away_y = {"pmos": self.y_pmos + 3.4, "nmos": y_vss + 1.0}
        self.spans = {}

    def track_y(self, index):
        return self.y_track + index * self.pitch

    def reach(self, key, x):
        low, high = self.spans.get(key, (x, x))
        self.spans[key] = (min(low, x), max(high, x))

    @classmethod
    def width(cls, devices):
        return sum(fingers * (2 * CONT_TO_GATE + CONT_SIZE + l) + 2 * cls.GAP for _, _, l, fingers, _, _ in devices)

    def place(self, cell, devices, x, kind, scope, track_of, away=None, split=(), grounds=()):
        """Devices are (name, w, l, fingers, nets of the strips left to right, gate net).

        Strips of the net `away` leave on the far side of their row, on Metal1 to a bus of their own at
        `away_y[kind]`. Devices named in `split` get half strips (see `guard`).
        """
        for name, w, l, fingers, nets, gate in devices:
            halves = None
            if name in split:
                far, near = ("high", "low") if kind == "pmos" else ("low", "high")
                halves = [far if net == away else near for net in nets]
            if kind == "pmos":
                device = Mos(cell, "pmos", x, self.y_pmos, w, l, fingers, gate_side=-1, implants=False, halves=halves)
            else:
                device = Mos(cell, "nmos", x, self.y_nmos - w / fingers, w, l, fingers, gate_side=+1, halves=halves)
            columns = list(zip(device.strips, nets)) + [(device.gate_x, gate)]
            for column, (cx, net) in enumerate(columns):
                is_gate = column == len(columns) - 1
                start = device.gate_y if is_gate else (device.y0 if kind == "pmos" else device.y1)
                if net is None:
                    continue
                if net == away and not is_gate:
                    self.leave(cell, cx, device, kind)
                    continue
                if kind == "pmos" and net == "VDDA":
                    rect(cell, METAL1, cx - 0.08, start if is_gate else device.y1, cx + 0.08, self.y_vdd)
                    continue
                if kind == "nmos" and net == "VSSA":
                    rect(cell, METAL1, cx - 0.08, self.y_vss, cx + 0.08, start if is_gate else device.y0)
                    continue
                if is_gate and name in split:
                    self.guard(cell, device, kind, nets, gate, away, track_of, grounds)
                y = self.track_y(track_of(net))
                if kind == "pmos":
                    rect(cell, METAL1, cx - 0.08, self.y_stack, cx + 0.08, start)
                    self.drop(cell, cx, y)
                else:
                    self.rise(cell, cx, start, y)
                self.reach((scope(net), net), cx)
            x = device.gate_x + self.GAP
        return x

    def leave(self, cell, x, device, kind):
        """Metal1 from a strip away from the channel to its bus, and a cut onto the bus."""
        y = self.away_y[kind]
        if kind == "pmos" and y > device.y1:
            rect(cell, METAL1, x - 0.08, device.y1 - 0.1, x + 0.08, y)
        if kind == "nmos":
            rect(cell, METAL1, x - 0.08, y, x + 0.08, device.y0 + 0.1)
        rect(cell, METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        cut(cell, x, y, 1)
        self.reach(("away", kind), x)

    def guard(self, cell, device, kind, nets, gate, away, track_of, grounds):
        """A grounded wire in the away strip's column on the channel side, between the device's other
        strip and its gate, to the first grounded track past the shorter of the two."""
        x = device.strips[nets.index(away)]
        beside = [track_of(net) for net in nets if net != away] + [track_of(gate)]
        if kind == "pmos":
            index = max(g for g in grounds if g < max(beside))
            y = self.track_y(index)
            rect(cell, METAL3, x - 0.10, y - 0.145, x + 0.10, self.y_stack - 0.155)
            cut(cell, x, y, 2)
        else:
            index = min(g for g in grounds if g > min(beside))
            y = self.track_y(index)
            rect(cell, METAL1, x - 0.08, (device.y0 + device.y1) / 2 + 0.1, x + 0.08, y)
            rect(cell, METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
            cut(cell, x, y, 1)

    def drop(self, cell, x, y):
        """Metal1 to Metal3 under the pmos row, then Metal3 down to the track at y."""
        rect(cell, METAL1, x - 0.105, self.y_stack - 0.145, x + 0.105, self.y_stack + 0.145)
        cut(cell, x, self.y_stack, 1)
        rect(cell, METAL2, x - 0.13, self.y_stack - 0.445, x + 0.13, self.y_stack + 0.145)
        cut(cell, x, self.y_stack - 0.30, 2)
        rect(cell, METAL3, x - 0.10, y - 0.145, x + 0.10, self.y_stack - 0.155)
        cut(cell, x, y, 2)

    def rise(self, cell, x, start, y):
        """Metal1 up from an nmos terminal (or the substrate rail) to the track at y."""
        rect(cell, METAL1, x - 0.08, start, x + 0.08, y)
        rect(cell, METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        cut(cell, x, y, 1)

    def track(self, cell, index, x0, x1):
        y = self.track_y(index)
        x1 = max(x1, x0 + 0.6)                                # Metal2 area
        rect(cell, METAL2, x0, y - self.TRACK_WIDTH / 2, x1, y + self.TRACK_WIDTH / 2)

    def rails(self, cell, x0, x1):
        tap(cell, "ptap", x0, x1, self.y_vss)
        rect(cell, METAL1, x0, self.y_vss - self.RAIL_WIDTH / 2, x1, self.y_vss + self.RAIL_WIDTH / 2)
        tap(cell, "ntap", x0, x1, self.y_vdd)
        rect(cell, METAL1, x0, self.y_vdd - self.RAIL_WIDTH / 2, x1, self.y_vdd + self.RAIL_WIDTH / 2)
        rect(cell, PSD, x0 - 0.3, self.y_pmos - 0.6, x1 + 0.3, self.y_pmos + self.pmos_height + 0.3)
        rect(cell, NWELL, x0 - 0.3, self.y_pmos - 0.6, x1 + 0.3, self.y_vdd + 0.8)


# RPPD LAYERS AND RULES
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
SAL_OVER_POLY = 0.20
SAL_TO_CONT = 0.20
RPPD_PSD_OVER = 0.18


def rppd(cell, x, y, w, l):
    """A straight rppd (b=0) with its body [x, x + w] by [y, y + l], after the kit's rppd_code.py.

    Each head gets one square contact rather than the PCell's contact bar (CntB.h1). EXTBlock is
    drawn over the body and both heads. Returns the Metal1 boxes of the bottom and top heads.
    """
    head = SAL_TO_CONT + CONT_SIZE + POLY_OVER_CONT
    rect(cell, POLYRES, x, y, x + w, y + l)
    rect(cell, SALBLOCK, x - SAL_OVER_POLY, y, x + w + SAL_OVER_POLY, y + l)
    rect(cell, EXTBLOCK, x - SAL_OVER_POLY, y, x + w + SAL_OVER_POLY, y + l)
    rect(cell, PSD, x - RPPD_PSD_OVER, y, x + w + RPPD_PSD_OVER, y + l)
    heads = []
    for edge, direction in ((y, -1), (y + l, +1)):
        far = edge + direction * head
        rect(cell, GATPOLY, x, edge, x + w, far)
        cover = far + direction * RPPD_PSD_OVER
        rect(cell, PSD, x - RPPD_PSD_OVER, edge, x + w + RPPD_PSD_OVER, cover)
        rect(cell, EXTBLOCK, x - RPPD_PSD_OVER, edge, x + w + RPPD_PSD_OVER, cover)
        near = edge + direction * SAL_TO_CONT
        centre = x + w / 2
        rect(cell, CONT, centre - CONT_SIZE / 2, near, centre + CONT_SIZE / 2, near + direction * CONT_SIZE)
        heads.append(rect(cell, METAL1, x + POLY_OVER_CONT - M1_ENDCAP, near - direction * POLY_OVER_CONT,
                          x + w - POLY_OVER_CONT + M1_ENDCAP, near + direction * (CONT_SIZE + POLY_OVER_CONT)))
    return heads
