# ------------------------------------------------------------------------------
# nw_hold.py: layout of the hold channel
# ------------------------------------------------------------------------------
# Usage: nw_hold.py OUT.gds (KLayout draws the kit's PCells)
#
# From left to right: the input filter's thirteen rppd units side by side, the
# switch and its dummy inside a substrate ring, and the hold capacitor as a 6 by 4
# array of cap_cmim units, the eight live ones in its centre.
#
# The switch (XM1 NMOS below, XM2 PMOS above) and the half-size dummy (XM3, XM4)
# stand side by side in the same orientation, sharing one metal1 HOLD strap between
# the NMOS and PMOS rows. Their gates are contacted away from it: the NMOS gates
# below, the PMOS gates above, and S and SB leave to the left, while HOLD leaves to
# the right on metal2 between two VSS guard lines and climbs to TopMetal1. The
# capacitor's top plates (TopMetal1) are HOLD, its bottom plates (Metal5) one VSS
# plate under the whole array; HOLD runs along the gap between the two live rows.
#
# All sizes are in um, from the lower left corner of XM1's active area.

import sys

from drawing import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL5, NWELL, THICKGATEOX, TOPMETAL1, TOPVIA1,
                     VIA1, VIA2, Drawing)

# ---------------------------------------------------------------- devices

SWITCH_N_W, SWITCH_P_W = 2.0, 0.6       # XM1, XM2
DUMMY_N_W, DUMMY_P_W = 1.0, 0.3         # XM3, XM4: half of the switch
GATE_L = 0.5
DEVICE_W = 1.18                         # active width of a one-finger HV device at L 0.5
DUMMY_X = 2.4                           # dummy column, 1.22 of field from the switch
PMOS_Y = 4.2                            # PMOS row, 1.46 from the NMOS active to the n-well
GATE_BOTTOM = -1.0                      # NMOS gate heads
GATE_TOP = PMOS_Y + max(SWITCH_P_W, DUMMY_P_W) + 1.0   # PMOS gate heads
HOLD_STRAP = (2.7, 3.1)                 # metal1 between the rows
NTAP_X = DUMMY_X + DEVICE_W + 1.0       # n-well tie right of the PMOS row
NTAP = (1.0, 1.0)
NTAP_Y = PMOS_Y - 0.2
WELL_MARGIN = 0.62                      # n-well round its tie (NW.e1) and to the ring (NW.f1)

# substrate ring: inner box and width
RING_IN = (-1.3, -1.3, NTAP_X + NTAP[0] + WELL_MARGIN + 0.8,
           max(GATE_TOP + 0.6, NTAP_Y + NTAP[1] + WELL_MARGIN + 0.8))
RING_W = 1.0

# gate lines: metal2 rows outside the ring, metal3 columns on the left
S_BOTTOM, SB_BOTTOM = (-3.2, -2.8), (-3.9, -3.5)
SB_TOP, S_TOP = (GATE_TOP + 2.2, GATE_TOP + 2.6), (GATE_TOP + 3.0, GATE_TOP + 3.4)
S_COLUMN, SB_COLUMN = (-4.0, -3.6), (-4.8, -4.4)
GATE_PIN_Y = -5.0

# input filter: thirteen units, the last one's top head at the HOLD strap's height
RES_UNITS, RES_L, RES_W, RES_PITCH = 13, 74.0, 0.5, 2.0
RES_LAST_X = -8.0

# hold capacitor: 6 by 4 units, the live ones at columns 1 to 4 of rows 1 and 2
CAP_W = 40.8
CAP_PITCH = 46.0                        # 4 um between bottom plates, 5.68 um between top plates
COLUMNS, ROWS = 6, 4
LIVE = {(c, r) for c in range(1, 5) for r in (1, 2)}
BORDER = 5.0                            # Metal5 round the array, for the dummies' ties
HOLD_Y = sum(HOLD_STRAP) / 2
ARRAY_X = RING_IN[2] + RING_W + 3.6 + 1.3 + BORDER   # first bottom plate: 1.3 of Metal5 space to the HOLD stack
ARRAY_Y = HOLD_Y - 2 * CAP_PITCH + (CAP_PITCH - CAP_W - 1.2) / 2   # row gap 1/2 centred on HOLD
HOLD_TRACK_W = 2.0
STUB_W = 10.0


