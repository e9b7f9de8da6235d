import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from postrun import high, last_values, run_post, write_wrdata  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "post", "gain.py")
STEP = 10e-9
STOP = 38.5e-6
US = 1e-6

NAMES = ["time", "v(vddd)", "v(en)", "v(ready)", "v(track)", "v(outp)", "v(outn)",
         "v(xtop.sns_p)", "v(xtop.sns_n)", "v(xtop.az)"]


def gain_waves(inputs, gain, offset):
    """Two conversions of the given Kelvin voltages through a known gain and output offset.

    The Kelvin voltage drifts after the sampling instant and the output drifts
    through the hold, so a figure read at the wrong edge comes out wrong.
    """
    requests = [(1.1 * US, 18.1 * US), (21.1 * US, 38.1 * US)]
    az = [(2.25 * US, 9.25 * US), (22.25 * US, 29.25 * US)]
    track = [(9.75 * US, 19.25 * US), (29.75 * US, 39.25 * US)]
    ready = [(15.75 * US, 19.25 * US), (35.75 * US, 39.25 * US)]
    rows = []
    for step in range(int(round(STOP / STEP)) + 1):
        moment = step * STEP
        index = 0 if moment < 20 * US else 1
        sample, read = az[index][1], ready[index][0] + 1 * US
        sensed = inputs[index] + 0.05e-3 * max(moment - sample, 0) / US
        output = gain * inputs[index] + offset + 2e-3 * (moment - read) / US
        if moment < track[index][0]:
            output = 0.0
        rows.append([moment, 1.2, high(moment, requests), high(moment, ready), high(moment, track),
                     0.55 + output / 2, 0.55 - output / 2, sensed / 2, -sensed / 2, high(moment, az)])
    return rows


def write(folder, rows, names=NAMES):
    write_wrdata(os.path.join(folder, "gain.txt"), names, rows)


def run(folder):
    code, figures = run_post(SCRIPT, folder)
    return code, last_values(figures)


class GainTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_known_gain(self):
        write(self.folder, gain_waves([2e-3, 18e-3], 20.1, 1e-3))
        code, figures = run(self.folder)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["gain"], 20.1, delta=0.002)
        self.assertAlmostEqual(figures["kelvin_low_mv"], 2.0, delta=0.001)
        self.assertAlmostEqual(figures["held_high_mv"], 20.1 * 18 + 1, delta=0.01)

    def test_either_order(self):
        write(self.folder, gain_waves([18e-3, 2e-3], 19.85, -2e-3))
        code, figures = run(self.folder)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["gain"], 19.85, delta=0.002)
        self.assertAlmostEqual(figures["kelvin_high_mv"], 18.0, delta=0.001)

    def test_swapped_sign_reads_negative(self):
        write(self.folder, gain_waves([2e-3, 18e-3], -20.0, 0.0))
        code, figures = run(self.folder)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["gain"], -20.0, delta=0.002)

    def test_no_input_step_fails(self):
        write(self.folder, gain_waves([2e-3, 2.5e-3], 20.0, 0.0))
        code, _ = run(self.folder)
        self.assertNotEqual(code, 0)

    def test_missing_file_fails(self):
        code, _ = run(self.folder)
        self.assertNotEqual(code, 0)

    def test_garbled_file_fails(self):
        write(self.folder, gain_waves([2e-3, 18e-3], 20.0, 0.0))
        with open(os.path.join(self.folder, "gain.txt")) as handle:
            lines = handle.readlines()
        with open(os.path.join(self.folder, "gain.txt"), "w") as handle:
            handle.writelines(lines[: len(lines) // 2])
            handle.write(" 1e-05 1.2\n")
        code, _ = run(self.folder)
        self.assertNotEqual(code, 0)

    def test_missing_ready_fails(self):
        rows = gain_waves([2e-3, 18e-3], 20.0, 0.0)
        for row in rows:
            row[3] = 0.0
        write(self.folder, rows)
        code, _ = run(self.folder)
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
