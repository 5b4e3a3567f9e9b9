# =============================================================================
# test_ladder_compact.py: tests of the compact wired ladder netlist
# =============================================================================

import io
import re
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import ladder_compact  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = ROOT / "spice" / "nw_ladder.spice"


def build(wires="ladder_wires_good.txt", magic="ladder_magic_small.spice", name=None, schematic=SCHEMATIC):
    folder = tempfile.mkdtemp()
    out = Path(folder) / "compact.spice"
    argv = ["ladder_compact.py", str(schematic), str(CASES / wires), str(CASES / magic), str(out)]
    if name:
        argv.append(name)
    text = io.StringIO()
    with redirect_stdout(text):
        status = ladder_compact.main(argv)
    netlist = out.read_text() if out.exists() else ""
    return status, text.getvalue(), netlist


def resistor(netlist, a, b):
    """Value of the one wire resistor between two nodes, in either order."""
    found = [float(f[3]) for f in (line.split() for line in netlist.splitlines())
             if f and f[0].startswith("Rw") and {f[1], f[2]} == {a, b}]
    assert len(found) == 1, (a, b, found)
    return found[0]


def device(netlist, name):
    return [line.split() for line in netlist.splitlines() if line.startswith(name + " ")][0]


class Wiring(unittest.TestCase):

    def setUp(self):
        self.status, self.output, self.netlist = build()
        self.assertEqual(self.status, 0, self.output)

    def test_leg_gets_its_three_stretches(self):
        # leg 7 is the second row of the case: 1.1, 2.1 and 3.1 Ohm
        self.assertEqual(device(self.netlist, "XRleg7a")[1:3], ["top_7", "mid7_a"])
        self.assertEqual(device(self.netlist, "XRleg7b")[1:3], ["mid7_b", "bottom_7"])
        self.assertAlmostEqual(resistor(self.netlist, "tap7", "top_7"), 1.1)
        self.assertAlmostEqual(resistor(self.netlist, "mid7_a", "mid7_b"), 2.1)
        self.assertAlmostEqual(resistor(self.netlist, "bottom_7", "leg7"), 3.1)

    def test_msb_and_terminator_ends(self):
        self.assertAlmostEqual(resistor(self.netlist, "VDAC", "top_8"), 1.0)
        self.assertAlmostEqual(resistor(self.netlist, "tap0", "top_term"), 1.9)
        self.assertAlmostEqual(resistor(self.netlist, "bottom_term", "legterm"), 3.9)

    def test_series_units_in_order(self):
        self.assertEqual(device(self.netlist, "XRseries7")[1:3], ["VDAC", "series_7"])
        self.assertAlmostEqual(resistor(self.netlist, "series_7", "tap7"), 4.7)
        self.assertAlmostEqual(resistor(self.netlist, "series_0", "tap0"), 4.0)

    def test_rails_reach_each_switch(self):
        pmos = device(self.netlist, "XMP3")
        self.assertEqual(pmos[3:5], ["vrefh_3", "vrefh_3"])
        self.assertAlmostEqual(resistor(self.netlist, "VREFH", "vrefh_3"), 5.5)
        self.assertEqual(device(self.netlist, "XMN3")[3], "vrefl_3")
        self.assertAlmostEqual(resistor(self.netlist, "VREFL", "vrefl_3"), 6.5)
        self.assertAlmostEqual(resistor(self.netlist, "VREFL", "vrefl_term"), 6.9)

    def test_every_stretch_once(self):
        # ten legs of three, eight series units, nine VREFH and ten VREFL feeds
        count = sum(1 for line in self.netlist.splitlines() if line.startswith("Rw"))
        self.assertEqual(count, 30 + 8 + 9 + 10)

    def test_capacitance_by_net(self):
        caps = {tuple(sorted(f[1:3])): float(f[3]) for f in
                (line.split() for line in self.netlist.splitlines()) if f and f[0].startswith("Cw")}
        # two pieces of VREFH to VSS add up; a body counts as ground; a capacitor
        # inside tap3 drops out
        self.assertAlmostEqual(caps[("VREFH", "VSS")], 5e-15)
        self.assertAlmostEqual(caps[("0", "VSS")], 1e-13)
        self.assertAlmostEqual(caps[("BB0", "BB2")], 1e-16)
        self.assertEqual(len(caps), 3)

    def test_other_name(self):
        status, output, netlist = build(name="nw_ladder_compact")
        self.assertEqual(status, 0, output)
        self.assertRegex(netlist, re.compile(r"^\.subckt nw_ladder_compact VREFH", re.M))
        self.assertIn(".ends nw_ladder_compact", netlist)


class OneUnitLeg(unittest.TestCase):

    def test_wires_at_both_ends(self):
        # leg 7 rewritten as one unit from tap7 to leg7
        text = SCHEMATIC.read_text()
        text, count = re.subn(r"^XRleg7a\s+tap7\s+mid7(.*)\n^XRleg7b .*\n", r"XRleg7a tap7 leg7\1\n", text, flags=re.M)
        self.assertEqual(count, 1)
        schematic = Path(tempfile.mkdtemp()) / "nw_ladder.spice"
        schematic.write_text(text)
        status, output, netlist = build(schematic=schematic)
        self.assertEqual(status, 0, output)
        self.assertEqual(device(netlist, "XRleg7a")[1:3], ["top_7", "bottom_7"])
        self.assertAlmostEqual(resistor(netlist, "tap7", "top_7"), 1.1)
        self.assertAlmostEqual(resistor(netlist, "bottom_7", "leg7"), 2.1 + 3.1)
        self.assertNotIn("XRleg7b", netlist)


class BadInput(unittest.TestCase):

    def test_garbled_budget_fails(self):
        status, output, _ = build(wires="ladder_wires_garbled.txt")
        self.assertEqual(status, 1)
        self.assertIn("not a line of the wire budget", output)

    def test_missing_rail_fails(self):
        status, output, _ = build(wires="ladder_wires_no_rail.txt")
        self.assertEqual(status, 1)
        self.assertIn("VREFL 3", output)

    def test_magic_without_capacitors_fails(self):
        status, output, _ = build(magic="ladder_magic_no_caps.spice")
        self.assertEqual(status, 1)
        self.assertIn("no capacitors", output)

    def test_missing_file_fails(self):
        status, output, _ = build(magic="no_such_file.spice")
        self.assertEqual(status, 1)
        self.assertIn("error:", output)
