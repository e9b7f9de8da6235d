import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
import waves  # noqa: E402


def write(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


class ReadTest(unittest.TestCase):
    def test_real_and_complex_columns(self):
        path = write(
            " frequency v(b) v(b) v(a)\n"
            " 1e6 0.5 -0.25 1.0\n"
            " 2e6 0.25 -0.5 1.0\n"
        )
        data = waves.read(path)
        self.assertEqual(data["frequency"], [1e6, 2e6])
        self.assertEqual(data["v(b)"], [complex(0.5, -0.25), complex(0.25, -0.5)])
        self.assertEqual(data["v(a)"], [1.0, 1.0])

    def test_missing_file_fails(self):
        with self.assertRaises(waves.WaveError):
            waves.read("/nonexistent/run/wave.txt")

    def test_garbled_row_fails(self):
        path = write(" time v(a)\n 0 1\n 1 x\n 2 3\n")
        with self.assertRaises(waves.WaveError):
            waves.read(path)

    def test_short_row_fails(self):
        path = write(" time v(a)\n 0 1\n 1\n 2 3\n")
        with self.assertRaises(waves.WaveError):
            waves.read(path)

    def test_scale_going_back_fails(self):
        path = write(" time v(a)\n 0 1\n 2 1\n 1 3\n")
        with self.assertRaises(waves.WaveError):
            waves.read(path)

    def test_missing_vector_fails(self):
        with self.assertRaises(waves.WaveError):
            waves.column({"time": [0, 1]}, "v(outp)")


class MeasureTest(unittest.TestCase):
    scale = [0.1 * step for step in range(101)]

    def test_value_at_interpolates(self):
        values = [3.0 * t for t in self.scale]
        self.assertAlmostEqual(waves.value_at(self.scale, values, 2.55), 7.65)

    def test_value_outside_fails(self):
        with self.assertRaises(waves.WaveError):
            waves.value_at(self.scale, self.scale, 10.5)

    def test_crossings_by_edge(self):
        values = [1.0 if 2.0 <= t < 6.0 else 0.0 for t in self.scale]
        rises = waves.crossings(self.scale, values, 0.5, "rise")
        falls = waves.crossings(self.scale, values, 0.5, "fall")
        self.assertEqual(len(rises), 1)
        self.assertEqual(len(falls), 1)
        self.assertAlmostEqual(rises[0], 1.95)
        self.assertAlmostEqual(falls[0], 5.95)
        with self.assertRaises(waves.WaveError):
            waves.crossings(self.scale, values, 0.5, "both")

    def test_mean_of_ramp(self):
        self.assertAlmostEqual(waves.mean(self.scale, self.scale, 2.0, 6.0), 4.0)
        with self.assertRaises(waves.WaveError):
            waves.mean(self.scale, self.scale, 6.0, 2.0)

    def test_last_exit_of_decay(self):
        # 1 V step decaying with a 1 s time constant leaves a 10 mV band at ln(100)
        import math
        values = [math.exp(-t) for t in self.scale]
        exit_time = waves.last_exit(self.scale, values, 0.0, 0.01, 0.0, 10.0)
        self.assertAlmostEqual(exit_time, math.log(100), delta=0.01)

    def test_last_exit_sees_late_excursion(self):
        values = [0.0] * len(self.scale)
        values[80] = 1.0
        exit_time = waves.last_exit(self.scale, values, 0.0, 0.5, 0.0, 10.0)
        self.assertAlmostEqual(exit_time, 8.05)

    def test_last_exit_never_out(self):
        values = [0.0] * len(self.scale)
        self.assertEqual(waves.last_exit(self.scale, values, 0.0, 0.5, 1.0, 10.0), 1.0)

    def test_figure_rejects_nan(self):
        with self.assertRaises(waves.WaveError):
            waves.figure("gain", float("nan"))


if __name__ == "__main__":
    unittest.main()
