# =============================================================================
# test_model_params.py: tests of the model's parameter fit
# =============================================================================

import io
import math
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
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

    def test_sampled_band_noise(self):
        parameters = {"main_white": 200e-9, "main_corner": 50.0, "main_wide": 120e-6,
                      "hold_a_white": 400e-9, "hold_a_corner": 20.0,
                      "hold_b_white": 300e-9, "hold_b_corner": 30.0}
        # main 200 nV x sqrt(2 x 9.9 + 50 ln 100) = 3.163 uV (its floor from two
        # images), wide 120 uV x sqrt(9.9 / 1024) = 11.799 uV, hold A
        # 400 nV x sqrt(9.9 + 20 ln 100) = 4.040 uV: 12.866 uV in power
        self.assertAlmostEqual(model_params.sampled_band_noise(parameters) * 1e6, 12.866, delta=0.002)
        # hold B 300 nV x sqrt(9.9 + 30 ln 100) = 3.650 uV: 12.749 uV
        self.assertAlmostEqual(model_params.sampled_band_noise(parameters, "hold_b") * 1e6, 12.749, delta=0.002)
        # sampled at the rate of the sequences, the floor has one image only
        self.assertAlmostEqual(model_params.sampled_band_noise(parameters, frame_hz=4096.0) * 1e6,
                               math.sqrt(3.100 ** 2 + (11.799 / math.sqrt(2)) ** 2 + 4.040 ** 2), delta=0.003)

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

    def test_noise_fit_that_misses_the_band(self):
        # a floor that rises 2.5 times above 10 Hz, which the fit's form cannot
        # follow: the fit reads 8 % high in 0.1 Hz to 10 Hz
        path = self.folder / "noise_main.txt"
        lines = path.read_text().splitlines()
        rows = []
        for line in lines:
            fields = line.split()
            if line.startswith("#") or fields[0] == "frequency" or float(fields[0]) <= 10.0:
                rows.append(line)
            else:
                rows.append(f"{fields[0]} {2.5 * float(fields[1]):.10e}")
        path.write_text("\n".join(rows) + "\n")
        self.fails("the noise fit gives")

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
