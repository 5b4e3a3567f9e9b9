# ------------------------------------------------------------------------------
# nw_ladder.py: layout of the R-2R ladder and its switches
# ------------------------------------------------------------------------------
# Usage: nw_ladder.py OUT.gds WIRES.txt (KLayout draws the kit's PCells)
#
# The units stand in one row of 32 columns, dummies at both ends. Each leg's two
# units sit at columns i and 31 - i, so a linear gradient cancels in every leg. The
# series units fill the centre, the four long ones at 12, 13, 18 and 19. Legs whose
# tap lies at the top of the row switch at the top bank, the others at the bottom
# bank, each switch pair drawn above or below its leg's second unit.
#
# Layers: metal1 in the devices, metal2 vertical drops, metal3 under metal4 for the
# horizontal tracks, metal4 under metal5 for the reference rails. All sizes are in
# um; y runs away from the row's centre on each side, and the bottom side is the
# top side mirrored.

import collections
import math
import sys

import numpy as np

from drawing import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, THICKGATEOX, VIA1, VIA2, VIA3,
                     VIA4, Drawing, snap)

# ---------------------------------------------------------------- kit resistances

# Typical sheet and cut resistances from the kit's Magic extraction rules, used for
# the wire budget only. Magic charges a contact bar by the cuts that it would draw
# in it: 0.16 um squares 0.18 um apart.
SHEET = {METAL1: 0.110, METAL2: 0.088, METAL3: 0.088, METAL4: 0.088, METAL5: 0.088}
CUT = {VIA1: 9.0, VIA2: 9.0, VIA3: 9.0, VIA4: 9.0}
DIFF_CUT = 17.0       # a diffusion contact
POLY_CUT = 15.0       # a poly contact: the resistor heads
BAR_CUT, BAR_SPACE = 0.16, 0.18

# ---------------------------------------------------------------- floorplan

PITCH = 5.0           # column pitch, 1.5 um between bars
UNIT_W = 3.5
UNIT_L = 270.0
LONG_L = 280.8        # series units between tap3 and tap0
PAD = 1.8             # metal1 head pad, three via1 rows beyond the contact bar
TRACK_Y0 = 144.0      # first track, clear of the long units' pads
TRACK_GAP = 0.6
TAP_TRACK_W = 3.0

# Column: (bottom net, top net). Dummies have both ends on VSS.
COLUMNS = {
    0: ("VSS", "VSS"),
    1: ("VSS", "VSS"),
    2: ("midterm", "legterm"),
    3: ("mid0", "leg0"),
    4: ("tap1", "mid1"),
    5: ("mid2", "leg2"),
    6: ("tap3", "mid3"),
    7: ("mid4", "leg4"),
    8: ("tap5", "mid5"),
    9: ("mid6", "leg6"),
    10: ("leg7", "mid7"),
    11: ("mid8", "VDAC"),
    12: ("tap3", "tap4"),     # series 3
    13: ("tap3", "tap2"),     # series 2
    14: ("tap7", "VDAC"),     # series 7
    15: ("tap7", "tap6"),     # series 6
    16: ("tap5", "tap6"),     # series 5
    17: ("tap5", "tap4"),     # series 4
    18: ("tap1", "tap2"),     # series 1
    19: ("tap1", "tap0"),     # series 0
    20: ("mid8", "leg8"),
    21: ("tap7", "mid7"),
    22: ("mid6", "tap6"),
    23: ("leg5", "mid5"),
    24: ("mid4", "tap4"),
    25: ("leg3", "mid3"),
    26: ("mid2", "tap2"),
    27: ("leg1", "mid1"),
    28: ("mid0", "tap0"),
    29: ("midterm", "tap0"),
    30: ("VSS", "VSS"),
    31: ("VSS", "VSS"),
}
LONG_COLUMNS = {12, 13, 18, 19}
SERIES = {7: 14, 6: 15, 5: 16, 4: 17, 3: 12, 2: 13, 1: 18, 0: 19}

