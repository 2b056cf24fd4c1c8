# Tests of the chain and tone-window measurements

import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from tools import measure
from tools.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def biquad(freq, f0, q, gain):
    s = 2j * np.pi * np.asarray(freq)
    w0 = 2 * np.pi * f0
    return gain * (w0 / q) * s / (s * s + s * w0 / q + w0 * w0)


def write_ac(path, freq, h_bp):
    lines = [" frequency v(bp) v(bp) v(in) v(in)"]
    lines += [f" {f:.10e} {b.real:.10e} {b.imag:.10e} 1 0" for f, b in zip(freq, h_bp)]
    Path(path).write_text("\n".join(lines) + "\n")


def run_cli(*arguments, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder:
        environment["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run([sys.executable, "-m", "tools.measure", *arguments], capture_output=True,
                          text=True, env=environment, cwd=ROOT)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures.setdefault(name.strip(), []).append(float(value))
    return done.returncode, figures, done.stderr


def write_chain(folder, shifts):
    """Ac files of both ranges; shifts maps a range to the gain24 f0 factor and Q."""
    for label, f0 in (("40k", 40e3), ("200k", 200e3)):
        freq = np.logspace(math.log10(f0 / 5), math.log10(f0 * 5), 141)
        factor, q = shifts[label]
        write_ac(folder / f"chain_{label}_bypass.txt", freq, biquad(freq, f0, 2.0, 1.0))
        write_ac(folder / f"chain_{label}_gain24.txt", freq, biquad(freq, f0 * factor, q, 16.0))


def tone_steps(gains, frequency=40e3, cycles_each=40, per_cycle=100, amplitude=0.01):
    """Tone from in to bp whose gain takes each value in turn for cycles_each cycles."""
    period = 1 / frequency
    time = np.linspace(0, len(gains) * cycles_each * period, len(gains) * cycles_each * per_cycle + 1)
    v_in = 1.5 + amplitude * np.sin(2 * np.pi * frequency * time)
    index = np.minimum((time / (cycles_each * period)).astype(int), len(gains) - 1)
    v_out = 1.5 + np.asarray(gains)[index] * amplitude * np.sin(2 * np.pi * frequency * time)
    return time, v_in, v_out


def write_windows(folder, time, v_in, v_out, windows):
    lines = ["time v(in) v(bp)"] + [f"{t:.12e} {a:.12e} {b:.12e}" for t, a, b in zip(time, v_in, v_out)]
    (folder / "tran.txt").write_text("\n".join(lines) + "\n")
    rows = ["end frequency cycles reference_db"] + [" ".join(f"{value:.10g}" for value in row) for row in windows]
    (folder / "windows.txt").write_text("\n".join(rows) + "\n")


class ChainShift(unittest.TestCase):
    def test_known_shift(self):
        print("checking a 1% f0 rise and a Q rise of 0.1 at 24 dB")
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            write_chain(folder, {"40k": (1.01, 2.1), "200k": (0.98, 1.95)})
            code, figures, error = run_cli("chain", folder=folder)
            self.assertEqual(code, 0, error)
            shift_40k, shift_200k = figures["f0_shift_pct"]
            self.assertAlmostEqual(shift_40k, 1.0, delta=0.05)
            self.assertAlmostEqual(shift_200k, -2.0, delta=0.05)
            q_40k, q_200k = figures["q_shift"]
            self.assertAlmostEqual(q_40k, 0.1, delta=0.01)
            self.assertAlmostEqual(q_200k, -0.05, delta=0.01)

    def test_sign_follows_the_order(self):
        print("checking that the shift changes sign when the two settings swap")
        bypassed = measure.Peak(f0=40e3, q=2.0, gain_db=0, f_lo=0, f_hi=0)
        amplified = measure.Peak(f0=40.8e3, q=2.2, gain_db=24, f_lo=0, f_hi=0)
        f0_shift, q_shift = measure.chain_shift(bypassed, amplified)
        self.assertAlmostEqual(f0_shift, 2.0, places=6)
        self.assertAlmostEqual(q_shift, 0.2, places=6)
        f0_shift, q_shift = measure.chain_shift(amplified, bypassed)
        self.assertAlmostEqual(f0_shift, -1.96078, places=4)
        self.assertAlmostEqual(q_shift, -0.2, places=6)

    def test_missing_file_fails(self):
        print("checking that a missing gain24 file fails")
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            write_chain(folder, {"40k": (1.0, 2.0), "200k": (1.0, 2.0)})
            (folder / "chain_200k_gain24.txt").unlink()
            code, _, error = run_cli("chain", folder=folder)
            self.assertEqual(code, 1)
            self.assertIn("missing", error)

    def test_garbled_file_fails(self):
        print("checking that a garbled bypass file fails")
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            write_chain(folder, {"40k": (1.0, 2.0), "200k": (1.0, 2.0)})
            (folder / "chain_40k_bypass.txt").write_text(" frequency v(bp) v(bp) v(in) v(in)\n 1e4 0.5 x 1 0\n")
            code, _, error = run_cli("chain", folder=folder)
            self.assertEqual(code, 1)
            self.assertIn("not a number", error)


class ToneWindows(unittest.TestCase):
    def test_known_gains(self):
        print("checking window gains of 16 and then 8 against a 24.08 dB reference")
        time, v_in, v_out = tone_steps([16.0, 8.0])
        period = 1 / 40e3
        reference = 20 * math.log10(16)
        errors = measure.window_gains(time, v_in, v_out, [(40 * period, 40e3, 4, reference),
                                                          (80 * period, 40e3, 4, reference)])
        self.assertAlmostEqual(errors[0], 0.0, delta=0.01)
        self.assertAlmostEqual(errors[1], -6.02, delta=0.01)

    def run_late_then_early(self, *names):
        """Run the windows command on a gain step of 2 to 1, the later window listed first."""
        time, v_in, v_out = tone_steps([2.0, 1.0])
        period = 1 / 40e3
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            write_windows(folder, time, v_in, v_out, [(80 * period, 40e3, 4, 0.0), (40 * period, 40e3, 4, 0.0)])
            return [run_cli("windows", figure, folder=folder) for figure in names]

    def test_both_orders(self):
        print("checking that the windows come out in the order given")
        [(code, figures, error)] = self.run_late_then_early("step_db")
        self.assertEqual(code, 0, error)
        self.assertAlmostEqual(figures["step_db"][0], 0.0, delta=0.01)
        self.assertAlmostEqual(figures["step_db"][1], 6.02, delta=0.01)

    def test_one_name_for_each_window(self):
        print("checking that a list of names gives each window its own figure")
        listed, extra = self.run_late_then_early("gain_db,goal_gain_db", "gain_db,goal_gain_db,late_db")
        code, figures, error = listed
        self.assertEqual(code, 0, error)
        self.assertAlmostEqual(figures["gain_db"][0], 0.0, delta=0.01)
        self.assertAlmostEqual(figures["goal_gain_db"][0], 6.02, delta=0.01)
        code, _, error = extra
        self.assertEqual(code, 1)
        self.assertIn("3 figure names for 2 windows", error)

    def test_window_outside_the_data_fails(self):
        print("checking that a window past the end of the run fails")
        time, v_in, v_out = tone_steps([1.0])
        with self.assertRaises(MeasureError):
            measure.window_gains(time, v_in, v_out, [(time[-1] * 1.5, 40e3, 4, 0.0)])

    def test_missing_name_fails(self):
        print("checking that the windows command needs a figure name")
        with tempfile.TemporaryDirectory() as name:
            code, _, error = run_cli("windows", folder=Path(name))
            self.assertEqual(code, 2)
            self.assertIn("usage", error)

    def test_garbled_windows_fail(self):
        print("checking that a garbled windows file fails")
        time, v_in, v_out = tone_steps([1.0])
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            write_windows(folder, time, v_in, v_out, [(time[-1], 40e3, 4, 0.0)])
            (folder / "windows.txt").write_text("end frequency cycles reference_db\n1e-3 40e3 four 0\n")
            code, _, error = run_cli("windows", "step_db", folder=folder)
            self.assertEqual(code, 1)
            self.assertIn("not a number", error)


if __name__ == "__main__":
    unittest.main()
