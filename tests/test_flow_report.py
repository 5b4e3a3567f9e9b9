# =============================================================================
# test_flow_report.py: tests of the flow report reader
# =============================================================================

import io
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import flow_report  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SLACK = Path("reports") / flow_report.STAGES / "6_corner_slack.rpt"
ROUTE = Path("logs") / flow_report.STAGES / "5_2_route.json"
FINAL = Path("logs") / flow_report.STAGES / "6_report.json"


def run(work):
    text = io.StringIO()
    with redirect_stdout(text):
        status = flow_report.main(["flow_report.py", str(work)])
    return status, text.getvalue()


def printed(output):
    return dict(line.split(" = ") for line in output.splitlines() if " = " in line)


class Copy:
    """A copy of the good case with one file rewritten."""

    def __init__(self, name, text):
        self.folder = Path(tempfile.mkdtemp())
        shutil.copytree(CASES / "flow_good", self.folder, dirs_exist_ok=True)
        (self.folder / name).write_text(text)

    def __enter__(self):
        return self.folder

    def __exit__(self, *exc):
        shutil.rmtree(self.folder)


class GoodFlow(unittest.TestCase):

    def test_figures(self):
        status, output = run(CASES / "flow_good")
        self.assertEqual(status, 0, output)
        self.assertEqual(printed(output), {
            "setup_slack_ns": "998.7185",
            "hold_slack_ns":  "0.0849",
            "violations":     "3",
            "area_um2":       "66501.4",
            "cells":          "2052",
        })

    def test_worst_corner_in_either_order(self):
        # setup worst at fast and hold worst at slow, the reverse of the good case
        with Copy(SLACK, "slow setup 12.5\nslow hold -0.25\nfast setup 3.75\nfast hold 0.5\n") as work:
            found = flow_report.figures(work)
        self.assertEqual(found["setup_slack_ns"], 3.75)
        self.assertEqual(found["hold_slack_ns"], -0.25)

    def test_corner_order_in_file(self):
        with Copy(SLACK, "fast hold 0.5\nfast setup 3.75\nslow hold 0.125\nslow setup 12.5\n") as work:
            found = flow_report.figures(work)
        self.assertEqual(found["setup_slack_ns"], 3.75)
        self.assertEqual(found["hold_slack_ns"], 0.125)


class BadFlow(unittest.TestCase):

    def assertFails(self, work, words):
        status, output = run(work)
        self.assertEqual(status, 1, output)
        self.assertIn(words, output)
        self.assertEqual(printed(output), {})

    def test_missing_report(self):
        self.assertFails(CASES / "flow_missing", "6_corner_slack.rpt")

    def test_garbled_report(self):
        self.assertFails(CASES / "flow_garbled", "not a 'corner check slack' line")

    def test_slack_with_unit(self):
        with Copy(SLACK, "slow setup 998.7ns\nslow hold 0.36\nfast setup 999.4\nfast hold 0.08\n") as work:
            self.assertFails(work, "is not a number")

    def test_missing_corner(self):
        with Copy(SLACK, "slow setup 998.7\nslow hold 0.36\nfast setup 999.4\n") as work:
            self.assertFails(work, "no hold slack at the fast corner")

    def test_unconstrained_corner(self):
        with Copy(SLACK, "slow setup 998.7\nslow hold 0.36\nfast setup 999.4\nfast hold 1e+30\n") as work:
            self.assertFails(work, "no constrained path")

    def test_truncated_metrics(self):
        text = (CASES / "flow_good" / FINAL).read_text()
        with Copy(FINAL, text[:len(text) // 2]) as work:
            self.assertFails(work, "not JSON")

    def test_missing_metric(self):
        with Copy(ROUTE, '{"detailedroute__route__drc_errors": 0}') as work:
            self.assertFails(work, "no detailedroute__antenna__violating__nets")

    def test_metric_not_a_count(self):
        with Copy(ROUTE, '{"detailedroute__route__drc_errors": -1,'
                         ' "detailedroute__antenna__violating__nets": 0}') as work:
            self.assertFails(work, "not a count")


if __name__ == "__main__":
    unittest.main()
