# Tests of the record measurements and files

import json
import math
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from benches import record_deck, record_rejection, record_trim
from tools import records
from tools.measure import MeasureError
from tools.records import RecordError

ROOT = Path(__file__).resolve().parent.parent

CELLS = """* The cells of bench record
* thawband_ota, extracted by Magic
.subckt thawband_ota inp inn out ntail ptail pfold ncas pcas range_hi range_lo vdd vss
X0 vdd ptail tp2 vdd sg13_hv_pmos w=6u l=4u
C0 out vss 1.2f
C1 tp2 vss 0.4f
.ends thawband_ota

* thawband_bias
.subckt thawband_bias trim3 trim2 trim1 trim0 ntail ptail pfold ncas pcas vdd vss
X0 ntail ntail vss vss sg13_hv_nmos w=1u l=4u
.ends thawband_bias

* thawband_ctrl
.subckt thawband_ctrl range range_hi range_lo vdd vss
X0 range_lo range vss vss sg13_hv_nmos w=1u l=1u
.ends thawband_ctrl
"""

ENVIRONMENT = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27",
               "SIGNOFF_SEED": "1"}
VIEWS = {"thawband_ota": "extracted (capacitance only, 2 capacitors)", "thawband_bias": "schematic",
         "thawband_ctrl": "schematic"}


def biquad(freq, f0, q=2.0, gain=1.0):
    s = 2j * np.pi * np.asarray(freq)
    w0 = 2 * np.pi * f0
    return gain * (w0 / q) * s / (s * s + s * w0 / q + w0 * w0)


def sweep(start, stop, per_decade):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(round(decades * per_decade)) + 1)


TAIL_TAU = 10e-6


def supply_waveform(current=86.9e-6, tail=0.0, stop=records.SUPPLY_STOP):
    """i(vdd) of a supply that ramps over 10 us and then settles, on uneven time steps."""
    time = np.unique(np.round(np.concatenate((np.linspace(0, 10e-6, 101), np.linspace(10e-6, stop, 5001),
                                              np.linspace(12.01e-6, 14.01e-6, 17))), 12))
    drawn = np.where(time < 10e-6, current * time / 10e-6, current + tail * np.exp(-(time - 10e-6) / TAIL_TAU))
    return time, -drawn


def tail_mean(tail, start, stop):
    decay = math.exp(-(start - 10e-6) / TAIL_TAU) - math.exp(-(stop - 10e-6) / TAIL_TAU)
    return tail * TAIL_TAU / (stop - start) * decay


def law(code, f_code8):
    return f_code8 / (1.30 - 0.0375 * code)


def trim_rows(corner, label, f_code8):
    return [{"corner": corner, "range": label, "code": code, "f0_khz": law(code, f_code8)} for code in range(16)]


class WindowAverageTest(unittest.TestCase):

    def test_constant_and_ramp(self):
        print("checking the mean of a constant and of a ramp on uneven steps")
        time = np.sort(np.random.default_rng(3).uniform(0, 40e-6, 400))
        self.assertAlmostEqual(records.window_average(time, np.full(time.size, 2.5), 20e-6, 28e-6), 2.5, places=12)
        ramp = 1e5 * time
        self.assertAlmostEqual(records.window_average(time, ramp, 20e-6, 28e-6), 2.4, places=9)
        self.assertAlmostEqual(records.window_average(time, ramp, 28e-6, 36e-6), 3.2, places=9)

    def test_window_outside_data_fails(self):
        print("checking that a window beyond the data fails")
        time = np.linspace(0, 30e-6, 301)
        with self.assertRaisesRegex(RecordError, "not covered"):
            records.window_average(time, np.ones(time.size), 28e-6, 36e-6)

    def test_reversed_or_sparse_window_fails(self):
        print("checking that a reversed window and a window with few points fail")
        time = np.linspace(0, 36e-6, 361)
        with self.assertRaisesRegex(RecordError, "rising pair"):
            records.window_average(time, np.ones(time.size), 36e-6, 28e-6)
        with self.assertRaisesRegex(RecordError, "points from"):
            records.window_average(np.linspace(0, 36e-6, 10), np.ones(10), 28e-6, 36e-6)


