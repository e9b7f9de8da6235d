import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from postrun import high, last_values, run_post, write_wrdata  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "post", "wakeup.py")
STEP = 10e-9
STOP = 26.5e-6
US = 1e-6
FINAL = 0.4

NAMES = ["time", "v(vddd)", "v(en)", "v(ready)", "v(track)", "v(outp)", "v(outn)", "v(keep_p)", "v(keep_n)"]


def settling(moment, spike):
    """Output that passes through the band on its way up, leaves it, and is back inside at 16 us.

    A spike inside the hold, when given as (start, stop, height), moves the last exit.
    """
    if moment < 3 * US:
        value = 0.0
    elif moment < 12 * US:
        value = (FINAL + 5e-3) * (moment - 3 * US) / (9 * US)
    elif moment < 17 * US:
        value = FINAL + 5e-3 - 1e-3 * (moment - 12 * US) / US
    else:
        value = FINAL
    if spike and spike[0] <= moment < spike[1]:
        value += spike[2]
    return value


def wakeup_waves(spike=None, ready_end=25.75 * US):
    request, track, ready = (1.1 * US, STOP), (9.75 * US, 25.75 * US), (15.75 * US, ready_end)
    rows = []
    for step in range(int(round(STOP / STEP)) + 1):
        moment = step * STEP
        output = settling(moment, spike)
        kept = output + 20 * 7e-6 if track[0] <= moment < track[1] else 0.0
        rows.append([moment, 1.2, high(moment, [request]), high(moment, [ready]), high(moment, [track]),
                     0.55 + output / 2, 0.55 - output / 2, 0.55 + kept / 2, 0.55 - kept / 2])
    return rows


def write(folder, rows, names=NAMES):
    write_wrdata(os.path.join(folder, "wakeup.txt"), names, rows)


def run(folder):
    code, figures = run_post(SCRIPT, folder)
    return code, last_values(figures)


class WakeupTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_known_settling(self):
        write(self.folder, wakeup_waves())
        code, figures = run(self.folder)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["t_wake_us"], 16 - 1.1, delta=0.02)
        self.assertAlmostEqual(figures["final_mv"], 400, delta=0.01)
        self.assertAlmostEqual(figures["adc_track_err_uv"], 7, delta=0.1)

    def test_late_excursion_in_hold_counts(self):
        write(self.folder, wakeup_waves(spike=(20 * US, 20.5 * US, 2e-3)))
        code, figures = run(self.folder)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["t_wake_us"], 20.5 - 1.1, delta=0.02)

    def test_excursion_after_hold_is_ignored(self):
        write(self.folder, wakeup_waves(spike=(25.9 * US, 26.2 * US, -50e-3)))
        code, figures = run(self.folder)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["t_wake_us"], 16 - 1.1, delta=0.02)

    def test_missing_end_of_hold_fails(self):
        write(self.folder, wakeup_waves(ready_end=STOP + 1 * US))
        code, _ = run(self.folder)
        self.assertNotEqual(code, 0)

    def test_missing_file_fails(self):
        code, _ = run(self.folder)
        self.assertNotEqual(code, 0)

    def test_garbled_file_fails(self):
        write(self.folder, wakeup_waves())
        with open(os.path.join(self.folder, "wakeup.txt"), "a") as handle:
            handle.write(" 2.7e-05 1.2 0 0 0 0.55 0.55 x 0.55\n")
        code, _ = run(self.folder)
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