# Tracks from the row outward: nets sharing a track do not overlap. The mid straps
# come first, so that the legs' drops are short and the series units' long.
TRACKS = {
    "top": [["mid7"], ["mid5"], ["mid3"], ["mid1"], ["VDAC", "tap6"], ["tap4"], ["tap2"], ["tap0"]],
    "bottom": [["mid8"], ["mid6"], ["mid4"], ["mid2"], ["mid0"], ["midterm"], ["tap7", "tap3"], ["tap5"], ["tap1"]],
}

# Switch slots: (bit, leg net, gate net, NMOS fingers, PMOS fingers, slot left edge).
# The terminator has no PMOS.
SLOTS = {
    "top": [
        ("term", "legterm", "VDDA", 2, 0, 5.8),
        (0, "leg0", "BB0", 2, 2, 13.6),
        (2, "leg2", "BB2", 2, 2, 22.0),
        (4, "leg4", "BB4", 2, 2, 32.0),
        (6, "leg6", "BB6", 8, 8, 40.0),
        (8, "leg8", "BB8", 32, 32, 70.0),
    ],
    "bottom": [
        (7, "leg7", "BB7", 16, 16, 30.0),
        (5, "leg5", "BB5", 4, 4, 108.0),
        (3, "leg3", "BB3", 2, 2, 123.0),
        (1, "leg1", "BB1", 2, 2, 133.0),
    ],
}

# Switch unit: NMOS finger w=2.35u l=2u, PMOS finger w=10u l=1u.
NMOS_FINGER_W, NMOS_L, NMOS_PITCH = 2.35, 2.0, 2.38
PMOS_FINGER_W, PMOS_L, PMOS_PITCH = 10.0, 1.0, 1.38

# Bank rows, in um from the bank's inner edge.
B_PTAP = (0.0, 1.0)
B_VREFL = (1.6, 3.6)
B_NMOS = 4.8                                  # NMOS active bottom
B_DRAIN = (B_NMOS + NMOS_FINGER_W + 0.3, B_NMOS + NMOS_FINGER_W + 1.5)
B_PMOS = B_DRAIN[1] + 0.3                     # PMOS active bottom
B_PSTRAP = B_PMOS + PMOS_FINGER_W + 0.5
B_VREFH = (B_PSTRAP + 0.65, B_PSTRAP + 2.65)
B_NTAP = (B_VREFH[0] + 0.4, B_VREFH[0] + 1.4)
B_NWELL = (B_PMOS - 0.62 - 0.1, B_NTAP[1] + 0.72)
B_TOP = B_NWELL[1] + 0.4
B_PIN = B_TOP + 1.2
RAIL_VREFL = (0.0, 7.0)                      # metal4, over ptap, VREFL bus and NMOS
RAIL_VREFH = (B_PMOS + 0.5, B_TOP)           # metal4, over PMOS and VREFH bus

# The two devices of a switch pair: PCell and schematic prefix, finger width,
# length and pitch, active bottom, the reference bus under the sources and the
# y that their metal1 reaches on it, the y that the drains' metal1 reaches on
# the drain strap, and the gate strap.
Device = collections.namedtuple("Device", "kind name finger_w l pitch bottom rail source drain strap")
NMOS = Device("nmos", "XMN", NMOS_FINGER_W, NMOS_L, NMOS_PITCH, B_NMOS, "VREFL", B_VREFL[1], B_DRAIN[0],
              (B_NMOS - 0.9, B_NMOS - 0.5))
PMOS = Device("pmos", "XMP", PMOS_FINGER_W, PMOS_L, PMOS_PITCH, B_PMOS, "VREFH", B_VREFH[0], B_DRAIN[1],
              (B_PSTRAP, B_PSTRAP + 0.4))

RING_X = (-4.0, -3.0, 161.5, 162.5)           # substrate ring, left and right strips
BANK_X = (RING_X[0], RING_X[3])
VREFL_SIDE = (-22.0, -6.0)                    # metal4 and metal5, left side
VREFH_SIDE = (164.5, 180.5)                   # metal4 and metal5, right side
VDAC_PIN_X = -26.0


