import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from postrun import high, run_post, write_wrdata  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "post", "function.py")
STEP = 10e-9
STOP = 40e-6
US = 1e-6

NAMES = ["time", "v(vddd)", "v(en)", "v(ready)", "v(track)", "v(outp)", "v(outn)",
         "v(keep_p)", "v(keep_n)", "v(xtop.sns_p)", "v(xtop.sns_n)", "v(xtop.az)", "i(vpgnd)"]


def conversion_waves(cases):
    """Rows of a two-conversion run in which each case is (kelvin, error, track error, kept error).

    Every signal that a script could read at the wrong moment moves
    elsewhere, so a wrong edge shows in the figures.
    """
    requests = [(1.1 * US, 18.1 * US), (21.1 * US, 38.1 * US)]
    az = [(2.25 * US, 9.25 * US), (22.25 * US, 29.25 * US)]
    track = [(9.75 * US, 19.25 * US), (29.75 * US, 39.25 * US)]
    ready = [(15.75 * US, 19.25 * US), (35.75 * US, 39.25 * US)]
    rows = []
    for step in range(int(round(STOP / STEP)) + 1):
        moment = step * STEP
        index = 0 if moment < 20 * US else 1
        kelvin, error, track_error, kept_error = cases[index]
        sample, read = az[index][1], ready[index][0] + 1 * US
        sensed = kelvin + 0.1e-3 * max(moment - sample, 0) / US
        held = 20 * (kelvin + error)
        output = held + 1e-3 * (moment - read) / US if moment >= track[index][0] else 0.0
        if track[index][0] <= moment < track[index][1]:
            kept = output + 20 * track_error
        elif moment >= track[index][1]:
            kept = held + 20 * kept_error
        else:
            kept = 0.0
        rows.append([moment, 1.2, high(moment, requests), high(moment, ready), high(moment, track),
                     0.55 + output / 2, 0.55 - output / 2, 0.55 + kept / 2, 0.55 - kept / 2,
                     sensed / 2, -sensed / 2, high(moment, az), -sensed / 10])
    return rows


def write(folder, rows, names=NAMES):
    write_wrdata(os.path.join(folder, "function.txt"), names, rows)


def run(folder):
    return run_post(SCRIPT, folder)


class FunctionTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_known_errors(self):
        write(self.folder, conversion_waves([(10e-3, 100e-6, 30e-6, -40e-6),
                                             (19.6e-3, -50e-6, -5e-6, 12e-6)]))
        code, figures = run(self.folder)
        self.assertEqual(code, 0)
        for name, expected in [("err_uv", [100, -50]), ("adc_track_err_uv", [30, -5]),
                               ("adc_kept_err_uv", [-40, 12]), ("kelvin_1_mv", [10]),
                               ("kelvin_2_mv", [19.6])]:
            self.assertEqual(len(figures[name]), len(expected), name)
            for got, want in zip(figures[name], expected):
                self.assertAlmostEqual(got, want, delta=1, msg=name)

    def test_missing_file_fails(self):
        code, _ = run(self.folder)
        self.assertNotEqual(code, 0)

    def test_garbled_file_fails(self):
        rows = conversion_waves([(10e-3, 0, 0, 0), (19.6e-3, 0, 0, 0)])
        write(self.folder, rows)
        with open(os.path.join(self.folder, "function.txt"), "a") as handle:
            handle.write(" 4.1e-05 1.2 nan-ish\n")
        code, _ = run(self.folder)
        self.assertNotEqual(code, 0)

    def test_missing_vector_fails(self):
        rows = conversion_waves([(10e-3, 0, 0, 0), (19.6e-3, 0, 0, 0)])
        write(self.folder, [row[:-2] + row[-1:] for row in rows], NAMES[:-2] + NAMES[-1:])
        code, _ = run(self.folder)
        self.assertNotEqual(code, 0)

    def test_one_conversion_fails(self):
        rows = conversion_waves([(10e-3, 0, 0, 0), (19.6e-3, 0, 0, 0)])
        for row in rows:
            if row[0] >= 20 * US:
                row[3] = 0.0
        write(self.folder, rows)
        code, _ = run(self.folder)
        self.assertNotEqual(code, 0)

    def test_ready_without_sampling_fails(self):
        rows = conversion_waves([(10e-3, 0, 0, 0), (19.6e-3, 0, 0, 0)])
        for row in rows:
            row[11] = 1.2
        write(self.folder, rows)
        code, _ = run(self.folder)
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