class SupplyCurrentTest(unittest.TestCase):

    def test_settled_current(self):
        print("checking a supply current of 86.9 uA that settles, read in the late window alone")
        time, i_vdd = supply_waveform(86.9e-6, tail=5e-6)
        expected = 86.9e-6 + tail_mean(5e-6, *records.SUPPLY_LATE)
        self.assertGreater(tail_mean(5e-6, *records.SUPPLY_EARLY) / expected, 1e-3)
        self.assertAlmostEqual(records.supply_current(time, i_vdd) / expected, 1, delta=1e-5)
        time, i_vdd = supply_waveform(43.45e-6)
        self.assertAlmostEqual(records.supply_current(time, i_vdd) / 43.45e-6, 1, delta=1e-4)

    def test_current_into_the_supply_fails(self):
        print("checking that a supply current of the wrong sign fails")
        time, i_vdd = supply_waveform()
        with self.assertRaisesRegex(RecordError, "below"):
            records.supply_current(time, -i_vdd)

    def test_drifting_current_fails(self):
        print("checking that a current still moving by 2% fails")
        time, i_vdd = supply_waveform()
        i_vdd = np.where(time > records.SUPPLY_EARLY[1], 1.02 * i_vdd, i_vdd)
        with self.assertRaisesRegex(RecordError, "moved by"):
            records.supply_current(time, i_vdd)

    def test_short_run_fails(self):
        print("checking that a run stopped early fails")
        time, i_vdd = supply_waveform(stop=records.SUPPLY_STOP - 6e-6)
        with self.assertRaisesRegex(RecordError, "stopped at"):
            records.supply_current(time, i_vdd)

    def test_nan_fails(self):
        print("checking that a NaN in the waveform fails")
        time, i_vdd = supply_waveform()
        i_vdd[-3] = np.nan
        with self.assertRaisesRegex(MeasureError, "NaN"):
            records.supply_current(time, i_vdd)


class RejectionTest(unittest.TestCase):

    def setUp(self):
        self.freq = sweep(15e3, 110e3, 100)
        self.signal = biquad(self.freq, 38.5e3)

    def test_level_of_a_known_biquad(self):
        print("checking the level of a Q = 2 band-pass at f0 and 2 f0")
        self.assertAlmostEqual(records.level_at(self.freq, self.signal, 38.5e3), 0, delta=0.01)
        self.assertAlmostEqual(records.level_at(self.freq, self.signal, 77e3), -10, delta=0.02)

    def test_flat_disturbance(self):
        print("checking 40 dB of rejection, a factor of 2 and the sign")
        flat = np.full(self.freq.size, 0.01 + 0j)
        f0, gain, leak, ratio = records.rejection(self.freq, self.signal, flat)
        self.assertAlmostEqual(f0 / 38.5e3, 1, delta=0.002)
        self.assertAlmostEqual(gain, 0, delta=0.01)
        self.assertAlmostEqual(leak, -40, delta=1e-6)
        self.assertAlmostEqual(ratio, 40, delta=0.01)
        _, _, _, doubled = records.rejection(self.freq, self.signal, 2 * flat)
        self.assertAlmostEqual(ratio - doubled, 20 * math.log10(2), delta=1e-6)
        _, _, _, louder = records.rejection(self.freq, 0.5 * self.signal, 3 * self.signal)
        self.assertAlmostEqual(louder, -20 * math.log10(6), delta=1e-6)

    def test_disturbance_taken_at_the_signal_f0(self):
        print("checking that a disturbance peaking elsewhere is read at the signal's f0")
        disturbance = 0.1 * biquad(self.freq, 77e3)
        f0, _, leak, ratio = records.rejection(self.freq, self.signal, disturbance)
        expected = 20 * math.log10(abs(0.1 * biquad([f0], 77e3)[0]))
        self.assertAlmostEqual(leak, expected, delta=0.01)
        self.assertAlmostEqual(ratio, -expected, delta=0.02)

    def test_bad_inputs_fail(self):
        print("checking that a frequency off the grid, a zero response and a garbled file fail")
        with self.assertRaisesRegex(RecordError, "outside"):
            records.level_at(self.freq, self.signal, 200e3)
        silent = self.signal.copy()
        silent[40] = 0
        with self.assertRaisesRegex(RecordError, "exactly zero"):
            records.level_at(self.freq, silent, 38.5e3)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "rejection.txt"
            with self.assertRaisesRegex(MeasureError, "missing"):
                records.read_ratio(path, "v(bp)", "v(vdd)")
            path.write_text(" frequency v(bp) v(bp) v(in) v(in)\n 1e3 1 0 1 0\n")
            with self.assertRaisesRegex(MeasureError, "header"):
                records.read_ratio(path, "v(bp)", "v(vdd)")
            path.write_text(" frequency v(bp) v(bp) v(vdd) v(vdd)\n 1e3 1 0 2 0\n 2e3 1 0 x 0\n")
            with self.assertRaisesRegex(MeasureError, "not a number"):
                records.read_ratio(path, "v(bp)", "v(vdd)")

    def test_ratio_from_a_file(self):
        print("checking that a file's ratio divides by its source")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "rejection.txt"
            path.write_text(" frequency v(bp) v(bp) v(vdd) v(vdd)\n 1e3 0.5 0 2 0\n 2e3 0 1 0 2\n")
            freq, ratio = records.read_ratio(path, "v(bp)", "v(vdd)")
            self.assertEqual(list(freq), [1e3, 2e3])
            self.assertAlmostEqual(ratio[0], 0.25)
            self.assertAlmostEqual(ratio[1], 0.5)


