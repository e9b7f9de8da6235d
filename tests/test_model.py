import importlib.util
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
MODEL = os.path.join(HERE, "..", "benches", "model")
sys.path.insert(0, HERE)
sys.path.insert(0, MODEL)

import fit  # noqa: E402
from postrun import parse_figures  # noqa: E402
import waves  # noqa: E402
from postrun import high, write_wrdata  # noqa: E402

# run.py is loaded under a name of its own so that it shadows no other module called run
_spec = importlib.util.spec_from_file_location("model_run", os.path.join(MODEL, "run.py"))
run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run)

SCRIPT = os.path.join(MODEL, "fit.py")
STEP = 10e-9
US = 1e-6

NAMES = ["time", "v(vddd)", "v(en)", "v(ready)", "v(track)", "v(outp)", "v(outn)",
         "v(xtop.sns_p)", "v(xtop.sns_n)", "v(xtop.az)", "i(vpgnd)"]
REQUESTS = [(1.1 * US, 18.1 * US), (21.1 * US, 38.1 * US)]
AZ = [(2.25 * US, 9.25 * US), (22.25 * US, 29.25 * US)]
TRACK = [(9.75 * US, 19.25 * US), (29.75 * US, 39.25 * US)]
READY = [(15.75 * US, 19.25 * US), (35.75 * US, 39.25 * US)]


def conversion_waves(cases, tau, stop=40e-6, ready_shift=0.0):
    """Conversions of the given (kelvin, held) pairs, settling with tau from the start of TRACK.

    The Kelvin voltage drifts after the sampling instant and the output
    drifts through the hold, so a value read at the wrong edge comes out wrong.
    """
    ready = [(start + ready_shift, end) for start, end in READY]
    rows = []
    for step in range(int(round(stop / STEP)) + 1):
        moment = step * STEP
        index = 0 if moment < 20 * US else 1
        kelvin, held = cases[min(index, len(cases) - 1)]
        sample, read = AZ[index][1], ready[index][0] + 1 * US
        sensed = kelvin + 0.05e-3 * max(moment - sample, 0) / US
        # TRACK crosses half supply half a step before its first high sample
        start = TRACK[index][0] - STEP / 2
        output = 0.0
        if moment >= start:
            output = held * (1 - math.exp(-(moment - start) / tau)) + 1e-3 * max(moment - read, 0) / US
        rows.append([moment, 1.2, high(moment, REQUESTS), high(moment, ready), high(moment, TRACK),
                     0.55 + output / 2, 0.55 - output / 2, sensed / 2, -sensed / 2, high(moment, AZ),
                     -sensed / 10])
    return rows


def write_run(folder, name, rows, names=NAMES):
    os.makedirs(os.path.join(folder, name), exist_ok=True)
    write_wrdata(os.path.join(folder, name, f"{name}.txt"), names, rows)


def write_shunt(folder, resistance):
    currents = [step * 0.1e-3 for step in range(1, 25)]
    rows = [[current, -current * 0.05, -current * (0.05 + resistance)] for current in currents]
    write_run(folder, "shunt", rows, ["i-sweep", "v(sns_p)", "v(sns_n)"])


def run_fit(mode, folder):
    result = subprocess.run([sys.executable, SCRIPT, mode, folder], capture_output=True, text=True)
    return result.returncode, parse_figures(result.stdout)


def point(kelvin, held, ready=15.75 * US):
    return fit.Point(kelvin, held, None, ready + 1 * US, ready)