class Side:
    """One side of the row: y grows away from the centre, and the bottom is mirrored."""

    def __init__(self, drawing, name):
        self.d = drawing
        self.name = name
        self.sign = 1 if name == "top" else -1

    def y(self, value):
        return self.sign * value

    def rect(self, layer, x0, y0, x1, y1, datatype=0):
        self.d.rect(layer, x0, self.y(y0), x1, self.y(y1), datatype)

    def vias(self, via, x0, y0, x1, y1, **options):
        return self.d.vias(via, x0, self.y(y0), x1, self.y(y1), **options)

    def label(self, layer, text, x, y):
        self.d.label(layer, text, x, self.y(y))

    def pin(self, layer, text, x0, y0, x1, y1):
        self.d.pin(layer, text, x0, self.y(y0), x1, self.y(y1))

    def place(self, cell, x, y):
        self.d.place(cell, x, self.y(y), mirror=self.sign < 0)


# ---------------------------------------------------------------- geometry helpers

def column_x(column):
    return column * PITCH


def head(column):
    """Outer edge of the metal1 head over the contact bar, on either side."""
    length = LONG_L if column in LONG_COLUMNS else UNIT_L
    return length / 2 + 0.43


def pad_top(column):
    return head(column) - 0.3 + PAD


def track_layout(side):
    """{net: (y0, y1)} of each track, and the outer edge of the track zone."""
    spans, y, found = net_columns(side), TRACK_Y0, {}
    for nets in TRACKS[side]:
        width = max(track_width(net, spans[net]) for net in nets)
        for net in nets:
            found[net] = (y, y + width)
        y += width + TRACK_GAP
    return found, y


def net_columns(side):
    index = 1 if side == "top" else 0
    spans = {}
    for column, nets in COLUMNS.items():
        spans.setdefault(nets[index], []).append(column)
    return spans


def track_width(net, columns):
    """Tap tracks are 3 um; a mid track is widened with its length, so each leg's
    mid strap has the squares of the MSB's."""
    if not net.startswith("mid"):
        return TAP_TRACK_W
    shortest = (20 - 11) * PITCH + 3.46
    return snap(2.0 * span_length(columns) / shortest)


def span_length(columns):
    return (max(columns) - min(columns)) * PITCH + 3.46


# ---------------------------------------------------------------- resistor row

def draw_units(d):
    unit = d.pcell("rppd", {"w": f"{UNIT_W}u", "l": f"{UNIT_L}u", "b": "0"}, "nw_rppd_270")
    long_unit = d.pcell("rppd", {"w": f"{UNIT_W}u", "l": f"{LONG_L}u", "b": "0"}, "nw_rppd_280p8")
    for column in COLUMNS:
        length = LONG_L if column in LONG_COLUMNS else UNIT_L
        d.place(long_unit if column in LONG_COLUMNS else unit, column_x(column), -length / 2)


def draw_heads(side, budget):
    """Head pads; each live head gets via1 and a metal2 drop up to its track or bank."""
    d, index = side.d, 1 if side.name == "top" else 0
    tracks, zone_top = track_layout(side.name)
    bank = zone_top + 1.5
    direct = {slot[1]: slot for slot in SLOTS[side.name]}
    vss = [column for column in sorted(COLUMNS) if COLUMNS[column][index] == "VSS"]

    for column, nets in COLUMNS.items():
        net, x = nets[index], column_x(column)
        inner, outer = head(column) - 0.3, pad_top(column)
        side.rect(METAL1, x + 0.02, inner, x + 3.48, outer)
        if net == "VSS":
            continue
        side.rect(METAL2, x + 0.02, inner + 0.37, x + 3.48, outer)
        head_cuts = side.vias(VIA1, x + 0.02, inner + 0.37, x + 3.48, outer)
        middle = (inner + 0.37 + outer) / 2
        # the unit's contact bar, and metal1 from it to the via1 cuts
        bar = head(column) - 0.43 + 0.28
        unit, node = unit_name(column), f"head {side.name} {column}"
        budget.add(net, unit, node, POLY_CUT / bar_cuts(3.36) + SHEET[METAL1] * (middle - bar) / 3.46)
        if net in direct:
            # straight drop onto the switch pair's drain strap
            left, right = drain_span(direct[net])
            x0, x1 = max(x + 0.02, left), min(x + 3.48, right)
            if x1 - x0 < 1.0:
                raise ValueError(f"{net}: column {column} misses its switch slot")
            top = bank + B_DRAIN[1]
            side.rect(METAL2, x0, inner + 0.37, x1, top)
            budget.add(net, node, budget.at(net, "strap metal2", (x0 + x1) / 2),
                       CUT[VIA1] / head_cuts + SHEET[METAL2] * (bank + sum(B_DRAIN) / 2 - middle) / (x1 - x0))
        else:
            y0, y1 = tracks[net]
            side.rect(METAL2, x + 0.02, inner + 0.37, x + 3.48, y1)
            cuts = side.vias(VIA2, x + 0.02, y0, x + 3.48, y1)
            budget.add(net, node, budget.at(net, "track", x + 1.75),
                       CUT[VIA1] / head_cuts + CUT[VIA2] / cuts + SHEET[METAL2] * ((y0 + y1) / 2 - middle) / 3.46)

    # dummies: metal1 bridges to the substrate ring
    for run, ring in ((range(0, 16), (RING_X[0] + 0.08, RING_X[1] - 0.08)), (range(31, 15, -1), (RING_X[2] + 0.08, RING_X[3] - 0.08))):
        reach = None
        for column in run:
            if column not in vss:
                break
            reach = column
        if reach is None:
            continue
        x_far = column_x(reach) + (3.48 if reach < 16 else 0.02)
        x_ring = ring[0] if reach < 16 else ring[1]
        side.rect(METAL1, x_ring, head(reach) - 0.3, x_far, pad_top(reach))


