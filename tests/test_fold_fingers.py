# =============================================================================
# test_fold_fingers.py: tests of joining an extracted netlist's fingers
# =============================================================================

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "fold_fingers.py"
CASE = ROOT / "tests" / "cases" / "fingers_small.spice"

sys.path.insert(0, str(ROOT / "layout"))
import fold_fingers  # noqa: E402


def fold(text):
    """The joined netlist of text, and the script's exit status."""
    with tempfile.TemporaryDirectory() as folder:
        source, target = Path(folder) / "in.spice", Path(folder) / "out.spice"
        source.write_text(text)
        result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                                capture_output=True, text=True)
        return (target.read_text() if target.exists() else ""), result


def devices(text):
    """The X lines of a netlist by name, as nets, model and parameters."""
    found = {}
    for line in fold_fingers.logical_lines(text):
        tokens = line.split()
        if tokens and tokens[0].startswith("X"):
            words = [word for word in tokens[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in tokens[1:] if "=" in word)
            found[tokens[0]] = (words, parameters)
    return found


class Fold(unittest.TestCase):
    def setUp(self):
        self.text, self.result = fold(CASE.read_text())
        self.assertEqual(self.result.returncode, 0, self.result.stderr)
        self.found = devices(self.text)

    def test_fingers_joined_with_sums(self):
        words, p = self.found["X1"]
        self.assertEqual(words, ["OUT", "IN", "VSS", "VSS", "sg13_hv_nmos"])
        self.assertAlmostEqual(fold_fingers.number(p["w"]), 12e-6)
        self.assertEqual(p["ng"], "3")
        self.assertEqual(p["l"], "1u")
        # X2 is drawn the other way round: its drain area lies on VSS
        self.assertAlmostEqual(fold_fingers.number(p["ad"]), 3e-12)
        self.assertAlmostEqual(fold_fingers.number(p["as"]), 6e-12)
        self.assertAlmostEqual(fold_fingers.number(p["pd"]), 18e-6)
        self.assertAlmostEqual(fold_fingers.number(p["ps"]), 30e-6)
        self.assertNotIn("X2", self.found)
        self.assertNotIn("X3", self.found)

    def test_other_gate_and_no_area_kept(self):
        self.assertAlmostEqual(fold_fingers.number(self.found["X4"][1]["w"]), 4e-6)
        self.assertEqual(self.found["X4"][1]["ng"], "1")
        self.assertEqual(self.found["X5"][1]["as"], "0")
        self.assertIn("X6", self.found)
        self.assertIn("C1 OUT VSS 1f", self.text)

    def test_header_counts(self):
        self.assertIn("4 transistor fingers", self.text)
        self.assertIn("joined into 2 devices", self.text)


class Refuse(unittest.TestCase):
    def test_unexpected_parameter_stops(self):
        text = CASE.read_text().replace("X4 OUT VDDA VSS VSS sg13_hv_nmos ad=1p",
                                        "X4 OUT VDDA VSS VSS sg13_hv_nmos m=2 ad=1p")
        out, result = fold(text)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("m", result.stderr)

    def test_wrong_arguments_stop(self):
        result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
