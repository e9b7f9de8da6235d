"""Tests of the sequencer's reset test and of its bench scripts."""

import os
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "seq")


def run_bench(script, sequencer, folder):
    """Exit code and output of a bench script, run from the project root."""
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    result = subprocess.run(["bash", script, sequencer], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    return result.returncode, result.stdout


def unknown_count(output):
    counts = [line.partition(" = ")[2] for line in output.splitlines() if line.startswith("unknown = ")]
    if len(counts) != 1:
        raise AssertionError(f"expected one unknown count, got {counts}")
    return int(counts[0])


class ResetTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_sequencer_comes_out_of_reset_known(self):
        code, output = run_bench("benches/reset/run.sh", "rtl/nz_seq.sv", self.folder)
        self.assertEqual(code, 0, output)
        self.assertEqual(unknown_count(output), 0)

    def test_flop_left_out_of_reset_is_caught(self):
        copy = os.path.join(self.folder, "copy")
        os.makedirs(os.path.join(copy, "rtl"))
        shutil.copy(os.path.join(ROOT, "rtl", "nz_seq.sv"), os.path.join(copy, "rtl"))
        with open(os.path.join(CASES, "pre_without_reset.patch")) as patch:
            subprocess.run(["patch", "-s", "-p1", "-d", copy], stdin=patch, check=True)
        code, output = run_bench("benches/reset/run.sh", os.path.join(copy, "rtl", "nz_seq.sv"),
                                 os.path.join(self.folder, "run"))
        self.assertEqual(code, 0, output)
        self.assertEqual(unknown_count(output), 1)
        self.assertIn("UNKNOWN pre ", output)

    def test_missing_source_fails(self):
        for script in ("benches/reset/run.sh", "benches/seq/run.sh"):
            code, output = run_bench(script, os.path.join(self.folder, "absent.sv"), self.folder)
            self.assertNotEqual(code, 0, script)
            self.assertNotIn(" = ", output, script)


if __name__ == "__main__":
    unittest.main()