def draw_tracks(side, budget):
    tracks, _ = track_layout(side.name)
    for net, columns in net_columns(side.name).items():
        if net not in tracks:
            continue
        y0, y1 = tracks[net]
        x0, x1 = column_x(min(columns)) + 0.02, column_x(max(columns)) + 3.48
        # metal3 and metal4 side by side, tied by via3 along the row
        budget.line(net, "track", SHEET[METAL3] / 2 / (y1 - y0))
        if net == "VDAC":
            x0 = VDAC_PIN_X
            side.pin(METAL3, "VDAC", VDAC_PIN_X, y0, VDAC_PIN_X + 2.0, y1)
            # the stub out to the port is metal3 alone
            start = column_x(min(columns)) + 1.75
            budget.add(net, "port", budget.at(net, "track", start),
                       SHEET[METAL3] * (start - VDAC_PIN_X - 1.0) / (y1 - y0))
        else:
            # a name for Magic's netlist: the mid nets join resistors only, and
            # LVS merges the units in series, so they get no name from the schematic
            side.label(METAL3, net, (x0 + x1) / 2, (y0 + y1) / 2)
        side.rect(METAL3, x0, y0, x1, y1)
        # metal4 doubles the track over the row, but not where VDAC passes under the VREFL rail
        x0 = column_x(min(columns)) + 0.02
        side.rect(METAL4, x0, y0, x1, y1)
        side.vias(VIA3, x0, y0, x1, y1, space=0.5)


# ---------------------------------------------------------------- switch banks

def nmos_width(fingers):
    return fingers * NMOS_PITCH + 0.3


def pmos_width(fingers):
    return fingers * PMOS_PITCH + 0.3 if fingers else 0.0


def drain_span(slot):
    _, _, _, n_fingers, p_fingers, left = slot
    device = left + 1.6
    return device, device + max(nmos_width(n_fingers), pmos_width(p_fingers))


