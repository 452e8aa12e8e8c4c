import os
import sys

KLAYOUT_TECH = os.environ.get("KLAYOUT_PATH") or os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [os.path.join(KLAYOUT_TECH, "python"), os.path.join(KLAYOUT_TECH, "python/pycell4klayout-api/source/python")]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build/layout/isrc.gds")

# SIZES
# MOS: polarity, w, l (um), halves drawn in parallel. Every size of the core is here.
MOS = {
    "XM2": ("p", 4.0, 2.0, 2),
    "XM3": ("p", 4.0, 2.0, 2),
    "XMC2": ("p", 2.0, 1.0, 1),
    "XMC3": ("p", 2.0, 1.0, 1),
    "XMH2": ("p", 0.6, 0.4, 1),
    "XMH3": ("p", 0.6, 0.4, 1),
    "XMHD2": ("p", 0.4, 0.4, 1),
    "XMHD3": ("p", 0.4, 0.4, 1),
    "XMQ2": ("p", 1.0, 0.4, 1),
    "XMQ3": ("p", 1.0, 0.4, 1),
    "XM1": ("n", 4.0, 2.0, 1),
    "XMC1": ("n", 2.0, 4.0, 1),
    "XMH1": ("n", 0.8, 0.45, 1),
    "XMHD1": ("n", 0.38, 0.45, 1),
    "XMQ1": ("n", 1.0, 0.45, 1),
}
# rppd: w, segment l (um), bends. 16 segments of 23.69 um make the 390 um of a
# straight resistor once the model adds its bends.
RPPD = {
    "XR2": (0.5, 23.69, 15),
    "XR3": (0.5, 23.69, 15),
    "XR1": (0.5, 23.69, 15),
    "XRHD2": (0.5, 0.5, 0),
    "XRHD3": (0.5, 0.5, 0),
    "XRHD1": (0.5, 0.5, 0),
}
CMIM = {"XC2": 57.74, "XC3": 57.74, "XC1": 57.74}  # side, um

# CONNECTIONS
# MOS: left diffusion, gate, right diffusion, in drawing order along each row.
# M2 and M3 are split in halves around the common centroid of the PMOS row.
PMOS_ROW = [
    ("XMQ2", "PRESETP", "NPR", "G2"),
    ("XMHD2", "HD2", "DU2", "G2"),
    ("XMH2", "G2", "SW2", "D2"),
    ("XMC2", "D2", "VCP", "X2"),
    ("XM2.a", "X2", "G2", "S2"),
    ("XM3.a", "S3", "G3", "X3"),
    ("XM3.b", "X3", "G3", "S3"),
    ("XM2.b", "S2", "G2", "X2"),
    ("XMC3", "X3", "VCP", "D3"),
    ("XMH3", "D3", "SW3", "G3"),
    ("XMHD3", "G3", "DU3", "HD3"),
    ("XMQ3", "G3", "NPR", "PRESETP"),
]
NMOS_ROW = [
    ("XMQ1", "PRESETN", "PRE", "G1"),
    ("XMHD1", "HD1", "DU1", "G1"),
    ("XMH1", "G1", "SW1", "D1"),
    ("XMC1", "D1", "VCN", "X1"),
    ("XM1", "X1", "G1", "S1"),
]
# Degeneration: supply end, source end. Dummy resistors: dummy end, hold end.
RESISTOR_NETS = {"XR2": ("VDD", "S2"), "XR3": ("VDD", "S3"), "XR1": ("VSS", "S1")}
DUMMY_NETS = {"XRHD2": ("HD2", "G2"), "XRHD3": ("HD3", "G3"), "XRHD1": ("HD1", "G1")}

# Tracks: index 0 lies next to the devices. Nets with disjoint spans share an index,
# and the quiet VCP line runs between the two hold tracks.
PMOS_LOWER = {"G2": 0, "G3": 0, "HD2": 1, "HD3": 1, "D2": 2, "D3": 2, "X2": 3, "X3": 4,
              "S2": 5, "S3": 6, "PRESETP": 7}
PMOS_UPPER = {"G2": 0, "VCP": 1, "G3": 2, "SW2": 3, "SW3": 3, "DU2": 4, "DU3": 4, "NPR": 5}
NMOS_LOWER = {"G1": 0, "HD1": 1, "D1": 2, "X1": 3, "S1": 4, "PRESETN": 5}
NMOS_UPPER = {"G1": 0, "PRE": 1, "DU1": 1, "SW1": 1, "VCN": 1}

PORTS = ["D1", "D2", "D3", "VCP", "VCN", "SW1", "DU1", "SW2", "DU2", "SW3", "DU3",
         "PRE", "NPR", "PRESETP", "PRESETN", "VDD", "VSS"]

