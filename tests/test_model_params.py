# =============================================================================
# test_model_params.py: tests of the model's parameter fit
# =============================================================================

import io
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_params  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RUNS = CASES / "model_runs"


def fit(folder, reference=1.0):
    return model_params.fit_all(str(folder), reference)


class KnownRuns(unittest.TestCase):
    """tests/cases/model_runs holds runs made by model_runs_make.py from known values."""

    @classmethod
    def setUpClass(cls):
        cls.parameters, cls.report = fit(RUNS)

    def close(self, name, expected, relative=1e-3):
        self.assertAlmostEqual(self.parameters[name] / expected, 1.0, delta=relative, msg=name)

    def test_units(self):
        self.close("r_unit", 20000.0)
        self.close("r_unit_long", 20800.0)

    def test_switches_scale_by_bit(self):
        for bit in range(9):
            scale = 2 ** (8 - max(bit, 4))
            self.close(f"r_nmos_{bit}", 100.0 * scale)
            self.close(f"r_pmos_{bit}", 95.0 * scale)
        self.close("r_nmos_term", 1600.0)

    def test_switch_slopes_keep_their_sign(self):
        for bit in range(9):
            self.close(f"a_nmos_{bit}", -0.2, 1e-2)
            self.close(f"a_pmos_{bit}", 1.0, 1e-2)

    def test_offsets_per_driver(self):
        self.close("offset_main_0", 10e-6)
        self.close("offset_main_1", 2e-6, 1e-2)
        self.close("offset_hold_a_0", 2.5e-3)
        self.close("offset_hold_a_2", -20e-6, 1e-2)
        self.close("offset_hold_b_0", -1.0e-3)
        self.close("offset_hold_b_1", -30e-6, 1e-2)

    def test_noise(self):
        self.close("main_white", 200e-9, 1e-2)
        self.close("main_corner", 50.0, 1e-2)
        self.close("hold_a_white", 400e-9, 1e-2)
        self.close("hold_a_corner", 20.0, 1e-2)
        self.close("hold_b_white", 300e-9, 1e-2)
        self.close("hold_b_corner", 30.0, 1e-2)
        self.close("main_wide", 120e-6)
        # 200 nV/rtHz with a 50 Hz corner: sqrt(9.9 + 50 ln 100) x 200 nV = 3.10 uV,
        # integrated here from ten points a decade
        self.assertAlmostEqual(self.report["noise_in_band"]["main"] * 1e6, 3.10, delta=0.08)

    def test_reference_and_file(self):
        self.assertEqual(self.parameters["r_reference"], 1.0)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params.txt"
            model_params.write(self.parameters, str(path), "tt")
            lines = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
        self.assertEqual(len(lines), 62)
        self.assertEqual(len({name for name, _ in lines}), 62)


class BadRuns(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        for path in RUNS.iterdir():
            shutil.copy(path, self.folder)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def fails(self, text):
        with self.assertRaises(model_params.FitError) as caught:
            fit(self.folder)
        self.assertIn(text, str(caught.exception))

    def test_missing_run(self):
        (self.folder / "drivers_dc.txt").unlink()
        self.fails("drivers_dc.txt: missing")

    def test_garbled_run(self):
        shutil.copy(CASES / "model_ladder_parts_garbled.txt", self.folder / "ladder_parts.txt")
        self.fails("ladder_parts.txt:3: 2 columns")

    def test_swapped_current_sign(self):
        path = self.folder / "ladder_parts.txt"
        lines = path.read_text().splitlines()
        rows = [lines[1]] + [" ".join([line.split()[0]] + [str(-float(v)) for v in line.split()[1:]])
                             for line in lines[2:]]
        path.write_text("\n".join(rows) + "\n")
        self.fails("no positive resistance")

    def test_negative_noise_contributor(self):
        shutil.copy(CASES / "noise_negative.txt", self.folder / "noise_hold_b_contributors.txt")
        self.fails("negative or unknown")

    def test_offset_that_no_cubic_follows(self):
        path = self.folder / "drivers_dc.txt"
        lines = path.read_text().splitlines()
        fields = lines[13].split()
        fields[2] = str(float(fields[2]) + 1e-4)
        lines[13] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
        self.fails("departs from its polynomial")

    def test_command_exits_1(self):
        (self.folder / "noise_main_wide.txt").unlink()
        output = io.StringIO()
        with redirect_stdout(output):
            status = model_params.main(["model_params.py", str(self.folder), str(self.folder / "p.txt")])
        self.assertEqual(status, 1)
        self.assertIn("error: ", output.getvalue())
        self.assertFalse((self.folder / "p.txt").exists())


if __name__ == "__main__":
    unittest.main()
