"""Tests of flow/figures.py, the reader of the sequencer flow's reports."""

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests"))
from postrun import parse_figures  # noqa: E402
SCRIPT = os.path.join(ROOT, "flow", "figures.py")
CASES = os.path.join(ROOT, "tests", "cases", "flow")


def case(name):
    return os.path.join(CASES, name)


def run(report, drc):
    """Exit code and {name: value} printed by figures.py."""
    result = subprocess.run([sys.executable, SCRIPT, report, drc], capture_output=True, text=True)
    return result.returncode, parse_figures(result.stdout)


class AlteredReport:
    """A copy of a case report with one substring replaced, in a scratch folder."""

    def __init__(self, name, old, new):
        with open(case(name)) as handle:
            text = handle.read()
        if old not in text:
            raise AssertionError(f"{old!r} is not in {name}")
        self.text = text.replace(old, new, 1)

    def __enter__(self):
        self.folder = tempfile.TemporaryDirectory()
        path = os.path.join(self.folder.name, "figures.rpt")
        with open(path, "w") as handle:
            handle.write(self.text)
        return path

    def __exit__(self, *details):
        self.folder.cleanup()


class Figures(unittest.TestCase):
    def test_met_design(self):
        code, figures = run(case("report_met.rpt"), case("drc_clean.rpt"))
        self.assertEqual(code, 0)
        self.assertEqual(figures["violations"], 0)
        self.assertAlmostEqual(figures["slack_slow_ns"], 0.388, places=6)
        self.assertAlmostEqual(figures["slack_fast_ns"], 0.097, places=6)
        self.assertAlmostEqual(figures["leakage_nw"], 49.43, places=3)

    def test_setup_worst_and_listed_last(self):
        code, figures = run(case("report_setup_worst.rpt"), case("drc_three.rpt"))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["slack_slow_ns"], -2.5, places=6)
        self.assertAlmostEqual(figures["slack_fast_ns"], -0.12, places=6)
        self.assertAlmostEqual(figures["leakage_nw"], 125.0, places=3)

    def test_hold_worst_and_listed_first(self):
        code, figures = run(case("report_hold_worst.rpt"), case("drc_clean.rpt"))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["slack_slow_ns"], -0.038, places=6)
        self.assertAlmostEqual(figures["slack_fast_ns"], -0.074, places=6)

    def test_routing_and_antenna_violations_add_up(self):
        code, figures = run(case("report_setup_worst.rpt"), case("drc_three.rpt"))
        self.assertEqual(code, 0)
        self.assertEqual(figures["violations"], 5)
        code, figures = run(case("report_met.rpt"), case("drc_three.rpt"))
        self.assertEqual(figures["violations"], 3)

    def test_missing_corner_fails(self):
        code, figures = run(case("report_without_fast.rpt"), case("drc_clean.rpt"))
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_missing_drc_report_fails(self):
        code, figures = run(case("report_met.rpt"), case("no_such_drc.rpt"))
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_missing_hold_check_fails(self):
        with AlteredReport("report_hold_worst.rpt", "min_delay/hold group clk", "") as report:
            code, figures = run(report, case("drc_clean.rpt"))
        self.assertNotEqual(code, 0)

    def test_garbled_slack_fails(self):
        with AlteredReport("report_met.rpt", "0.097 (MET)", "n/a") as report:
            code, figures = run(report, case("drc_clean.rpt"))
        self.assertNotEqual(code, 0)

    def test_unconstrained_endpoints_fail(self):
        remark = "== constraints\nWarning: There are 2 unconstrained endpoints.\n"
        with AlteredReport("report_met.rpt", "== constraints\n", remark) as report:
            code, figures = run(report, case("drc_clean.rpt"))
        self.assertNotEqual(code, 0)

    def test_missing_antenna_summary_fails(self):
        with AlteredReport("report_met.rpt", "[INFO ANT-0001] Found 0 pin violations.", "") as report:
            code, figures = run(report, case("drc_clean.rpt"))
        self.assertNotEqual(code, 0)

    def test_garbled_power_total_fails(self):
        with AlteredReport("report_met.rpt", "4.943e-08", "-") as report:
            code, figures = run(report, case("drc_clean.rpt"))
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
