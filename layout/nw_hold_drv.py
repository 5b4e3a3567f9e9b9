# ------------------------------------------------------------------------------
# nw_hold_drv.py: layout of the class-AB hold driver
# ------------------------------------------------------------------------------
# Usage: nw_hold_drv.py OUT.gds (KLayout draws the kit's PCells)
#
# The devices stand in rows, gates vertical, each row with a routing channel
# below it (sources, gates, lower resistor heads) and one above it (drains,
# upper resistor heads). A terminal drops on metal2 to its net's metal3 track
# in the channel; a net found in more than one channel joins its tracks by a
# metal4 trunk. The trunks stand between two stacks of rows: the left stack
# reaches them on metal3, the right one (the long resistors) on metal5. Cc is
# two cap_cmim above the right stack, bottom plates on comp and top plates on
# OUT, reached on metal5 and TopMetal1 from their trunks. Every group of
# devices has a substrate or well tie below it and above it. All sizes in um.

import sys

from drawing import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, THICKGATEOX, TOPMETAL1,
                     TOPVIA1, VIA1, VIA2, VIA3, VIA4, Drawing)

# ---------------------------------------------------------------- the circuit

# The rows from the bottom up (RIGHT below names the right stack). A MOS is
# (kind, name, drain, gate, source, w, l, ng)
# with w the total width; a resistor unit is ("rppd", name, lower, upper, w, l).
# A group shares one well (its net, or None on the substrate) and its ties.
# Dummies have every terminal on their group's supply.


def chain(name, first, last, nodes, units, w, l):
    """A long rppd as straight series units of equal length, lower and upper ends
    alternating so that each link is one head away."""
    nets = [first] + [f"{nodes}{k}" for k in range(1, units)] + [last]
    found = []
    for k in range(units):
        a, b = nets[k], nets[k + 1]
        found.append(("rppd", f"{name}{chr(65 + k)}", a if k % 2 == 0 else b, b if k % 2 == 0 else a, w, l))
    return found


def interleave(pattern, *sequences):
    """Units of several chains in the order that the pattern's letters give."""
    queues = {chr(65 + k): list(s) for k, s in enumerate(sequences)}
    return [queues[letter].pop(0) for letter in pattern]


R1 = chain("XR1", "tail", "src_n", "r1_", 10, 0.5, 195.0)
R2 = chain("XR2", "tail", "src_p", "r2_", 10, 0.5, 195.0)
R3 = chain("XR3", "sink_d", "VSS", "deg_d", 7, 0.5, 290.0)
R4 = chain("XR4", "sink_o", "VSS", "deg_o", 6, 0.5, 290.0)
RZ = chain("XRZ", "comp", "stage1", "rz_", 10, 0.5, 100.0)


def dummy_r(name, l):
    return ("rppd", name, "VSS", "VSS", 0.5, l)


def nmos(name, d, g, s, w, l, ng=1):
    return ("nmos", name, d, g, s, w, l, ng)


def pmos(name, d, g, s, w, l, ng=1):
    return ("pmos", name, d, g, s, w, l, ng)


MIRROR = [nmos(f"XM{'4' if k % 2 == 0 else '3'}{chr(65 + k // 2)}",
               "stage1" if k % 2 == 0 else "diode", "diode",
               "sink_o" if k % 2 == 0 else "sink_d", 7, 20) for k in range(13)]

