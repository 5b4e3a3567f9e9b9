# =============================================================================
# test_noise_check.py: tests of the noise contributor check
# =============================================================================

import io
import sys
import unittest
from contextlib import redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import noise_check  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def run(name):
    output = io.StringIO()
    with redirect_stdout(output):
        status = noise_check.main(["noise_check.py", str(CASES / name)])
    return status, output.getvalue()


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


if __name__ == "__main__":
    unittest.main()
