# model bench tests

import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from benches import model
from benches.model import ModelError
from tools import measure
from tools.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def tanh_curve(gm, vlin, offset=0.0, span=0.4, step=0.02):
    voltage = np.arange(-span, span + step / 2, step)
    return voltage, offset + gm * vlin * np.tanh(voltage / vlin)


def loaded_integrator(freq, gm, go, load, tau):
    """Output per input volt of an OTA with one excess pole driving go and a capacitor."""
    s = 2j * np.pi * freq
    return gm / (go + s * load) / (1 + s * tau)


def write_table(path, columns, rows):
    lines = [" ".join(columns)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def ideal_currents(nominal=0.74e-6):
    return {code: nominal / (1.30 - 0.0375 * code) for code in model.CODES}


def unit_gms(currents, ispec, codes, gm=6.28e-6):
    """Unit gm at each code for pairs of a known specific current, gm at code 8."""
    return {code: gm * model.pair_gm(currents[code], ispec) / model.pair_gm(currents[8], ispec) for code in codes}


class NumberTest(unittest.TestCase):

    def test_suffixes(self):
        print("checking SPICE numbers and their suffixes")
        self.assertAlmostEqual(model.spice_number("74.5u"), 74.5e-6)
        self.assertAlmostEqual(model.spice_number("1meg"), 1e6)
        self.assertAlmostEqual(model.spice_number("1k"), 1e3)
        self.assertAlmostEqual(model.spice_number("60f"), 60e-15)
        self.assertAlmostEqual(model.spice_number("2.5e-6"), 2.5e-6)
        self.assertAlmostEqual(model.spice_number("3M"), 3e-3)

    def test_garbled_number_fails(self):
        print("checking that a garbled number fails")
        for text in ("abc", "1.2.3u", "", "u5"):
            with self.assertRaises(ModelError):
                model.spice_number(text)


class PassivesTest(unittest.TestCase):

    def test_known_devices(self):
        print("checking the device lists and sizes of a known netlist")
        passives = model.read_passives((CASES / "model_passives.sp").read_text())
        self.assertEqual(sorted(passives.capacitors[1]), ["a", "b", "c"])
        self.assertEqual(sorted(passives.capacitors[2]), ["a", "b"])
        self.assertEqual(sorted(passives.zero_resistors[1]), ["a", "b", "c"])
        self.assertEqual(passives.capacitors[2]["a"].parameters, {"w": "40u", "l": "30u"})
        self.assertEqual(passives.zero_resistors[1]["c"].parameters, {"w": "1u", "l": "3.71u", "b": "0"})
        kind, sizes = model.kit_key(passives.capacitors[1]["b"])
        self.assertEqual((kind, [key for key, _ in sizes]), ("cap_cmim", ["l", "w"]))
        self.assertAlmostEqual(dict(sizes)["w"], 60e-6, delta=1e-18)
        self.assertEqual(passives.input_resistor.name, "xrin")
        self.assertEqual(passives.input_resistor.parameters["l"], "50u")
        self.assertEqual(passives.segments[1].parameters, {"w": "4u", "l": "6.8u", "b": "0"})
        self.assertEqual(passives.segments[2].parameters["l"], "3u")
        self.assertEqual(len(model.kit_devices(passives)), 7)

    def test_design_netlist(self):
        print("checking that the design netlist holds six devices in each capacitor")
        passives = model.read_passives((ROOT / "netlist" / "thawband.sp").read_text())
        for number in (1, 2):
            self.assertEqual(len(passives.capacitors[number]), 6)
            self.assertEqual(len(passives.zero_resistors[number]), 6)
        self.assertEqual(len(model.kit_devices(passives)), 4)

    def test_planted_fault_keeps_the_count(self):
        print("checking that the open C2 device still counts in the model")
        if shutil.which("patch") is None:
            self.fail("patch is not installed")
        with tempfile.TemporaryDirectory() as folder:
            shutil.copytree(ROOT / "netlist", Path(folder) / "netlist")
            done = subprocess.run(["patch", "-p1", "--batch", "-i", str(ROOT / "tests" / "faults" / "c2_device_open.patch")],
                                  cwd=folder, capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
            text = (Path(folder) / "netlist" / "thawband.sp").read_text()
        self.assertIn("xrl2f z2_ t2f", text)
        self.assertEqual(len(model.read_passives(text).capacitors[2]), 6)

    def test_unpaired_device_fails(self):
        print("checking that a capacitor without its zero resistor fails")
        with self.assertRaises(ModelError):
            model.read_passives((CASES / "model_unpaired.sp").read_text())

    def test_segments_must_be_one_each(self):
        print("checking that a missing, doubled or wrong-kind range segment fails")
        text = (CASES / "model_passives.sp").read_text()
        segment = "xrs2 lp z2 vss rppd w=4u l=3u b=0"
        for broken in (text.replace(segment, ""),
                       text.replace(segment, segment + "\nxrs2 lp z2 vss rppd w=4u l=3u b=0"),
                       text.replace(segment, "xrs2 lp z2 vss rhigh w=4u l=3u b=0")):
            with self.assertRaises(ModelError):
                model.read_passives(broken)

    def test_switches_must_be_a_pair_each(self):
        print("checking that a missing or wrong-kind range switch fails")
        text = (CASES / "model_passives.sp").read_text()
        for broken in (text.replace("xms2p lp range_lo z2 vdd sg13_hv_pmos", "* xms2p"),
                       text.replace("xms1n bp range_hi z1 vss sg13_hv_nmos", "xms1n bp range_hi z1 vss sg13_hv_pmos")):
            with self.assertRaises(ModelError):
                model.read_passives(broken)

    def test_wrong_kind_fails(self):
        print("checking that a capacitor of another kind fails")
        text = (CASES / "model_passives.sp").read_text().replace("xc1b t1b vss cap_cmim", "xc1b t1b vss cap_rfcmim")
        with self.assertRaises(ModelError):
            model.read_passives(text)

    def test_missing_parts_fail(self):
        print("checking that a netlist without Rin, C2 or .ends fails")
        text = (CASES / "model_passives.sp").read_text()
        for broken in (text.replace("xrin ", "xrbias "),
                       "\n".join(line for line in text.splitlines() if not line.startswith(("xc2", "xrl2"))),
                       text.replace(".ends\n", "", 2)[:-1],
                       ""):
            with self.assertRaises(ModelError):
                model.read_passives(broken)

    def test_combined_values(self):
        print("checking C, the parallel zero resistors and Rin from device values")
        passives = model.read_passives((CASES / "model_passives.sp").read_text())
        values = {}
        for key in model.kit_devices(passives):
            parameters = dict(key[1])
            if key[0] == "cap_cmim":
                values[key] = 1.5e-3 * parameters["w"] * parameters["l"]
            else:
                values[key] = 260 * parameters["l"] / parameters["w"]

        # Give C2's branches the time constant of C1's so that they combine
        first = model.kit_key(passives.zero_resistors[1]["a"]), model.kit_key(passives.capacitors[1]["a"])
        second = model.kit_key(passives.zero_resistors[2]["a"]), model.kit_key(passives.capacitors[2]["a"])
        values[second[0]] = values[first[0]] * values[first[1]] / values[second[1]]
        result = model.combine(passives, values, {1: 100.0, 2: 300.0})
        self.assertAlmostEqual(result["c1"], 3 * 5.4e-12, delta=1e-17)
        self.assertAlmostEqual(result["c2"], 2 * 1.8e-12, delta=1e-17)
        # The closed switch shunts each segment in the 200 kHz range: 442 || 100 and 195 || 300 Ohm
        self.assertAlmostEqual(result["rz1"], 964.6 / 3 + 442 * 100 / 542, delta=0.01)
        self.assertAlmostEqual(result["rz2"], 3 * 964.6 / 2 + 195 * 300 / 495, delta=0.01)
        self.assertAlmostEqual(result["rz1"] + result["rzs1"], 964.6 / 3 + 442, delta=0.01)
        self.assertAlmostEqual(result["rz2"] + result["rzs2"], 3 * 964.6 / 2 + 195, delta=0.01)
        self.assertAlmostEqual(result["rin"], 13e3, delta=0.01)

    def test_garbled_size_fails(self):
        print("checking that a garbled device size fails")
        text = (CASES / "model_passives.sp").read_text().replace("w=40u l=30u", "w=40u l=3o0u", 1)
        with self.assertRaises(ModelError):
            model.kit_devices(model.read_passives(text))

    def test_unequal_branches_fail(self):
        print("checking that branches of unequal time constant fail")
        text = (CASES / "model_passives.sp").read_text().replace("xrl2b lp t2b vss rppd w=2u", "xrl2b lp t2b vss rppd w=3u")
        passives = model.read_passives(text)
        values = {key: (8e-12 if key[0] == "cap_cmim" else 1e3) for key in model.kit_devices(passives)}
        self.assertEqual(model.combine(passives, values, {1: 1e-9, 2: 1e-9})["rz2"], 500 + 1e3 * 1e-9 / (1e3 + 1e-9))
        values[model.kit_key(passives.zero_resistors[2]["b"])] = 2e3
        with self.assertRaises(ModelError):
            model.combine(passives, values, {1: 100.0, 2: 100.0})


class CurveTest(unittest.TestCase):

    def test_known_tanh(self):
        print("checking that a known tanh is fitted back")
        for gm, vlin in ((6.28e-6, 0.2), (31.4e-6, 0.1)):
            imax, fitted, offset = model.fit_tanh(*tanh_curve(gm, vlin, offset=3e-8))
            self.assertAlmostEqual(fitted / vlin, 1, delta=0.01)
            self.assertAlmostEqual(imax / fitted / gm, 1, delta=0.01)
            self.assertAlmostEqual(offset, 3e-8, delta=1e-10)

    def test_wrong_sign_fails(self):
        print("checking that a falling curve fails")
        voltage, current = tanh_curve(6.28e-6, 0.2)
        with self.assertRaises(ModelError):
            model.fit_tanh(voltage, -current)

    def test_narrow_sweep_fails(self):
        print("checking that a sweep inside +-0.3 V fails")
        with self.assertRaises(ModelError):
            model.fit_tanh(*tanh_curve(6.28e-6, 0.2, span=0.2, step=0.01))

    def test_straight_line_fails(self):
        print("checking that a curve with no saturation in reach fails")
        voltage = np.linspace(-0.4, 0.4, 41)
        with self.assertRaises(ModelError):
            model.fit_tanh(voltage, 6.28e-6 * voltage)

    def test_garbled_curve_fails(self):
        print("checking that a curve with NaN or unequal lengths fails")
        voltage, current = tanh_curve(6.28e-6, 0.2)
        current[5] = float("nan")
        with self.assertRaises(MeasureError):
            model.fit_tanh(voltage, current)
        with self.assertRaises(MeasureError):
            model.fit_tanh(voltage, current[:-1])


class SmallSignalTest(unittest.TestCase):

    def test_known_admittance(self):
        print("checking gm and a capacitance from known admittances")
        freq = np.logspace(1, 6, 51)
        admittance = 3e-9 + 2j * np.pi * freq * 0.42e-12
        self.assertAlmostEqual(model.transconductance(freq, admittance), 3e-9, delta=1e-15)
        self.assertAlmostEqual(model.capacitance(freq, admittance, 4e4), 0.42e-12, delta=1e-18)
        with self.assertRaises(ModelError):
            model.capacitance(freq, admittance, 2e6)
        with self.assertRaises(ModelError):
            model.transconductance(freq[11:], admittance[11:])

    def test_known_pole(self):
        print("checking the pole of a known phase")
        self.assertAlmostEqual(model.pole(math.pi / 4, 1 / (2 * math.pi * 1e-6)), 1e-6, delta=1e-15)
        self.assertAlmostEqual(model.pole(math.radians(1.2), 2e5), math.tan(math.radians(1.2)) / (4e5 * math.pi),
                               delta=1e-18)
        for phase in (-0.01, 0.0, math.pi / 2):
            with self.assertRaises(ModelError):
                model.pole(phase, 2e5)

    def test_known_excess_phase(self):
        print("checking the excess phase of an integrator with a known pole")
        freq = np.logspace(3, 6, 61)
        for at, tau in ((2e5, 16.8e-9), (4e4, 23.5e-9)):
            gain = loaded_integrator(freq, 31.4e-6, 3e-9, 25e-12, tau)
            phase = model.excess_phase(freq, gain, at, 3e-9, 25e-12)
            self.assertAlmostEqual(phase, math.atan(2 * math.pi * at * tau), delta=2e-5)
            self.assertAlmostEqual(model.pole(phase, at) / tau, 1, delta=0.002)

    def test_phase_lead_fails(self):
        print("checking that a phase lead fails")
        freq = np.logspace(3, 6, 61)
        gain = 31.4e-6 / (3e-9 + 2j * np.pi * freq * 25e-12) * (1 + 2j * np.pi * freq * 16.8e-9)
        with self.assertRaises(ModelError):
            model.excess_phase(freq, gain, 2e5, 3e-9, 25e-12)

    def test_doubled_go_reads_wrong(self):
        print("checking that a doubled go leaves a visible phase error")
        freq = np.logspace(3, 6, 61)
        gain = loaded_integrator(freq, 6.28e-6, 1e-6, 25e-12, 20e-9)
        right = model.excess_phase(freq, gain, 4e4, 1e-6, 25e-12)
        self.assertAlmostEqual(right, math.atan(2 * math.pi * 4e4 * 20e-9), delta=2e-5)
        self.assertGreater(model.excess_phase(freq, gain, 4e4, 2e-6, 25e-12) - right, 0.1)


class BiquadTest(unittest.TestCase):

    def test_known_biquad(self):
        print("checking f0 and Q of known biquads")
        f0, q = model.biquad(2 * math.pi * 50e-12 * 40e3 / 2, 50e-12, 50e-12)
        self.assertAlmostEqual(f0, 40e3, delta=1e-6)
        self.assertAlmostEqual(q, 2, delta=1e-12)
        f0, q = model.biquad(6.28e-6, 100e-12, 25e-12)
        self.assertAlmostEqual(f0, 2 * 6.28e-6 / (2 * math.pi * 50e-12), delta=1e-6)
        self.assertAlmostEqual(q, 4, delta=1e-12)

    def test_error_is_against_the_transistors(self):
        print("checking the f0 error against the transistors' f0, in both orders")
        self.assertAlmostEqual(model.f0_error_pct(103e3, 100e3), 3.0, delta=1e-12)
        self.assertAlmostEqual(model.f0_error_pct(100e3, 103e3), 300 / 103, delta=1e-12)
        self.assertAlmostEqual(model.f0_error_pct(97e3, 100e3), 3.0, delta=1e-12)

    def test_missing_f0_fails(self):
        print("checking that a zero or missing f0 fails")
        for first, second in ((0.0, 1e5), (1e5, 0.0), (float("nan"), 1e5), (1e5, -1e5)):
            with self.assertRaises(ModelError):
                model.f0_error_pct(first, second)


class LawTest(unittest.TestCase):

    def law_file(self, folder, currents):
        path = Path(folder) / "law.txt"
        write_table(path, ("v-sweep", model.REFERENCE_CURRENT), [(code, current) for code, current in currents])
        return path

    def test_known_law(self):
        print("checking that the reference current of every code is read back")
        currents = ideal_currents()
        with tempfile.TemporaryDirectory() as folder:
            found = model.read_law(self.law_file(folder, currents.items()))
        self.assertEqual(sorted(found), list(range(16)))
        for code in (0, 8, 15):
            self.assertAlmostEqual(found[code] / currents[code], 1, delta=1e-9)

    def test_broken_law_fails(self):
        print("checking that a law with a missing, misplaced, negative or falling row fails")
        currents = list(ideal_currents().items())
        swapped = currents[:3] + [(3, currents[4][1]), (4, currents[3][1])] + currents[5:]
        for rows in (currents[:-1], currents[1:] + currents[:1], [(0, -currents[0][1])] + currents[1:],
                     [(code, -current) for code, current in currents], swapped):
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(ModelError):
                    model.read_law(self.law_file(folder, rows))

    def test_garbled_law_fails(self):
        print("checking that a garbled or missing law file fails")
        with self.assertRaises(MeasureError):
            model.read_law(CASES / "model_law_garbled.txt")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                model.read_law(Path(folder) / "law.txt")

    def test_trim_pins(self):
        print("checking the trim pin levels of a code")
        self.assertEqual(model.trim_alters(9), ["alter etrim3 gain = 1", "alter etrim2 gain = 0",
                                                "alter etrim1 gain = 0", "alter etrim0 gain = 1"])
        self.assertEqual(model.trim_alters(6), ["alter etrim3 gain = 0", "alter etrim2 gain = 1",
                                                "alter etrim1 gain = 1", "alter etrim0 gain = 0"])
        for code in (-1, 16):
            with self.assertRaises(ModelError):
                model.trim_alters(code)

    def test_known_pair_gm(self):
        print("checking a pair's gm in weak, moderate and strong inversion")
        self.assertAlmostEqual(model.pair_gm(1e-6, 1.0) / 1e-6, 1, delta=1e-5)
        self.assertAlmostEqual(model.pair_gm(1e-6, 1e-6) / 1e-6, 2 / (1 + math.sqrt(5)), delta=1e-12)
        self.assertAlmostEqual(model.pair_gm(1e-6, 1e-12) / math.sqrt(1e-6 * 1e-12), 1, delta=2e-3)
        currents = ideal_currents()
        self.assertEqual(model.trim_scale(currents, 1e-7, 8), 1.0)
        self.assertAlmostEqual(model.trim_scale(currents, 1.0, 15), 1 / (1.30 - 0.0375 * 15), delta=1e-5)

    def test_known_inversion(self):
        print("checking that a known specific current is fitted back")
        currents = ideal_currents()
        for ispec in (0.11e-6, 1.2e-6):
            found, errors = model.fit_inversion(currents, unit_gms(currents, ispec, (8, *model.LAW_CODES)))
            self.assertAlmostEqual(found / ispec, 1, delta=0.01)
            self.assertEqual(sorted(errors), [0, 4, 8, 12, 15])
            self.assertLess(max(abs(error) for error in errors.values()), 1e-4)

    def test_weak_inversion_stands(self):
        print("checking that a gm proportional to the current fits at the top of the search")
        currents = ideal_currents()
        gms = {code: 8.5 * currents[code] for code in (8, 0, 15)}
        found, errors = model.fit_inversion(currents, gms)
        self.assertGreater(found, 100 * currents[8])
        self.assertLess(max(abs(error) for error in errors.values()), 0.01)

    def test_wrong_gm_fails(self):
        print("checking that a doubled, halved, falling or missing gm fails")
        currents = ideal_currents()
        gms = unit_gms(currents, 0.11e-6, (8, 0, 15))
        for code, factor in ((15, 2), (0, 2), (15, 0.5), (0, 0.5)):
            with self.assertRaises(ModelError):
                model.fit_inversion(currents, {**gms, code: gms[code] * factor})
        with self.assertRaises(ModelError):
            model.fit_inversion(currents, {8: gms[8], 0: gms[15], 15: gms[0]})
        for broken in ({**gms, 15: -gms[15]}, {**gms, 0: float("nan")}, {0: gms[0], 15: gms[15]}, {8: gms[8]},
                       {**gms, 16: gms[15]}):
            with self.assertRaises(ModelError):
                model.fit_inversion(currents, broken)

    def test_worst_error(self):
        print("checking that the largest law error is picked in both orders")
        self.assertEqual(model.worst_law_error({0: 0.2, 8: 0.0, 15: -0.3}), (15, -0.3))
        self.assertEqual(model.worst_law_error({0: -0.3, 8: 0.0, 15: 0.2}), (0, -0.3))
        self.assertEqual(model.worst_law_error({0: 0.1, 15: 0.4}), (15, 0.4))
        with self.assertRaises(ModelError):
            model.worst_law_error({})

    def test_law_gms(self):
        print("checking the unit gm of each check code from its file")
        with tempfile.TemporaryDirectory() as folder:
            files = {"trim": {}}
            for code, gm in ((0, 4.9e-6), (15, 8.2e-6)):
                files["trim"][code] = Path(folder) / f"gm_code{code}.txt"
                write_table(files["trim"][code], ("frequency", "i(vout)", "i(vout)"), [(10.0, gm, 1e-12)])
            self.assertEqual(model.law_gms(files, 6.2e-6), {8: 6.2e-6, 0: 4.9e-6, 15: 8.2e-6})
            files["trim"][4] = Path(folder) / "gm_code4.txt"
            with self.assertRaises(MeasureError):
                model.law_gms(files, 6.2e-6)

    def test_card_and_sweeps(self):
        print("checking the law's card entries and the trim lines of each sweep")
        unit = model.Unit(gm=6.28e-6, go=0.3e-9, tau=20e-9, vlin=0.2, cin=0.42e-12, cout=0.03e-12, phase=0.01,
                          curve_gm=6.7e-6)
        law = model.Law(ideal_currents(), {"40k": 0.11e-6, "200k": 0.12e-6}, {})
        card = model.model_card({"c1": 50e-12}, {"40k": unit}, law).split()
        self.assertIn("trim=8", card)
        self.assertIn("iref_15=1.00339e-06", card)
        self.assertIn("ispec_200k=1.2e-07", card)
        self.assertEqual(len([word for word in card if word.startswith("iref_")]), 16)
        self.assertFalse(any(word.startswith("iref_") for word in model.model_card({}, {"40k": unit}).split()))
        with tempfile.TemporaryDirectory() as folder:
            lines, files = model.sweeps("transistors", Path(folder), 15)
            self.assertEqual(lines.count("alter etrim0 gain = 1"), 2)
            self.assertEqual(files["200k"].name, "model_transistors_200k_code15.txt")
            lines, files = model.sweeps("model", Path(folder), 0)
            self.assertEqual(lines.count("altermod thawband_filter trim=0"), 2)
            self.assertEqual(files["40k"].name, "model_model_40k_code0.txt")


class BlockResultTest(unittest.TestCase):

    def files(self, folder):
        freq = np.logspace(1, 6, 51)
        s = 2j * np.pi * freq
        names = {kind: Path(folder) / f"{kind}.txt" for kind in ("inp", "inn", "out", "curve", "load")}
        cin = -(s * 0.42e-12)
        write_table(names["inp"], ("frequency", "i(vout)", "i(vout)", "i(vinp)", "i(vinp)"),
                    [(f, 6.28e-6, 0.0, c.real, c.imag) for f, c in zip(freq, cin)])
        write_table(names["inn"], ("frequency", "i(vinn)", "i(vinn)"), [(f, c.real, c.imag) for f, c in zip(freq, cin)])
        out = -(0.3e-9 + s * 0.03e-12)
        write_table(names["out"], ("frequency", "i(vout)", "i(vout)"), [(f, c.real, c.imag) for f, c in zip(freq, out)])
        voltage, current = tanh_curve(6.28e-6, 0.2)
        write_table(names["curve"], ("v-sweep", "i(vout)"), zip(voltage, current))
        load_freq = np.logspace(3, 6, 61)
        gain = loaded_integrator(load_freq, 6.28e-6, 0.3e-9, 25.03e-12, 20e-9)
        write_table(names["load"], ("frequency", "v(out)", "v(out)", "v(inp)", "v(inp)"),
                    [(f, g.real, g.imag, 1.0, 0.0) for f, g in zip(load_freq, gain)])
        return names

    def test_known_unit(self):
        print("checking every unit figure from known block results")
        with tempfile.TemporaryDirectory() as folder:
            unit = model.unit_figures(self.files(folder), 50e-12, 50e-12, 25e-12)
        self.assertAlmostEqual(unit.gm, 6.28e-6, delta=1e-12)
        self.assertAlmostEqual(unit.go, 0.3e-9, delta=1e-15)
        self.assertAlmostEqual(unit.cin, 0.42e-12, delta=1e-17)
        self.assertAlmostEqual(unit.cout, 0.03e-12, delta=1e-17)
        self.assertAlmostEqual(unit.vlin, 0.2, delta=0.002)
        self.assertAlmostEqual(unit.tau / 20e-9, 1, delta=0.002)

    def test_missing_result_fails(self):
        print("checking that a missing block result fails")
        with tempfile.TemporaryDirectory() as folder:
            names = self.files(folder)
            names["curve"].unlink()
            with self.assertRaises(MeasureError):
                model.unit_figures(names, 50e-12, 50e-12, 25e-12)

    def test_garbled_result_fails(self):
        print("checking that a garbled block result fails")
        with tempfile.TemporaryDirectory() as folder:
            names = self.files(folder)
            names["inp"] = CASES / "model_ota_garbled.txt"
            with self.assertRaises(MeasureError):
                model.unit_figures(names, 50e-12, 50e-12, 25e-12)

    def test_other_range_fails(self):
        print("checking that a loaded run of the other range fails")
        with tempfile.TemporaryDirectory() as folder:
            names = self.files(folder)
            load_freq = np.logspace(3, 6, 61)
            gain = loaded_integrator(load_freq, 31.4e-6, 0.3e-9, 25.03e-12, 20e-9)
            write_table(names["load"], ("frequency", "v(out)", "v(out)", "v(inp)", "v(inp)"),
                        [(f, g.real, g.imag, 1.0, 0.0) for f, g in zip(load_freq, gain)])
            with self.assertRaises(ModelError):
                model.unit_figures(names, 50e-12, 50e-12, 25e-12)

    def test_inverted_output_fails(self):
        print("checking that an OTA whose output falls with inp fails")
        with tempfile.TemporaryDirectory() as folder:
            names = self.files(folder)
            freq = np.logspace(1, 6, 51)
            write_table(names["inp"], ("frequency", "i(vout)", "i(vout)", "i(vinp)", "i(vinp)"),
                        [(f, -6.28e-6, 0.0, 0.0, -2 * np.pi * f * 0.42e-12) for f in freq])
            with self.assertRaises(ModelError):
                model.unit_figures(names, 50e-12, 50e-12, 25e-12)


class CommandTest(unittest.TestCase):

    def test_outside_signoff_fails(self):
        print("checking that the bench fails without its signoff environment")
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, "-m", "benches.model"], capture_output=True, text=True, cwd=ROOT,
                              env=environment)
        self.assertEqual(done.returncode, 1)
        self.assertIn("SIGNOFF_HEADER", done.stderr)
        self.assertNotIn("f0_error_pct", done.stdout)

    def test_missing_cells_fail(self):
        print("checking that the bench fails when the cells netlist is missing")
        with tempfile.TemporaryDirectory() as folder:
            environment = {**os.environ, "SIGNOFF_HEADER": str(Path(folder) / "header.spice"),
                           "SIGNOFF_NETLIST": str(Path(folder) / "cells.spice"), "SIGNOFF_DIR": folder}
            done = subprocess.run([sys.executable, "-m", "benches.model"], capture_output=True, text=True,
                                  cwd=ROOT, env=environment)
        self.assertEqual(done.returncode, 1)
        self.assertIn("cells.spice", done.stderr)