# PLACEMENT (um)
CAP_PITCH = max(CMIM.values()) + 6.26  # room for a TopMetal1 shield between plates
DEVICE_GAP = 1.6
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
RISER_WIDTH = 0.3
RING_WIDTH = 1.0
PMOS_CENTER = CAP_PITCH - 2.5
NMOS_CENTER = 2 * CAP_PITCH + CMIM["XC1"] / 2 + 0.6
TIE_Y = 1.0

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25)}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("isrc")


def layer(spec):
    return layout.layer(spec[0], spec[1])


def box(spec, x1, y1, x2, y2):
    top.shapes(layer(spec)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(spec, name, x, y):
    top.shapes(layer(LABEL[spec])).insert(pya.DText(name, pya.DTrans(x, y)))


def pcell(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None or cell.bbox().empty():
        raise SystemExit(f"PCell {name} {params} drew nothing")
    return cell


def shapes_of(cell, spec, trans):
    region = pya.Region(cell.begin_shapes_rec(layer(spec)))
    return sorted((trans * p.bbox().to_dtype(layout.dbu) for p in region.each()), key=lambda b: (b.left, b.bottom))


def extent(cell, spec):
    return pya.Region(cell.begin_shapes_rec(layer(spec))).bbox().to_dtype(layout.dbu)


def place(cell, trans):
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def via12(x, y):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(METAL2, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def via23(x, y):
    box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(METAL2, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(METAL3, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def via13(x, y):
    via12(x, y)
    via23(x, y)
    box(METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def stack(bottom, top_layer, x, y, count=2):
    cell = pcell("via_stack", {"b_layer": bottom, "t_layer": top_layer, "vn_columns": count, "vn_rows": count,
                               "vt1_columns": 1, "vt1_rows": 1})
    place(cell, pya.DTrans(x, y))


# MOS ROWS
def mos_cell(name):
    polarity, w, l, halves = MOS[name.split(".")[0]]
    return pcell("pmosHV" if polarity == "p" else "nmosHV", {"w": f"{w / halves:g}u", "l": f"{l:g}u", "ng": "1"})


class Row:
    """Devices along x, with diffusion tracks below and gate tracks above."""

    def __init__(self, devices, x_center, lower, upper):
        self.lower = lower
        self.upper = upper
        self.y_device = RING_BOTTOM + RING_WIDTH + 1.0 + TRACK_PITCH * (max(lower.values()) + 1) + 0.6
        self.height = max(MOS[d[0].split(".")[0]][1] / MOS[d[0].split(".")[0]][3] for d in devices)
        self.spans = {}
        self.gates = {}
        cells = [mos_cell(device[0]) for device in devices]
        width = sum(extent(cell, ACTIV).width() for cell in cells) + DEVICE_GAP * (len(cells) - 1)
        x0 = round(x_center - width / 2, 2)
        x = x0
        for cell, (name, left, gate, right) in zip(cells, devices):
            activ = extent(cell, ACTIV)
            trans = pya.DTrans(x - activ.left, self.y_device - activ.bottom)
            place(cell, trans)
            diffusion = shapes_of(cell, (8, 2), trans)
            poly = shapes_of(cell, (5, 2), trans)[0]
            w = activ.height()
            gate_x = poly.center().x
            contact_y = self.y_device + w + 0.55
            box(GATPOLY, poly.left, poly.top - 0.05, poly.right, contact_y + 0.15)
            stack("GatPoly", "Metal1", gate_x, contact_y, 1)
            self.gates[name] = (gate_x, contact_y)
            self.pin(gate, gate_x, contact_y, "upper")
            self.pin(left, diffusion[0].center().x, self.y_device, "lower")
            self.pin(right, diffusion[-1].center().x, self.y_device, "lower")
            x += activ.width() + DEVICE_GAP
        self.x_end = x - DEVICE_GAP
        self.x0 = x0

    def track_y(self, net, side):
        if side == "lower":
            return self.y_device - 0.6 - TRACK_PITCH * self.lower[net]
        return self.y_device + self.height + 1.3 + TRACK_PITCH * self.upper[net]

    def pin(self, net, x, y, side):
        ty = self.track_y(net, side)
        box(METAL1, x - 0.1, y, x + 0.1, ty)
        via12(x, ty)
        self.extend(net, side, x)

    def extend(self, net, side, x):
        lo, hi = self.spans.get((net, side), (x, x))
        self.spans[(net, side)] = (min(lo, x), max(hi, x))

    def riser(self, net, x, y_to=None, sides=("lower", "upper")):
        """M3 from the net's lowest track to its highest, or on to y_to."""
        ys = []
        for side in sides:
            table = self.lower if side == "lower" else self.upper
            if net in table:
                y = self.track_y(net, side)
                via23(x, y)
                self.extend(net, side, x)
                ys.append(y)
        if y_to is not None:
            ys.append(y_to)
        box(METAL3, x - RISER_WIDTH / 2, min(ys), x + RISER_WIDTH / 2, max(ys))

    def draw_tracks(self):
        for (net, side), (lo, hi) in self.spans.items():
            y = self.track_y(net, side)
            box(METAL2, lo - 0.3, y - TRACK_WIDTH / 2, hi + 0.3, y + TRACK_WIDTH / 2)
        for (net, side), (lo, hi) in self.spans.items():
            for (other, other_side), (olo, ohi) in self.spans.items():
                if other != net and other_side == side and self.track_y(other, side) == self.track_y(net, side):
                    if olo < hi + 1.0 and lo < ohi + 1.0:
                        raise SystemExit(f"tracks {net} and {other} overlap")

    def top_track(self):
        return self.y_device + self.height + 1.3 + TRACK_PITCH * max(self.upper.values())


# RINGS
def ring(tap, x1, y1, x2, y2):
    """Tap ring whose outer edge is the box; pieces stop short of each other at the corners."""
    gap = 0.4
    horizontal = pcell(tap, {"w": f"{RING_WIDTH:g}u", "l": f"{x2 - x1:g}u"})
    vertical = pcell(tap, {"w": f"{RING_WIDTH:g}u", "l": f"{y2 - y1 - 2 * RING_WIDTH - 2 * gap:g}u"})
    place(horizontal, pya.DTrans(pya.DTrans.R90, x2, y1))
    place(horizontal, pya.DTrans(pya.DTrans.R90, x2, y2 - RING_WIDTH))
    place(vertical, pya.DTrans(x1, y1 + RING_WIDTH + gap))
    place(vertical, pya.DTrans(x2 - RING_WIDTH, y1 + RING_WIDTH + gap))
    inset = 0.08
    box(METAL1, x1 + inset, y1 + inset, x1 + RING_WIDTH - inset, y2 - inset)
    box(METAL1, x2 - RING_WIDTH + inset, y1 + inset, x2 - inset, y2 - inset)
    box(METAL1, x1 + inset, y1 + inset, x2 - inset, y1 + RING_WIDTH - inset)
    box(METAL1, x1 + inset, y2 - RING_WIDTH + inset, x2 - inset, y2 - inset)


# HOLD CAPACITOR WITH ITS DUMMY RESISTOR
def hold_cap(name, dummy, x_left, y_bottom, hold_x, dummy_side, supply_x, supply_y, row):
    side = CMIM[name]
    cap = pcell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"})
    mim = extent(cap, (36, 0))
    place(cap, pya.DTrans(x_left - mim.left + 0.6, y_bottom - mim.bottom + 0.6))
    plate_y = y_bottom + 0.6
    dummy_net, hold_net = DUMMY_NETS[dummy]

    # hold node: top plate down to a stack above its switches
    stack_y = y_bottom - 1.6
    stack("Metal1", "TopMetal1", hold_x, stack_y)
    box(TOPMETAL1, hold_x - 0.82, stack_y, hold_x + 0.82, plate_y + 2.0)
    row.riser(hold_net, hold_x, y_to=stack_y)

    # dummy resistor beside the stack
    resistor = pcell("rppd", rppd_params(dummy))
    ends = shapes_of(resistor, (8, 2), pya.DTrans())
    rx = hold_x + dummy_side * 3.0
    trans = pya.DTrans(rx - ends[-1].center().x, stack_y - ends[-1].center().y)
    place(resistor, trans)
    low, high = shapes_of(resistor, (8, 2), trans)[0], shapes_of(resistor, (8, 2), trans)[-1]
    box(METAL1, min(high.left, hold_x), high.bottom, max(high.right, hold_x), high.top)
    via13(low.center().x, low.center().y)
    row.riser(dummy_net, low.center().x, y_to=low.center().y)

    # bottom plate: a Metal5 tab down to the supply rail
    stack("Metal1", "Metal5", supply_x, supply_y)
    box(METAL5, supply_x - 0.35, supply_y - 0.3, supply_x + 0.35, y_bottom + 1.0)


def rppd_params(name):
    w, l, bends = RPPD[name]
    return {"w": f"{w:g}u", "l": f"{l:g}u", "b": f"{bends}"}


def degeneration(name, x_left, row, rail_y):
    """Meander below the ring, rotated so both ends face up."""
    cell = pcell("rppd", rppd_params(name))
    body = cell.dbbox()
    if x_left is None:
        x_left = row.x_end - 3.0 - body.width()
    trans = pya.DTrans(pya.DTrans.R180, x_left + body.right, RESISTOR_TOP + body.bottom)
    place(cell, trans)
    ends = shapes_of(cell, (8, 2), trans)
    supply, source = RESISTOR_NETS[name]
    supply_end, source_end = ends[-1], ends[0]
    if supply_end.center().x < source_end.center().x:
        supply_end, source_end = source_end, supply_end
    box(METAL1, supply_end.left, supply_end.bottom, supply_end.right, rail_y + 0.5)
    via13(source_end.center().x, source_end.center().y)
    row.riser(source, source_end.center().x, y_to=source_end.center().y, sides=("lower",))


# DRAW
RESISTOR_TOP = TIE_Y + RING_WIDTH + 1.4 + max(pcell("rppd", rppd_params(name)).dbbox().height() for name in RESISTOR_NETS)
RING_BOTTOM = RESISTOR_TOP + 2.0
pmos = Row(PMOS_ROW, PMOS_CENTER, PMOS_LOWER, PMOS_UPPER)
nmos = Row(NMOS_ROW, NMOS_CENTER, NMOS_LOWER, NMOS_UPPER)
ring_top = max(pmos.top_track(), nmos.top_track()) + 1.0
cap_bottom = ring_top + RING_WIDTH + 5.5

pmos_box = (pmos.x0 - 2.5, RING_BOTTOM, pmos.x_end + 2.5, ring_top + RING_WIDTH)
nmos_box = (nmos.x0 - 2.5, RING_BOTTOM, nmos.x_end + 2.5, ring_top + RING_WIDTH)
ring("ntap1", *pmos_box)
ring("ptap1", *nmos_box)
box(NWELL, pmos_box[0] - 0.5, pmos_box[1] - 0.5, pmos_box[2] + 0.5, pmos_box[3] + 0.5)
for row, x1, x2 in ((pmos, pmos.x0, pmos.x_end), (nmos, nmos.x0, nmos.x_end)):
    box(THICKGATEOX, x1 - 0.8, row.y_device - 0.8, x2 + 0.8, row.y_device + row.height + 1.0)

# hold nodes and their switches
rail_y = ring_top + RING_WIDTH / 2
hold_cap("XC2", "XRHD2", 0.0, cap_bottom, pmos.gates["XMH2"][0] + 2.0, -1, 6.0, rail_y, pmos)
hold_cap("XC3", "XRHD3", CAP_PITCH, cap_bottom, pmos.gates["XMH3"][0] - 2.0, 1, 2 * CAP_PITCH - 6.0, rail_y, pmos)
hold_cap("XC1", "XRHD1", 2 * CAP_PITCH, cap_bottom, nmos.gates["XM1"][0] + 2.0, -1, 3 * CAP_PITCH - 6.0, rail_y, nmos)

# TopMetal1 shields on VDD between the top plates, against hold-to-hold coupling
for shield_x in (CAP_PITCH - 2.5, 2 * CAP_PITCH - 2.5):
    stack("Metal1", "TopMetal1", shield_x, rail_y)
    box(TOPMETAL1, shield_x - 0.82, rail_y, shield_x + 0.82, cap_bottom + max(CMIM.values()) + 1.2)

# supply rails along the ring tops, under the bottom-plate tabs
box(METAL1, 0.0, ring_top + 0.08, pmos_box[0] + 0.5, ring_top + RING_WIDTH - 0.08)
box(METAL1, pmos_box[2] - 0.5, ring_top + 0.08, 2 * CAP_PITCH - 1.0, ring_top + RING_WIDTH - 0.08)
box(METAL1, nmos_box[2] - 0.5, ring_top + 0.08, 3 * CAP_PITCH - 2.0, ring_top + RING_WIDTH - 0.08)

# substrate tie under the resistors, joined to the NMOS ring
tie = pcell("ptap1", {"w": f"{RING_WIDTH:g}u", "l": f"{nmos_box[2] - pmos_box[0]:g}u"})
place(tie, pya.DTrans(pya.DTrans.R90, nmos_box[2], TIE_Y))
box(METAL1, nmos_box[2] - RING_WIDTH + 0.08, TIE_Y + 0.08, nmos_box[2] - 0.08, RING_BOTTOM + RING_WIDTH)

degeneration("XR2", pmos.x0 + 2.0, pmos, RING_BOTTOM)
degeneration("XR3", None, pmos, RING_BOTTOM)
degeneration("XR1", nmos.x0 + 2.0, nmos, RING_BOTTOM)

pmos.draw_tracks()
nmos.draw_tracks()

# PORT LABELS
for row in (pmos, nmos):
    for (net, side), (lo, hi) in row.spans.items():
        if net in PORTS:
            label(METAL2, net, lo, row.track_y(net, side))
label(METAL1, "VDD", pmos_box[0] + 0.5, ring_top + 0.5)
label(METAL1, "VSS", nmos_box[0] + 0.5, ring_top + 0.5)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
bbox = top.dbbox()
print(f"isrc {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2")
