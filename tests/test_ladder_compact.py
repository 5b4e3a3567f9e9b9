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

    def test_units_end_on_their_nets(self):
        self.assertEqual(device(self.netlist, "XRleg7a")[1:3], ["tap7__XRleg7a", "mid7__XRleg7a"])
        self.assertEqual(device(self.netlist, "XRleg7b")[1:3], ["mid7__XRleg7b", "leg7__XRleg7b"])
        self.assertEqual(device(self.netlist, "XRseries7")[1:3], ["VDAC__XRseries7", "tap7__XRseries7"])

    def test_units_carry_postsim(self):
        # their contact bars are in the wire, as in Magic's netlist
        for name in ("XRleg8a", "XRseries0", "XRdummy1"):
            self.assertIn("postsim=1", device(self.netlist, name))

    def test_budget_resistors_between_ends(self):
        self.assertAlmostEqual(resistor(self.netlist, "VDAC__XRleg8a", "VDAC__XRseries7"), 0.1)
        self.assertAlmostEqual(resistor(self.netlist, "VDAC__XRseries7", "VDAC"), 0.2)
        self.assertAlmostEqual(resistor(self.netlist, "mid6__XRleg6a", "mid6__XRleg6b"), 4.7)
        self.assertAlmostEqual(resistor(self.netlist, "leg6__XMP6", "leg6__XRleg6b"), 3.5)

    def test_switches_on_their_rails(self):
        pmos = device(self.netlist, "XMP3")
        self.assertEqual(pmos[1], "leg3__XMP3")
        self.assertEqual(pmos[3:5], ["VREFH__XMP3", "VREFH__XMP3"])
        nmos = device(self.netlist, "XMNterm")
        self.assertEqual([nmos[1], nmos[3], nmos[4]], ["legterm__XMNterm", "VREFL__XMNterm", "VSS"])
        self.assertAlmostEqual(resistor(self.netlist, "VREFL__XMNterm", "VREFL"), 2.1)

    def test_every_resistor_once(self):
        count = sum(1 for line in self.netlist.splitlines() if line.startswith("Rw"))
        self.assertEqual(count, 66)

    def test_capacitance_by_net(self):
        caps = {tuple(sorted(f[1:3])): float(f[3]) for f in
                (line.split() for line in self.netlist.splitlines()) if f and f[0].startswith("Cw")}
        # two pieces of VREFH to VSS add up on the port; a body counts as ground;
        # a capacitor inside tap3 drops out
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

    def test_mid_wire_at_the_far_end(self):
        # leg 7 rewritten as one unit from tap7 to leg7, its second unit shorted
        text = SCHEMATIC.read_text()
        text, count = re.subn(r"^XRleg7a\s+tap7\s+mid7(.*)\n^XRleg7b .*\n", r"XRleg7a tap7 leg7\1\n", text, flags=re.M)
        self.assertEqual(count, 1)
        schematic = Path(tempfile.mkdtemp()) / "nw_ladder.spice"
        schematic.write_text(text)
        status, output, netlist = build(schematic=schematic)
        self.assertEqual(status, 0, output)
        self.assertEqual(device(netlist, "XRleg7a")[1:3], ["tap7__XRleg7a", "mid7__XRleg7a"])
        # the mid net's far end is the switch side's unit end
        self.assertAlmostEqual(resistor(netlist, "mid7__XRleg7a", "leg7__XRleg7b"), 4.8)
        self.assertFalse(any(line.startswith("XRleg7b ") for line in netlist.splitlines()))


class BadInput(unittest.TestCase):

    def test_garbled_budget_fails(self):
        status, output, _ = build(wires="ladder_wires_garbled.txt")
        self.assertEqual(status, 1)
        self.assertIn("not a line of the wire budget", output)

    def test_missing_rail_fails(self):
        status, output, _ = build(wires="ladder_wires_no_rail.txt")
        self.assertEqual(status, 1)
        self.assertIn("VREFL", output)

    def test_end_missing_from_budget_fails(self):
        text = (CASES / "ladder_wires_good.txt").read_text()
        text = re.sub(r"^leg6 +XMP6 +XRleg6b .*\n", "", text, flags=re.M)
        path = Path(tempfile.mkdtemp()) / "wires.txt"
        path.write_text(text)
        status, output, _ = build(wires=str(path))
        self.assertEqual(status, 1)
        self.assertIn("no end XRleg6b on net leg6", output)

    def test_end_missing_from_schematic_fails(self):
        path = Path(tempfile.mkdtemp()) / "wires.txt"
        path.write_text((CASES / "ladder_wires_good.txt").read_text() + "tap7     XRleg9a    XRleg7a        1.0\n")
        status, output, _ = build(wires=str(path))
        self.assertEqual(status, 1)
        self.assertIn("XRleg9a on tap7", output)

    def test_unnamed_net_fails(self):
        status, output, _ = build(magic="ladder_magic_unnamed.spice")
        self.assertEqual(status, 1)
        self.assertIn("net_35_n135_43", output)
        self.assertNotIn("net_30_n135,", output)

    def test_magic_without_capacitors_fails(self):
        status, output, _ = build(magic="ladder_magic_no_caps.spice")
        self.assertEqual(status, 1)
        self.assertIn("no capacitors", output)

    def test_missing_file_fails(self):
        status, output, _ = build(magic="no_such_file.spice")
        self.assertEqual(status, 1)
        self.assertIn("error:", output)


if __name__ == "__main__":
    unittest.main()