def draw_bank(side, budget):
    d = side.d
    _, zone_top = track_layout(side.name)
    base = zone_top + 1.5

    def rect(layer, x0, y0, x1, y1):
        side.rect(layer, x0, base + y0, x1, base + y1)

    def vias(via, x0, y0, x1, y1, **options):
        return side.vias(via, x0, base + y0, x1, base + y1, **options)

    # substrate tie, VREFL bus, n-well, thick oxide
    left, right = BANK_X
    ptap = d.pcell("ptap1", {"w": f"{right - left:.3f}u", "l": "1u"}, "nw_ptap_bank")
    side.place(ptap, left, base + B_PTAP[0])
    rect(METAL1, left, B_VREFL[0], right, B_VREFL[1])
    ntap = d.pcell("ntap1", {"w": f"{right - left - 2.0:.3f}u", "l": "1u"}, "nw_ntap_bank")
    side.place(ntap, left + 1.0, base + B_NTAP[0])
    rect(METAL1, left + 1.0, B_VREFH[0], right - 1.0, B_VREFH[1])
    # Magic takes the n-tap's diffusion as a conductor: through its contacts it
    # joins the whole VREFH bus, and the budget does the same.
    columns = collections.Counter(round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 3)
                                  for p in ntap.get_polygons(layer=CONT, datatype=0))
    for x, cuts in sorted(columns.items()):
        budget.add("VREFH", budget.at("VREFH", f"bus {side.name}", left + 1.0 + x), f"ntap {side.name}",
                   DIFF_CUT / cuts)
    rect(NWELL, left + 0.2, B_NWELL[0], right - 0.2, B_NWELL[1])
    rect(THICKGATEOX, left - 0.5, B_PTAP[0] - 0.3, right + 0.5, B_TOP)

    gates = []
    for slot in SLOTS[side.name]:
        bit, net, gate, n_fingers, p_fingers, xs = slot
        span = drain_span(slot)

        # NMOS: sources down to VREFL, drains up to the drain strap; PMOS:
        # drains down to the drain strap, sources up to VREFH
        draw_device(side, base, budget, NMOS, n_fingers, xs, bit, net)
        if p_fingers:
            draw_device(side, base, budget, PMOS, p_fingers, xs, bit, net)

        # gate line out to the bank's edge
        rect(METAL2, xs + 0.3, B_NMOS - 0.9, xs + 0.7, B_PIN)
        side.pin(METAL2, gate, xs + 0.3, base + B_PIN - 0.6, xs + 0.7, base + B_PIN)
        gates.append((xs + 0.3, xs + 0.7))

        # shared drain strap, metal1 under metal2
        rect(METAL1, span[0], B_DRAIN[0], span[1], B_DRAIN[1])
        rect(METAL2, span[0], B_DRAIN[0], span[1], B_DRAIN[1])
        cuts = vias(VIA1, span[0], B_DRAIN[0], span[1], B_DRAIN[1])
        height = B_DRAIN[1] - B_DRAIN[0]
        for metal in (METAL1, METAL2):
            budget.line(net, f"strap metal{1 if metal == METAL1 else 2}", SHEET[metal] / height)
        for x in d.cut_columns:
            budget.add(net, budget.at(net, "strap metal1", x), budget.at(net, "strap metal2", x),
                       CUT[VIA1] / (cuts / len(d.cut_columns)))

    # reference rails, tied to the buses clear of the drops and gate lines
    for rail, x0, x1, (y0, y1), feed in (("VREFL", VREFL_SIDE[0], right, RAIL_VREFL, VREFL_SIDE),
                                         ("VREFH", left, VREFH_SIDE[1], RAIL_VREFH, VREFH_SIDE)):
        rect(METAL4, x0, y0, x1, y1)
        rect(METAL5, x0, y0, x1, y1)
        cuts = vias(VIA4, x0, y0, x1, y1, space=2.0, margin=0.1)
        budget.rail(side.name, rail, y1 - y0, sum(feed) / 2, d.cut_columns, cuts / len(d.cut_columns))
    for bus, name in ((B_VREFL, "VREFL"), (B_VREFH, "VREFH")):
        budget.line(name, f"bus {side.name}", SHEET[METAL1] / (bus[1] - bus[0]))
    rail_stacks(side, base, B_VREFL, drop_columns(side.name), budget, "VREFL")
    rail_stacks(side, base, B_VREFH, gates, budget, "VREFH", start=left + 1.0, stop=right - 1.0)
    return base