class DensityTest(unittest.TestCase):

    def test_output_density_over_gain(self):
        print("checking that the output density is divided by |h|")
        freq = sweep(1e3, 1e6, 100)
        h = biquad(freq, 38.5e3)
        density = records.input_density(freq, 200e-9 * np.abs(h), h)
        self.assertTrue(np.allclose(density, 200e-9, rtol=1e-9))

    def test_bad_density_fails(self):
        print("checking that a negative density and a zero gain fail")
        freq = sweep(1e3, 1e6, 100)
        h = biquad(freq, 38.5e3)
        with self.assertRaisesRegex(RecordError, "negative"):
            records.input_density(freq, -np.abs(h), h)
        h[5] = 0
        with self.assertRaisesRegex(RecordError, "zero"):
            records.input_density(freq, np.abs(h), h)

    def test_thinning(self):
        print("checking that thinning keeps every second point of a 100-a-decade grid and both ends")
        freq = sweep(1e3, 2e6, 100)
        keep = records.thin(freq, 50)
        self.assertEqual(keep[0], 0)
        self.assertEqual(keep[-1], freq.size - 1)
        self.assertTrue(np.all(np.diff(keep)[:-1] == 2))
        self.assertLessEqual(np.max(np.diff(keep)), 2)


class BestCodeTest(unittest.TestCase):

    def test_codes_on_the_law(self):
        print("checking the best codes on the trim law at two corners")
        rows = (trim_rows("tt", "40k", 38.46) + trim_rows("tt", "200k", 190.7) + trim_rows("slow_cold", "40k", 33.0)
                + trim_rows("slow_cold", "200k", 163.7))
        picks = {(pick["corner"], pick["range"]): pick for pick in records.best_codes(rows)}
        for (corner, label), pick in picks.items():
            f_code8 = {("tt", "40k"): 38.46, ("tt", "200k"): 190.7, ("slow_cold", "40k"): 33.0,
                       ("slow_cold", "200k"): 163.7}[(corner, label)]
            target = records.TARGETS_HZ[label] / 1e3
            exhaustive = min(range(16), key=lambda code: abs(law(code, f_code8) - target))
            self.assertEqual(pick["code"], exhaustive)
            self.assertAlmostEqual(pick["f0_khz"], law(exhaustive, f_code8))
        self.assertEqual(picks[("tt", "40k")]["code"], 9)
        self.assertEqual(picks[("slow_cold", "200k")]["code"], 13)

    def test_nearer_below_and_above_in_both_orders(self):
        print("checking a target nearer the lower code and one nearer the upper code, rows in both orders")
        for lower, upper, expected in ((39.6, 40.6, 4), (39.5, 40.2, 5)):
            f0 = [30.0 + code for code in range(4)] + [lower, upper] + [50.0 + code for code in range(6, 16)]
            rows = [{"corner": "tt", "range": "40k", "code": code, "f0_khz": f0[code]} for code in range(16)]
            for order in (rows, rows[::-1]):
                with self.subTest(expected=expected, reversed=order is not rows):
                    self.assertEqual(records.best_codes(order)[0]["code"], expected)

    def test_error_sign(self):
        print("checking the sign of the error from the target")
        rows = trim_rows("tt", "40k", 38.46)
        pick = records.best_codes(rows)[0]
        self.assertAlmostEqual(pick["error_pct"], 100 * (pick["f0_khz"] - 40) / 40)
        self.assertLess(pick["error_pct"], 0)

    def test_missing_or_garbled_codes_fail(self):
        print("checking that a missing code, a failed code, a NaN, a repeat and an unknown range fail")
        rows = trim_rows("tt", "40k", 38.46)
        with self.assertRaisesRegex(RecordError, "no f0 at code 7"):
            records.best_codes(rows[:7] + rows[8:])
        failed = [dict(row) for row in rows]
        failed[3]["f0_khz"] = None
        with self.assertRaisesRegex(RecordError, "no f0 at code 3"):
            records.best_codes(failed)
        garbled = [dict(row) for row in rows]
        garbled[3]["f0_khz"] = float("nan")
        with self.assertRaisesRegex(RecordError, "not a positive number"):
            records.best_codes(garbled)
        with self.assertRaisesRegex(RecordError, "twice"):
            records.best_codes(rows + rows[:1])
        with self.assertRaisesRegex(RecordError, "no target"):
            records.best_codes(trim_rows("tt", "100k", 95.0))