ROWS = [
    # input pair's degeneration ABBA, mirror degeneration interleaved 7:6, dummies at the ends
    ("res_in", [(None, [dummy_r("XRD1", 195.0)]
                 + interleave("ABBAABBAABBAABBAABBA", R1, R2)
                 + [dummy_r("XRD2", 195.0), dummy_r("XRD3", 290.0)]
                 + interleave("ABABABABABABA", R3, R4)
                 + [dummy_r("XRD4", 290.0)])]),
    # mirror load 4 3 4 3 ... 4, centroids on the same column, dummies at the ends
    ("mirror", [(None, [nmos("XMD3", "VSS", "VSS", "VSS", 7, 20)] + MIRROR
                 + [nmos("XMD4", "VSS", "VSS", "VSS", 7, 20)])]),
    # NMOS references, class-AB loop and current-limit mirrors
    ("nsmall", [(None, [nmos("XNR", "ref_n", "ref_n", "VSS", 4, 10),
                        nmos("XNK", "bias_p", "ref_n", "VSS", 4, 10),
                        nmos("XSNR", "lim_n", "ref_n", "VSS", 8, 10),
                        nmos("XN11", "bias_n", "bias_n", "mid_n", 12.5, 2),
                        nmos("XNF", "gate_p", "bias_n", "stage1", 0.5, 2),
                        nmos("XN10", "mid_n", "mid_n", "VSS", 5, 1),
                        nmos("XSPD", "sns_p", "sns_p", "VSS", 10, 4),
                        nmos("XSPM", "lim_p", "sns_p", "VSS", 1, 4),
                        nmos("XSNY", "lim_n", "lim_n", "VSS", 1, 2),
                        nmos("XSNL", "stage1", "lim_n", "VSS", 6, 2)])]),
    # output NMOS and its 1/100 sense copy
    ("nout", [(None, [nmos("XSN", "sns_n", "stage1", "VSS", 4, 1),
                      nmos("XM6", "drive", "stage1", "VSS", 400, 1, 20)])]),
    # Riso and the zero resistor, beside the output devices and Cc
    ("res_out", [(None, RZ + [("rppd", "XRI", "drive", "OUT", 2.0, 10.0)])]),
    # output PMOS and its 1/100 sense copy
    ("pout", [("VDDA", [pmos("XM7", "drive", "gate_p", "VDDA", 500, 0.5, 20),
                        pmos("XSP", "sns_p", "gate_p", "VDDA", 5, 0.5)])]),
    # PMOS bias mirrors, class-AB loop, current-limit mirrors; the anti-windup
    # clamp in its own well on stage1
    ("psmall", [("VDDA", [pmos("XMB", "IBN", "IBN", "VDDA", 32, 20, 4),
                          pmos("XMT", "tail", "IBN", "VDDA", 16, 20, 2),
                          pmos("XMK", "bias_n", "IBN", "VDDA", 16, 20, 2),
                          pmos("XMR", "ref_n", "IBN", "VDDA", 16, 20, 2),
                          pmos("XSPR", "lim_p", "IBN", "VDDA", 32, 20, 4),
                          pmos("XMS4", "src3", "IBN", "VDDA", 5.22, 20),
                          pmos("XMS3", "src2", "IBN", "src3", 5.22, 20),
                          pmos("XMS2", "src1", "IBN", "src2", 5.22, 20),
                          pmos("XMS1", "gate_p", "IBN", "src1", 5.22, 20),
                          pmos("XP13", "bias_p", "bias_p", "mid_p", 15, 2),
                          pmos("XPF", "stage1", "bias_p", "gate_p", 0.6, 2),
                          pmos("XP12", "mid_p", "mid_p", "VDDA", 12, 0.5),
                          pmos("XSPY", "lim_p", "lim_p", "VDDA", 1, 2),
                          pmos("XSPL", "gate_p", "lim_p", "VDDA", 6, 2),
                          pmos("XSND", "sns_n", "sns_n", "VDDA", 16, 4, 2),
                          pmos("XSNM", "lim_n", "sns_n", "VDDA", 2, 4)]),
                ("stage1", [pmos("XAW", "VSS", "drive", "stage1", 2, 4)])]),
    # input pair ABBA, dummies at the ends
    ("input", [("VDDA", [pmos("XMD1", "VDDA", "VDDA", "VDDA", 10, 20),
                         pmos("XM1A", "diode", "INN", "src_n", 20, 20, 2),
                         pmos("XM2A", "stage1", "INP", "src_p", 20, 20, 2),
                         pmos("XM2B", "stage1", "INP", "src_p", 20, 20, 2),
                         pmos("XM1B", "diode", "INN", "src_n", 20, 20, 2),
                         pmos("XMD2", "VDDA", "VDDA", "VDDA", 10, 20)])]),
]

