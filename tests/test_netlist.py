# Tests of the IP's netlist view

import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist"


def includes(path):
    return [line.split()[1] for line in path.read_text().splitlines() if line.lower().startswith(".include")]


class IncludeTest(unittest.TestCase):

    def test_top_includes_every_cell(self):
        print("checking that netlist/thawband.sp includes every signed-off cell, so a deck needs it alone")
        config = tomllib.loads((ROOT / "signoff" / "thawband.toml").read_text())
        cells = config["library"]["cells"]
        found = includes(NETLIST / "thawband.sp")
        for cell in cells:
            self.assertIn(f"{cell}.sp", found, cell)

    def test_included_files_exist_and_define_their_cell(self):
        print("checking that each included file exists and defines the subcircuit of its name")
        for name in includes(NETLIST / "thawband.sp"):
            path = NETLIST / name
            self.assertTrue(path.is_file(), name)
            self.assertIn(f".subckt {path.stem} ", path.read_text(), name)


if __name__ == "__main__":
    unittest.main()