def draw_device(side, base, budget, device, fingers, xs, bit, net):
    """One device of a switch pair in its slot: every other finger from the source
    rail's bus, the others to the drain strap, and the gates joined by a poly strap."""
    cell = side.d.pcell(f"{device.kind}HV", {"w": f"{fingers * device.finger_w:.2f}u", "l": f"{device.l:g}u",
                                             "ng": str(fingers)}, f"nw_{device.kind}_ng{fingers}")
    left = xs + 1.6
    side.place(cell, left, base + device.bottom)
    name = f"{device.name}{bit}"
    for k in range(fingers + 1):
        x = left + k * device.pitch
        stripe = budget.stripe(cell, k * device.pitch, device.finger_w)
        if k % 2 == 0:
            owner, line, y = device.rail, f"bus {side.name}", device.source
        else:
            owner, line, y = net, "strap metal1", device.drain
        (y0, y1), length = drop(device, y)
        side.rect(METAL1, x + 0.07, base + y0, x + 0.23, base + y1)
        budget.add(owner, budget.at(owner, line, x + 0.15), name, SHEET[METAL1] * length / 0.16 + stripe)
    strap = device.strap
    below = strap[0] < device.bottom
    for k in range(fingers):
        x = left + 0.34 + k * device.pitch
        y0, y1 = (strap[0], device.bottom - 0.18) if below else (device.bottom + device.finger_w + 0.18, strap[1])
        side.rect(GATPOLY, x, base + y0, x + device.l, base + y1)
    side.rect(GATPOLY, xs + 0.25, base + strap[0], left + 0.34 + (fingers - 1) * device.pitch + device.l,
              base + strap[1])
    gate_contact(side, base, xs, strap)


def drop(device, y):
    """A finger's metal1 from the device's active out to y: its span and its length."""
    if y < device.bottom:
        return (y, device.bottom), device.bottom - y
    return (device.bottom + device.finger_w, y), y - device.bottom - device.finger_w


def drop_columns(side):
    index = 1 if side == "top" else 0
    direct = {slot[1] for slot in SLOTS[side]}
    return [(column_x(c) + 0.02, column_x(c) + 3.48) for c, nets in COLUMNS.items() if nets[index] in direct]


def gate_contact(side, base, xs, strap):
    """Poly contact at the strap's outer end, via1 above it."""
    cy = (strap[0] + strap[1]) / 2
    side.rect(CONT, xs + 0.42, base + cy - 0.08, xs + 0.58, base + cy + 0.08)
    side.rect(METAL1, xs + 0.3, base + cy - 0.2, xs + 0.7, base + cy + 0.2)
    side.rect(VIA1, xs + 0.405, base + cy - 0.095, xs + 0.595, base + cy + 0.095)


def rail_stacks(side, base, bus, keep_out, budget, net, start=None, stop=None):
    """Via1 to via3 stacks from a metal1 bus to its metal4 rail, every 3 um."""
    left = BANK_X[0] if start is None else start
    right = BANK_X[1] if stop is None else stop
    width, x = 2.0, left + 0.5
    while x + width <= right - 0.5:
        if all(x + width + 0.4 <= a or x >= b + 0.4 for a, b in keep_out):
            ohm = 0.0
            for via, metal in ((VIA1, METAL2), (VIA2, METAL3), (VIA3, None)):
                ohm += CUT[via] / side.vias(via, x, base + bus[0], x + width, base + bus[1])
                if metal:
                    side.rect(metal, x, base + bus[0], x + width, base + bus[1])
            budget.add(net, budget.at(net, f"bus {side.name}", x + width / 2),
                       budget.at(net, f"metal4 {side.name}", x + width / 2), ohm)
        x += 3.0


# ---------------------------------------------------------------- ring and rails

def draw_ring(d, bases, budget):
    top, bottom = bases["top"], bases["bottom"]
    height = top + bottom - 1.6
    for x0, x1 in ((RING_X[0], RING_X[1]), (RING_X[2], RING_X[3])):
        strip = d.pcell("ptap1", {"w": "1u", "l": f"{height:.3f}u"}, "nw_ptap_ring")
        d.place(strip, x0, -bottom + 0.8)
        d.rect(METAL1, x0 + 0.08, -bottom - B_PTAP[1] + 0.11, x1 - 0.08, top + B_PTAP[1] - 0.11)
    d.pin(METAL1, "VSS", RING_X[0] + 0.08, -1.0, RING_X[1] - 0.08, 1.0)

    # side rails joining the banks; their via4 stop short of the banks' own
    for rail, (x0, x1), (y0, y1) in (("VREFL", VREFL_SIDE, RAIL_VREFL), ("VREFH", VREFH_SIDE, RAIL_VREFH)):
        d.rect(METAL4, x0, -bottom - y1, x1, top + y1)
        d.rect(METAL5, x0, -bottom - y1, x1, top + y1)
        cuts = d.vias(VIA4, x0, -bottom - y0 + 0.5, x1, top + y0 - 0.5, space=2.0, margin=0.1)
        budget.side_rail(rail, x1 - x0, (x0 + x1) / 2, d.cut_rows, cuts / len(d.cut_rows),
                         top + (y0 + y1) / 2, -bottom - (y0 + y1) / 2)
    # Each reference enters at the top end of its side rail, beside the top bank.
    d.pin(METAL4, "VREFL", VREFL_SIDE[0], top + RAIL_VREFL[0], VREFL_SIDE[1], top + RAIL_VREFL[1])
    d.pin(METAL4, "VREFH", VREFH_SIDE[0], top + RAIL_VREFH[0], VREFH_SIDE[1], top + RAIL_VREFH[1])


