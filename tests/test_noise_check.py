# =============================================================================
# test_noise_check.py: tests of the noise contributor check
# =============================================================================

import io
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import noise_check  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def run(*paths):
    output = io.StringIO()
    arguments = [str(path if isinstance(path, Path) else CASES / path) for path in paths]
    with redirect_stdout(output):
        status = noise_check.main(["noise_check.py"] + arguments)
    return status, output.getvalue()


def renamed(folder, case, name):
    """A copy of a case under the file name that the bench gives it."""
    path = Path(folder) / name
    shutil.copy(CASES / case, path)
    return path


class NoiseCheck(unittest.TestCase):

    def test_good_run(self):
        status, output = run("noise_good.txt")
        self.assertEqual(status, 0, output)
        self.assertIn("noise_contributors = 5", output)
        self.assertIn("noise_negative = 0", output)
        # 3 uV and 4 uV add in power to 5 uV; the device line of 9 uV is left out
        self.assertIn("rppd_noise_uv = 5\n", output)
        self.assertNotIn("error", output)

    def test_negative_contributor_fails(self):
        status, output = run("noise_negative.txt")
        self.assertEqual(status, 1)
        self.assertIn("noise_negative = 1", output)
        self.assertIn("error: 1 contributors are negative", output)

    def test_silent_resistors_fail(self):
        status, output = run("noise_silent_rppd.txt")
        self.assertEqual(status, 1)
        self.assertIn("error: no rppd resistor makes noise", output)

    def test_garbled_file_fails(self):
        status, output = run("noise_garbled.txt")
        self.assertEqual(status, 1)
        self.assertIn("is not a number", output)

    def test_other_plot_fails(self):
        status, output = run("noise_not_noise2.txt")
        self.assertEqual(status, 1)
        self.assertIn("no onoise_total", output)

    def test_missing_file_fails(self):
        status, output = run("no_such_file.txt")
        self.assertEqual(status, 1)
        self.assertIn("error:", output)


class FurtherFiles(unittest.TestCase):

    def test_each_file_gets_its_own_names(self):
        with tempfile.TemporaryDirectory() as folder:
            wide = renamed(folder, "noise_good.txt", "noise_contributors_wide.txt")
            status, output = run("noise_good.txt", wide)
        self.assertEqual(status, 0, output)
        self.assertIn("noise_contributors = 5\n", output)
        self.assertIn("noise_contributors_wide = 5\n", output)
        self.assertIn("noise_negative_wide = 0\n", output)
        self.assertIn("rppd_noise_wide_uv = 5\n", output)

    def test_a_bad_further_file_fails_in_either_order(self):
        with tempfile.TemporaryDirectory() as folder:
            negative = renamed(folder, "noise_negative.txt", "noise_contributors_band.txt")
            good = renamed(folder, "noise_good.txt", "noise_contributors_wide.txt")
            status, output = run("noise_good.txt", negative, good)
            self.assertEqual(status, 1)
            self.assertIn("noise_negative_band = 1", output)
            self.assertIn("noise_negative_wide = 0", output)
            self.assertIn("noise_contributors_band.txt, first", output)
            status, output = run("noise_negative.txt", good)
            self.assertEqual(status, 1)
            self.assertIn("noise_negative = 1", output)
            self.assertIn("noise_negative_wide = 0", output)

    def test_a_further_file_without_its_own_name_fails(self):
        status, output = run("noise_good.txt", "noise_good.txt")
        self.assertEqual(status, 1)
        self.assertIn("named noise_contributors_SOMETHING", output)

    def test_a_missing_further_file_fails(self):
        status, output = run("noise_good.txt", CASES / "noise_contributors_none.txt")
        self.assertEqual(status, 1)
        self.assertIn("error:", output)


if __name__ == "__main__":
    unittest.main()
