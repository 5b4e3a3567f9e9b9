# =============================================================================
# test_ladder_layout.py: ladder placement and wire budget against Magic
# =============================================================================

import collections
import itertools
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import nw_ladder  # noqa: E402

# Built by make compact: the wire budget and Magic's netlist with resistance.
WIRES = ROOT / "build" / "layout" / "nw_ladder_wires.txt"
MAGIC = ROOT / "build" / "extracted" / "nw_ladder.spice"
SCHEMATIC = ROOT / "spice" / "nw_ladder.spice"
TOLERANCE = 0.5   # Ohm

LAST = max(nw_ladder.COLUMNS)


def leg_columns(bit):
    """The two columns of a leg: the one at its switch and the one at its tap."""
    switch = [c for c, nets in nw_ladder.COLUMNS.items() if f"leg{bit}" in nets]
    mid = [n for n in nw_ladder.COLUMNS[switch[0]] if n.startswith("mid")][0]
    return sorted(c for c, nets in nw_ladder.COLUMNS.items() if mid in nets)


class Placement(unittest.TestCase):

    def test_legs_share_the_centre(self):
        for bit in [8, 7, 6, 5, 4, 3, 2, 1, 0, "term"]:
            first, second = leg_columns(bit)
            self.assertEqual(first + second, LAST, f"leg {bit} at {first} and {second}")

    def test_series_groups_are_symmetric(self):
        long_units = {c for c in nw_ladder.SERIES.values() if c in nw_ladder.LONG_COLUMNS}
        short_units = set(nw_ladder.SERIES.values()) - long_units
        for group in (long_units, short_units):
            self.assertEqual({LAST - c for c in group}, group)

    def test_dummies_at_both_ends(self):
        dummies = {c for c, nets in nw_ladder.COLUMNS.items() if nets == ("VSS", "VSS")}
        self.assertEqual(dummies, {0, 1, LAST - 1, LAST})

    def test_each_switch_sits_over_its_leg(self):
        for side, index in (("top", 1), ("bottom", 0)):
            for slot in nw_ladder.SLOTS[side]:
                column = [c for c, nets in nw_ladder.COLUMNS.items() if nets[index] == slot[1]][0]
                left, right = nw_ladder.drain_span(slot)
                x = nw_ladder.column_x(column)
                self.assertGreaterEqual(min(x + 3.48, right) - max(x + 0.02, left), 2.0, slot)

    def test_slots_do_not_overlap(self):
        for side in ("top", "bottom"):
            slots = sorted(nw_ladder.SLOTS[side], key=lambda slot: slot[5])
            for one, next_one in zip(slots, slots[1:]):
                self.assertLess(nw_ladder.drain_span(one)[1] + 0.5, next_one[5], (one, next_one))


def joined(path):
    lines = []
    for line in Path(path).read_text().split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split("$")[0].split() for line in lines if line.strip() and not line.startswith("*")]


def net(node):
    return node.split("__")[0]


class Magic:
    """Magic's netlist with resistance: each net's wire resistors, and the nodes
    where each schematic device's terminals sit on it."""

    def __init__(self, path):
        self.wires = collections.defaultdict(list)
        self.units, self.fingers = {}, collections.defaultdict(list)
        for fields in joined(path):
            if fields[0].startswith("Rw"):
                self.wires[net(fields[1])].append((fields[1], fields[2], float(fields[3])))
            elif fields[0].startswith("X"):
                nodes = [field for field in fields[1:] if "=" not in field]
                model, nodes = nodes[-1], nodes[:-1]
                if model == "rppd" and net(nodes[0]) != "VSS":
                    self.units[frozenset((net(nodes[0]), net(nodes[1])))] = {net(n): n for n in nodes[:2]}
                elif model.startswith("sg13_hv_"):
                    gate = net(nodes[1])
                    bit = "term" if gate == "VDDA" else gate[2:]
                    kind = "N" if "nmos" in model else "P"
                    for node in (nodes[0], nodes[2]):
                        self.fingers[(f"XM{kind}{bit}", net(node))].append(node)
        self.schematic = {fields[0]: [f for f in fields[1:] if "=" not in f][:-1]
                          for fields in joined(SCHEMATIC) if fields[0].startswith("X")}

    def end(self, net_name, end):
        if end == "port":
            return [net_name]
        if end.startswith("XR"):
            a, b = self.schematic[end][:2]
            return [self.units[frozenset((a, b))][net_name]]
        return self.fingers[(end, net_name)]

    def two_point(self, net_name, a, b):
        """Resistance between two ends, each end's nodes taken together."""
        first, second = set(self.end(net_name, a)), set(self.end(net_name, b))
        if not first or not second:
            raise ValueError(f"{net_name}: no node for {a if not first else b} in Magic's netlist")
        merged = lambda node: "A" if node in first else "B" if node in second else node  # noqa: E731
        resistors = [(merged(x), merged(y), ohm) for x, y, ohm in self.wires[net_name] if merged(x) != merged(y)]
        if not resistors:
            return 0.0
        return nw_ladder.two_point(resistors, "A", "B")


class WireBudget(unittest.TestCase):
    """The wire budget against Magic's netlist: each pair of ends of each net,
    within 0.5 Ohm. Both come from make compact; without them the test fails."""

    def test_every_stretch_within_half_an_ohm(self):
        for path in (WIRES, MAGIC):
            self.assertTrue(path.exists(), f"{path} is missing: run make compact first")
        budget = collections.defaultdict(list)
        for fields in (line.split() for line in WIRES.read_text().splitlines()):
            if fields and not fields[0].startswith("#") and fields[0] != "net":
                budget[fields[0]].append((fields[1], fields[2], float(fields[3])))
        magic = Magic(MAGIC)
        misses, count = [], 0
        for name, resistors in sorted(budget.items()):
            ends = sorted({end for a, b, _ in resistors for end in (a, b)})
            for a, b in itertools.combinations(ends, 2):
                drawn = nw_ladder.two_point(resistors, a, b)
                extracted = magic.two_point(name, a, b)
                count += 1
                if not abs(drawn - extracted) <= TOLERANCE:
                    misses.append(f"{name} {a} to {b}: budget {drawn:.3f} Ohm, Magic {extracted:.3f} Ohm")
        self.assertGreater(count, 100)
        self.assertEqual(misses, [], f"{len(misses)} of {count} stretches miss Magic by more than {TOLERANCE} Ohm")


class Reduction(unittest.TestCase):

    def test_reduction_keeps_two_point_resistance(self):
        line = [("A", "n1", 1.0), ("n1", "B", 2.0), ("n1", "n2", 3.0), ("n2", "C", 4.0), ("A", "C", 10.0)]
        reduced = nw_ladder.reduce_network(line, lambda node: node in ("A", "B", "C"))
        for a, b in (("A", "B"), ("A", "C"), ("B", "C")):
            self.assertAlmostEqual(nw_ladder.two_point(reduced, a, b), nw_ladder.two_point(line, a, b))

    def test_cuts_in_a_contact_bar(self):
        # a unit's head bar, 3.36 um: ten cuts at 0.34 um pitch
        self.assertEqual(nw_ladder.bar_cuts(3.36), 10)
        self.assertEqual(nw_ladder.bar_cuts(0.16), 1)


if __name__ == "__main__":
    unittest.main()