# Cc: top plate first, as the kit's LVS has it; two cap_cmim of 65.76 um square
# side by side (the kit allows at most 5625 um2 a MIM), 13 pF in all.
CC = ("XCC", "OUT", "comp", 65.76)
CC_GAP = 3.0

PORTS = ["VDDA", "VSS", "IBN", "INP", "INN", "OUT"]

# Nets that carry the output current, up to the 1.6 mA of the limit: metal1
# carries about 1 mA per um of width, so their straps, drops, tracks and trunks
# are wide.
WIDE = {"VDDA", "VSS", "drive", "OUT"}
WIDE_DEVICES = {"XM6", "XM7", "XRI"}
TRACK_W, WIDE_TRACK_W, TRACK_GAP = 0.5, 3.0, 0.6
TRUNK_W, WIDE_TRUNK_W, TRUNK_GAP = 0.6, 3.0, 0.8
ENTRY_W = 1.5      # metal4 under the via3 and via4 where a track right of the trunks rises

# Rows right of the trunks; the others stand left of them, right-aligned.
RIGHT = {"res_in"}


# ---------------------------------------------------------------- drawing

def shapes(cell, layer, datatype=0):
    """Bounding boxes of a PCell's shapes on one layer, left to right."""
    boxes = [p.bounding_box() for p in cell.polygons if p.layer == layer and p.datatype == datatype]
    return sorted(((a[0], a[1], b[0], b[1]) for a, b in boxes), key=lambda b: (b[0], b[1]))


# ---------------------------------------------------------------- rows

class Terminal:
    """A metal1 landing that drops on metal2 to its net's track, down into the
    channel below the row or up into the one above."""

    def __init__(self, net, x0, x1, y0, y1, down):
        self.net, self.x0, self.x1, self.y0, self.y1, self.down = net, x0, x1, y0, y1, down


GAP = 1.2          # between devices
GATE_ROOM = 1.6    # gate contact left of each MOS
S_TOP = -1.1       # source strap top, below the poly strap at -0.9 to -0.5
STRAP_H, WIDE_STRAP_H = 0.6, 2.0
HEAD_PAD = 0.6     # metal1 beyond a resistor's head


