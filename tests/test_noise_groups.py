# Tests of the noise contributors by device group

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from tools import noise_groups
from tools.noise_groups import GroupError

ROOT = Path(__file__).resolve().parent.parent

PAIR = "onoise_n.xdut.xgin.xmna1.nsg13_hv_nmos"
MIRROR = "onoise_n.xdut.xgq.xmkb3.nsg13_hv_nmos"
RIN = "onoise_n.xdut.xrin.nr1"
VCM = "onoise_rvcm"


def print_all(devices, total=None, frequency=4e4):
    """A noise1 'print all' of devices given as (name, total, flicker)."""
    if total is None:
        total = math.sqrt(sum(value * value for _, value, _ in devices))
    lines = [f"frequency = {frequency:.10e}", "inoise_spectrum = 1.0e-06"]
    for name, value, flicker in devices:
        lines.append(f"{name} = {value:.10e}")
        if name.startswith("onoise_n.xdut.xrin"):
            lines.append(f"{name}_body 1/f noise = {flicker:.10e}")
            lines.append(f"{name}_body thermal noise = {math.sqrt(value**2 - flicker**2):.10e}")
        elif "sg13" in name:
            lines.append(f"{name}_flicker = 0.0000000000e+00")
            lines.append(f"{name}_flicker = {flicker:.10e}")
            lines.append(f"{name}_idid = {math.sqrt(value**2 - flicker**2):.10e}")
    lines.append(f"onoise_spectrum = {total:.10e}")
    return "\n".join(lines) + "\n"


def parse(text):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "noise_groups.txt"
        path.write_text(text)
        return noise_groups.shares(noise_groups.read(path))


def run_cli(text=None):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "noise_groups.txt"
        if text is not None:
            path.write_text(text)
        done = subprocess.run([sys.executable, "-m", "tools.noise_groups", str(path)],
                              capture_output=True, text=True, cwd=ROOT)
    return done


class SharesTest(unittest.TestCase):

    def test_known_shares_add_as_squares(self):
        power, flicker = parse(print_all([(PAIR, 3e-9, 2e-9), (MIRROR, 4e-9, 1e-9), (RIN, 1e-9, 0.5e-9)]))
        self.assertAlmostEqual(power["pair_n"], 100 * 9 / 26, places=3)
        self.assertAlmostEqual(power["mirror"], 100 * 16 / 26, places=3)
        self.assertAlmostEqual(power["resistors"], 100 * 1 / 26, places=3)
        self.assertAlmostEqual(flicker["pair_n"], 100 * 4 / 26, places=3)
        self.assertAlmostEqual(flicker["mirror"], 100 * 1 / 26, places=3)
        self.assertAlmostEqual(flicker["resistors"], 100 * 0.25 / 26, places=3)

    def test_larger_group_in_either_order(self):
        for devices in ([(PAIR, 1e-9, 0), (MIRROR, 2e-9, 0)], [(MIRROR, 2e-9, 0), (PAIR, 1e-9, 0)]):
            power, _ = parse(print_all(devices))
            self.assertAlmostEqual(power["mirror"], 80.0, places=3)
            self.assertAlmostEqual(power["pair_n"], 20.0, places=3)

    def test_bench_and_bias_groups(self):
        bias = "onoise_n.xdut.xbias.xmnc.nsg13_hv_nmos"
        power, _ = parse(print_all([(VCM, 1e-9, 0), (bias, 1e-9, 0)]))
        self.assertAlmostEqual(power["bench"], 50.0, places=3)
        self.assertAlmostEqual(power["bias"], 50.0, places=3)

    def test_printed_order_and_names(self):
        done = run_cli(print_all([(PAIR, 1e-9, 0), (MIRROR, 2e-9, 0)]))
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = done.stdout.splitlines()
        self.assertEqual(lines[0], "noise_f0_khz = 40")
        self.assertEqual(lines[1], "share_mirror_pct = 80.00")
        self.assertEqual(lines[3], "share_pair_n_pct = 20.00")


class BadInputTest(unittest.TestCase):

    def test_devices_short_of_the_total(self):
        with self.assertRaises(GroupError):
            parse(print_all([(PAIR, 1e-9, 0)], total=2e-9))

    def test_two_frequencies(self):
        text = print_all([(PAIR, 1e-9, 0)])
        with self.assertRaises(GroupError):
            parse(text + "frequency = 5.0e+04\n")

    def test_unknown_name(self):
        with self.assertRaises(GroupError):
            parse(print_all([("onoise_n.other.xmna1.nsg13_hv_nmos", 1e-9, 0)]))

    def test_extracted_device_name(self):
        with self.assertRaises(GroupError):
            parse(print_all([("onoise_n.xdut.xgin.x12.nsg13_hv_nmos", 1e-9, 0)]))

    def test_nan_and_negative(self):
        for value in ("nan", "-1.0e-09"):
            text = print_all([(PAIR, 1e-9, 0)]).replace(f"{PAIR} = 1.0000000000e-09", f"{PAIR} = {value}")
            with self.assertRaises(GroupError):
                parse(text)

    def test_missing_total(self):
        text = "\n".join(line for line in print_all([(PAIR, 1e-9, 0)]).splitlines()
                         if not line.startswith("onoise_spectrum"))
        with self.assertRaises(GroupError):
            parse(text)

    def test_garbled_and_missing_files_fail(self):
        self.assertNotEqual(run_cli("frequency = 4e4\nonoise_spectrum 1e-9\n").returncode, 0)
        self.assertNotEqual(run_cli("").returncode, 0)
        done = run_cli(None)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("cannot read", done.stderr)


if __name__ == "__main__":
    unittest.main()
