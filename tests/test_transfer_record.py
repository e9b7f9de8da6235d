import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "sweeps", "record.py")


class RecordTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.target = os.path.join(self.folder, "transfer.md")

    def run_record(self):
        return subprocess.run([sys.executable, SCRIPT, self.folder, self.target], capture_output=True, text=True)

    def write(self, name, text):
        with open(os.path.join(self.folder, name), "w") as handle:
            handle.write(text)

    def test_worst_points(self):
        self.write("post.log", "gain_fit = 19.95\noffset_fit_uv = -41.5\n")
        self.write("transfer.csv", "kelvin_mv,held_mv,err_uv,nonlinearity_uv\n"
                   "0.0,-0.8,-40.0,1.5\n10.0,199.0,-50.0,-3.0\n20.0,398.5,-75.0,2.0\n")
        result = self.run_record()
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(self.target) as handle:
            text = handle.read()
        self.assertIn("slope of 19.9500", text)
        self.assertIn("error against 20 times the input is 75.0 uV", text)
        self.assertIn("fitted line 3.0 uV", text)
        self.assertEqual(text.count("\n| "), 4)

    def test_missing_table_fails(self):
        self.write("post.log", "gain_fit = 19.95\noffset_fit_uv = -41.5\n")
        self.assertNotEqual(self.run_record().returncode, 0)

    def test_missing_figure_fails(self):
        self.write("post.log", "gain_fit = 19.95\n")
        self.write("transfer.csv", "kelvin_mv,held_mv,err_uv,nonlinearity_uv\n0,0,0,0\n1,20,0,0\n")
        self.assertNotEqual(self.run_record().returncode, 0)


if __name__ == "__main__":
    unittest.main()
