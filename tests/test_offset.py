import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from postrun import high, last_values, run_post, write_wrdata  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "post", "offset.py")
STEP = 10e-9
STOP = 17e-6
US = 1e-6

NAMES = ["time", "v(vddd)", "v(en)", "v(ready)", "v(track)", "v(outp)", "v(outn)",
         "v(xtop.sns_p)", "v(xtop.sns_n)", "v(xtop.az)", "v(xtop.inp)", "v(xtop.inn)"]


def offset_waves(offset, raw, kelvin=1e-6):
    """One conversion with a known input-referred offset and a known OTA input difference in AZ.

    After the sampling instant the OTA input difference jumps, and the output
    moves through the hold, so reading either at the wrong edge shows.
    """
    request, az, track, ready = (0.3 * US, STOP), (2.25 * US, 9.25 * US), (9.75 * US, STOP), (15.75 * US, STOP)
    read = ready[0] + 1 * US
    rows = []
    for step in range(int(round(STOP / STEP)) + 1):
        moment = step * STEP
        output = 20 * (kelvin + offset) + 1e-3 * (moment - read) / US if moment >= track[0] else 0.0
        difference = raw if moment < az[1] else 5e-3
        rows.append([moment, 1.2, high(moment, [request]), high(moment, [ready]), high(moment, [track]),
                     0.55 + output / 2, 0.55 - output / 2, kelvin / 2, -kelvin / 2, high(moment, [az]),
                     0.55 + difference / 2, 0.55 - difference / 2])
    return rows


def write(folder, rows, names=NAMES):
    write_wrdata(os.path.join(folder, "offset.txt"), names, rows)


def run(folder):
    code, figures = run_post(SCRIPT, folder)
    return code, last_values(figures)


class OffsetTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_known_offsets(self):
        write(self.folder, offset_waves(150e-6, -2e-3))
        code, figures = run(self.folder)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["offset_uv"], 150, delta=0.5)
        self.assertAlmostEqual(figures["offset_raw_uv"], -2000, delta=0.5)

    def test_negative_offset(self):
        write(self.folder, offset_waves(-80e-6, 3e-3, kelvin=-2e-6))
        code, figures = run(self.folder)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["offset_uv"], -80, delta=0.5)
        self.assertAlmostEqual(figures["offset_raw_uv"], 3000, delta=0.5)
        self.assertAlmostEqual(figures["kelvin_uv"], -2, delta=0.01)

    def test_missing_file_fails(self):
        code, _ = run(self.folder)
        self.assertNotEqual(code, 0)

    def test_garbled_file_fails(self):
        write(self.folder, offset_waves(0, 0))
        with open(os.path.join(self.folder, "offset.txt"), "a") as handle:
            handle.write(" 1.8e-05 one two\n")
        code, _ = run(self.folder)
        self.assertNotEqual(code, 0)

    def test_run_ending_before_read_fails(self):
        rows = [row for row in offset_waves(0, 0) if row[0] < 16.5 * US]
        write(self.folder, rows)
        code, _ = run(self.folder)
        self.assertNotEqual(code, 0)

    def test_missing_sampling_instant_fails(self):
        rows = offset_waves(0, 0)
        for row in rows:
            row[9] = 0.0
        write(self.folder, rows)
        code, _ = run(self.folder)
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