class Row:
    """One row of groups, drawn into its own cell with the active bottoms at y = 0."""

    def __init__(self, d, name, groups):
        self.d, self.name = d, name
        self.c = d.add_cell(f"nw_hold_drv_{name}")
        self.cell = self.c.cell
        self.terminals = []
        self.bottom, self.top, self.right = 0.0, 0.0, 0.0
        self.draw(groups)

    def mos(self, x, device):
        kind, name, dnet, gnet, snet, w, l, ng = device
        wide = name in WIDE_DEVICES
        cell = self.d.pcell(f"{kind}HV", {"w": f"{w:.2f}u", "l": f"{l}u", "ng": str(ng)},
                            f"nw_{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p"))
        dx = x + GATE_ROOM
        self.c.place(cell, dx, 0.0)
        activ = shapes(cell, ACTIV)
        width = max(b[2] for b in activ)
        height = max(b[3] for b in activ)
        stripes = [b for b in shapes(cell, METAL1) if b[3] - b[1] > 0.5 * height]
        fingers = [b for b in shapes(cell, GATPOLY) if b[3] - b[1] > height]
        h = WIDE_STRAP_H if wide else STRAP_H
        s_strap = (S_TOP - h, S_TOP)
        d_strap = (height + 0.5, height + 0.5 + h)

        # gates joined by a poly strap below the active, contacted left of it
        for f in fingers:
            self.c.rect(GATPOLY, dx + f[0], -0.9, dx + f[2], f[1] + 0.01)
        self.c.rect(GATPOLY, x + 0.25, -0.9, dx + fingers[-1][2], -0.5)
        self.c.rect(CONT, x + 0.42, -0.78, x + 0.58, -0.62)
        self.c.rect(METAL1, x + 0.3, -0.9, x + 0.7, -0.5)
        self.terminals.append(Terminal(gnet, x + 0.3, x + 0.7, -0.9, -0.5, True))

        # sources down to their strap, drains up to theirs
        for k, s in enumerate(stripes):
            if k % 2 == 0:
                self.c.rect(METAL1, dx + s[0], S_TOP, dx + s[2], 0.0)
            else:
                self.c.rect(METAL1, dx + s[0], height, dx + s[2], d_strap[0])
        self.c.rect(METAL1, dx + stripes[0][0], s_strap[0], dx + stripes[-1][2], s_strap[1])
        self.c.rect(METAL1, dx + stripes[0][0], d_strap[0], dx + stripes[-1][2], d_strap[1])
        drop = 2.0 if wide else 0.5
        centre = dx + width / 2
        self.terminals.append(Terminal(snet, centre - drop / 2, centre + drop / 2, *s_strap, True))
        self.terminals.append(Terminal(dnet, centre - drop / 2, centre + drop / 2, *d_strap, False))
        self.bottom = min(self.bottom, s_strap[0])
        self.top = max(self.top, d_strap[1])
        return dx + width

    def resistor(self, x, device):
        _, name, lower, upper, w, l = device
        cell = self.d.pcell("rppd", {"w": f"{w}u", "l": f"{l}u", "b": "0"}, f"nw_rppd_w{w:g}_l{l:g}".replace(".", "p"))
        self.c.place(cell, x + 0.2, 0.0)
        x0, x1 = x + 0.22, x + 0.2 + w - 0.02
        low = (-0.43 - HEAD_PAD, -0.13)
        high = (l + 0.13, l + 0.43 + HEAD_PAD)
        self.c.rect(METAL1, x0, low[0], x1, low[1])
        self.c.rect(METAL1, x0, high[0], x1, high[1])
        self.terminals.append(Terminal(lower, x0, x1, *low, True))
        self.terminals.append(Terminal(upper, x0, x1, *high, False))
        self.bottom = min(self.bottom, low[0])
        self.top = max(self.top, high[1])
        return x + w + 0.4

    def draw(self, groups):
        x, spans = 0.0, []
        for well, devices in groups:
            start = x
            x += 1.2   # the ties' drops
            for device in devices:
                x = (self.mos if device[0] in ("nmos", "pmos") else self.resistor)(x, device) + GAP
            spans.append((well, start, x - GAP + 0.6, devices[0][0] == "rppd"))
            x += 4.5   # wells of different nets apart
        self.right = max(s[2] for s in spans)

        # ties below and above each group, and its n-well
        tie_low = (self.bottom - 1.6, self.bottom - 0.6)
        tie_high = (self.top + 0.6, self.top + 1.6)
        for well, x0, x1, resistors in spans:
            kind = "ntap1" if well else "ptap1"
            net = well or "VSS"
            length = x1 - x0
            tie = self.d.pcell(kind, {"w": f"{length:.3f}u", "l": "1u"}, f"nw_{kind}_{length:.3f}".replace(".", "p"))
            for y0, y1 in (tie_low, tie_high):
                self.c.place(tie, x0, y0)
                self.c.rect(METAL1, x0 + 0.1, y0 + 0.16, x1 - 0.1, y1 - 0.16)
            self.terminals.append(Terminal(net, x0 + 0.2, x0 + 0.7, tie_low[0] + 0.16, tie_low[1] - 0.16, True))
            self.terminals.append(Terminal(net, x0 + 0.2, x0 + 0.7, tie_high[0] + 0.16, tie_high[1] - 0.16, False))
            if well:
                # 0.62 round a tie in thick oxide (NW.e1)
                self.c.rect(NWELL, x0 - 1.0, tie_low[0] - 1.0, x1 + 1.0, tie_high[1] + 1.0)
            if not resistors:
                self.c.rect(THICKGATEOX, x0 - 1.5, tie_low[0] - 1.5, x1 + 1.5, tie_high[1] + 1.5)
        self.bottom, self.top = tie_low[0] - 1.5, tie_high[1] + 1.5