class SimulationTest(unittest.TestCase):

    def setUp(self):
        for tool in ("openvaf", "ngspice"):
            if shutil.which(tool) is None:
                self.fail(f"{tool} is not installed")

    def test_failed_deck_fails(self):
        print("checking that an ngspice error fails the run")
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "broken.sp"
            with self.assertRaises(ModelError):
                model.simulate(deck, ["broken deck", "x1 a b missing_cell", ".control", "op", ".endc", ".end"],
                               [Path(folder) / "never.txt"])

    def test_model_gives_known_f0(self):
        print("checking that the compiled model gives the f0, Q and gain of its parameters")
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            osdi = model.compile_model(folder)
            gm = 2 * math.pi * 50e-12 * 40e3 / 2
            card = (f".model filter thawband gm_40k={gm} gm_200k={5 * gm} c1=50p c2=50p rz1=1m rz2=1m "
                    f"vlin_40k=0.2 vlin_200k=0.2")
            # ngspice drops every parameter of an altermod line after the first.
            runs = {"40k": "ac dec 100 10k 200k", "200k": "altermod filter range=1\nac dec 100 50k 1meg",
                    "trim15": "altermod filter range=0\naltermod filter trim=15\nac dec 100 10k 200k"}
            lines = ["Thawband model known answer", "vcm vcm 0 dc 1.65", "vin in vcm dc 0 ac 1",
                     "ndut in vcm bp 0 filter", card, ".control", f"pre_osdi {osdi}", "set num_threads=1",
                     "set wr_singlescale", "set wr_vecnames"]
            for label, run in runs.items():
                lines += [run, f"wrdata {label}.txt v(bp) v(in)"]
            lines += [".endc", ".end"]
            model.simulate(folder / "known.sp", lines, [folder / f"{label}.txt" for label in runs])
            found = {label: measure.peak(*measure.read_ac(folder / f"{label}.txt")) for label in runs}
        for label, f0 in (("40k", 40e3), ("200k", 200e3), ("trim15", 40e3 / (1.30 - 0.0375 * 15))):
            self.assertAlmostEqual(found[label].f0 / f0, 1, delta=0.002)
            self.assertAlmostEqual(found[label].q, 2, delta=0.02)
            self.assertAlmostEqual(found[label].gain_db, 0, delta=0.02)

    def test_notch_load_on_bp(self):
        print("checking that the notch summer's capacitance on bp adds to C1")
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            osdi = model.compile_model(folder)
            gm = 2 * math.pi * 50e-12 * 40e3 / 2
            # 50 pF more on bp doubles C1, so f0 falls by the square root of 2.
            card = (f".model filter thawband gm_40k={gm} gm_200k={5 * gm} c1=50p c2=50p rz1=1m rz2=1m "
                    f"cnotch_bp=50p cnotch_in=1n vlin_40k=0.2 vlin_200k=0.2")
            lines = ["Thawband model notch load", "vcm vcm 0 dc 1.65", "vin in vcm dc 0 ac 1",
                     "ndut in vcm bp 0 filter", card, ".control", f"pre_osdi {osdi}", "set num_threads=1",
                     "set wr_singlescale", "set wr_vecnames", "ac dec 100 5k 200k", "wrdata load.txt v(bp) v(in)",
                     ".endc", ".end"]
            model.simulate(folder / "load.sp", lines, [folder / "load.txt"])
            found = measure.peak(*measure.read_ac(folder / "load.txt"))
        self.assertAlmostEqual(found.f0 / (40e3 / math.sqrt(2)), 1, delta=0.003)

    def test_segment_acts_in_the_40k_range_alone(self):
        print("checking that the range segments lower Q in the 40 kHz range and leave 200 kHz alone")
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            osdi = model.compile_model(folder)
            gm = 2 * math.pi * 50e-12 * 40e3 / 2
            # 20 kOhm in series with each 50 pF leads by 14 degrees at 40 kHz.
            card = (f".model filter thawband gm_40k={gm} gm_200k={5 * gm} c1=50p c2=50p rz1=1m rz2=1m "
                    f"rzs1=20k rzs2=20k vlin_40k=0.2 vlin_200k=0.2")
            runs = {"40k": "ac dec 100 10k 200k", "200k": "altermod filter range=1\nac dec 100 50k 1meg"}
            lines = ["Thawband model segments", "vcm vcm 0 dc 1.65", "vin in vcm dc 0 ac 1",
                     "ndut in vcm bp 0 filter", card, ".control", f"pre_osdi {osdi}", "set num_threads=1",
                     "set wr_singlescale", "set wr_vecnames"]
            for label, run in runs.items():
                lines += [run, f"wrdata {label}.txt v(bp) v(in)"]
            lines += [".endc", ".end"]
            model.simulate(folder / "segments.sp", lines, [folder / f"{label}.txt" for label in runs])
            found = {label: measure.peak(*measure.read_ac(folder / f"{label}.txt")) for label in runs}
        self.assertLess(found["40k"].q, 1.8)
        self.assertAlmostEqual(found["200k"].q, 2, delta=0.02)

    def test_model_follows_its_law(self):
        print("checking that the compiled model scales gm by the law of its parameters")
        currents = {code: 0.5e-6 * 1.03 ** code for code in model.CODES}
        law = model.Law(currents, {"40k": 0.11e-6, "200k": 1.0}, {})
        gm = 2 * math.pi * 50e-12 * 40e3 / 2
        unit = model.Unit(gm=gm, go=0.0, tau=0.0, vlin=0.2, cin=0.0, cout=0.0, phase=0.0, curve_gm=gm)
        card = model.model_card({"c1": 50e-12, "c2": 50e-12, "rz1": 1e-3, "rz2": 1e-3, "rin": 30e3},
                                {"40k": unit, "200k": model.Unit(**{**unit.__dict__, "gm": 5 * gm})}, law)
        runs = {"40k_code0": (0, 0), "40k_code15": (0, 15), "200k_code15": (1, 15)}
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            osdi = model.compile_model(folder)
            lines = ["Thawband model law", "vcm vcm 0 dc 1.65", "vin in vcm dc 0 ac 1",
                     "ndut in vcm bp 0 thawband_filter", card, ".control", f"pre_osdi {osdi}", "set num_threads=1",
                     "set wr_singlescale", "set wr_vecnames"]
            for label, (high, code) in runs.items():
                lines += [f"altermod thawband_filter range={high}", f"altermod thawband_filter trim={code}",
                          "ac dec 100 10k 2meg", f"wrdata {label}.txt v(bp) v(in)"]
            lines += [".endc", ".end"]
            model.simulate(folder / "law.sp", lines, [folder / f"{label}.txt" for label in runs])
            found = {label: measure.peak(*measure.read_ac(folder / f"{label}.txt")) for label in runs}
        expected = {"40k_code0": 40e3 * model.trim_scale(currents, 0.11e-6, 0),
                    "40k_code15": 40e3 * model.trim_scale(currents, 0.11e-6, 15),
                    "200k_code15": 200e3 * model.trim_scale(currents, 1.0, 15)}
        self.assertLess(expected["40k_code15"] / 40e3, 0.95 * 1.03 ** 7)
        for label, f0 in expected.items():
            self.assertAlmostEqual(found[label].f0 / f0, 1, delta=0.002)
            self.assertAlmostEqual(found[label].q, 2, delta=0.02)


if __name__ == "__main__":
    unittest.main()
