# =============================================================================
# test_seq_bench.py: exit status of the sequencer bench runner
# =============================================================================

import os
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def run(bench, signoff_dir=True):
    """The runner in a copy of the sources with BENCH in place of the bench."""
    with tempfile.TemporaryDirectory() as folder:
        project = Path(folder)
        for path in ("rtl/nw_seq.sv", "model/nw_dac_model.sv"):
            (project / path).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / path, project / path)
        (project / "tb").mkdir()
        shutil.copy(CASES / bench, project / "tb" / "nw_seq_tb.sv")
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        if signoff_dir:
            (project / "run").mkdir()
            environment["SIGNOFF_DIR"] = str(project / "run")
        result = subprocess.run(["sh", str(ROOT / "tb" / "seq_bench.sh")], cwd=project,
                                env=environment, capture_output=True, text=True)
        return result.returncode, result.stdout + result.stderr


class Runner(unittest.TestCase):

    def test_both_figures_pass(self):
        status, output = run("seq_bench_good.sv")
        self.assertEqual(status, 0, output)
        self.assertIn("failures = 0", output)
        self.assertIn("unknown_outputs = 0", output)

    def test_missing_figure_fails(self):
        status, output = run("seq_bench_one_figure.sv")
        self.assertNotEqual(status, 0, output)
        self.assertIn("0 lines of unknown_outputs", output)

    def test_compile_error_fails(self):
        status, output = run("seq_bench_broken.sv")
        self.assertNotEqual(status, 0, output)
        self.assertIn("did not compile", output)

    def test_missing_run_folder_fails(self):
        status, output = run("seq_bench_good.sv", signoff_dir=False)
        self.assertNotEqual(status, 0, output)


if __name__ == "__main__":
    unittest.main()
