# Tests of the bench measurements

import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from tools import measure
from tools.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def biquad(freq, f0, q, gain):
    """Band-pass with its peak gain at f0."""
    s = 2j * np.pi * np.asarray(freq)
    w0 = 2 * np.pi * f0
    return gain * (w0 / q) * s / (s * s + s * w0 / q + w0 * w0)


def sweep(start, stop, per_decade):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(round(decades * per_decade)) + 1)


def tone(freq, cycles, per_cycle, components, jitter=0.0, extra=0.3):
    """Samples of sum(amplitude cos(k w t + phase)) over cycles plus a part cycle in front."""
    period = 1 / freq
    count = int((cycles + extra) * per_cycle)
    time = np.linspace(0, (cycles + extra) * period, count + 1)
    if jitter:
        steps = np.random.default_rng(7).uniform(-jitter, jitter, time.size - 2) * period / per_cycle
        time[1:-1] += steps
    v = sum(amplitude * np.cos(2 * np.pi * order * freq * time + math.radians(phase))
            for order, amplitude, phase in components)
    return time, v


def write_ac(path, freq, h_bp, h_in=None):
    h_in = np.ones_like(freq, dtype=complex) if h_in is None else h_in
    lines = [" frequency v(bp) v(bp) v(in) v(in)"]
    lines += [f" {f:.10e} {b.real:.10e} {b.imag:.10e} {i.real:.10e} {i.imag:.10e}" for f, b, i in zip(freq, h_bp, h_in)]
    Path(path).write_text("\n".join(lines) + "\n")