# ---------------------------------------------------------------- wire budget

class Budget:
    """Each net's wire as a resistor network from the drawn shapes, at the kit's
    typical sheet and cut values: heads, drops and vias as resistors, tracks,
    straps, buses and rails as lines with a node wherever something joins them.
    Each net is then reduced to its ends: the device terminals (a unit's head, a
    switch's drain or source fingers taken together) and the port."""

    def __init__(self):
        self.resistors = {}  # net: [(node, node, ohm)]
        self.lines = {}      # (net, line): [ohm per um, {x}]
        self.stripes = {}    # (cell, x): ohm

    def add(self, net, a, b, ohm):
        self.resistors.setdefault(net, []).append((a, b, ohm))

    def line(self, net, name, ohm_per_um):
        self.lines.setdefault((net, name), [None, set()])[0] = ohm_per_um

    def at(self, net, name, x):
        """The node of a line at x."""
        x = round(x, 3)
        self.lines.setdefault((net, name), [None, set()])[1].add(x)
        return f"{name} {x:.3f}"

    def stripe(self, cell, x, finger):
        """A source or drain finger: its metal1 stripe over a row of diffusion
        contacts, as a line with the contacts spread along it."""
        if (cell.name, x) not in self.stripes:
            cuts = sum(1 for polygon in cell.get_polygons(layer=CONT, datatype=0)
                       if x <= polygon.bounding_box()[0][0] and polygon.bounding_box()[1][0] <= x + 0.3)
            if cuts == 0:
                raise ValueError(f"{cell.name}: no contact in the finger at {x}")
            metal = SHEET[METAL1] / 0.16          # Ohm per um along the stripe
            contact = cuts / (DIFF_CUT * finger)  # S per um into the diffusion
            length = finger * math.sqrt(metal * contact)
            self.stripes[(cell.name, x)] = math.sqrt(metal / contact) / math.tanh(length)
        return self.stripes[(cell.name, x)]

    def rail(self, side, rail, width, corner, columns, per_column):
        """A bank's reference rail: metal4 and metal5 joined by via4 columns."""
        for layer in (4, 5):
            self.line(rail, f"metal{layer} {side}", SHEET[METAL4] / width)
            self.at(rail, f"metal{layer} {side}", corner)
        for x in columns:
            self.add(rail, self.at(rail, f"metal4 {side}", x), self.at(rail, f"metal5 {side}", x), CUT[VIA4] / per_column)
        if side == "top":
            # the port's label, on metal4 over the corner with the side rail
            self.add(rail, "port", self.at(rail, "metal4 top", corner), SHORT)

    def side_rail(self, rail, width, corner, rows, per_row, top, bottom):
        """The side rail joining the two banks' rails at their corners."""
        for layer in (4, 5):
            name = f"metal{layer} side"
            self.line(rail, name, SHEET[METAL4] / width)
            self.add(rail, self.at(rail, name, top), self.at(rail, f"metal{layer} top", corner), SHORT)
            self.add(rail, self.at(rail, name, bottom), self.at(rail, f"metal{layer} bottom", corner), SHORT)
        for y in rows:
            self.add(rail, self.at(rail, "metal4 side", y), self.at(rail, "metal5 side", y), CUT[VIA4] / per_row)

    def network(self, net):
        """The net's resistors with its lines cut into segments."""
        found = list(self.resistors.get(net, []))
        for (owner, name), (ohm_per_um, xs) in self.lines.items():
            if owner != net:
                continue
            if ohm_per_um is None:
                raise ValueError(f"{net}: line {name} has nodes but no resistance")
            xs = sorted(xs)
            for a, b in zip(xs, xs[1:]):
                found.append((f"{name} {a:.3f}", f"{name} {b:.3f}", ohm_per_um * (b - a)))
        return found

    def reduced(self, net):
        """The net reduced to its ends: [(end, end, ohm)]."""
        return reduce_network(self.network(net), is_end)

    def nets(self):
        return sorted({net for net in self.resistors} | {net for net, _ in self.lines})

    def write(self, path):
        with open(path, "w") as out:
            out.write("# Generated by layout/nw_ladder.py: the wire of each net of the drawn ladder, from the\n"
                      "# drawn shapes at the kit's typical sheet, cut and contact values, reduced to the\n"
                      "# net's ends: a unit's head (its contact bar included, as in Magic's netlist, whose\n"
                      "# units carry postsim=1), a switch's drain or source fingers together, and the port.\n"
                      "# Each line is one resistor between two ends, in Ohm.\n")
            out.write(f"{'net':<8} {'end':<10} {'end':<10} {'ohm':>10}\n")
            for net in self.nets():
                for a, b, ohm in self.reduced(net):
                    out.write(f"{net:<8} {a:<10} {b:<10} {ohm:10.4f}\n")