# ---------------------------------------------------------------- channels

class Channel:
    """The tracks between a row and its neighbour. Tracks stack away from the row."""

    def __init__(self, terminals, trunk_nets, entry=None):
        self.terminals = terminals
        self.entry = entry   # right of the trunks: where the tracks rise to metal5
        nets = {}
        for t in terminals:
            nets.setdefault(t.net, []).append(t)
        self.nets = nets
        self.trunk_nets = trunk_nets
        self.levels = []   # [width, [(net, x0, x1)]]

    def span(self, net):
        return min(t.x0 for t in self.nets[net]), max(t.x1 for t in self.nets[net])

    def assign(self, trunk_x):
        """Left-edge packing; a net with a trunk runs to it and has a level of its own."""
        order = sorted(self.nets, key=lambda n: self.span(n)[0])
        for net in order:
            x0, x1 = self.span(net)
            width = WIDE_TRACK_W if net in WIDE else TRACK_W
            if net in self.trunk_nets:
                if self.entry is None:
                    x1 = max(x1, trunk_x[net][1])
                else:
                    x0 = self.entry
                self.levels.append([width, [(net, x0, x1)]])
                continue
            for level in self.levels:
                if level[1][0][0] not in self.trunk_nets and level[0] == width and level[1][-1][2] + 1.0 < x0:
                    level[1].append((net, x0, x1))
                    break
            else:
                self.levels.append([width, [(net, x0, x1)]])
        # trunk nets outermost, so that local tracks stay short under the drops
        self.levels.sort(key=lambda level: level[1][0][0] in self.trunk_nets)
        return sum(level[0] + TRACK_GAP for level in self.levels) + TRACK_GAP

    def draw(self, c, edge, sign, tracks, trunk_x):
        """Tracks from edge (next to the row) away from it, sign -1 for a channel below.
        Right of the trunks a track rises at its left end to metal5, which crosses
        the other trunks to its own."""
        y = edge + sign * TRACK_GAP
        for width, nets in self.levels:
            y0, y1 = sorted((y, y + sign * width))
            for net, x0, x1 in nets:
                c.rect(METAL3, x0, y0, x1, y1)
                if self.entry is not None and net in self.trunk_nets:
                    c.rect(METAL4, x0, y0, x0 + ENTRY_W, y1)
                    c.vias(VIA3, x0, y0, x0 + ENTRY_W, y1, margin=0.05)
                    c.vias(VIA4, x0, y0, x0 + ENTRY_W, y1, margin=0.05)
                    c.rect(METAL5, trunk_x[net][0], y0, x0 + ENTRY_W, y1)
                    tracks.setdefault(net, []).append((y0, y1, VIA4))
                else:
                    tracks.setdefault(net, []).append((y0, y1, VIA3))
                for t in self.nets[net]:
                    # the drop, its via1 on the landing and via2 on the track
                    top, bottom = (t.y1, y0) if sign < 0 else (y1, t.y0)
                    c.rect(METAL2, t.x0, bottom, t.x1, top)
                    c.vias(VIA1, t.x0, t.y0, t.x1, t.y1, margin=0.05)
                    c.vias(VIA2, t.x0, y0, t.x1, y1, margin=0.05)
            y += sign * (width + TRACK_GAP)
        return y


# ---------------------------------------------------------------- main