class FitTest(unittest.TestCase):
    def test_known_tau(self):
        time = [step * STEP for step in range(800)]
        for tau in (0.3e-6, 1.2e-6):
            values = [0.36 * (1 - math.exp(-moment / tau)) for moment in time]
            self.assertAlmostEqual(fit.settling_tau(time, values, 0.0, time[-1], 0.36) / tau, 1, delta=0.005)

    def test_tau_from_late_start(self):
        time = [step * STEP for step in range(1200)]
        values = [0.2 * (1 - math.exp(-(moment - 2 * US) / 0.5e-6)) if moment >= 2 * US else 0.0
                  for moment in time]
        self.assertAlmostEqual(fit.settling_tau(time, values, 2 * US, time[-1], 0.2), 0.5e-6, delta=2.5e-9)

    def test_flat_output_fails(self):
        time = [step * STEP for step in range(100)]
        with self.assertRaises(waves.WaveError):
            fit.settling_tau(time, [0.0] * 100, 0.0, time[-1], 0.0)

    def test_known_slope_and_offset(self):
        gain, offset = 19.9, -40e-6
        low = point(2e-3, gain * (2e-3 + offset))
        high_point = point(18e-3, gain * (18e-3 + offset))
        for pair in ((low, high_point), (high_point, low)):
            self.assertAlmostEqual(fit.slope(*pair), gain, delta=1e-9)
        zero = point(1e-6, gain * (1e-6 + offset))
        self.assertAlmostEqual(fit.input_offset(zero, gain), offset, delta=1e-12)

    def test_small_step_fails(self):
        with self.assertRaises(waves.WaveError):
            fit.slope(point(2e-3, 0.04), point(2.5e-3, 0.05))

    def test_negative_gain_fails(self):
        with self.assertRaises(waves.WaveError):
            fit.input_offset(point(0.0, 1e-3), -20.0)

    def test_known_shunt(self):
        currents = [step * 0.1e-3 for step in range(1, 25)]
        kelvin = [9.98 * current for current in currents]
        self.assertAlmostEqual(fit.shunt_resistance(currents, kelvin), 9.98, delta=1e-9)
        with self.assertRaises(waves.WaveError):
            fit.shunt_resistance([1e-3, 1.1e-3], [10e-3, 11e-3])

    def test_agreement_picks_worse(self):
        transistor = [point(13e-3, 0.2618, 15.75 * US), point(19.6e-3, 0.3906, 35.75 * US)]
        model = [point(None, 0.2620, 15.755 * US), point(None, 0.3891, 35.755 * US)]
        differences, worst = fit.agreement(transistor, model)
        self.assertAlmostEqual(worst, 1.5e-3, delta=1e-9)
        self.assertAlmostEqual(differences[0], 0.2e-3, delta=1e-9)
        model = [point(None, 0.2633, 15.755 * US), point(None, 0.3905, 35.755 * US)]
        _, worst = fit.agreement(transistor, model)
        self.assertAlmostEqual(worst, 1.5e-3, delta=1e-9)

    def test_agreement_needs_matching_runs(self):
        transistor = [point(13e-3, 0.2618, 15.75 * US), point(19.6e-3, 0.3906, 35.75 * US)]
        with self.assertRaises(waves.WaveError):
            fit.agreement(transistor, transistor[:1])
        with self.assertRaises(waves.WaveError):
            fit.agreement(transistor, [point(None, 0.2618, 16.25 * US), point(None, 0.3906, 35.75 * US)])

    def test_window_mean_removes_kick(self):
        time = [step * 1e-9 for step in range(4001)]
        values = [1e-3 + (1e-4 if 2000 <= step < 2005 else 0.0) + 1e-6 * step * 1e-3 for step in range(4001)]
        grid = fit.window_mean(time, values, 0.5e-6, 50e-9)
        self.assertEqual(len(grid), 81)
        self.assertAlmostEqual(grid[20][0], 1e-6, delta=1e-15)
        self.assertAlmostEqual(grid[20][1], 1e-3 + 1e-6, delta=1e-12)
        self.assertAlmostEqual(grid[40][1], 1e-3 + 2e-6 + 1e-4 * 5e-9 / 0.5e-6, delta=2e-9)


class CommandTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def write_blocks(self, gain=19.95, offset=-40e-6, tau=0.3e-6, resistance=9.98, order=(2e-3, 18e-3)):
        cases = [(kelvin, gain * (kelvin + offset)) for kelvin in order]
        write_run(self.folder, "gain", conversion_waves(cases, tau, stop=38.5e-6))
        write_run(self.folder, "offset", conversion_waves([(0.5e-6, gain * (0.5e-6 + offset))], tau, stop=17e-6))
        write_shunt(self.folder, resistance)

    def test_known_parameters(self):
        for order in ((2e-3, 18e-3), (18e-3, 2e-3)):
            self.write_blocks(gain=19.95, offset=-40e-6, tau=0.3e-6, resistance=9.98, order=order)
            code, figures = run_fit("parameters", self.folder)
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["gain"], 19.95, delta=1e-3)
            self.assertAlmostEqual(figures["offset_uv"], -40, delta=0.5)
            self.assertAlmostEqual(figures["tau_us"], 0.3, delta=0.003)
            self.assertAlmostEqual(figures["r_shunt_ohm"], 9.98, delta=1e-6)

    def test_agreement_in_both_orders(self):
        for worse, (first, second) in ((1, (1.2e-3, -0.4e-3)), (2, (0.3e-3, -1.7e-3))):
            write_run(self.folder, "function", conversion_waves([(13e-3, 0.26), (19.6e-3, 0.39)], 0.3e-6))
            rows = conversion_waves([(0, 0.26 + first), (0, 0.39 + second)], 0.3e-6, ready_shift=10e-9)
            write_run(self.folder, "model", [row[:7] + [row[9]] for row in rows],
                      NAMES[:7] + ["v(xtop.az)"])
            code, figures = run_fit("compare", self.folder)
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["agree_mv"], max(abs(first), abs(second)) * 1e3, delta=1e-3)
            self.assertAlmostEqual(abs(figures[f"diff_{worse}_mv"]), figures["agree_mv"], delta=1e-3)
            self.assertAlmostEqual(figures["held_2_mv"], 390, delta=1e-3)

    def test_missing_run_fails(self):
        self.write_blocks()
        os.remove(os.path.join(self.folder, "offset", "offset.txt"))
        code, _ = run_fit("parameters", self.folder)
        self.assertNotEqual(code, 0)
        code, _ = run_fit("compare", self.folder)
        self.assertNotEqual(code, 0)

    def test_garbled_run_fails(self):
        self.write_blocks()
        path = os.path.join(self.folder, "gain", "gain.txt")
        with open(path) as handle:
            lines = handle.readlines()
        with open(path, "w") as handle:
            handle.writelines(lines[: len(lines) // 2])
            handle.write(" 2e-05 1.2 nan-ish\n")
        code, _ = run_fit("parameters", self.folder)
        self.assertNotEqual(code, 0)

    def test_short_shunt_sweep_fails(self):
        self.write_blocks()
        write_run(self.folder, "shunt", [[1e-3, 0.0, -10e-3], [1.1e-3, 0.0, -11e-3]],
                  ["i-sweep", "v(sns_p)", "v(sns_n)"])
        code, _ = run_fit("parameters", self.folder)
        self.assertNotEqual(code, 0)


@unittest.skipUnless(shutil.which("iverilog") and shutil.which("vvp"), "needs Icarus Verilog")
class ModelRunTest(unittest.TestCase):
    """The model in its testbench, fed a known cell current."""

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        self.settings = {"SIGNOFF_DIR": self.folder, "SIGNOFF_VDD": "1.2", "SIGNOFF_VDDD": "1.2"}
        rows = conversion_waves([(13e-3, 0.26), (19.6e-3, 0.39)], 0.3e-6)
        for row in rows:
            row[10] = -1.3e-3 if row[0] < 20 * US else -1.95e-3
        write_run(self.folder, "function", rows)

    def test_known_held_outputs(self):
        values = fit.Parameters(gain=19.9, offset=-50e-6, tau=0.3e-6, r_shunt=9.9)
        run.model_run(values, self.settings)
        _, found = fit.load(os.path.join(self.folder, "model", "model.txt"), 2, taps=False)
        for conversion, current in zip(found, (1.3e-3, 1.95e-3)):
            self.assertAlmostEqual(conversion.held, 19.9 * (9.9 * current - 50e-6), delta=1e-6)
        self.assertAlmostEqual(found[0].ready, 15.755 * US, delta=10e-9)

    def test_garbled_current_fails(self):
        values = fit.Parameters(gain=19.9, offset=0.0, tau=0.3e-6, r_shunt=9.9)
        original = run.stimulus

        def garbled(settings):
            folder, stop = original(settings)
            path = os.path.join(folder, "current.txt")
            with open(path) as handle:
                lines = handle.readlines()
            lines[len(lines) // 2] = lines[len(lines) // 2].split()[0] + " one\n"
            with open(path, "w") as handle:
                handle.writelines(lines)
            return folder, stop

        run.stimulus = garbled
        self.addCleanup(setattr, run, "stimulus", original)
        with self.assertRaises(run.RunError):
            run.model_run(values, self.settings)


if __name__ == "__main__":
    unittest.main()