def run_cli(*arguments, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder:
        environment["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run([sys.executable, "-m", "tools.measure", *arguments],
                          capture_output=True, text=True, env=environment, cwd=ROOT)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done, figures


class PeakTest(unittest.TestCase):

    def test_biquad_q2_unit_gain(self):
        freq = sweep(4e3, 4e5, 100)
        found = measure.peak(freq, biquad(freq, 41.3e3, 2, 1))
        self.assertAlmostEqual(found.f0 / 41.3e3, 1, delta=0.005)
        self.assertAlmostEqual(found.q / 2, 1, delta=0.02)
        self.assertAlmostEqual(found.gain_db, 0, delta=0.05)
        self.assertLess(found.f_lo, found.f0)
        self.assertGreater(found.f_hi, found.f0)

    def test_q1_and_q4_half_gain(self):
        freq = sweep(4e3, 4e5, 100)
        for q in (1, 4):
            with self.subTest(q=q):
                found = measure.peak(freq, biquad(freq, 38.77e3, q, 0.5))
                self.assertAlmostEqual(found.f0 / 38.77e3, 1, delta=0.005)
                self.assertAlmostEqual(found.q / q, 1, delta=0.02)
                self.assertAlmostEqual(found.gain_db, -6.0206, delta=0.05)

    def test_200k_at_coarsest_grid(self):
        freq = sweep(2e4, 2e6, 20)
        found = measure.peak(freq, biquad(freq, 203e3, 2, 1))
        self.assertAlmostEqual(found.f0 / 203e3, 1, delta=0.005)
        self.assertAlmostEqual(found.q / 2, 1, delta=0.02)

    def test_inverted_response_same_magnitude(self):
        freq = sweep(4e3, 4e5, 100)
        found = measure.peak(freq, -biquad(freq, 40e3, 2, 1))
        self.assertAlmostEqual(found.f0 / 40e3, 1, delta=0.005)

    def test_peak_at_low_edge_fails(self):
        freq = sweep(40e3, 4e5, 100)
        with self.assertRaisesRegex(MeasureError, "edge of the sweep"):
            measure.peak(freq, biquad(freq, 30e3, 2, 1))

    def test_peak_at_high_edge_fails(self):
        freq = sweep(4e3, 40e3, 100)
        with self.assertRaisesRegex(MeasureError, "edge of the sweep"):
            measure.peak(freq, biquad(freq, 50e3, 2, 1))

    def test_missing_lower_point_fails(self):
        freq = sweep(34e3, 4e5, 100)
        with self.assertRaisesRegex(MeasureError, "no lower -3 dB point"):
            measure.peak(freq, biquad(freq, 40e3, 2, 1))

    def test_missing_upper_point_fails(self):
        freq = sweep(4e3, 47e3, 100)
        with self.assertRaisesRegex(MeasureError, "no upper -3 dB point"):
            measure.peak(freq, biquad(freq, 40e3, 2, 1))

    def test_coarse_grid_fails(self):
        freq = sweep(4e3, 4e5, 10)
        with self.assertRaisesRegex(MeasureError, "too coarse"):
            measure.peak(freq, biquad(freq, 40e3, 2, 1))

    def test_falling_frequency_fails(self):
        freq = sweep(4e3, 4e5, 100)[::-1]
        with self.assertRaisesRegex(MeasureError, "not strictly increasing"):
            measure.peak(freq, biquad(freq, 40e3, 2, 1))

    def test_nan_fails(self):
        freq = sweep(4e3, 4e5, 100)
        h = biquad(freq, 40e3, 2, 1)
        h[50] = np.nan
        with self.assertRaisesRegex(MeasureError, "NaN"):
            measure.peak(freq, h)

    def test_empty_fails(self):
        with self.assertRaisesRegex(MeasureError, "empty"):
            measure.peak([], [])


def notch_response(freq, f0, q, k, bp_f0=None):
    """1 - k H(f) of a Q band-pass at f0 with unit peak gain, and the bp that it is measured against."""
    bp = biquad(freq, bp_f0 or f0, q, 1)
    return bp, 1 - k * biquad(freq, f0, q, 1)


def notch_sweeps(f0, q, k, bp_f0=None, tilt=0.0):
    """Wide and fine sweeps of a notch, its level tilted by (f / f0) ** tilt."""
    wide = sweep(f0 / 8, 8 * f0, 100)
    fine = np.linspace(0.5 * f0, 1.6 * f0, 2201)
    _, wide_notch = notch_response(wide, f0, q, k, bp_f0)
    fine_bp, fine_notch = notch_response(fine, f0, q, k, bp_f0)
    wide_notch = wide_notch * (wide / f0) ** tilt
    fine_notch = fine_notch * (fine / f0) ** tilt
    return wide, wide_notch, fine, fine_bp, fine_notch


class NotchTest(unittest.TestCase):

    def test_depth_of_a_known_residue(self):
        print("checking the depth and frequency of a notch that leaves 2% at f0")
        found = measure.notch(*notch_sweeps(40e3, 2, 0.98))
        low = abs(1 - 0.98 * biquad(10e3, 40e3, 2, 1))
        high = abs(1 - 0.98 * biquad(160e3, 40e3, 2, 1))
        expected = 20 * math.log10(min(low, high) / 0.02)
        self.assertAlmostEqual(found.depth_db, expected, delta=0.1)
        self.assertAlmostEqual(found.floor_db, 20 * math.log10(0.02), delta=0.1)
        self.assertAlmostEqual(found.f0, 40e3, delta=20)
        self.assertAlmostEqual(found.shift_pct, 0, delta=0.06)

    def test_shift_sign(self):
        print("checking that a notch above and below the bp f0 gives a shift of each sign")
        above = measure.notch(*notch_sweeps(200.6e3, 2, 0.99, bp_f0=200e3))
        below = measure.notch(*notch_sweeps(199.4e3, 2, 0.99, bp_f0=200e3))
        self.assertAlmostEqual(above.shift_pct, 0.3, delta=0.06)
        self.assertAlmostEqual(below.shift_pct, -0.3, delta=0.06)

    def test_lower_side_in_both_orders(self):
        print("checking that the depth takes the lower of the levels at f0/4 and 4 f0, in both orders")
        for tilt in (0.3, -0.3):
            found = measure.notch(*notch_sweeps(40e3, 2, 0.98, tilt=tilt))
            self.assertNotAlmostEqual(found.low_db, found.high_db, delta=1)
            self.assertAlmostEqual(found.depth_db, min(found.low_db, found.high_db) - found.floor_db, delta=1e-9)
            self.assertAlmostEqual(abs(found.low_db - found.high_db), 0.6 * 20 * math.log10(4), delta=0.3)

    def test_coarse_fine_sweep_fails(self):
        wide, wide_notch, fine, fine_bp, fine_notch = notch_sweeps(40e3, 2, 0.98)
        with self.assertRaises(MeasureError):
            measure.notch(wide, wide_notch, fine[::4], fine_bp[::4], fine_notch[::4])

    def test_response_without_null(self):
        print("checking that 1 + H, with no null, gives its depth at the sweep's edge and no frequency")
        wide, _, fine, fine_bp, _ = notch_sweeps(40e3, 2, 0.98)
        added = 1 + biquad(fine, 40e3, 2, 1)
        found = measure.notch(wide, 1 + biquad(wide, 40e3, 2, 1), fine, fine_bp, added)
        sides = [abs(1 + biquad(f, 40e3, 2, 1)) for f in (10e3, 160e3)]
        expected = 20 * math.log10(min(sides) / np.min(np.abs(added)))
        self.assertAlmostEqual(found.depth_db, expected, delta=0.05)
        self.assertLess(found.depth_db, 3)
        self.assertIsNone(found.f_min)
        self.assertIsNone(found.shift_pct)

    def test_sides_outside_wide_sweep_fail(self):
        wide, wide_notch, fine, fine_bp, fine_notch = notch_sweeps(40e3, 2, 0.98)
        inside = wide < 100e3
        with self.assertRaises(MeasureError):
            measure.notch(wide[inside], wide_notch[inside], fine, fine_bp, fine_notch)

    def test_nan_fails(self):
        wide, wide_notch, fine, fine_bp, fine_notch = notch_sweeps(40e3, 2, 0.98)
        fine_notch[100] = np.nan
        with self.assertRaises(MeasureError):
            measure.notch(wide, wide_notch, fine, fine_bp, fine_notch)


class HarmonicTest(unittest.TestCase):

    def test_third_harmonic_one_percent(self):
        time, v = tone(40e3, 12, 200, [(1, 0.1, 0), (3, 0.001, 0)])
        self.assertAlmostEqual(measure.thd(time, v, 40e3, 10).thd_db, -40.0, delta=0.2)

    def test_second_and_third_harmonics(self):
        time, v = tone(200e3, 12, 200, [(1, 0.1, 30), (2, 0.0005, 10), (3, 0.001, -70)])
        expected = 20 * math.log10(math.hypot(0.005, 0.01))
        self.assertAlmostEqual(measure.thd(time, v, 200e3, 10).thd_db, expected, delta=0.2)

    def test_uneven_time_steps(self):
        time, v = tone(40e3, 12, 200, [(1, 0.1, 0), (3, 0.001, 0)], jitter=0.4)
        self.assertAlmostEqual(measure.thd(time, v, 40e3, 10).thd_db, -40.0, delta=0.2)

    def test_fundamental_amplitude_and_phase(self):
        for phase in (0, -90, 90, 150):
            with self.subTest(phase=phase):
                time, v = tone(40e3, 12, 200, [(1, 0.1, phase), (3, 0.001, 0)])
                found = measure.thd(time, v, 40e3, 10)
                self.assertAlmostEqual(found.amplitude, 0.1, delta=1e-4)
                self.assertAlmostEqual(found.phase_deg, phase, delta=0.5)

    def test_sine_lags_cosine(self):
        time = np.linspace(0, 12 / 40e3, 2401)
        found = measure.thd(time, np.sin(2 * np.pi * 40e3 * time) + 1e-3 * np.sin(6 * np.pi * 40e3 * time), 40e3, 10)
        self.assertAlmostEqual(found.phase_deg, -90, delta=0.5)

    def test_gain_and_phase_sign(self):
        time, v_in = tone(40e3, 12, 200, [(1, 0.2, 0)])
        for gain, phase in ((0.5, -30), (2.0, 30), (-1.0, 0)):
            with self.subTest(gain=gain, phase=phase):
                _, v_out = tone(40e3, 12, 200, [(1, 0.2 * gain, phase)])
                gain_db, phase_deg = measure.tone_gain(time, v_in, v_out, 40e3, 10)
                self.assertAlmostEqual(gain_db, 20 * math.log10(abs(gain)), delta=0.01)
                expected = phase + (180 if gain < 0 else 0)
                self.assertAlmostEqual((phase_deg - expected + 180) % 360 - 180, 0, delta=0.5)

    def test_too_few_cycles_fails(self):
        time, v = tone(40e3, 5, 200, [(1, 0.1, 0)])
        with self.assertRaisesRegex(MeasureError, "cycles of"):
            measure.thd(time, v, 40e3, 10)

    def test_too_few_points_per_cycle_fails(self):
        time, v = tone(40e3, 12, 20, [(1, 0.1, 0)])
        with self.assertRaisesRegex(MeasureError, "samples a cycle"):
            measure.thd(time, v, 40e3, 10)

    def test_nan_fails(self):
        time, v = tone(40e3, 12, 200, [(1, 0.1, 0)])
        v[-5] = np.nan
        with self.assertRaisesRegex(MeasureError, "NaN"):
            measure.thd(time, v, 40e3, 10)

    def test_repeated_time_fails(self):
        time, v = tone(40e3, 12, 200, [(1, 0.1, 0)])
        time[100] = time[99]
        with self.assertRaisesRegex(MeasureError, "not strictly increasing"):
            measure.thd(time, v, 40e3, 10)

    def test_zero_frequency_fails(self):
        time, v = tone(40e3, 12, 200, [(1, 0.1, 0)])
        with self.assertRaisesRegex(MeasureError, "not a positive number"):
            measure.thd(time, v, 0.0, 10)


class NoiseTest(unittest.TestCase):

    def test_white_density(self):
        freq = sweep(5e3, 5e5, 100)
        density = np.full(freq.size, 10e-9)
        vrms = measure.noise(freq, density, np.ones(freq.size), 20.3e3, 81.2e3)
        self.assertAlmostEqual(vrms / (10e-9 * math.sqrt(81.2e3 - 20.3e3)), 1, delta=0.01)

    def test_gain_divides_output_noise(self):
        freq = sweep(5e3, 5e5, 100)
        density = np.full(freq.size, 10e-9)
        vrms = measure.noise(freq, density, np.full(freq.size, -0.5 + 0j), 20e3, 80e3)
        self.assertAlmostEqual(vrms / (20e-9 * math.sqrt(60e3)), 1, delta=0.01)

    def test_flicker_density(self):
        freq = sweep(5e3, 5e5, 100)
        density = 1e-6 / np.sqrt(freq)
        vrms = measure.noise(freq, density, np.ones(freq.size), 20e3, 80e3)
        self.assertAlmostEqual(vrms / (1e-6 * math.sqrt(math.log(4))), 1, delta=0.01)

    def test_band_outside_data_fails(self):
        freq = sweep(25e3, 5e5, 100)
        with self.assertRaisesRegex(MeasureError, "not covered"):
            measure.noise(freq, np.full(freq.size, 1e-8), np.ones(freq.size), 20e3, 80e3)

    def test_negative_density_fails(self):
        freq = sweep(5e3, 5e5, 100)
        density = np.full(freq.size, 1e-8)
        density[80] = -1e-9
        with self.assertRaisesRegex(MeasureError, "negative"):
            measure.noise(freq, density, np.ones(freq.size), 20e3, 80e3)

    def test_nan_fails(self):
        freq = sweep(5e3, 5e5, 100)
        density = np.full(freq.size, 1e-8)
        density[80] = np.nan
        with self.assertRaisesRegex(MeasureError, "NaN"):
            measure.noise(freq, density, np.ones(freq.size), 20e3, 80e3)


class BestCodeTest(unittest.TestCase):

    def test_nearest_in_both_orders(self):
        self.assertEqual(measure.best_code({3: 39.0e3, 4: 40.5e3}, 40e3), (4, 40.5e3))
        self.assertEqual(measure.best_code({3: 40.5e3, 4: 39.0e3}, 40e3), (3, 40.5e3))

    def test_below_and_above_target(self):
        self.assertEqual(measure.best_code({7: 196e3, 8: 203e3, 9: 211e3}, 200e3), (8, 203e3))
        self.assertEqual(measure.best_code({7: 197e3, 8: 204e3, 9: 211e3}, 200e3), (7, 197e3))

    def test_tie_takes_lower_code(self):
        self.assertEqual(measure.best_code({5: 41e3, 2: 39e3}, 40e3), (2, 39e3))

    def test_empty_or_nan_fails(self):
        with self.assertRaisesRegex(MeasureError, "no trim codes"):
            measure.best_code({}, 40e3)
        with self.assertRaisesRegex(MeasureError, "code 4"):
            measure.best_code({3: 39e3, 4: float("nan")}, 40e3)


class FileTest(unittest.TestCase):

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(MeasureError, "missing"):
            measure.read_ac(CASES / "no_such_file.txt")

    def test_empty_file_fails(self):
        with self.assertRaisesRegex(MeasureError, "empty"):
            measure.read_ac(CASES / "empty_ac.txt")

    def test_header_only_fails(self):
        with self.assertRaisesRegex(MeasureError, "no data"):
            measure.read_ac(CASES / "header_only_ac.txt")

    def test_garbled_number_fails(self):
        with self.assertRaisesRegex(MeasureError, r"garbled_ac.txt:3: not a number"):
            measure.read_ac(CASES / "garbled_ac.txt")

    def test_log_instead_of_data_fails(self):
        with self.assertRaisesRegex(MeasureError, "header is"):
            measure.read_ac(CASES / "log_instead_ac.txt")

    def test_nan_fails(self):
        with self.assertRaisesRegex(MeasureError, "NaN"):
            measure.read_ac(CASES / "nan_ac.txt")

    def test_short_row_fails(self):
        with self.assertRaisesRegex(MeasureError, r":3: 4 columns, expected 5"):
            measure.read_ac(CASES / "short_row_ac.txt")

    def test_wrong_column_count_fails(self):
        with self.assertRaisesRegex(MeasureError, "header is"):
            measure.read_ac(CASES / "wrong_header_ac.txt")

    def test_garbled_noise_fails(self):
        with self.assertRaisesRegex(MeasureError, "not a number"):
            measure.read_table(CASES / "noise_out_garbled.txt", measure.NOISE_COLUMNS)

    def test_ratio_to_input(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        freq = sweep(4e3, 4e5, 100)
        write_ac(folder / "ac.txt", freq, 0.25 * biquad(freq, 40e3, 2, 1), np.full(freq.size, 0.5j))
        read_freq, h = measure.read_ac(folder / "ac.txt")
        self.assertTrue(np.allclose(read_freq, freq))
        self.assertTrue(np.allclose(h, -0.5j * biquad(freq, 40e3, 2, 1)))


class CommandTest(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def test_ac(self):
        freq = sweep(4e3, 4e5, 100)
        write_ac(self.folder / "ac_40k.txt", freq, biquad(freq, 41e3, 2, 0.5))
        freq = sweep(2e4, 2e6, 100)
        write_ac(self.folder / "ac_200k.txt", freq, biquad(freq, 190e3, 1.8, 1))
        done, figures = run_cli("ac", folder=self.folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["f0_40k_khz"], 41, delta=0.2)
        self.assertAlmostEqual(figures["q_40k"], 2, delta=0.04)
        self.assertAlmostEqual(figures["gain_40k_db"], -6.02, delta=0.05)
        self.assertAlmostEqual(figures["f0_200k_khz"], 190, delta=1)
        self.assertAlmostEqual(figures["q_200k"], 1.8, delta=0.036)
        self.assertAlmostEqual(figures["gain_200k_db"], 0, delta=0.05)

    def test_ac_missing_file_fails(self):
        freq = sweep(4e3, 4e5, 100)
        write_ac(self.folder / "ac_40k.txt", freq, biquad(freq, 41e3, 2, 1))
        done, figures = run_cli("ac", folder=self.folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("ac_200k.txt: file is missing", done.stderr)
        self.assertNotIn("f0_200k_khz", figures)

    def test_ac_garbled_file_fails(self):
        freq = sweep(4e3, 4e5, 100)
        write_ac(self.folder / "ac_40k.txt", freq, biquad(freq, 41e3, 2, 1))
        shutil.copy(CASES / "garbled_ac.txt", self.folder / "ac_200k.txt")
        done, _ = run_cli("ac", folder=self.folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("error:", done.stderr)

    def test_noise(self):
        freq = sweep(5e3, 5e5, 100)
        h = biquad(freq, 40e3, 2, 1)
        write_ac(self.folder / "noise_h.txt", freq, h)
        density = 50e-9 * np.abs(h)
        lines = [" frequency onoise_spectrum"] + [f" {f:.10e} {d:.10e}" for f, d in zip(freq, density)]
        (self.folder / "noise_out.txt").write_text("\n".join(lines) + "\n")
        done, figures = run_cli("noise", str(self.folder))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["noise_uvrms"] / (50e-3 * math.sqrt(60e3)), 1, delta=0.01)
        self.assertAlmostEqual(figures["f0_khz"], 40, delta=0.2)

    def test_noise_other_grid_fails(self):
        freq = sweep(5e3, 5e5, 100)
        write_ac(self.folder / "noise_h.txt", freq, biquad(freq, 40e3, 2, 1))
        lines = [" frequency onoise_spectrum"] + [f" {f:.10e} 1e-8" for f in freq[:-3]]
        (self.folder / "noise_out.txt").write_text("\n".join(lines) + "\n")
        done, _ = run_cli("noise", folder=self.folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("same frequency grid", done.stderr)

    def test_thd(self):
        time, v_in = tone(40e3, 12, 200, [(1, 0.05, 0)])
        _, v_bp = tone(40e3, 12, 200, [(1, 0.1, -20), (3, 0.001, 0)])
        lines = [" time v(in) v(bp)"] + [f" {t:.12e} {a:.10e} {b:.10e}" for t, a, b in zip(time + 1e-3, v_in, v_bp)]
        (self.folder / "tran.txt").write_text("\n".join(lines) + "\n")
        (self.folder / "tone.txt").write_text("frequency\n40000\n")
        done, figures = run_cli("thd", folder=self.folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["thd_db"], -40, delta=0.2)
        self.assertAlmostEqual(figures["gain_db"], 6.0206, delta=0.01)
        self.assertAlmostEqual(figures["f_khz"], 40, delta=1e-6)
        self.assertAlmostEqual(figures["bp_mvpp"], 200, delta=3)

    def test_thd_without_tone_fails(self):
        time, v = tone(40e3, 12, 200, [(1, 0.1, 0)])
        lines = [" time v(in) v(bp)"] + [f" {t:.12e} {a:.10e} {a:.10e}" for t, a in zip(time, v)]
        (self.folder / "tran.txt").write_text("\n".join(lines) + "\n")
        done, figures = run_cli("thd", folder=self.folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("tone.txt: file is missing", done.stderr)
        self.assertEqual(figures, {})

    def write_notch(self, label, f0, k):
        wide, wide_notch, fine, fine_bp, fine_notch = notch_sweeps(f0, 2, k)
        wide_bp, _ = notch_response(wide, f0, 2, k)
        for name, freq, bp, notch in (("wide", wide, wide_bp, wide_notch), ("fine", fine, fine_bp, fine_notch)):
            lines = [" frequency v(bp) v(bp) v(notch) v(notch) v(in) v(in)"]
            lines += [f" {f:.10e} {b.real:.10e} {b.imag:.10e} {n.real:.10e} {n.imag:.10e} 1 0"
                      for f, b, n in zip(freq, bp, notch)]
            (self.folder / f"notch_{label}_{name}.txt").write_text("\n".join(lines) + "\n")

    def test_notch(self):
        self.write_notch("40k", 38e3, 0.98)
        self.write_notch("200k", 190e3, 0.995)
        done, figures = run_cli("notch", folder=self.folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["f0_40k_khz"], 38, delta=0.02)
        self.assertAlmostEqual(figures["notch_200k_khz"], 190, delta=0.1)
        self.assertAlmostEqual(figures["floor_40k_db"], 20 * math.log10(0.02), delta=0.1)
        self.assertAlmostEqual(figures["floor_200k_db"], 20 * math.log10(0.005), delta=0.3)
        self.assertGreater(figures["depth_200k_db"], figures["depth_40k_db"] + 10)

    def test_notch_without_null(self):
        print("checking that a range with no null prints its depth and no notch frequency")
        self.write_notch("40k", 38e3, 0.98)
        self.write_notch("200k", 190e3, -1.0)
        done, figures = run_cli("notch", folder=self.folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertLess(figures["depth_200k_db"], 3)
        self.assertIn("notch_40k_khz", figures)
        self.assertNotIn("notch_200k_khz", figures)
        self.assertIn("no null", done.stdout)

    def test_notch_garbled_file_fails(self):
        self.write_notch("40k", 38e3, 0.98)
        self.write_notch("200k", 190e3, 0.995)
        shutil.copy(CASES / "garbled_ac.txt", self.folder / "notch_200k_fine.txt")
        done, figures = run_cli("notch", folder=self.folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("error:", done.stderr)
        self.assertNotIn("depth_200k_db", figures)

    def test_notch_thd(self):
        for label, freq in (("40k", 152e3), ("200k", 760e3)):
            time, v_in = tone(freq, 12, 100, [(1, 0.1, 0)])
            _, v_notch = tone(freq, 12, 100, [(1, 0.1, 10), (2, 0.002, 0), (3, 0.001, 0)])
            lines = [" time vin vnotch"] + [f" {s:.12e} {a:.10e} {b:.10e}" for s, a, b in zip(time, v_in, v_notch)]
            (self.folder / f"notch_tran_{label}.txt").write_text("\n".join(lines) + "\n")
            (self.folder / f"notch_tone_{label}.txt").write_text(f"frequency\n{freq:.0f}\n")
        done, figures = run_cli("notch_thd", folder=self.folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["thd_40k_db"], 20 * math.log10(math.sqrt(5) * 1e-3 / 0.1), delta=0.1)
        self.assertAlmostEqual(figures["notch_200k_mvpp"], 200, delta=6)

    def test_notch_thd_without_range_fails(self):
        time, v = tone(152e3, 12, 100, [(1, 0.1, 0)])
        lines = [" time vin vnotch"] + [f" {s:.12e} {a:.10e} {a:.10e}" for s, a in zip(time, v)]
        (self.folder / "notch_tran_40k.txt").write_text("\n".join(lines) + "\n")
        (self.folder / "notch_tone_40k.txt").write_text("frequency\n152000\n")
        done, _ = run_cli("notch_thd", folder=self.folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("notch_tone_200k.txt: file is missing", done.stderr)

    def test_no_folder_fails(self):
        done, _ = run_cli("ac")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("SIGNOFF_DIR is not set", done.stderr)

    def test_unknown_command_fails(self):
        done, _ = run_cli("bode", folder=self.folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("usage", done.stderr)


if __name__ == "__main__":
    unittest.main(verbosity=2)