def main():
    out = sys.argv[1]
    # strict: no via array without room for one cut and its margins
    d = Drawing("nw_hold_drv", out, strict=True)

    rows = [Row(d, name, groups) for name, groups in ROWS]

    # which channels each net reaches: (row index, down)
    reach = {}
    for i, row in enumerate(rows):
        for t in row.terminals:
            reach.setdefault(t.net, set()).add((i, t.down))
    trunk_nets = [n for n in reach if len(reach[n]) > 1 or n in PORTS or n in CC[1:3]]

    # trunks between the two stacks of rows, wide nets first
    x = max(row.right for row in rows if row.name not in RIGHT) + 4.0
    trunks_left = x
    trunk_x = {}
    for net in sorted(trunk_nets, key=lambda n: (n not in WIDE, n)):
        width = WIDE_TRUNK_W if net in WIDE else TRUNK_W
        trunk_x[net] = (x, x + width)
        x += width + TRUNK_GAP
    trunks_right = x

    # rows and channels from the bottom up, in each stack
    tracks, heights = {}, {False: 0.0, True: 0.0}
    for row in rows:
        right = row.name in RIGHT
        ox = trunks_right + 3.0 + ENTRY_W if right else trunks_left - 4.0 - row.right
        entry = trunks_right + 2.0 if right else None
        y = heights[right]
        for t in row.terminals:
            t.x0, t.x1 = t.x0 + ox, t.x1 + ox
        below = Channel([t for t in row.terminals if t.down], trunk_nets, entry)
        above = Channel([t for t in row.terminals if not t.down], trunk_nets, entry)
        depth = below.assign(trunk_x)
        base = y + depth - row.bottom
        for t in row.terminals:
            t.y0, t.y1 = t.y0 + base, t.y1 + base
        d.place(row.cell, ox, base)
        below.draw(d, base + row.bottom, -1, tracks, trunk_x)
        y = above.draw(d, base + row.top, +1, tracks, trunk_x) if above.assign(trunk_x) else base + row.top
        heights[right] = y + 2.0

    # Cc right of the trunks, above the right stack
    name, top_net, bottom_net, side = CC
    cap = d.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"}, "nw_cmim_half")
    xm = trunks_right + 12.0
    ym = heights[True] + 4.0
    d.place(cap, xm, ym)
    d.place(cap, xm + side + CC_GAP, ym)
    stubs = {bottom_net: (ym + 10.0, ym + 13.0), top_net: (ym + side - 14.5, ym + side - 8.5)}
    # bottom plate: metal5 from the trunk into the plates
    y0, y1 = stubs[bottom_net]
    d.rect(METAL5, trunk_x[bottom_net][0], y0, xm + side + CC_GAP + 1.0, y1)
    # top plate: metal5 to a landing, TopVia1 up, TopMetal1 onto the plates
    y0, y1 = stubs[top_net]
    landing = (xm - 9.0, xm - 3.0)
    d.rect(METAL5, trunk_x[top_net][0], y0, landing[1], y1)
    d.vias(TOPVIA1, landing[0], y0, landing[1], y1, size=0.42, space=0.6, margin=0.45)
    d.rect(TOPMETAL1, landing[0], y0, xm + side + CC_GAP + 20.0, y1)
    for net, (y0, y1) in stubs.items():
        tracks.setdefault(net, []).append((y0, y1, VIA4))

    # trunks, their vias on every track or metal5 run, and the ports' labels and pins at their tops
    for net, (x0, x1) in trunk_x.items():
        spans = tracks[net]
        y0, y1 = min(s[0] for s in spans), max(s[1] for s in spans)
        if net in PORTS:
            y1 += 4.0
        d.rect(METAL4, x0, y0, x1, y1)
        for s0, s1, via in spans:
            d.vias(via, x0, s0, x1, s1, margin=0.05 if via == VIA3 else 0.1)
        if net in PORTS:
            d.pin(METAL4, net, x0, y1 - 2.0, x1, y1)

    d.write(out)
    box = d.top.bounding_box()
    print(f"{out}: {box[1][0] - box[0][0]:.1f} um x {box[1][1] - box[0][1]:.1f} um, "
          f"{len(trunk_x)} trunks")


if __name__ == "__main__":
    main()
