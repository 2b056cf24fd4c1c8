# operating-point margin tests

import os
import unittest

from benches import opmargin

HERE = os.path.dirname(os.path.abspath(__file__))


def log(low=None, branch=0.8e-6, steered=0.3e-6):
    """Build a log where every device has 200 mV of margin unless low names (range, step, device, margin)."""
    lines = []
    for range_hi, slices in opmargin.SLICES.items():
        for step in opmargin.STEPS:
            for device in opmargin.SUMMER + opmargin.TAILS:
                margin = 0.2
                if low and low[:3] == (range_hi, step, device):
                    margin = low[3]
                current = 1e-6 if device in opmargin.TAILS else branch * slices
                lines.append(f"oprow {range_hi} {step} {device} {0.4 + margin} 0.4 {current}")
        for steer in opmargin.STEERS:
            current = 1e-6 * slices if steer == 0 else steered * slices
            lines.append(f"steerrow {range_hi} {steer} {current} {current} {current} {current}")
    return lines


class MarginTest(unittest.TestCase):

    def test_known_margins(self):
        print("checking known margins")
        results = opmargin.margins(*opmargin.parse(log()))
        for result in results:
            self.assertAlmostEqual(result["sat_margin_mv"], 200, places=6)
            self.assertAlmostEqual(result["tail_margin_mv"], 200, places=6)
            self.assertAlmostEqual(result["summer_ratio"], 0.8, places=6)
            self.assertAlmostEqual(result["branch_min_pct"], 30, places=6)

    def test_worst_in_either_place(self):
        print("checking the worst margin in either range and device")
        first = opmargin.margins(*opmargin.parse(log(low=(0, 1, "xmka1", 0.05))))
        second = opmargin.margins(*opmargin.parse(log(low=(1, 5, "xmcb", 0.05))))
        self.assertAlmostEqual(first[0]["sat_margin_mv"], 50, places=6)
        self.assertAlmostEqual(first[1]["sat_margin_mv"], 200, places=6)
        self.assertAlmostEqual(second[0]["sat_margin_mv"], 200, places=6)
        self.assertAlmostEqual(second[1]["sat_margin_mv"], 50, places=6)

    def test_negative_margin_kept(self):
        print("checking that a device out of saturation reads negative")
        results = opmargin.margins(*opmargin.parse(log(low=(1, 3, "xmtn1", -0.03))))
        self.assertAlmostEqual(results[1]["tail_margin_mv"], -30, places=6)

    def test_missing_device_fails(self):
        print("checking that a missing device fails")
        lines = [line for line in log() if " xmcnb " not in line]
        with self.assertRaises(opmargin.MarginError):
            opmargin.margins(*opmargin.parse(lines))

    def test_missing_steer_fails(self):
        print("checking that a missing steered point fails")
        lines = [line for line in log() if not line.startswith("steerrow 1 0.1")]
        with self.assertRaises(opmargin.MarginError):
            opmargin.margins(*opmargin.parse(lines))

    def test_garbled_fails(self):
        print("checking that a garbled log fails")
        with open(os.path.join(HERE, "cases", "opmargin_garbled.log")) as handle:
            with self.assertRaises(opmargin.MarginError):
                opmargin.parse(handle.readlines())

    def test_nan_fails(self):
        print("checking that a NaN fails")
        with open(os.path.join(HERE, "cases", "opmargin_nan.log")) as handle:
            with self.assertRaises(opmargin.MarginError):
                opmargin.parse(handle.readlines())

    def test_empty_fails(self):
        print("checking that an empty log fails")
        with self.assertRaises(opmargin.MarginError):
            opmargin.margins(*opmargin.parse([]))


if __name__ == "__main__":
    unittest.main()