class ProvenanceTest(unittest.TestCase):

    def test_views(self):
        print("checking the views read from a cell netlist")
        self.assertEqual(records.cell_views(CELLS), VIEWS)
        with self.assertRaisesRegex(RecordError, "no .ends"):
            records.cell_views(CELLS.replace(".ends thawband_ctrl", ""))
        with self.assertRaisesRegex(RecordError, "no subcircuit"):
            records.cell_views("* nothing here\n")

    def test_first_definition_wins(self):
        print("checking that a cell netlisted again inside another keeps its first view")
        inner = ("* thawband_notch\n.subckt thawband_ota inp inn out ntail ptail pfold ncas pcas range_hi range_lo vdd vss\n"
                 "xmna1 fa inp sn1 vss sg13_hv_nmos w=1.8u l=8u ng=2\n.ends thawband_ota\n"
                 ".subckt thawband_notch amp bp notch vcm\nxgn1 amp vcm notch thawband_ota\n.ends thawband_notch\n")
        views = records.cell_views(CELLS + inner)
        self.assertEqual(views["thawband_ota"], VIEWS["thawband_ota"])
        self.assertEqual(views["thawband_notch"], "schematic")
        # in the other order the schematic comes first and stands
        schematic_first = inner + CELLS
        self.assertEqual(records.cell_views(schematic_first)["thawband_ota"], "schematic")

    def test_revision(self):
        print("checking that only tracked changes mark the revision")
        self.assertEqual(records.describe_revision("35540b1", ""), "35540b1")
        self.assertEqual(records.describe_revision("35540b1", "?? tools/records.py\n"), "35540b1")
        self.assertEqual(records.describe_revision("35540b1", " M Makefile\n?? tools/records.py\n"),
                         "35540b1 plus uncommitted changes")
        self.assertEqual(records.describe_revision("35540b1", " M doc/records/trim_sweep.csv\n"), "35540b1")
        self.assertEqual(records.describe_revision("35540b1", " M doc/records/trim_sweep.csv\n M netlist/thawband.sp\n"),
                         "35540b1 plus uncommitted changes")
        self.assertEqual(records.describe_revision("35540b1", " M doc/records.rst\n"),
                         "35540b1 plus uncommitted changes")

    def test_seed_from_the_header(self):
        print("checking the seed read from a corner header")
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text("* tt\n.option seed=7 rshunt=1e12 method=gear\n.temp 27\n")
            self.assertEqual(record_deck.seed(header), "7")
            header.write_text("* tt\n.temp 27\n")
            self.assertEqual(record_deck.seed(header), "none")