SHORT = 1e-6   # Ohm: a join with no resistance of its own


def is_end(node):
    return node == "port" or node.startswith("XR") or node.startswith("XM")


def reduce_network(resistors, end):
    """Kron reduction of a resistor network onto the nodes that end() accepts."""
    nodes = sorted({n for a, b, _ in resistors for n in (a, b)})
    ends = [n for n in nodes if end(n)]
    inner = [n for n in nodes if not end(n)]
    g = conductance(resistors, ends + inner)
    e = len(ends)
    reduced = g[:e, :e] - g[:e, e:] @ np.linalg.solve(g[e:, e:], g[e:, :e]) if inner else g
    found = []
    for i in range(e):
        for j in range(i + 1, e):
            if -reduced[i, j] > 1e-6:
                found.append((ends[i], ends[j], -1 / reduced[i, j]))
    return found


def conductance(resistors, nodes):
    """The network's nodal conductance matrix, its rows and columns in the order of nodes."""
    index = {n: i for i, n in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for a, b, ohm in resistors:
        i, j = index[a], index[b]
        g[i, i] += 1 / ohm
        g[j, j] += 1 / ohm
        g[i, j] -= 1 / ohm
        g[j, i] -= 1 / ohm
    return g


def two_point(resistors, a, b):
    """Resistance between two nodes of a network."""
    nodes = sorted({n for x, y, _ in resistors for n in (x, y)})
    index = {n: i for i, n in enumerate(nodes)}
    g = conductance(resistors, nodes)
    keep = [i for i in range(len(nodes)) if i != index[b]]
    rhs = np.zeros(len(keep))
    rhs[keep.index(index[a])] = 1.0
    return np.linalg.solve(g[np.ix_(keep, keep)], rhs)[keep.index(index[a])]


def unit_name(column):
    """The schematic's name of the unit in a column."""
    for k, found in SERIES.items():
        if found == column:
            return f"XRseries{k}"
    nets = set(COLUMNS[column])
    mid = [net for net in nets if net.startswith("mid")][0][3:]
    half = "b" if any(net.startswith("leg") for net in nets) else "a"
    return f"XRterm{half}" if mid == "term" else f"XRleg{mid}{half}"


def bar_cuts(length):
    """The cuts that Magic counts in a contact bar of this length."""
    return int((length + BAR_SPACE) / (BAR_CUT + BAR_SPACE) + 1e-9)


# ---------------------------------------------------------------- main

def main():
    out, wires = sys.argv[1], sys.argv[2]
    d, budget = Drawing("nw_ladder", out), Budget()

    draw_units(d)
    bases = {}
    for name in ("top", "bottom"):
        side = Side(d, name)
        draw_heads(side, budget)
        draw_tracks(side, budget)
        bases[name] = draw_bank(side, budget)
    draw_ring(d, bases, budget)

    d.write(out)
    budget.write(wires)


if __name__ == "__main__":
    main()