# ---------------------------------------------------------------- switch and dummy

def draw_switch(d):
    """XM1 to XM4, their gate heads, the HOLD strap and the fed link."""
    n_switch = d.pcell("nmosHV", {"w": f"{SWITCH_N_W}u", "l": f"{GATE_L}u", "ng": "1"}, "nw_hold_n_switch")
    n_dummy = d.pcell("nmosHV", {"w": f"{DUMMY_N_W}u", "l": f"{GATE_L}u", "ng": "1"}, "nw_hold_n_dummy")
    p_switch = d.pcell("pmosHV", {"w": f"{SWITCH_P_W}u", "l": f"{GATE_L}u", "ng": "1"}, "nw_hold_p_switch")
    p_dummy = d.pcell("pmosHV", {"w": f"{DUMMY_P_W}u", "l": f"{GATE_L}u", "ng": "1"}, "nw_hold_p_dummy")
    d.place(n_switch, 0.0, 0.0)
    d.place(n_dummy, DUMMY_X, 0.0)
    d.place(p_switch, 0.0, PMOS_Y)
    d.place(p_dummy, DUMMY_X, PMOS_Y)

    # Contact strips of a one-finger device at x 0.07..0.23 (left) and 0.95..1.11 (right).
    left, right = (0.07, 0.23), (0.95, 1.11)
    # HOLD: XM1 and XM2 right, XM3 and XM4 both sides, up and down to the strap.
    for x0, strip, n_w in ((0.0, right, SWITCH_N_W), (DUMMY_X, left, DUMMY_N_W), (DUMMY_X, right, DUMMY_N_W)):
        d.rect(METAL1, x0 + strip[0], n_w, x0 + strip[1], HOLD_STRAP[1])
        d.rect(METAL1, x0 + strip[0], HOLD_STRAP[0], x0 + strip[1], PMOS_Y)
    d.rect(METAL1, right[0], HOLD_STRAP[0], DUMMY_X + 2.0, HOLD_STRAP[1])
    # fed: XM1 and XM2 left, joined by a wider link that takes a via1
    d.rect(METAL1, -0.6, SWITCH_N_W, left[1], PMOS_Y)
    d.rect(METAL1, left[0], 0.0, left[1], PMOS_Y + SWITCH_P_W)

    # gate heads: poly out of the device, contact, via1, metal2 pad
    heads = {}
    for name, x0, (y0, y1) in (
            ("XM1", 0.0, (GATE_BOTTOM, -0.18)),
            ("XM3", DUMMY_X, (GATE_BOTTOM, -0.18)),
            ("XM2", 0.0, (PMOS_Y + SWITCH_P_W + 0.18, GATE_TOP)),
            ("XM4", DUMMY_X, (PMOS_Y + DUMMY_P_W + 0.18, GATE_TOP))):
        d.rect(GATPOLY, x0 + 0.34, y0, x0 + 0.84, y1)
        cy = GATE_BOTTOM + 0.24 if y0 == GATE_BOTTOM else GATE_TOP - 0.24
        cx = x0 + 0.59
        d.rect(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        d.rect(METAL1, cx - 0.2, cy - 0.2, cx + 0.2, cy + 0.2)
        d.rect(VIA1, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
        d.rect(METAL2, cx - 0.2, cy - 0.2, cx + 0.2, cy + 0.2)
        heads[name] = (cx, cy)

    # n-well over the PMOS row and its tie
    ntap = d.pcell("ntap1", {"w": f"{NTAP[0]}u", "l": f"{NTAP[1]}u"}, "nw_hold_ntap")
    d.place(ntap, NTAP_X, NTAP_Y)
    well_top = max(PMOS_Y + SWITCH_P_W, NTAP_Y + NTAP[1]) + WELL_MARGIN
    d.rect(NWELL, -0.62, min(PMOS_Y, NTAP_Y) - WELL_MARGIN, NTAP_X + NTAP[0] + WELL_MARGIN, well_top)
    return heads


def draw_ring(d):
    """ptap strips round the switch, metal1 over them, thick oxide over all."""
    x0, y0, x1, y1 = RING_IN
    w = RING_W
    wide = x1 - x0 + 2 * w
    tall = y1 - y0
    strip_h = d.pcell("ptap1", {"w": f"{wide:.3f}u", "l": f"{w}u"}, "nw_hold_ring_h")
    strip_v = d.pcell("ptap1", {"w": f"{w}u", "l": f"{tall:.3f}u"}, "nw_hold_ring_v")
    d.place(strip_h, x0 - w, y0 - w)
    d.place(strip_h, x0 - w, y1)
    d.place(strip_v, x0 - w, y0)
    d.place(strip_v, x1, y0)
    for rect in ((x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w)):
        d.rect(METAL1, rect[0] + 0.08, rect[1] + 0.08, rect[2] - 0.08, rect[3] - 0.08)
    d.rect(METAL1, x0 - w + 0.08, y0 - w + 0.08, x0 - 0.08, y1 + w - 0.08)
    d.rect(METAL1, x1 + 0.08, y0 - w + 0.08, x1 + w - 0.08, y1 + w - 0.08)
    d.rect(THICKGATEOX, x0 - w - 0.3, y0 - w - 0.3, x1 + w + 0.3, y1 + w + 0.3)
    d.pin(METAL1, "VSS", x0 - w + 0.1, 1.0, x0 - 0.1, 1.6)


def draw_gate_lines(d, heads):
    """S to XM1 and XM4, SB to XM3 and XM2: metal2 rows, metal3 columns, pins below."""
    for name, row, column in (("XM1", S_BOTTOM, S_COLUMN), ("XM3", SB_BOTTOM, SB_COLUMN),
                              ("XM2", SB_TOP, SB_COLUMN), ("XM4", S_TOP, S_COLUMN)):
        cx, cy = heads[name]
        y_far = row[0] if cy < 0 else row[1]
        d.rect(METAL2, cx - 0.2, cy, cx + 0.2, y_far)
        d.rect(METAL2, column[0], row[0], cx + 0.2, row[1])
        d.rect(VIA2, column[0] + 0.105, row[0] + 0.105, column[0] + 0.295, row[0] + 0.295)
    for net, column, row in (("S", S_COLUMN, S_TOP), ("SB", SB_COLUMN, SB_TOP)):
        d.rect(METAL3, column[0], GATE_PIN_Y, column[1], row[1])
        d.pin(METAL3, net, column[0], GATE_PIN_Y, column[1], GATE_PIN_Y + 0.6)


def draw_supply(d):
    """VDDA from the n-well tie up through the ring on metal2."""
    cx = NTAP_X + NTAP[0] / 2
    cy = NTAP_Y + NTAP[1] / 2
    d.rect(METAL1, cx - 0.27, cy - 0.3, cx + 0.27, cy + 0.3)
    d.vias(VIA1, cx - 0.27, cy - 0.3, cx + 0.27, cy + 0.3, space=0.29, margin=0.05)
    top = S_TOP[1] + 1.0
    d.rect(METAL2, cx - 0.3, cy - 0.3, cx + 0.3, top)
    d.pin(METAL2, "VDDA", cx - 0.3, top - 0.6, cx + 0.3, top)


# ---------------------------------------------------------------- input filter

def draw_filter(d):
    """Thirteen units in series, joined head to head in metal1; fed climbs to metal2."""
    unit = d.pcell("rppd", {"w": f"{RES_W}u", "l": f"{RES_L}u", "b": "0"}, "nw_hold_rppd_74")
    # the last unit's top head carries a via1 at the HOLD strap's height
    y0 = HOLD_Y - RES_L - 0.845
    first_x = RES_LAST_X - (RES_UNITS - 1) * RES_PITCH
    bottom_head, top_head = (y0 - 0.43, y0 - 0.13), (y0 + RES_L + 0.38, y0 + RES_L + 0.68)
    for k in range(RES_UNITS):
        x = first_x + k * RES_PITCH
        d.place(unit, x, y0)
        if k + 1 < RES_UNITS:
            head = top_head if k % 2 == 0 else bottom_head
            d.rect(METAL1, x + 0.02, head[0], x + RES_PITCH + 0.48, head[1])
    # IN at the first unit's bottom head
    d.rect(METAL1, first_x + 0.02, bottom_head[0] - 1.0, first_x + 0.48, bottom_head[1])
    d.pin(METAL1, "IN", first_x + 0.02, bottom_head[0] - 1.0, first_x + 0.48, bottom_head[0] - 0.4)
    # fed: the last unit's top head, via1, metal2 across the gate columns and the ring
    x = RES_LAST_X
    d.rect(METAL1, x + 0.02, top_head[0], x + 0.48, y0 + RES_L + 1.2)
    cy = HOLD_Y
    d.rect(VIA1, x + 0.155, cy - 0.095, x + 0.345, cy + 0.095)
    d.rect(METAL2, x + 0.02, HOLD_STRAP[0], -0.1, HOLD_STRAP[1])
    d.rect(VIA1, -0.445, cy - 0.095, -0.255, cy + 0.095)


# ---------------------------------------------------------------- HOLD exit

def draw_hold_exit(d):
    """HOLD from the strap to metal2, between VSS guards across the ring, up to TopMetal1."""
    y0, y1 = HOLD_STRAP
    x_via = DUMMY_X + 1.4
    d.vias(VIA1, x_via, y0, DUMMY_X + 2.0, y1, space=0.22, margin=0.05)
    stack_x = (RING_IN[2] + RING_W + 1.0, RING_IN[2] + RING_W + 3.6)
    stack_y = (HOLD_Y - 1.3, HOLD_Y + 1.3)
    d.rect(METAL2, x_via, y0, stack_x[0], y1)
    d.stack(stack_x[0], stack_y[0], stack_x[1], stack_y[1], 2, 6)
    d.pin(METAL2, "HOLD", RING_IN[2] + RING_W + 0.2, y0, RING_IN[2] + RING_W + 0.8, y1)
    # guards: metal2 VSS above and below, dropped onto the ring's right strip
    x_ring = RING_IN[2]
    for g0, g1 in ((stack_y[0] - 0.9, stack_y[0] - 0.5), (stack_y[1] + 0.5, stack_y[1] + 0.9)):
        d.rect(METAL2, x_ring + 0.1, g0, stack_x[1], g1)
        d.rect(VIA1, x_ring + 0.2, g0 + 0.105, x_ring + 0.39, g0 + 0.295)
        d.rect(VIA1, x_ring + 0.61, g0 + 0.105, x_ring + 0.8, g0 + 0.295)
    return stack_x


# ---------------------------------------------------------------- hold capacitor

def cell_origin(column, row):
    """Lower left corner of a unit's bottom plate."""
    return ARRAY_X + column * CAP_PITCH, ARRAY_Y + row * CAP_PITCH


def top_plate_left(column):
    """Left edge of a unit's TopMetal1 plate, 0.24 um inside its MIM."""
    return cell_origin(column, 0)[0] + 0.84


def draw_capacitor(d, stack_x):
    unit = d.pcell("cmim", {"w": f"{CAP_W}u", "l": f"{CAP_W}u"}, "nw_hold_cmim")
    plate = CAP_W + 1.2
    for column in range(COLUMNS):
        for row in range(ROWS):
            x, y = cell_origin(column, row)
            d.place(unit, x + 0.6, y + 0.6)

    # one Metal5 plate under the array and its border: every bottom plate is VSS
    x_lo, y_lo = cell_origin(0, 0)
    x_hi, y_hi = cell_origin(COLUMNS - 1, ROWS - 1)
    x_hi, y_hi = x_hi + plate, y_hi + plate
    d.rect(METAL5, x_lo - BORDER, y_lo - BORDER, x_hi + BORDER, y_hi + BORDER)

    # HOLD along the gap between the live rows, from the exit's stack to the last live column
    gap_mid = cell_origin(0, 2)[1] - (CAP_PITCH - plate) / 2
    x_end = top_plate_left(4) + CAP_W - 0.48
    d.rect(TOPMETAL1, stack_x[0], gap_mid - HOLD_TRACK_W / 2, x_end, gap_mid + HOLD_TRACK_W / 2)
    # stubs joining each live column's two top plates to the track
    for column in range(1, 5):
        x = top_plate_left(column) + (CAP_W - 0.48 - STUB_W) / 2
        row1_top = cell_origin(column, 1)[1] + 0.84 + CAP_W - 0.48
        row2_bottom = cell_origin(column, 2)[1] + 0.84
        d.rect(TOPMETAL1, x, row1_top - 0.5, x + STUB_W, row2_bottom + 0.5)

    # dummies: a TopMetal1 stub out to the border, tied down by TopVia1
    for column in range(COLUMNS):
        for row in range(ROWS):
            if (column, row) in LIVE:
                continue
            x, y = cell_origin(column, row)
            mid_x, mid_y = x + plate / 2, y + plate / 2
            if row in (0, ROWS - 1):
                edge = y - BORDER if row == 0 else y + plate + BORDER
                inner = y + 1.0 if row == 0 else y + plate - 1.0
                box = (mid_x - STUB_W / 2, min(edge, inner), mid_x + STUB_W / 2, max(edge, inner))
                tie = (box[0], edge if row == 0 else edge - 3.6, box[2], edge + 3.6 if row == 0 else edge)
            else:
                edge = x - BORDER if column == 0 else x + plate + BORDER
                inner = x + 1.0 if column == 0 else x + plate - 1.0
                box = (min(edge, inner), mid_y - STUB_W / 2, max(edge, inner), mid_y + STUB_W / 2)
                tie = (edge if column == 0 else edge - 3.6, box[1], edge + 3.6 if column == 0 else edge, box[3])
            d.rect(TOPMETAL1, *box)
            d.vias(TOPVIA1, *tie, size=0.42, space=0.42, margin=0.42)
    return x_lo - BORDER


def draw_ground_link(d, array_left):
    """The ring's VSS up to the array's Metal5 plate, below the HOLD exit."""
    x_ring = RING_IN[2] + RING_W - 0.08
    y0, y1 = RING_IN[1] - RING_W + 0.08, HOLD_Y - 3.0
    x0, x1 = array_left + 0.5, array_left + BORDER - 0.5
    d.rect(METAL1, x_ring - 0.5, y0, x1, y1)
    d.stack(x0, y0, x1, y1, 1, 5)


# ---------------------------------------------------------------- main

def main():
    out = sys.argv[1]
    d = Drawing("nw_hold", out)

    heads = draw_switch(d)
    draw_ring(d)
    draw_gate_lines(d, heads)
    draw_supply(d)
    draw_filter(d)
    stack_x = draw_hold_exit(d)
    array_left = draw_capacitor(d, stack_x)
    draw_ground_link(d, array_left)

    d.write(out)


if __name__ == "__main__":
    main()