class DeckTest(unittest.TestCase):

    def parts(self, bench):
        with tempfile.TemporaryDirectory() as folder:
            cells = Path(folder) / "cells.spice"
            cells.write_text(CELLS)
            return record_deck.bench_parts(ROOT / "benches" / bench, cells)

    def test_noise_bench_widened(self):
        print("checking that both sweeps of the noise bench are widened and its cells left out")
        netlist, control = self.parts("noise.sp")
        self.assertTrue(any(line.startswith("xdut ") for line in netlist))
        self.assertTrue(any(line.lower().startswith(".subckt thawband ") for line in netlist))
        self.assertFalse(any(line.lower().startswith(".subckt thawband_ota") for line in netlist))
        self.assertFalse(any(line.startswith("Thawband") for line in netlist))
        control, count = record_deck.resweep(control, "1k", "1meg")
        self.assertEqual(count, 2)
        self.assertIn("ac dec 100 1k 1meg", control)
        self.assertIn("noise v(bp) vsig dec 100 1k 1meg", control)

    def test_ac_bench_widened(self):
        print("checking that both ranges of the ac bench are widened")
        _, control = self.parts("ac.sp")
        control, count = record_deck.resweep(control, "1k", "2meg")
        self.assertEqual(count, 2)
        self.assertEqual(control.count("ac dec 100 1k 2meg"), 2)

    def test_bad_decks_fail(self):
        print("checking that a garbled sweep and a deck without one control block fail")
        with self.assertRaisesRegex(RecordError, "cannot read"):
            record_deck.resweep(["ac dec 100 10k"], "1k", "1meg")
        self.assertEqual(record_deck.resweep(["tran 1u 1m"], "1k", "1meg")[1], 0)
        with tempfile.TemporaryDirectory() as folder:
            cells = Path(folder) / "cells.spice"
            cells.write_text(CELLS)
            deck = Path(folder) / "bench.sp"
            deck.write_text("title\nr1 a 0 1k\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n")
            with self.assertRaisesRegex(RecordError, "one .control"):
                record_deck.bench_parts(deck, cells)
            with self.assertRaisesRegex(RecordError, "missing"):
                record_deck.bench_parts(Path(folder) / "absent.sp", cells)

    def test_supply_code_bits(self):
        print("checking the range and code bits of a supply run")
        control = record_trim.supply_control("40k", 5, Path("supply.txt"))
        for line in ("alterparam rangebit = 0", "alterparam bit3 = 0", "alterparam bit2 = 1", "alterparam bit1 = 0",
                     "alterparam bit0 = 1", "alterparam c0value = 2.4n", "tran 0.1u 60u 0 120n"):
            self.assertIn(line, control)
        control = record_trim.supply_control("200k", 12, Path("supply.txt"))
        for line in ("alterparam rangebit = 1", "alterparam bit3 = 1", "alterparam bit2 = 1", "alterparam bit1 = 0",
                     "alterparam bit0 = 0", "alterparam c0value = 1n"):
            self.assertIn(line, control)
        with self.assertRaisesRegex(RecordError, "no range"):
            record_trim.supply_control("100k", 8, Path("supply.txt"))

    def fake_runs(self, folder, failing):
        """A stand-in for ngspice that fails the named decks and writes a settled supply waveform for the rest."""
        calls = []

        def run(deck, log):
            calls.append(Path(deck).name)
            if Path(deck).stem in failing:
                raise RecordError(failing[Path(deck).stem])
            time, i_vdd = supply_waveform(21.3e-6)
            lines = [" time i(vdd)"] + [f" {t:.10e} {i:.10e}" for t, i in zip(time, i_vdd)]
            (Path(folder) / f"{Path(deck).stem}.txt").write_text("\n".join(lines) + "\n")
            return ""

        return run, calls

    def test_supply_run_again_after_a_step_failure(self):
        print("checking that a power-up stopped by the time step runs again at 60 ns, and other errors do not")
        stopped = "ngspice reported 'doAnalyses: TRAN:  Timestep too small; time = 7.4e-06', see supply.log"
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            run, calls = self.fake_runs(folder, {"supply_40k_code1": stopped})
            notes = []
            with mock.patch.object(record_deck, "run", run):
                current = record_trim.supply("40k", 1, "header.spice", "cells.spice", [], folder, notes)
            self.assertAlmostEqual(current / 21.3, 1, delta=1e-6)
            self.assertEqual(calls, ["supply_40k_code1.sp", "supply_40k_code1_step60n.sp"])
            self.assertIn("tran 0.1u 60u 0 60n", (folder / "supply_40k_code1_step60n.sp").read_text())
            self.assertEqual(len(notes), 1)

            run, calls = self.fake_runs(folder, {"supply_40k_code2": "ngspice exited with code 1, see supply.log"})
            with mock.patch.object(record_deck, "run", run), self.assertRaisesRegex(RecordError, "exited"):
                record_trim.supply("40k", 2, "header.spice", "cells.spice", [], folder, [])
            self.assertEqual(calls, ["supply_40k_code2.sp"])

            run, calls = self.fake_runs(folder, {"supply_40k_code3": stopped, "supply_40k_code3_step60n": stopped,
                                                 "supply_40k_code3_step20n": stopped})
            with mock.patch.object(record_deck, "run", run), self.assertRaisesRegex(RecordError, "Timestep"):
                record_trim.supply("40k", 3, "header.spice", "cells.spice", [], folder, [])
            self.assertEqual(len(calls), 3)

    def test_rejection_drives_one_source_a_sweep(self):
        print("checking that each rejection sweep drives exactly one source")
        control = record_rejection.control()
        sweeps = [index for index, line in enumerate(control) if line.startswith("ac dec")]
        self.assertEqual(len(sweeps), 6)
        for index in sweeps:
            alters = [line for line in control[index - 3:index] if line.startswith("alter @")]
            self.assertEqual(len(alters), 3)
            self.assertEqual(sum(line.endswith("= 1") for line in alters), 1)
            driven = next(line for line in alters if line.endswith("= 1"))
            written = control[index + 1]
            source = {"@vsig[": "v(in)", "@vdd[": "v(vdd)", "@vmid[": "v(mid)"}
            self.assertTrue(any(key in driven and written.endswith(node) for key, node in source.items()), written)


class RecordFileTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        patches = [mock.patch.object(records, "RECORDS", self.root / "records"),
                   mock.patch.object(records, "revision", lambda: "35540b1 plus uncommitted changes")]
        for patch in patches:
            patch.start()
            self.addCleanup(patch.stop)
        self.addCleanup(self.folder.cleanup)

    def run_folder(self, corner, payload, failures=(), temp="27"):
        folder = self.root / "out" / "spec" / "bench" / f"{corner}_{temp}"
        folder.mkdir(parents=True)
        environment = {**ENVIRONMENT, "SIGNOFF_CORNER": corner, "SIGNOFF_TEMP": temp}
        records.write_run(folder, payload.pop("bench"), environment, VIEWS, payload, list(failures), 10.0)
        return folder

    def trim_payload(self, f_40k, f_200k, failed_code=None):
        points = []
        for label, f_code8 in (("40k", f_40k), ("200k", f_200k)):
            for code in range(16):
                f0 = None if code == failed_code else law(code, f_code8)
                points.append({"range": label, "code": code, "f0_khz": f0, "idd_ua": 20.0 + code})
        return {"bench": "record_trim", "points": points}

    def test_trim_record(self):
        print("checking the trim record, its header and its best codes")
        self.run_folder("tt", self.trim_payload(38.46, 190.7))
        self.run_folder("slow_cold", self.trim_payload(33.0, 163.7))
        failures = records.collect_trim(self.root / "out", ["tt", "slow_cold"], 0)
        self.assertEqual(failures, [])
        comments, columns, rows = records.read_record(self.root / "records" / "trim_sweep.csv")
        self.assertEqual(columns, ["corner", "range", "code", "f0_khz", "idd_ua"])
        self.assertEqual(len(rows), 64)
        self.assertTrue(comments[0].startswith("Generated by `make record-trim`"))
        self.assertIn("Revision 35540b1 plus uncommitted changes", comments)
        self.assertIn("Netlist view: transistors: thawband_bias schematic, thawband_ctrl schematic, "
                      "thawband_ota extracted (capacitance only, 2 capacitors)", comments)
        self.assertIn("Failed: none", comments)
        _, columns, rows = records.read_record(self.root / "records" / "trim_best.csv")
        best = {(row[0], row[1]): int(row[3]) for row in rows}
        self.assertEqual(best[("tt", "40k")], 9)
        self.assertEqual(best[("slow_cold", "200k")], 13)

    def test_failed_runs_are_listed(self):
        print("checking that a missing corner, a failed code and signoff's status are listed")
        self.run_folder("tt", self.trim_payload(38.46, 190.7, failed_code=3),
                        failures=["40k range, code 3, f0: ngspice reported 'Timestep too small'"])
        failures = records.collect_trim(self.root / "out", ["tt", "fast_hot"], 1)
        comments, _, rows = records.read_record(self.root / "records" / "trim_sweep.csv")
        listed = [line for line in comments if line.startswith("Failed: ")]
        self.assertTrue(any("fast_hot: no result" in line for line in listed))
        self.assertTrue(any("code 3, f0" in line for line in listed))
        self.assertTrue(any("best code not picked: tt, 40k range: no f0 at code 3" in line for line in listed))
        self.assertTrue(any("signoff sim exited with 1" in line for line in listed))
        self.assertEqual(len(failures), len(listed))
        self.assertIn(["tt", "40k", "3", "", "23"], rows)

    def test_garbled_run_file_fails(self):
        print("checking that a garbled run result fails")
        folder = self.run_folder("tt", self.trim_payload(38.46, 190.7))
        (folder / records.RUN_FILE).write_text('{"bench": "record_trim", "corner": ')
        with self.assertRaisesRegex(RecordError, "not a readable run result"):
            records.collect_trim(self.root / "out", ["tt"], 0)
        (folder / records.RUN_FILE).write_text(json.dumps({"bench": "record_trim", "corner": "tt"}))
        with self.assertRaisesRegex(RecordError, "missing or of the wrong type"):
            records.collect_trim(self.root / "out", ["tt"], 0)
        with self.assertRaisesRegex(RecordError, "no signoff output folder"):
            records.collect_trim(self.root / "absent", ["tt"], 0)

    def test_garbled_record_file_fails(self):
        print("checking that a missing record, one without rows and one with a short row fail")
        path = self.root / "records" / "trim_sweep.csv"
        with self.assertRaisesRegex(RecordError, "missing"):
            records.read_record(path)
        path.parent.mkdir(parents=True)
        path.write_text("# Generated\ncorner,range,code,f0_khz,idd_ua\n")
        with self.assertRaisesRegex(RecordError, "no data rows"):
            records.read_record(path)
        path.write_text("# Generated\ncorner,range,code,f0_khz,idd_ua\ntt,40k,0,30.1,14.5\ntt,40k,1,31.0\n")
        with self.assertRaisesRegex(RecordError, "data row 2 has 4 fields"):
            records.read_record(path)

    def test_noise_record(self):
        print("checking the noise records at two temperatures")
        freq = sweep(1e3, 1e6, 100)
        for temp, uvrms in (("-40", 60.0), ("125", 79.0)):
            self.run_folder("tt", {"bench": "record_noise", "f0_khz": 38.5, "noise_uvrms": uvrms,
                                   "frequency_hz": freq.tolist(), "density_nv_rthz": [uvrms * 4] * freq.size},
                            temp=temp)
        failures = records.collect_noise(self.root / "out", "tt", [-40.0, 27.0, 125.0], 0)
        self.assertEqual(failures, ["tt 27 C: no result, the run failed before it wrote one"])
        _, columns, rows = records.read_record(self.root / "records" / "noise_temperature.csv")
        self.assertEqual(rows, [["-40", "38.5", "60"], ["125", "38.5", "79"]])
        _, columns, rows = records.read_record(self.root / "records" / "noise_density.csv")
        self.assertEqual(columns, ["frequency_hz", "density_-40c_nv_rthz", "density_125c_nv_rthz"])
        self.assertEqual(len(rows), freq.size)
        self.assertEqual(rows[0][1:], ["240", "316"])

    def test_response_record_is_small(self):
        print("checking that the response record is thinned and below 100 kB")
        freq = sweep(1e3, 2e6, 100)
        for corner in ("tt", "slow_cold", "fast_hot"):
            ranges = {label: {"frequency_hz": freq.tolist(),
                              "magnitude_db": (20 * np.log10(np.abs(biquad(freq, f0)))).tolist()}
                      for label, f0 in (("40k", 38.5e3), ("200k", 190e3))}
            self.run_folder(corner, {"bench": "record_response", "ranges": ranges})
        failures = records.collect_response(self.root / "out", ["tt", "slow_cold", "fast_hot"], 0)
        self.assertEqual(failures, [])
        path = self.root / "records" / "response.csv"
        self.assertLess(path.stat().st_size, 100e3)
        _, columns, rows = records.read_record(path)
        self.assertEqual(len(columns), 7)
        self.assertLess(len(rows), freq.size * 0.6)
        self.assertEqual(float(rows[0][0]), 1e3)
        self.assertEqual(float(rows[-1][0]), 2e6)


if __name__ == "__main__":
    unittest.main()
