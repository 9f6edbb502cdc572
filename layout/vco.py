# ----------------------------------------------------------------------------
# vco.py: oscillator and band bank layout
# ----------------------------------------------------------------------------
# Run from the project root with the kit's KLayout setup, so that SG13_dev loads:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vco.py

import os
import struct
import zlib

import pya

PDK = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
GDS = "build/layout/vco.gds"
PNG = "doc/plots/vco_layout.png"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
    "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5"]

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("vco")
shapes = {name: pya.Region() for name in LAYERS}
stdcells = pya.Layout()
stdcells.read(PDK + "/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")


def um(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    shapes[layer].insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def hline(layer, y, x1, x2, width=0.3):
    rect(layer, x1, y - width / 2, x2, y + width / 2)


def vline(layer, x, y1, y2, width=0.3):
    rect(layer, x - width / 2, y1, x + width / 2, y2)


def cut(layer, x, y, size=0.19):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, low, high, pad=0.4):
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last):
        cut("V%d" % (level + 1), x, y)
    for level in range(first, last + 1):
        side = 0.31 if level == 0 else pad
        rect(METALS[level], x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def pcell(name, x, y, rotation=0, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    trans = pya.Trans(rotation, False, um(x), um(y))
    top.insert(pya.CellInstArray(cell.cell_index(), trans))
    return cell, trans


def cell_boxes(cell, trans, layer):
    index = layout.find_layer(*LAYERS[layer])
    found = [shape.bbox().transformed(trans) for shape in cell.each_shape(index)] if index is not None else []
    return sorted({(b.left, b.bottom, b.right, b.top) for b in found})


def label(layer, text, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 25)).insert(pya.Text(text, um(x), um(y)))
    top.shapes(layout.layer(number, 2)).insert(pya.Box(um(x - 0.1), um(y - 0.1), um(x + 0.1), um(y + 0.1)))


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

class Mos:
    # m copies of one PCell side by side, their strips and gates read back

    def __init__(self, kind, x, y, w, l, ng=1, m=1, gate="top", gap=0.4):
        self.gate, self.y, self.finger = gate, y, w / ng
        self.strips, self.polys, self.right = [], [], x
        for _ in range(m):
            cell, trans = pcell(kind, self.right, y, w="%gu" % w, l="%gu" % l, ng=ng)
            strips = [b for b in cell_boxes(cell, trans, "M1") if b[1] == um(y)]
            self.strips.append(sorted(set(strips)))
            self.polys += cell_boxes(cell, trans, "GatPoly")
            self.right = max(b[2] for b in cell_boxes(cell, trans, "Activ")) / 1000 + gap
        self.left, self.right = x, self.right - gap
        self.top = y + self.finger
        if kind == "pmos":
            rect("pSD", self.left - 0.18, y - 0.3, self.right + 0.18, self.top + 0.3)

    def pick(self, parity, swap=False):
        chosen = []
        for strips in self.strips:
            chosen += [s for index, s in enumerate(strips) if (index % 2 == parity) != swap]
        return [((s[0] + s[2]) / 2000) for s in chosen]

    def sources(self, swap=False):
        return self.pick(0, swap)

    def drains(self, swap=False):
        return self.pick(1, swap)

    def gate_bar(self, left=0.0, right=0.0):
        up = self.gate == "top"
        edge = self.top if up else self.y
        sign = 1 if up else -1
        x1 = min(p[0] for p in self.polys) / 1000
        x2 = max(p[2] for p in self.polys) / 1000
        rect("GatPoly", x1 - 0.05, edge + sign * 0.10, x2 + 0.05, edge + sign * 0.50)
        if x2 - x1 < 0.30:
            middle = (x1 + x2) / 2
            rect("GatPoly", middle - 0.15, edge + sign * 0.10, middle + 0.15, edge + sign * 0.50)
        centre = edge + sign * 0.31
        for poly in self.polys:
            cut("Cont", (poly[0] + poly[2]) / 2000, centre, 0.16)
        rect("M1", x1 - 0.1 - left, centre - 0.13, x2 + 0.1 + right, centre + 0.13)
        return centre

    def drain_bar(self, y=None, swap=False, left=0.0, right=0.0):
        y = self.y + self.finger / 2 if y is None else y
        xs = self.drains(swap)
        for x in xs:
            rect("M1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
            cut("V1", x, y)
        hline("M2", y, min(xs) - 0.15 - left, max(xs) + 0.15 + right, 0.3)
        return y

    def sources_to(self, target, swap=False):
        for x in self.sources(swap):
            edge = self.y if target < self.y else self.top
            rect("M1", x - 0.08, edge, x + 0.08, target)

    def source_bar(self, y=None, swap=False, left=0.0, right=0.0):
        up = self.gate == "top"
        y = (self.y - 0.31 if up else self.top + 0.31) if y is None else y
        xs = self.sources(swap)
        self.sources_to(y, swap)
        rect("M1", min(xs) - 0.08 - left, y - 0.13, max(xs) + 0.08 + right, y + 0.13)
        return y


def via1_on(x, y):
    cut("V1", x, y)
    rect("M2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def drop(x, y_from, y_to, track=None):
    vline("M2", x, min(y_from, y_to) - 0.15, max(y_from, y_to) + 0.15)
    if track is not None:
        cut("V2", x, track)


# ----------------------------------------------------------------------------
# Floor plan (um)
# ----------------------------------------------------------------------------
# Rows from the bottom: vss rail, NMOS, channel with the ring bus, PMOS, vdd
# rail, band bank, band lines, vss rail. The bias block sits left of the four
# ring slices and the output buffers right of them.

VSS_RAIL     = (-1.0, 1.0)
VDD_RAIL     = (23.4, 25.4)
NWELL_BOTTOM = 15.6
TRACK        = [8.9 + 0.8 * k for k in range(9)]
Q_TRACK      = TRACK[1::2]
DUMMIES      = [Q_TRACK[0] - 1.6, Q_TRACK[-1] + 1.6]

SN_TOP, N_BOTTOM, N_TOP      = 4.6, 5.8, 7.8
P_BOTTOM, P_TOP, SP_BOTTOM   = 16.4, 18.4, 19.6
VBN_Y, VBP_Y                 = SN_TOP + 0.31, SP_BOTTOM - 0.31
N_SOURCE_Y, P_SOURCE_Y       = N_BOTTOM - 0.31, P_TOP + 0.31
EN_Y, ENB_Y                  = 22.95, 1.4

PITCH        = 29.6
UNIT         = 4.5
BANK_Y       = 26.4
BANK_OFFSET  = 1.3
BAND_Y       = [BANK_Y + 6 * UNIT + 0.6 + 0.7 * bit for bit in range(5)]
TOP_RAIL     = (BAND_Y[-1] + 0.6, BAND_Y[-1] + 2.6)

LEFT_STRAP   = (0.0, 2.0)
BIAS_X       = 3.2


# ----------------------------------------------------------------------------
# Bias block
# ----------------------------------------------------------------------------
# Gates face the channel, drains drop to their net's track, and sources go to
# the rail except in the tuning stack.

BIAS_TRACK = {"vc": TRACK[0], "enb": TRACK[1], "ibias": TRACK[2], "vbn": TRACK[3],
              "vf": TRACK[4], "vt": TRACK[5], "vbp": TRACK[6], "en": TRACK[7]}
track_span = {net: [] for net in BIAS_TRACK}
nmos_drops = []


def to_track(net, x, y_pin, nmos, gate=False):
    if gate:
        cut("V1", x, y_pin)
    drop(x, y_pin, BIAS_TRACK[net], BIAS_TRACK[net])
    track_span[net].append(x)
    if nmos:
        nmos_drops.append((x, min(y_pin, BIAS_TRACK[net]), max(y_pin, BIAS_TRACK[net])))


def clashes(x, y1, y2):
    return any(abs(x - ox) < 0.52 and y1 < oy2 + 0.3 and oy1 < y2 + 0.3 for ox, oy1, oy2 in nmos_drops)


def bias_group(kind, x, w, l, ng, m, drain, gate):
    nmos = kind == "nmos"
    diode = gate == drain
    origin = x if diode else x + 0.8
    bottom = N_TOP - w / ng if nmos else P_BOTTOM
    device = Mos(kind, origin, bottom, w, l, ng, m, gate="top" if nmos else "bottom")
    gate_y = device.gate_bar(left=0.0 if diode else 0.8, right=0.35 if diode else 0.0)
    drain_y = device.drain_bar()
    device.sources_to(VSS_RAIL[1] if nmos else VDD_RAIL[0])
    drain_x = device.drains()[0]
    to_track(drain, drain_x, drain_y, nmos)
    if diode:
        cut("V1", drain_x, gate_y)
    else:
        to_track(gate, origin - 0.4, gate_y, nmos, gate=True)
    return device.right


# tuning stack
mtun_device = Mos("nmos", BIAS_X + 0.8, N_TOP - 4, 4, 0.5, 1, 1, gate="top")
gate_y = mtun_device.gate_bar(left=0.8)
to_track("vc", BIAS_X + 0.4, gate_y, True, gate=True)
tr_y = mtun_device.source_bar(left=0.6)
td_y = mtun_device.drain_bar(right=0.9)
mten_x = mtun_device.right + 1.2
mten_device = Mos("nmos", mten_x, N_TOP - 4, 4, 0.13, 1, 1, gate="top")
gate_y = mten_device.gate_bar(right=0.8)
to_track("en", mten_device.right + 0.4, gate_y, True, gate=True)
vt_y = mten_device.drain_bar()
to_track("vt", mten_device.drains()[0], vt_y, True)
td_source = mten_device.source_bar(left=0.8)
td_x = mten_x - 0.55
via1_on(td_x, td_source)
vline("M2", td_x, td_source - 0.15, td_y + 0.15)
tr_x = mtun_device.left - 0.3
via1_on(tr_x, tr_y)

# name      w     l     ng  m  drain    gate
nmos_groups = [
    ("Menn",  0.5,  0.13, 1,  1, "enb",   "en"),
    ("Mibx",  0.5,  0.13, 1,  1, "ibias", "enb"),
    ("Mib",   1,    0.5,  1,  1, "ibias", "ibias"),
    ("Mfix",  1,    0.5,  1,  2, "vf",    "ibias"),
    ("Mnx",   0.5,  0.13, 1,  1, "vbn",   "enb"),
    ("Mdn",   3,    0.26, 1,  2, "vbn",   "vbn"),
    ("Mcn",   3,    0.26, 1,  4, "vbp",   "vbn"),
]
pmos_groups = [
    ("Menp",  1,    0.13, 1,  1, "enb",   "en"),
    ("Mfx",   0.5,  0.13, 1,  1, "vf",    "en"),
    ("Mfd",   2,    0.5,  1,  2, "vf",    "vf"),
    ("Mfm",   2,    0.5,  1,  8, "vbn",   "vf"),
    ("Mtx",   0.5,  0.13, 1,  1, "vt",    "en"),
    ("Mtd",   2,    0.26, 1,  2, "vt",    "vt"),
    ("Mtm",   2,    0.26, 1,  4, "vbn",   "vt"),
    ("Mpx",   0.5,  0.13, 1,  1, "vbp",   "en"),
    ("Mdp",   6,    0.26, 2,  4, "vbp",   "vbp"),
]


def pmos_drops(x, l, drain, gate):
    first_drain = l + 0.53
    if gate == drain:
        return [(x + first_drain, drain)]
    return [(x + 0.8 + first_drain, drain), (x + 0.4, gate)]


x = mten_device.right + 2.0
for name, w, l, ng, m, drain, gate in nmos_groups:
    x = bias_group("nmos", x, w, l, ng, m, drain, gate) + 1.0
nmos_end = x

# PMOS groups step right until none of their drops meets an NMOS drop
x = BIAS_X
for name, w, l, ng, m, drain, gate in pmos_groups:
    while any(clashes(px, BIAS_TRACK[net], P_BOTTOM) for px, net in pmos_drops(x, l, drain, gate)):
        x += 0.2
    x = bias_group("pmos", x, w, l, ng, m, drain, gate) + 1.0
pmos_end = x

XR = max(nmos_end, pmos_end) + 3.5

# bias tracks, with the ports on the left edge
for net, xs in track_span.items():
    x1 = LEFT_STRAP[0] if net in ("vc", "ibias", "en") else min(xs) - 0.3
    x2 = max(xs) + 0.3
    if net in ("vbp", "en", "vbn", "enb"):
        x2 = XR - {"vbp": 2.4, "en": 1.8, "vbn": 1.2, "enb": 0.6}[net] + 0.3
    hline("M3", BIAS_TRACK[net], x1, x2, 0.3)
for net in ("vc", "ibias", "en"):
    label("M3", net, LEFT_STRAP[0] + 0.5, BIAS_TRACK[net])

# tuning resistor under the vss rail, tr end on the left
resistor = layout.create_cell("rppd", "SG13_dev", {"w": "1u", "l": "50u", "b": "0"})
head = min(cell_boxes(resistor, pya.Trans(1, False, 0, 0), "M1"))
resistor, trans = pcell("rppd", tr_x - (head[0] + head[2]) / 2000, -3.5 - (head[1] + head[3]) / 2000, 1,
                        w="1u", l="50u", b=0)
vss_head = max(cell_boxes(resistor, trans, "M1"))
via1_on(tr_x, -3.5)
vline("M2", tr_x, -3.65, tr_y + 0.15)
rect("M1", vss_head[0] / 1000, vss_head[1] / 1000, vss_head[2] / 1000, VSS_RAIL[0] + 0.2)

# ----------------------------------------------------------------------------
# Ring slices
# ----------------------------------------------------------------------------
# Slice i holds the X inverter and the Y latch half that drive q_i, with bank
# i over it. Every drop and riser spans the whole bus, so each node has the
# same crossings. The vss dummies outside q0 and q3 sit at the node pitch, so
# every track has the same two neighbours at the same spacing.

X_CENTRE, Y_CENTRE = 7.0, 22.6
RESET_X            = 14.0
RISER_X            = BANK_OFFSET + 5 * UNIT + 2.25
RISER_TOP          = BANK_Y - 0.59
RING_END           = XR + 4 * PITCH
BUFFER_X           = RING_END + 3.0
BLOCK_END          = BUFFER_X + 4.32 + 5.0

X_SIZES = {"sp": (54, 18), "p": (16, 8), "n": (8, 4), "sn": (27, 9)}
Y_SIZES = {"sp": (37.8, 18), "p": (11.2, 8), "n": (5.6, 4), "sn": (18.9, 9)}


def width_of(l, ng):
    return (ng + 1) * 0.3 + ng * (l + 0.08)


def inverter(x0, centre, sizes, net_in, net_out):
    def at(part, kind, bottom, gate):
        w, ng = sizes[part]
        return Mos(kind, x0 + centre - width_of(0.26, ng) / 2, bottom, w, 0.26, ng, 1, gate=gate)

    sp = at("sp", "pmos", SP_BOTTOM, "bottom")
    p = at("p", "pmos", P_BOTTOM, "bottom")
    n = at("n", "nmos", N_TOP - sizes["n"][0] / sizes["n"][1], "top")
    sn = at("sn", "nmos", SN_TOP - sizes["sn"][0] / sizes["sn"][1], "top")

    sp.gate_bar()
    sp.sources_to(VDD_RAIL[0])
    sp_drain = sp.drain_bar()
    sn.gate_bar()
    sn.sources_to(VSS_RAIL[1])
    sn_drain = sn.drain_bar()

    p_gate = p.gate_bar()
    p_drain = p.drain_bar(left=0.2, right=0.2)
    p.source_bar(P_SOURCE_Y)
    n_gate = n.gate_bar()
    n_drain = n.drain_bar(left=0.2, right=0.2)
    n.source_bar(N_SOURCE_Y)

    # starved rails
    x = x0 + centre
    vline("M2", x - 2.2, P_SOURCE_Y - 0.15, sp_drain + 0.15)
    cut("V1", x - 2.2, P_SOURCE_Y)
    vline("M2", x, sn_drain - 0.15, N_SOURCE_Y + 0.15)
    cut("V1", x, N_SOURCE_Y)

    # output and input drops across the bus
    vline("M2", x - 0.8, n_drain - 0.15, p_drain + 0.15)
    cut("V2", x - 0.8, Q_TRACK[net_out])
    vline("M2", x + 0.8, n_gate - 0.15, p_gate + 0.15)
    cut("V1", x + 0.8, n_gate)
    cut("V1", x + 0.8, p_gate)
    cut("V2", x + 0.8, Q_TRACK[net_in])


def reset_switch(x0, node):
    pmos = node in (1, 2)
    x = x0 + RESET_X
    if pmos:
        device = Mos("pmos", x, 20.4, 0.3, 0.13, 1, 1, gate="bottom")
        gate_y = device.gate_bar(left=0.9)
        device.sources_to(VDD_RAIL[0], swap=True)
        drain_y = device.drain_bar(swap=True)
        line_y, channel_edge = EN_Y, TRACK[0] - 0.15
    else:
        device = Mos("nmos", x, 3.0, 0.3, 0.13, 1, 1, gate="top")
        gate_y = device.gate_bar(left=0.9)
        device.sources_to(VSS_RAIL[1], swap=True)
        drain_y = device.drain_bar(swap=True)
        line_y, channel_edge = ENB_Y, TRACK[-1] + 0.15
    gate_x = x - 0.45
    via1_on(gate_x, gate_y)
    vline("M2", gate_x, min(gate_y, line_y) - 0.15, max(gate_y, line_y) + 0.15)
    cut("V2", gate_x, line_y)
    drain_x = device.drains(swap=True)[0]
    tail = device.top + 0.3 if pmos else device.y - 0.3
    rect("M1", drain_x - 0.08, device.y if pmos else tail, drain_x + 0.08, tail if pmos else device.top)
    vline("M2", drain_x, min(drain_y, channel_edge) - 0.15, max(drain_y, channel_edge) + 0.15)
    cut("V2", drain_x, Q_TRACK[node])


for node in range(4):
    x0 = XR + node * PITCH
    inverter(x0, X_CENTRE, X_SIZES, (node - 1) % 4, node)
    inverter(x0, Y_CENTRE, Y_SIZES, (node + 2) % 4, node)
    reset_switch(x0, node)

    # riser to the bank's top plates
    x = x0 + RISER_X
    vline("M4", x, TRACK[0] - 0.15, RISER_TOP + 0.2)
    cut("V3", x, Q_TRACK[node])
    cut("V4", x, RISER_TOP)
    rect("M5", x - 0.31, RISER_TOP - 0.31, x + 0.31, RISER_TOP + 0.31)
    cut("TV1", x, RISER_TOP, 0.42)

# bias lines along the ring
hline("M1", VBP_Y, XR - 2.4 - 0.15, RING_END, 0.26)
hline("M1", VBN_Y, XR - 1.2 - 0.15, RING_END, 0.26)
hline("M3", EN_Y, XR - 1.8 - 0.15, RING_END, 0.3)
hline("M3", ENB_Y, XR - 0.6 - 0.15, RING_END, 0.3)
for net, offset, line_y, layer in (("vbp", 2.4, VBP_Y, "V1"), ("en", 1.8, EN_Y, "V2"),
                                   ("vbn", 1.2, VBN_Y, "V1"), ("enb", 0.6, ENB_Y, "V2")):
    x = XR - offset
    vline("M2", x, min(BIAS_TRACK[net], line_y) - 0.15, max(BIAS_TRACK[net], line_y) + 0.15)
    cut("V2", x, BIAS_TRACK[net])
    cut(layer, x, line_y)

# ----------------------------------------------------------------------------
# Band bank
# ----------------------------------------------------------------------------
# Six by six 2.65 um units a slice, rows counted from the top. Each switch sits
# under its own bottom plate, with its drain lifted to Metal5 outside the MIM.
# A column holding two bits runs the lower bit's band line in the right lane.

COLUMN_BITS = [[4] * 6, [4] * 6, [4, 4, 4, 4, 3, 3], [3] * 6, [2, 2, 2, 2, 1, 1], [0] + [None] * 5]
ROWS, COLUMNS = 6, len(COLUMN_BITS)
MIM_LOW, MIM_SIZE = 0.925, 2.65
LANES = (0.65, 2.85)


def unit_origin(bank_x, column, row):
    return bank_x + column * UNIT, BANK_Y + (ROWS - 1 - row) * UNIT


def bank_unit(x, y, lane):
    pcell("cmim", x + MIM_LOW, y + MIM_LOW, w="2.65u", l="2.65u")
    switch = Mos("nmos", x + 1.2, y + 1.2, 0.8, 0.13, 1, 1, gate="top")
    gate_y = switch.gate_bar(left=1.0 if lane == 0 else 0.0, right=1.3 if lane == 1 else 0.0)
    cut("V1", x + LANES[lane], gate_y)
    switch.sources_to(y + 0.5)
    drain_x = switch.drains()[0]
    drain_y = y + 1.6
    rect("M1", drain_x - 0.105, drain_y - 0.145, drain_x + 0.105, drain_y + 0.145)
    cut("V1", drain_x, drain_y)
    vline("M2", drain_x, y + 0.4, drain_y + 0.15)
    stack(drain_x, y + 0.6, "M2", "M5")
    pcell("ptap1", x + 2.6, y + 0.05, w="0.78u", l="0.78u")


def plate(bank_x, column, row, grow):
    x, y = unit_origin(bank_x, column, row)
    return x + MIM_LOW - grow, y + MIM_LOW - grow, x + MIM_LOW + MIM_SIZE + grow, y + MIM_LOW + MIM_SIZE + grow


for node in range(4):
    bank_x = XR + node * PITCH + BANK_OFFSET
    for column, bits in enumerate(COLUMN_BITS):
        lowest = {}
        for row, bit in enumerate(bits):
            if bit is None:
                continue
            lane = 0 if bit == bits[0] else 1
            x, y = unit_origin(bank_x, column, row)
            bank_unit(x, y, lane)
            lowest[bit] = (x + LANES[lane], min(y, lowest.get(bit, (0, y))[1]))
        for bit, (line_x, low) in lowest.items():
            vline("M2", line_x, low + 2.0, BAND_Y[bit] + 0.15)
            cut("V2", line_x, BAND_Y[bit])

    # bottom plates of one bit are one net
    for column, bits in enumerate(COLUMN_BITS):
        for row, bit in enumerate(bits):
            for other_column, other_row in ((column + 1, row), (column, row + 1)):
                if bit is not None and other_column < COLUMNS and other_row < ROWS \
                        and COLUMN_BITS[other_column][other_row] == bit:
                    a, b = plate(bank_x, column, row, 0.6), plate(bank_x, other_column, other_row, 0.6)
                    rect("M5", min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))

    # top plates: a TopMetal1 bar over each row, joined by a spine over the last column
    for row in range(ROWS):
        left, right = plate(bank_x, 0, row, 0.0), plate(bank_x, COLUMNS - 1, row, 0.0)
        middle = (left[1] + left[3]) / 2
        rect("TM1", (left[0] + left[2]) / 2, middle - 0.82, (right[0] + right[2]) / 2, middle + 0.82)
    spine = plate(bank_x, COLUMNS - 1, 0, 0.0)
    centre = (spine[0] + spine[2]) / 2
    rect("TM1", centre - 0.82, RISER_TOP - 0.63, centre + 0.82, (spine[1] + spine[3]) / 2 + 0.82)

# band lines and bank ground rows
for bit, y in enumerate(BAND_Y):
    hline("M3", y, LEFT_STRAP[0], RING_END, 0.3)
    label("M3", "band%d" % bit, LEFT_STRAP[0] + 0.5, y)
for row in range(ROWS):
    hline("M1", BANK_Y + row * UNIT + 0.35, LEFT_STRAP[0], BLOCK_END, 0.3)

# ----------------------------------------------------------------------------
# Ring bus and output buffers
# ----------------------------------------------------------------------------

BUS_END = BUFFER_X + 1.5
for y in DUMMIES + Q_TRACK:
    hline("M3", y, XR + X_CENTRE - 1.2, BUS_END, 0.2)

for name in ("sg13g2_inv_1", "sg13g2_inv_4"):
    target = layout.create_cell(name)
    target.copy_tree(stdcells.cell(name))
inv_1, inv_4 = layout.cell("sg13g2_inv_1"), layout.cell("sg13g2_inv_4")
ROW_LOW, ROW_HIGH = 8.8, 16.36
top.insert(pya.CellInstArray(inv_1.cell_index(), pya.Trans(0, False, um(BUFFER_X), um(ROW_LOW))))
top.insert(pya.CellInstArray(inv_4.cell_index(), pya.Trans(0, False, um(BUFFER_X + 1.44), um(ROW_LOW))))
top.insert(pya.CellInstArray(inv_1.cell_index(), pya.Trans(0, True, um(BUFFER_X), um(ROW_HIGH))))
top.insert(pya.CellInstArray(inv_4.cell_index(), pya.Trans(0, True, um(BUFFER_X + 1.44), um(ROW_HIGH))))

# buffer taps on q0 and q2, the second row mirrored onto the shared vdd rail
for base, sign, node in ((ROW_LOW, 1, 0), (ROW_HIGH, -1, 2)):
    pin_y = base + sign * 1.685
    x = BUFFER_X + 0.47
    cut("V1", x, pin_y)
    vline("M2", x, min(pin_y, Q_TRACK[node]) - 0.15, max(pin_y, Q_TRACK[node]) + 0.15)
    cut("V2", x, Q_TRACK[node])
    rect("M1", BUFFER_X + 0.9, base + sign * 1.55, BUFFER_X + 2.0, base + sign * 1.82)
    out_x, out_y = BUFFER_X + 1.44 + 2.39, base + sign * 1.7
    cut("V1", out_x, out_y)
    rect("M2", out_x - 0.2, out_y - 0.2, out_x + 0.2, out_y + 0.2)
    cut("V2", out_x, out_y)

# q1 and q3 get stubs as long as the buffer taps of q0 and q2
for node, tap in ((1, ROW_LOW + 1.685 - Q_TRACK[0]), (3, ROW_HIGH - 1.685 - Q_TRACK[2])):
    x = BUFFER_X + 1.2
    vline("M2", x, Q_TRACK[node] - 0.15, Q_TRACK[node] + tap + 0.15)
    cut("V2", x, Q_TRACK[node])

# outputs leave on the right
for port, y in (("ckp", ROW_LOW + 1.7), ("ckn", ROW_HIGH - 1.7)):
    hline("M3", y, BUFFER_X + 1.44 + 2.39 - 0.15, BLOCK_END, 0.3)
    label("M3", port, BLOCK_END - 0.5, y)

# buffer supplies, well and taps
rect("NWell", BUFFER_X - 0.24, 10.55, BUFFER_X + 4.32 + 2.0, 14.61)
pcell("ntap1", BUFFER_X + 4.32 + 0.6, 12.08, w="1u", l="1u")
pcell("ptap1", BUFFER_X + 4.32 + 0.6, ROW_LOW - 0.39, w="1u", l="0.78u")
pcell("ptap1", BUFFER_X + 4.32 + 0.6, ROW_HIGH - 0.39, w="1u", l="0.78u")
for y in (ROW_LOW, ROW_HIGH, 12.58):
    hline("M1", y, BUFFER_X - 1.9, BUFFER_X + 4.32 + 1.6, 0.44)
vline("M2", BUFFER_X - 1.6, 12.58 - 0.2, VDD_RAIL[1], 0.4)
for y in (12.58, VDD_RAIL[0] + 0.5):
    cut("V1", BUFFER_X - 1.6, y)
vline("M2", BUFFER_X - 0.8, VSS_RAIL[0], ROW_HIGH + 0.2, 0.4)
for y in (VSS_RAIL[0] + 0.5, VSS_RAIL[0] + 1.5, ROW_LOW, ROW_HIGH):
    cut("V1", BUFFER_X - 0.8, y)
for y in DUMMIES:
    cut("V2", BUFFER_X - 0.8, y)

# ----------------------------------------------------------------------------
# Supplies, wells and ties
# ----------------------------------------------------------------------------

RIGHT_STRAP = (BLOCK_END - 2.0, BLOCK_END)
rect("M1", LEFT_STRAP[0], VSS_RAIL[0], BLOCK_END, VSS_RAIL[1])
rect("M1", BIAS_X - 1.0, VDD_RAIL[0], BUFFER_X - 1.2, VDD_RAIL[1])
rect("M1", LEFT_STRAP[0], TOP_RAIL[0], BLOCK_END, TOP_RAIL[1])
rect("NWell", BIAS_X - 1.0, NWELL_BOTTOM, RING_END + 0.5, VDD_RAIL[1] + 0.24)

# Every ntap1 is drawn 1 um wide, because its PCell adds nBuLay and a
# narrower one fails NBL.a.
pcell("ntap1", BIAS_X - 0.6, VDD_RAIL[0], w="%gu" % (RING_END - BIAS_X), l="1u")
for rail in (VSS_RAIL, TOP_RAIL):
    pcell("ptap1", LEFT_STRAP[1] + 0.4, rail[0], w="%gu" % (RIGHT_STRAP[0] - LEFT_STRAP[1] - 0.8), l="2u")

# side straps join the vss rails and the bank's ground rows
for x1, x2 in (LEFT_STRAP, RIGHT_STRAP):
    rect("M2", x1, VSS_RAIL[0], x2, TOP_RAIL[1])
    rails = [rail[0] + offset for rail in (VSS_RAIL, TOP_RAIL) for offset in (0.5, 1.5)]
    for y in rails + [BANK_Y + row * UNIT + 0.35 for row in range(ROWS)]:
        for x in (x1 + 0.5, x1 + 1.0, x1 + 1.5):
            cut("V1", x, y)

label("M1", "vdd", BIAS_X, (VDD_RAIL[0] + VDD_RAIL[1]) / 2)
label("M1", "vss", LEFT_STRAP[1] + 1.0, VSS_RAIL[0] + 0.5)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

for name, region in shapes.items():
    top.shapes(layout.layer(*LAYERS[name])).insert(region.merged())

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

# picture, marked as generated
shown = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}
view = pya.LayoutView()
view.load_layout(GDS, "sg13g2")
view.load_layer_props(PDK + "/libs.tech/klayout/tech/sg13g2.lyp")
for option, value in (("grid-visible", "false"), ("text-visible", "false"), ("background-color", "#ffffff")):
    view.set_config(option, value)
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
view.max_hier()
view.zoom_fit()
box = top.dbbox()
view.save_image(PNG, 720, int(720 * box.height() / box.width()) + 8)
with open(PNG, "rb") as picture:
    data = picture.read()
note = b"Comment\0Generated by layout/vco.py from " + GDS.encode()
chunk = struct.pack(">I", len(note)) + b"tEXt" + note + struct.pack(">I", zlib.crc32(b"tEXt" + note))
with open(PNG, "wb") as picture:
    picture.write(data[:33] + chunk + data[33:])
print("vco: %.1f x %.1f um" % (box.width(), box.height()))
