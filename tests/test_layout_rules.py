# Tests of the layout rule figures

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

from tools.layout_rules import SLACK_CAP_UM

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Layers typed in again from the kit's layer table, to catch a wrong number
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
TOPMETAL2 = (134, 0)


class Sketch:
    """A one-cell layout drawn in um, with a tied N+ area far from the test shapes."""

    def __init__(self, tied=True):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("top")
        if tied:
            self.box(ACTIV, -50, -50, -49, -49)
            self.tie(-50, -48, -49, -47)

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)
        self.box(PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)

    def write(self, folder, name="case.gds"):
        path = Path(folder) / name
        self.layout.write(str(path))
        return path


def run_rules(*arguments):
    done = subprocess.run([sys.executable, "-m", "tools.layout_rules", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done, figures


class RulesCase(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def measure(self, sketch, *options):
        done, figures = run_rules(sketch.write(self.folder.name), *options)
        self.assertEqual(done.returncode, 0, done.stderr)
        return figures

    def fails(self, path, *options):
        done, figures = run_rules(path, *options)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("error:", done.stderr)
        self.assertNotIn("lu_tie_distance_um", figures)
        return done.stderr


class LatchupTest(RulesCase):

    def strip(self, sketch, x, y, length=30):
        sketch.box(ACTIV, x, y, x + length, y + 0.5)

    def test_tie_at_one_end_reads_far_end(self):
        print("checking a 30 um strip tied at one end")
        sketch = Sketch(tied=False)
        self.strip(sketch, 0, 0)
        sketch.tie(0, 2, 1, 3)
        figures = self.measure(sketch)
        self.assertAlmostEqual(figures["lu_tie_distance_um"], math.hypot(29, 2), delta=0.01)

    def test_ties_at_both_ends_pass(self):
        print("checking a 30 um strip tied at both ends")
        sketch = Sketch(tied=False)
        self.strip(sketch, 0, 0)
        sketch.tie(-1.5, 0, -0.5, 0.5)
        sketch.tie(30.5, 0, 31.5, 0.5)
        figures = self.measure(sketch)
        self.assertAlmostEqual(figures["lu_tie_distance_um"], 15.5, delta=0.01)

    def test_nwell_shapes_are_left_out(self):
        print("checking that N+ and P+ inside NWell are left out")
        sketch = Sketch(tied=False)
        self.strip(sketch, 0, 0)
        sketch.tie(-1.5, 0, -0.5, 0.5)
        sketch.box(ACTIV, 100, 0, 101, 1)
        sketch.tie(30.5, 0, 31.5, 0.5)
        sketch.box(NWELL, 30.2, -1, 102, 2)
        figures = self.measure(sketch)
        self.assertAlmostEqual(figures["lu_tie_distance_um"], 30.5, delta=0.01)

    def test_nsd_block_is_not_nplus(self):
        print("checking that Activ under the nSD block is not N+")
        sketch = Sketch(tied=False)
        self.strip(sketch, 0, 0, length=10)
        sketch.tie(-1.5, 0, -0.5, 0.5)
        sketch.box(ACTIV, 60, 0, 61, 1)
        sketch.box(NSD_BLOCK, 59.5, -0.5, 61.5, 1.5)
        figures = self.measure(sketch)
        self.assertAlmostEqual(figures["lu_tie_distance_um"], 10.5, delta=0.01)

    def test_worst_of_two_strips_either_order(self):
        print("checking that the farther of two untied ends is reported in either order")
        for lengths in ((24, 28), (28, 24)):
            sketch = Sketch(tied=False)
            for row, length in enumerate(lengths):
                self.strip(sketch, 0, 10 * row, length)
                sketch.tie(-1.5, 10 * row, -0.5, 10 * row + 0.5)
            figures = self.measure(sketch)
            self.assertAlmostEqual(figures["lu_tie_distance_um"], 28.5, delta=0.01, msg=str(lengths))

    def test_missing_tie_fails(self):
        print("checking that N+ without a tie fails")
        sketch = Sketch(tied=False)
        self.strip(sketch, 0, 0)
        self.assertIn("tie", self.fails(sketch.write(self.folder.name)))

    def test_tie_inside_nwell_fails(self):
        print("checking that a P+ area inside NWell is no tie")
        sketch = Sketch(tied=False)
        self.strip(sketch, 0, 0)
        sketch.tie(-1.5, 0, -0.5, 0.5)
        sketch.box(NWELL, -3, -2, -0.3, 2)
        self.assertIn("tie", self.fails(sketch.write(self.folder.name)))

    def test_no_nplus_fails(self):
        print("checking that a layout without N+ fails")
        sketch = Sketch(tied=False)
        sketch.tie(0, 0, 1, 1)
        self.assertIn("N+", self.fails(sketch.write(self.folder.name)))


class SpacingTest(RulesCase):

    def metal1_pair(self, sketch, y, gap, run=2.0, width=0.5):
        sketch.box(METAL1, 0, y, 5, y + width)
        sketch.box(METAL1, 1, y + width + gap, 1 + run, y + width + gap + 0.16)

    def test_metal1_wide_beside_narrow(self):
        print("checking Metal1 wide lines at 0.20 and 0.25 um over a 2 um run")
        for gap, slack in ((0.20, -0.02), (0.25, 0.03)):
            sketch = Sketch()
            self.metal1_pair(sketch, 0, gap)
            figures = self.measure(sketch)
            self.assertAlmostEqual(figures["wide_spacing_slack_metal1_um"], slack, delta=0.002)
            self.assertAlmostEqual(figures["wide_spacing_slack_um"], slack, delta=0.002)
            self.assertEqual(figures["wide_lines_metal1"], 1)

    def test_metal1_short_run_is_free(self):
        print("checking that runs of 0.8 and 1.0 um set no wide space")
        for run in (0.8, 1.0):
            sketch = Sketch()
            self.metal1_pair(sketch, 0, 0.20, run=run)
            figures = self.measure(sketch)
            self.assertEqual(figures["wide_spacing_slack_metal1_um"], SLACK_CAP_UM, msg=str(run))

    def test_metal1_width_limit(self):
        print("checking that a 0.30 um line is narrow and a 0.31 um line is wide")
        sketch = Sketch()
        self.metal1_pair(sketch, 0, 0.20, width=0.30)
        figures = self.measure(sketch)
        self.assertEqual(figures["wide_lines_metal1"], 0)
        self.assertNotIn("wide_spacing_slack_metal1_um", figures)
        sketch = Sketch()
        self.metal1_pair(sketch, 0, 0.20, width=0.31)
        figures = self.measure(sketch)
        self.assertAlmostEqual(figures["wide_spacing_slack_metal1_um"], -0.02, delta=0.002)

    def test_metal3_over_10um(self):
        print("checking Metal3 at 0.5 and 0.7 um beside a 12 um line over a 12 um run")
        for gap, slack in ((0.5, -0.1), (0.7, 0.1)):
            sketch = Sketch()
            sketch.box(METAL3, 0, 0, 12, 12)
            sketch.box(METAL3, 12 + gap, 0, 12.5 + gap, 12)
            figures = self.measure(sketch)
            self.assertAlmostEqual(figures["wide_spacing_slack_metal3_um"], slack, delta=0.002)
            self.assertAlmostEqual(figures["wide_spacing_slack_um"], slack, delta=0.002)
            self.assertNotIn("wide_spacing_slack_metal2_um", figures)
            self.assertNotIn("wide_spacing_slack_metal1_um", figures)

    def test_metal3_below_10um_keeps_024(self):
        print("checking that a 9.5 um Metal3 line needs only 0.24 um")
        sketch = Sketch()
        sketch.box(METAL3, 0, 0, 9.5, 12)
        sketch.box(METAL3, 10, 0, 10.5, 12)
        figures = self.measure(sketch)
        self.assertAlmostEqual(figures["wide_spacing_slack_metal3_um"], 0.26, delta=0.002)

    def test_two_wide_lines_face_each_other(self):
        print("checking two 12 um Metal3 lines 0.5 um apart")
        sketch = Sketch()
        sketch.box(METAL3, 0, 0, 12, 12)
        sketch.box(METAL3, 12.5, 0, 24.5, 12)
        figures = self.measure(sketch)
        self.assertAlmostEqual(figures["wide_spacing_slack_metal3_um"], -0.1, delta=0.002)

    def test_topmetal2(self):
        print("checking TopMetal2 lines 6 um wide at 4 and 5.5 um over a 60 um run")
        for gap, slack in ((4.0, -1.0), (5.5, 0.5)):
            sketch = Sketch()
            sketch.box(TOPMETAL2, 0, 0, 6, 60)
            sketch.box(TOPMETAL2, 6 + gap, 0, 8 + gap, 60)
            figures = self.measure(sketch)
            self.assertAlmostEqual(figures["wide_spacing_slack_topmetal2_um"], slack, delta=0.002)
            self.assertAlmostEqual(figures["wide_spacing_slack_um"], slack, delta=0.002)

    def test_topmetal2_short_run_and_inductor(self):
        print("checking a 40 um TopMetal2 run and a wide line inside an inductor")
        sketch = Sketch()
        sketch.box(TOPMETAL2, 0, 0, 6, 40)
        sketch.box(TOPMETAL2, 10, 0, 12, 40)
        figures = self.measure(sketch)
        self.assertEqual(figures["wide_spacing_slack_topmetal2_um"], SLACK_CAP_UM)
        sketch = Sketch()
        sketch.box(TOPMETAL2, 0, 0, 6, 60)
        sketch.box(TOPMETAL2, 10, 0, 12, 60)
        sketch.box(IND, -1, -1, 13, 61)
        figures = self.measure(sketch)
        self.assertEqual(figures["wide_lines_topmetal2"], 0)
        self.assertNotIn("wide_spacing_slack_um", figures)

    def test_worst_of_two_pairs_either_order(self):
        print("checking that the closer of two Metal1 pairs is reported in either order")
        for gaps in ((0.20, 0.21), (0.21, 0.20)):
            sketch = Sketch()
            for row, gap in enumerate(gaps):
                self.metal1_pair(sketch, 5 * row, gap)
            figures = self.measure(sketch)
            self.assertAlmostEqual(figures["wide_spacing_slack_metal1_um"], -0.02, delta=0.002, msg=str(gaps))

    def test_worst_layer_either_order(self):
        print("checking that the worse of Metal1 and Metal3 sets the overall slack in either order")
        for gap1, gap3, worst in ((0.12, 0.58, -0.10), (0.20, 0.50, -0.10)):
            sketch = Sketch()
            self.metal1_pair(sketch, 0, gap1)
            sketch.box(METAL3, 0, 0, 12, 12)
            sketch.box(METAL3, 12 + gap3, 0, 12.5 + gap3, 12)
            figures = self.measure(sketch)
            self.assertAlmostEqual(figures["wide_spacing_slack_metal1_um"], gap1 - 0.22, delta=0.002)
            self.assertAlmostEqual(figures["wide_spacing_slack_metal3_um"], gap3 - 0.6, delta=0.002)
            self.assertAlmostEqual(figures["wide_spacing_slack_um"], worst, delta=0.002)

    def test_no_wide_line_gives_no_slack(self):
        print("checking that a layout without wide lines prints no overall slack")
        sketch = Sketch()
        sketch.box(METAL1, 0, 0, 5, 0.16)
        sketch.box(METAL1, 0, 0.36, 5, 0.52)
        done, figures = run_rules(sketch.write(self.folder.name))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(figures["wide_lines"], 0)
        self.assertNotIn("wide_spacing_slack_um", figures)
        self.assertFalse(any(name.startswith("wide_spacing_slack") for name in figures))
        self.assertIn("wide_spacing_slack_um is not given", done.stderr)


class LimitsTest(RulesCase):

    def limits(self, sketch):
        return run_rules(sketch.write(self.folder.name), "--limits")[0]

    def tied_strip(self, sketch, far_end):
        sketch.box(ACTIV, 0, 0, far_end, 0.5)
        sketch.tie(-1.5, 0, -0.5, 0.5)

    def test_far_strip_misses_lu_b(self):
        print("checking --limits on N+ 21.5 and 19.5 um from its tie")
        for far_end, code, verdict in ((21.0, 1, "missed"), (19.0, 0, "met")):
            sketch = Sketch(tied=False)
            self.tied_strip(sketch, far_end)
            done = self.limits(sketch)
            self.assertEqual(done.returncode, code, done.stdout)
            self.assertIn(f"LU.b: {far_end + 0.5:.3f} um, at most 20: {verdict}", done.stdout)

    def test_metal1_slack_below_zero_misses(self):
        print("checking --limits on Metal1 slack of -0.02 and +0.03 um")
        for gap, code, verdict in ((0.20, 1, "missed"), (0.25, 0, "met")):
            sketch = Sketch()
            SpacingTest.metal1_pair(None, sketch, 0, gap)
            done = self.limits(sketch)
            self.assertEqual(done.returncode, code, done.stdout)
            self.assertIn(f"wide spacing: slack {gap - 0.22:.3f} um, at least 0: {verdict}", done.stdout)

    def test_no_wide_line_is_said(self):
        print("checking --limits with no wide line")
        done = self.limits(Sketch())
        self.assertEqual(done.returncode, 0, done.stdout)
        self.assertIn("no wide line, so no spacing was judged", done.stdout)


class InputTest(RulesCase):

    def test_missing_file_fails(self):
        print("checking that a missing file fails")
        self.assertIn("no such file", self.fails(Path(self.folder.name) / "absent.gds"))

    def test_garbled_file_fails(self):
        print("checking that a garbled file fails")
        self.assertIn("not a readable layout", self.fails(CASES / "layout_rules_garbled.txt"))

    def test_truncated_and_empty_files_fail(self):
        print("checking that a cut-off stream and an empty file fail")
        sketch = Sketch()
        sketch.box(METAL1, 0, 0, 5, 0.5)
        whole = sketch.write(self.folder.name).read_bytes()
        for name, data in (("truncated.gds", whole[: len(whole) // 2]), ("empty.gds", b"")):
            path = Path(self.folder.name) / name
            path.write_bytes(data)
            self.assertIn("not a readable layout", self.fails(path), name)

    def test_missing_cell_fails(self):
        print("checking that an unknown top cell fails")
        path = Sketch().write(self.folder.name)
        self.assertIn("no cell named", self.fails(path, "--cell", "absent_cell"))

    def test_named_cell_is_flattened(self):
        print("checking that --cell picks a cell and reads its instances")
        sketch = Sketch(tied=False)
        child = sketch.layout.create_cell("strip")
        child.shapes(sketch.layout.layer(*ACTIV)).insert(db.DBox(0, 0, 30, 0.5))
        parent = sketch.layout.create_cell("parent")
        parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(0, 0))))
        parent.shapes(sketch.layout.layer(*ACTIV)).insert(db.DBox(-1.5, 0, -0.5, 0.5))
        parent.shapes(sketch.layout.layer(*PSD)).insert(db.DBox(-1.7, -0.2, -0.3, 0.7))
        path = sketch.write(self.folder.name)
        self.fails(path)
        done, figures = run_rules(path, "--cell", "parent")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["lu_tie_distance_um"], 30.5, delta=0.01)


if __name__ == "__main__":
    unittest.main()
