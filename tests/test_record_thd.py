# Tests of the THD record

import math
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from benches import record_thd
from tools import measure, records
from tools.measure import MeasureError
from tools.records import RecordError

ROOT = Path(__file__).resolve().parent.parent

ENVIRONMENT = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27",
               "SIGNOFF_SEED": "1"}
VIEWS = {"thawband_ota": "extracted (capacitance only, 2 capacitors)", "thawband_bias": "schematic",
         "thawband_ctrl": "schematic"}


def write_table(path, columns, rows):
    lines = [" ".join(columns)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def write_ac(path, f0, source):
    """An ac file of a Q = 2 band-pass from the in pin, with the in pin at source volts per volt of drive."""
    freq = np.logspace(4, math.log10(2e5), 261)
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    h = (w0 / 2) * s / (s * s + s * w0 / 2 + w0 * w0)
    v_in = np.full(freq.size, source, dtype=complex)
    v_bp = h * v_in
    write_table(path, measure.AC_COLUMNS,
                np.column_stack([freq, v_bp.real, v_bp.imag, v_in.real, v_in.imag]))


def write_tran(path, freq, input_peak, output_peak, third, cycles=12, points=100):
    """A tone run with a third harmonic of third times the fundamental on bp."""
    time = np.linspace(0, cycles / freq, cycles * points + 1)
    phase = 2 * np.pi * freq * time
    v_in = 1.65 + input_peak * np.cos(phase)
    v_bp = 1.65 + output_peak * (np.cos(phase) + third * np.cos(3 * phase))
    write_table(path, measure.TRAN_COLUMNS, np.column_stack([time, v_in, v_bp]))


class FilesTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.root = Path(self.folder.name)

    def test_tone_setting(self):
        print("checking the tone frequency and the drive gain from an ac file")
        for source in (0.5, 0.25):
            write_ac(self.root / "ac.txt", 38.5e3, source)
            frequency, gain = record_thd.tone_setting(self.root / "ac.txt")
            self.assertEqual(frequency, 38500.0)
            self.assertAlmostEqual(gain, source, places=6)

    def test_tone_figures(self):
        print("checking THD, swing and input level of a tone with a known third harmonic")
        write_tran(self.root / "tran.txt", 40e3, 0.1, 0.2, 0.01)
        figures = record_thd.tone_figures(self.root / "tran.txt", 40e3)
        self.assertAlmostEqual(figures["thd_db"], -40.0, delta=0.05)
        self.assertAlmostEqual(figures["input_mvpp"], 200.0, delta=0.2)
        self.assertAlmostEqual(figures["amplitude_mvpp"], 404.0, delta=0.5)

    def test_missing_or_garbled_files_fail(self):
        print("checking that a missing, garbled or short run fails")
        with self.assertRaises(MeasureError):
            record_thd.tone_setting(self.root / "absent.txt")
        (self.root / "garbled.txt").write_text("time v(in) v(bp)\n0 1.65 oops\n")
        with self.assertRaises(MeasureError):
            record_thd.tone_figures(self.root / "garbled.txt", 40e3)
        write_tran(self.root / "short.txt", 40e3, 0.1, 0.2, 0.01, cycles=5)
        with self.assertRaisesRegex(MeasureError, "cycles"):
            record_thd.tone_figures(self.root / "short.txt", 40e3)

    def test_model_netlist(self):
        print("checking that the model takes the place of xdut in the thd deck")
        cells = ROOT / "tests" / "cases" / "model_passives.sp"
        netlist = record_thd.model_netlist("200k", cells, ".model thawband_filter thawband trim=8")
        self.assertIn(record_thd.MODEL_INSTANCE, netlist)
        self.assertFalse(any(line.split()[:1] == ["xdut"] for line in netlist))
        self.assertEqual(netlist[-1], ".model thawband_filter thawband trim=8 range=1")
        self.assertIn("c0 in 0 1n", netlist)

    def test_tone_run(self):
        print("checking the control lines of one tone run and its rise")
        lines = record_thd.tone_run(40e3, 0.5, 600, Path("tone.txt"), 20)
        self.assertIn("alter vtoneamp dc = 0.6", lines)
        self.assertIn("alter vtonefreq dc = 40", lines)
        self.assertIn("alter vtonerise dc = 20", lines)
        self.assertEqual(lines[-1], "wrdata tone.txt v(in) v(bp)")
        self.assertFalse(any("method" in line for line in lines))
        tone = (ROOT / "benches" / "thd_tone.inc").read_text().splitlines()
        self.assertIn("vtonerise tonerise 0 dc 5", tone)

    def test_rise_ends_before_the_kept_cycles(self):
        print("checking that every tone has risen within two thirds of its settling time")
        for label, nominal in (("40k", 40e3), ("200k", 200e3)):
            text = (ROOT / "benches" / f"thd_{label}.inc").read_text()
            settle = float(text.split("settle_time=")[1].split()[0])
            self.assertLess(record_thd.RISE_CYCLES[label] / nominal, settle * 2 / 3, label)


class LevelsTest(unittest.TestCase):

    def test_levels_against_the_fundamental(self):
        print("checking harmonic levels in dBc")
        levels = record_thd.harmonic_levels([1.0, 0.01, 0.001j])
        np.testing.assert_allclose(levels, [-40.0, -60.0], atol=1e-9)
        levels = record_thd.harmonic_levels([0.5, 0.01])
        np.testing.assert_allclose(levels, [-33.9794], atol=1e-4)

    def test_bad_phasors_fail(self):
        print("checking that a zero fundamental, a zero harmonic or NaN fails")
        for phasors in ([0.0, 0.01], [1.0, 0.0], [1.0], [1.0, float("nan")]):
            with self.assertRaises((RecordError, MeasureError)):
                record_thd.harmonic_levels(phasors)


class ClippingTest(unittest.TestCase):

    def test_thd_crossing(self):
        print("checking a THD crossing interpolated in log level")
        level, amplitude, reason = record_thd.clipping([100, 200, 400], [100, 200, 400], [-40, -30, -10])
        self.assertAlmostEqual(level, math.sqrt(200 * 400), places=6)
        self.assertAlmostEqual(amplitude, math.sqrt(200 * 400), places=6)
        self.assertIn("THD", reason)

    def test_stalled_output(self):
        print("checking an output that stops growing")
        level, amplitude, reason = record_thd.clipping([100, 200, 400, 800], [100, 200, 210, 212], [-60, -50, -40, -30])
        self.assertEqual((level, amplitude), (200, 200))
        self.assertIn("stops growing", reason)

    def test_first_event_in_both_orders(self):
        print("checking that the first of a stall and a THD crossing is taken, in both orders")
        _, _, reason = record_thd.clipping([100, 200, 400, 800], [100, 200, 205, 206], [-60, -50, -40, -10])
        self.assertIn("stops growing", reason)
        _, _, reason = record_thd.clipping([100, 200, 400, 800], [100, 200, 300, 302], [-60, -10, -5, -3])
        self.assertIn("THD", reason)

    def test_bad_sweeps_fail(self):
        print("checking that a sweep without clipping, already clipped or garbled fails")
        with self.assertRaisesRegex(RecordError, "no clipping"):
            record_thd.clipping([100, 200, 400], [100, 200, 400], [-60, -50, -40])
        with self.assertRaisesRegex(RecordError, "already"):
            record_thd.clipping([100, 200, 400], [100, 200, 400], [-15, -12, -10])
        for levels, amplitudes, thd in (([200, 100, 400], [100, 200, 400], [-60, -50, -10]),
                                        ([100, 200], [100, 200, 400], [-60, -50, -10]),
                                        ([100, 200, 400], [100, float("nan"), 400], [-60, -50, -10]),
                                        ([0, 200, 400], [100, 200, 400], [-60, -50, -10]),
                                        ([], [], [])):
            with self.assertRaises((RecordError, MeasureError)):
                record_thd.clipping(levels, amplitudes, thd)


class RecordFileTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.root = Path(self.folder.name)
        patches = [mock.patch.object(records, "RECORDS", self.root / "records"),
                   mock.patch.object(records, "revision", lambda: "35540b1 plus uncommitted changes")]
        for patch in patches:
            patch.start()
            self.addCleanup(patch.stop)

    def test_thd_records(self):
        print("checking the three THD records and a missing corner")
        folder = self.root / "out" / "spec" / "record_thd" / "tt"
        folder.mkdir(parents=True)
        payload = {"sweep": [{"range": "40k", "input_mvpp": 200, "amplitude_mvpp": 201.9, "thd_db": -54.67}],
                   "spectrum": [{"range": "40k", "harmonic": 3, "level_dbc": -54.6}],
                   "checks": [{"range": "40k", "input_mvpp": 200, "model_thd_db": -54.67, "transistor_thd_db": -57.2,
                               "model_amplitude_mvpp": 201.9, "transistor_amplitude_mvpp": 203.0}],
                   "notes": ["40k range: the model clips at 477 mVpp out (1400 mVpp in)."]}
        records.write_run(folder, "record_thd", ENVIRONMENT, VIEWS, payload, [], 10.0)
        failures = records.collect_thd(self.root / "out", ["tt", "fast_hot"], 0)
        self.assertEqual(failures, ["fast_hot: no result, the run failed before it wrote one"])
        comments, columns, rows = records.read_record(self.root / "records" / "thd_amplitude.csv")
        self.assertEqual(columns, ["corner", "range", "amplitude_mvpp", "thd_db"])
        self.assertEqual(rows, [["tt", "40k", "201.9", "-54.67"]])
        self.assertTrue(comments[0].startswith("Generated by `make record-thd`"))
        self.assertIn("Note: tt 27 C: 40k range: the model clips at 477 mVpp out (1400 mVpp in).", comments)
        _, _, rows = records.read_record(self.root / "records" / "thd_check.csv")
        self.assertEqual(rows, [["tt", "40k", "200", "-54.67", "-57.2", "201.9", "203"]])
        comments, _, rows = records.read_record(self.root / "records" / "thd_spectrum.csv")
        self.assertEqual(rows, [["tt", "40k", "3", "-54.6"]])
        self.assertIn("Failed: fast_hot: no result, the run failed before it wrote one", comments)


if __name__ == "__main__":
    unittest.main()
