# trim search tests

import unittest

from benches import trim


def law(code, f_code8=37.9e3):
    """f0 of the bias law R_nom (1.30 - 0.0375 code), normalised to code 8."""
    return f_code8 / (1.30 - 0.0375 * code)


class SearchTest(unittest.TestCase):

    def search(self, f0_of, target):
        calls = []

        def evaluate(code):
            calls.append(code)
            return f0_of(code)

        code, f0, found = trim.search_code(evaluate, target)
        return code, f0, found, calls

    def test_nearest_code_on_the_law(self):
        print("checking the nearest code on the trim law")
        exhaustive = min(trim.CODES, key=lambda each: abs(law(each) - 40e3))
        code, f0, _, calls = self.search(law, 40e3)
        self.assertEqual(code, exhaustive)
        self.assertAlmostEqual(f0, law(exhaustive))
        self.assertLessEqual(len(set(calls)), 6)

    def test_nearest_below_and_above(self):
        print("checking a target nearer the lower code and one nearer the upper code")
        table = [100.0 + 10 * each for each in trim.CODES]
        code, _, _, _ = self.search(lambda each: table[each], 152.0)
        self.assertEqual(code, 5)
        code, _, _, _ = self.search(lambda each: table[each], 158.0)
        self.assertEqual(code, 6)

    def test_target_outside_the_range(self):
        print("checking targets beyond the lowest and the highest code")
        self.assertEqual(self.search(law, 1e3)[0], 0)
        self.assertEqual(self.search(law, 1e6)[0], 15)

    def test_falling_f0_fails(self):
        print("checking that an f0 falling with the code fails")
        with self.assertRaises(trim.TrimError):
            self.search(lambda each: 50e3 - 1e3 * each, 40e3)

    def test_flat_f0_fails(self):
        print("checking that an f0 that does not move fails")
        with self.assertRaises(trim.TrimError):
            self.search(lambda each: 40e3, 40e3)


if __name__ == "__main__":
    unittest.main()
