# Tests of the burst and range change post scripts

import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from benches import burst, toggle
from tools.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def run_script(name, folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    arguments = [str(folder)] if folder else []
    done = subprocess.run([sys.executable, "-m", f"benches.{name}", *arguments],
                          capture_output=True, text=True, env=environment, cwd=ROOT)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            key, value = line.split(" = ")
            figures.setdefault(key, []).append(float(value))
    return done.returncode, figures, done.stderr


def burst_waveform(gain, offset=0.005, late_gain=None, per_cycle=200):
    """A 40 kHz burst of 40 cycles from 0.51 ms, with bp = gain * in and a constant input offset."""
    freq, start = 40e3, 0.51e-3
    stop = start + 40 / freq
    time = np.linspace(0, stop + 2 / freq, int((stop + 2 / freq) * freq * per_cycle) + 1)
    on = (time >= start) & (time < stop)
    v_in = np.where(on, 0.1 * np.sin(2 * np.pi * freq * (time - start)), 0.0)
    scale = np.full_like(time, gain)
    if late_gain is not None:
        scale[time < stop - 10 / freq] = late_gain
    v_vcm = np.full_like(time, 1.65)
    v_bp = 1.65 + scale * v_in
    v_bp[time >= stop] = 3.0
    return time, v_in + 1.65 + offset, v_vcm, v_bp, start, stop, freq


class BurstTest(unittest.TestCase):
    def test_known_gain_offset_and_swing(self):
        offset, gain_db, swing = burst.burst_figures(*burst_waveform(0.5))
        self.assertAlmostEqual(offset, 0.005, places=6)
        self.assertAlmostEqual(gain_db, 20 * math.log10(0.5), places=3)
        self.assertAlmostEqual(swing, 0.1, places=3)

    def test_swapped_pins_change_the_sign(self):
        time, v_in, v_vcm, v_bp, start, stop, freq = burst_waveform(0.5)
        _, gain_db, _ = burst.burst_figures(time, v_bp, v_vcm, v_in, start, stop, freq)
        self.assertAlmostEqual(gain_db, -20 * math.log10(0.5), places=3)

    def test_negative_offset(self):
        offset, _, _ = burst.burst_figures(*burst_waveform(1.0, offset=-0.003))
        self.assertAlmostEqual(offset, -0.003, places=6)

    def test_only_the_last_cycles_count(self):
        _, gain_db, _ = burst.burst_figures(*burst_waveform(0.5, late_gain=2.0))
        self.assertAlmostEqual(gain_db, 20 * math.log10(0.5), places=3)

    def test_short_waveform_fails(self):
        time, v_in, v_vcm, v_bp, start, stop, freq = burst_waveform(1.0)
        keep = time < stop - 1e-6
        with self.assertRaises(MeasureError):
            burst.burst_figures(time[keep], v_in[keep], v_vcm[keep], v_bp[keep], start, stop, freq)

    def test_bad_timing_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "burst_timing.txt"
            for text in ("start stop frequency\n0.00151 0.00051 40000\n",
                         "start stop frequency\n0.00051 0.00052 40000\n",
                         "start stop frequency\n0.00051 abc 40000\n",
                         "start stop\n0.00051 0.00151\n"):
                path.write_text(text)
                with self.assertRaises(MeasureError):
                    burst.read_timing(path)

    def test_script_reports_missing_input(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, message = run_script("burst", folder)
            self.assertEqual(code, 1)
            self.assertEqual(figures, {})
            self.assertIn("burst_timing.txt", message)
        code, figures, message = run_script("burst", None)
        self.assertEqual(code, 2)
        self.assertIn("SIGNOFF_DIR", message)

    def test_script_end_to_end(self):
        time, v_in, v_vcm, v_bp, start, stop, freq = burst_waveform(0.5)
        with tempfile.TemporaryDirectory() as folder:
            rows = [" time v(in) v(vcm) v(bp)"]
            rows += [f" {t:.12e} {a:.12e} {b:.12e} {c:.12e}" for t, a, b, c in zip(time, v_in, v_vcm, v_bp)]
            (Path(folder) / "burst_tran.txt").write_text("\n".join(rows) + "\n")
            (Path(folder) / "burst_timing.txt").write_text(f"start stop frequency\n{start} {stop} {freq}\n")
            code, figures, _ = run_script("burst", folder)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["gain_db"][0], -6.0206, places=3)
        self.assertAlmostEqual(figures["in_offset_mv"][0], 5.0, places=3)
        self.assertAlmostEqual(figures["bp_mvpp"][0], 100.0, places=1)


def toggle_waveform(early_scale, gain_high=1.0, gain_low=1.0, per_cycle=100):
    """Two range edges with a supply current that is early_scale of its settled value 20 us after each."""
    rise, fall, flow, fhigh = 10e-6, 70e-6, 40e3, 200e3
    end = fall + 6 / flow
    time = np.linspace(0, end, int(round(end * fhigh * per_cycle)) + 1)
    v_in = 0.05 * np.sin(2 * np.pi * flow * time) + 0.05 * np.sin(2 * np.pi * fhigh * time)
    high = (time >= rise) & (time <= fall)
    v_bp = np.where(high, gain_high * 0.05 * np.sin(2 * np.pi * fhigh * time),
                    gain_low * 0.05 * np.sin(2 * np.pi * flow * time))
    settled = np.where(high, 110e-6, 27e-6)
    supply = settled.copy()
    for edge in (rise, fall):
        near = (time > edge) & (time < edge + 30e-6)
        supply[near] = settled[near] * early_scale
    return time, v_in, v_bp, supply, rise, fall, flow, fhigh


class ToggleTest(unittest.TestCase):
    def test_average_known_answers(self):
        time = np.linspace(0, 1, 11)
        self.assertAlmostEqual(toggle.average(time, np.full(11, 3.0), 0.25, 0.75), 3.0)
        self.assertAlmostEqual(toggle.average(time, time, 0.2, 0.6), 0.4)
        with self.assertRaises(MeasureError):
            toggle.average(time, time, 0.5, 1.5)

    def test_step_low_and_high(self):
        for scale in (0.9, 1.1):
            time, v_in, v_bp, supply, rise, fall, flow, fhigh = toggle_waveform(scale)
            step, _, settled = toggle.edge_figures(time, v_in, v_bp, supply, rise, fall, fhigh, 5)
            self.assertAlmostEqual(step, 10.0, places=3)
            self.assertAlmostEqual(settled, 110e-6, places=12)
            step, _, settled = toggle.edge_figures(time, v_in, v_bp, supply, fall, time[-1], flow, 3)
            self.assertAlmostEqual(step, 10.0, places=3)
            self.assertAlmostEqual(settled, 27e-6, places=12)

    def test_dead_bias_reads_large(self):
        time, v_in, v_bp, supply, rise, fall, flow, fhigh = toggle_waveform(0.0)
        step, _, _ = toggle.edge_figures(time, v_in, v_bp, supply, rise, fall, fhigh, 5)
        self.assertAlmostEqual(step, 100.0, places=3)

    def test_gain_after_each_edge(self):
        time, v_in, v_bp, supply, rise, fall, flow, fhigh = toggle_waveform(1.0, gain_high=0.5, gain_low=2.0)
        _, gain_up, _ = toggle.edge_figures(time, v_in, v_bp, supply, rise, fall, fhigh, 5)
        _, gain_down, _ = toggle.edge_figures(time, v_in, v_bp, supply, fall, time[-1], flow, 3)
        self.assertAlmostEqual(gain_up, 20 * math.log10(0.5), places=2)
        self.assertAlmostEqual(gain_down, 20 * math.log10(2.0), places=2)

    def test_overlapping_windows_fail(self):
        time, v_in, v_bp, supply, rise, fall, flow, fhigh = toggle_waveform(1.0)
        with self.assertRaises(MeasureError):
            toggle.edge_figures(time, v_in, v_bp, supply, rise, rise + 30e-6, fhigh, 5)

    def test_bad_timing_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "toggle_timing.txt"
            for text in ("rise fall flow fhigh\n7e-05 1e-05 40000 200000\n",
                         "rise fall flow fhigh\n1e-05 7e-05 200000 40000\n",
                         "rise fall flow\n1e-05 7e-05 40000\n",
                         ""):
                path.write_text(text)
                with self.assertRaises(MeasureError):
                    toggle.read_timing(path)

    def test_script_reports_missing_input(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, message = run_script("toggle", folder)
            self.assertEqual(code, 1)
            self.assertEqual(figures, {})
            self.assertIn("toggle_timing.txt", message)


if __name__ == "__main__":
    unittest.main()
