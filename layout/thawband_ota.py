#!/usr/bin/env python3
# Thawband unit OTA layout

import os
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
OUTPUT = BUILD / "gds" / "thawband_ota.gds"
TOP = "thawband_ota"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_KLAYOUT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
PSD = (14, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)

# placement and routing, um
DEVICE_GAP = 0.6
GROUP_GAP = 1.5
FIRST_TRACK = 1.0
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
TAP_CLEARANCE = 0.9
WELL_GAP = 1.6
WELL_MARGIN = 1.0
SPINE_PITCH = 0.8
SPINE_WIDTH = 0.3
NECK_WIDTH = 0.6
TAP_HEIGHT = {"vss": 0.78, "vdd": 1.0}

PORTS = ["inp", "inn", "out", "ntail", "ptail", "pfold", "ncas", "pcas", "range_hi", "range_lo", "vdd", "vss"]

# Both pairs, mirrored about the centre: D A5 B5 A3 B3 A1 B1 | B1 A1 B2 A2 B4 A4 D.
# Slice 1 is drawn as two half-width fingers (ng=2 in the netlist) so that it has a centroid of its own.
PAIR_ORDER = [("a", 5), ("b", 5), ("a", 3), ("b", 3), ("a", 1), ("b", 1),
              ("b", 1), ("a", 1), ("b", 2), ("a", 2), ("b", 4), ("a", 4)]

# folding units, mirror units and folding switches in ABBA order, slice 1 in the middle
UNIT_ORDER = [("a", 2), ("b", 2), ("b", 3), ("a", 3), ("a", 1), ("b", 1), ("b", 4), ("a", 4), ("a", 5), ("b", 5)]

# tails and drain switches, slice 1 in the middle
TAIL_ORDER = [2, 3, 1, 4, 5]

VARIANTS = {
    "n_pair": ("nmosHV", {"w": "1.8u", "l": "8u", "ng": "1"}),
    "n_pair_half": ("nmosHV", {"w": "0.9u", "l": "8u", "ng": "1"}),
    "n_mirror": ("nmosHV", {"w": "0.5u", "l": "8u", "ng": "1"}),
    "n_tail": ("nmosHV", {"w": "2u", "l": "4u", "ng": "1"}),
    "n_switch": ("nmosHV", {"w": "2u", "l": "0.45u", "ng": "1"}),
    "n_gate_pass": ("nmosHV", {"w": "1u", "l": "0.45u", "ng": "1"}),
    "n_gate_pull": ("nmosHV", {"w": "0.5u", "l": "0.45u", "ng": "1"}),
    "n_cascode": ("nmosHV", {"w": "3u", "l": "1u", "ng": "1"}),
    "p_pair": ("pmosHV", {"w": "4.5u", "l": "8u", "ng": "1"}),
    "p_pair_half": ("pmosHV", {"w": "2.25u", "l": "8u", "ng": "1"}),
    "p_fold": ("pmosHV", {"w": "2u", "l": "8u", "ng": "1"}),
    "p_tail": ("pmosHV", {"w": "6u", "l": "4u", "ng": "1"}),
    "p_switch": ("pmosHV", {"w": "4u", "l": "0.4u", "ng": "1"}),
    "p_cascode": ("pmosHV", {"w": "8u", "l": "1u", "ng": "1"}),
}

# The kit's KLayout Python runs this step, which draws one PCell, flattened, into a GDS of its own.
PCELL_STEP = r"""
import os, sys
import klayout.db as db
root, name, pcell, path = sys.argv[1:5]
sys.path[:0] = [os.path.join(root, "python"), os.path.join(root, "python", "pycell4klayout-api", "source", "python")]
technology = db.Technology.create_technology("sg13g2")
technology.load(os.path.join(root, "tech", "sg13g2.lyt"))
import sg13g2_pycell_lib
layout = db.Layout()
layout.technology_name = "sg13g2"
device = layout.create_cell(pcell, "SG13_dev", dict(pair.split("=", 1) for pair in sys.argv[5:]))
if device is None:
    sys.exit("no PCell " + pcell)
top = layout.create_cell(name)
top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
top.flatten(True)
options = db.SaveLayoutOptions()
options.write_context_info = False
options.add_cell(top.cell_index())
layout.write(path, options)
"""


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def via(cell, layer, x, y):
    box(cell, layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


class Variant:
    def __init__(self, cell):
        self.cell = cell
        active = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == ACTIV]
        self.width = max(b[1][0] for b in active)
        self.height = max(b[1][1] for b in active)
        poly = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == GATPOLY]
        if poly:
            (self.gate_x0, self.poly_y0), (self.gate_x1, _) = poly[0]
        metal = sorted((p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == METAL1),
                       key=lambda b: b[0][0])
        self.source_x = (metal[0][0][0] + metal[0][1][0]) / 2
        self.drain_x = (metal[-1][0][0] + metal[-1][1][0]) / 2
        self.metal_top = max(b[1][1] for b in metal)


def generate_variants(specs):
    BUILD.mkdir(exist_ok=True)
    variants = {}
    with tempfile.TemporaryDirectory(prefix="pcells_", dir=BUILD) as folder:
        for name, (pcell, params) in specs.items():
            path = Path(folder) / f"{name}.gds"
            arguments = [f"{key}={value}" for key, value in params.items()]
            print(f"layout: PCell {name}: {pcell} {' '.join(arguments)}", flush=True)
            result = subprocess.run(
                [PYTHON_EXE, "-c", PCELL_STEP, str(KIT_KLAYOUT), name, pcell, str(path), *arguments],
                env=dict(os.environ, KLAYOUT_PATH=str(KIT_KLAYOUT)), capture_output=True, text=True)
            if result.returncode != 0 or not path.exists():
                sys.exit(f"layout: PCell {name} failed\n{result.stdout}{result.stderr}")
            cell = next(c for c in gdstk.read_gds(str(path)).cells if c.name == name)
            # Drop the PCells' pin shapes and labels, because Magic would take them as net names inside the OTA.
            cell.remove(*[p for p in cell.polygons if p.datatype == 2], *cell.labels)
            variants[name] = Variant(cell)
    return variants


class Device:
    def __init__(self, name, variant, drain, gate, source, flip=False):
        self.name = name
        self.variant = variant
        self.nets = {"drain": drain, "gate": gate, "source": source}
        self.flip = flip


def dummy(variant, rail, flip=False):
    return Device("dummy", variant, rail, rail, rail, flip)


def slice_node(prefix, k):
    return prefix + ("1" if k == 1 else "2")


class Row:
    """Devices with their gates below and their sources and drains above, in the row's own frame.

    Terminals on the row's own rail run straight to the tap strip beside them. Every other net
    gets a Metal2 track in the channel on its side.
    """

    def __init__(self, name, groups, variants, rail):
        self.name = name
        self.variants = variants
        self.rail = rail
        self.placed = []
        x = 0.0
        for group in groups:
            for device in group:
                self.placed.append((x, device))
                x += variants[device.variant].width + DEVICE_GAP
            x += GROUP_GAP - DEVICE_GAP
        self.length = x - GROUP_GAP
        self.device_height = max(variants[device.variant].height for _, device in self.placed)

        gate_nets, side_nets = [], []
        for _, device in self.placed:
            for key, nets in (("gate", gate_nets), ("source", side_nets), ("drain", side_nets)):
                net = device.nets[key]
                if net != rail and net not in nets:
                    nets.append(net)
        self.gate_tracks = {net: -(FIRST_TRACK + TRACK_PITCH * i) for i, net in enumerate(gate_nets)}
        self.side_tracks = {net: self.device_height + FIRST_TRACK + TRACK_PITCH * i for i, net in enumerate(side_nets)}
        self.bottom = min([-FIRST_TRACK, *self.gate_tracks.values()]) - 0.2
        self.top = max([self.device_height + FIRST_TRACK, *self.side_tracks.values()]) + 0.2
        tap_middle = TAP_CLEARANCE + TAP_HEIGHT[rail] / 2
        self.gate_tap = self.bottom - tap_middle
        self.side_tap = self.top + tap_middle

    def place(self, cell, x_offset, y_offset, upward):
        """Draw the row with its frame origin at (x_offset, y_offset), mirrored in y unless upward."""
        self.cell = cell
        self.x_offset = x_offset
        self.y_offset = y_offset
        self.sign = 1 if upward else -1
        extent = {}

        for x, device in self.placed:
            variant = self.variants[device.variant]
            self.reference(variant, x, device.flip)

            # run sources and drains up to their tracks or the tap
            for key in ("source", "drain"):
                local = variant.source_x if key == "source" else variant.drain_x
                column = x + (variant.width - local if device.flip else local)
                net = device.nets[key]
                end = self.side_tap if net == self.rail else self.side_tracks[net]
                self.rect(METAL1, column - 0.08, variant.metal_top - 0.05, column + 0.08, end)
                if net != self.rail:
                    self.rect(METAL1, column - 0.15, end - 0.15, column + 0.15, end + 0.15)
                    self.via(VIA1, column, end)
                    extent.setdefault(net, []).append(column)

            # contact the gate at its track, or at the first track on the way down to the tap
            centre = x + (variant.gate_x0 + variant.gate_x1) / 2
            net = device.nets["gate"]
            contact = -FIRST_TRACK if net == self.rail else self.gate_tracks[net]
            width = min(NECK_WIDTH, variant.gate_x1 - variant.gate_x0)
            self.rect(GATPOLY, centre - width / 2, contact - 0.2, centre + width / 2, variant.poly_y0 + 0.1)
            self.rect(CONT, centre - 0.08, contact - 0.08, centre + 0.08, contact + 0.08)
            self.rect(METAL1, centre - 0.16, contact - 0.16, centre + 0.16, contact + 0.16)
            if net == self.rail:
                self.rect(METAL1, centre - 0.08, contact, centre + 0.08, self.gate_tap)
            else:
                self.via(VIA1, centre, contact)
                extent.setdefault(("gate", net), []).append(centre)

        if self.rail == "vdd":
            self.rect(PSD, -0.3, -0.45, self.length + 0.3, self.device_height + 0.45)

        # collect the tracks in global coordinates as [left, right, y]
        self.tracks = {}
        for key, xs in extent.items():
            gate = isinstance(key, tuple)
            net = key[1] if gate else key
            y = self.gate_tracks[net] if gate else self.side_tracks[net]
            self.tracks.setdefault(net, []).append([x_offset + min(xs), x_offset + max(xs), self.global_y(y)])

    def global_y(self, y):
        return self.y_offset + self.sign * y

    def rect(self, layer, x0, y0, x1, y1):
        box(self.cell, layer, self.x_offset + x0, self.global_y(y0), self.x_offset + x1, self.global_y(y1))

    def via(self, layer, x, y):
        via(self.cell, layer, self.x_offset + x, self.global_y(y))

    def reference(self, variant, x, flip):
        # A flip in x is a half turn plus a reflection, and the row's own flip in y adds another reflection.
        mirror = flip == (self.sign > 0)
        rotation = 3.141592653589793 if flip else 0.0
        origin = (snap(self.x_offset + x + (variant.width if flip else 0.0)), snap(self.y_offset))
        self.cell.add(gdstk.Reference(variant.cell, origin, rotation=rotation, x_reflection=mirror))


def build_rows(variants):
    # list the NMOS tails, drain switches, mirror gate switches and summer cascodes
    n_tails = [dummy("n_tail", "vss", True)]
    n_tails += [Device(f"xmtn{k}", "n_tail", slice_node("tn", k), "ntail", "vss", i < 2)
                for i, k in enumerate(TAIL_ORDER)]
    n_tails += [dummy("n_tail", "vss")]
    n_switches = [Device(f"xmsn{k}", "n_switch", slice_node("sn", k), "vdd" if k == 1 else "range_hi",
                         slice_node("tn", k)) for k in TAIL_ORDER]
    gate_switches = []
    for k in (2, 3, 4, 5):
        gate_switches.append(Device(f"xmgp{k}", "n_gate_pass", "mg2", "range_hi", "cl"))
        gate_switches.append(Device(f"xmgd{k}", "n_gate_pull", "mg2", "range_lo", "vss"))
    n_cascodes = [dummy("n_cascode", "vss", True), Device("xmcna", "n_cascode", "cl", "ncas", "ma", True),
                  Device("xmcnb", "n_cascode", "out", "ncas", "mb"), dummy("n_cascode", "vss")]

    # list the mirror units
    mirror = [dummy("n_mirror", "vss", True)]
    mirror += [Device(f"xmk{side}{k}", "n_mirror", "m" + side, "cl" if k == 1 else "mg2", "vss", i < 5)
               for i, (side, k) in enumerate(UNIT_ORDER)]
    mirror += [dummy("n_mirror", "vss")]

    # list the input pairs
    def pair(kind, drains, source, rail):
        row = [dummy(f"{kind}_pair", rail, True)]
        for i, (side, k) in enumerate(PAIR_ORDER):
            variant = f"{kind}_pair_half" if k == 1 else f"{kind}_pair"
            gate = "inp" if side == "a" else "inn"
            row.append(Device(f"xm{kind}{side}{k}", variant, drains[side], gate, slice_node(source, k), i < 6))
        return row + [dummy(f"{kind}_pair", rail)]

    n_pair = pair("n", {"a": "fa", "b": "fb"}, "sn", "vss")
    p_pair = pair("p", {"a": "ma", "b": "mb"}, "sp", "vdd")

    # list the folding units
    fold = [dummy("p_fold", "vdd", True)]
    fold += [Device(f"xmf{side}{k}", "p_fold", slice_node("q" + side, k), "pfold", "vdd", i < 5)
             for i, (side, k) in enumerate(UNIT_ORDER)]
    fold += [dummy("p_fold", "vdd")]

    # list the PMOS tails, drain switches, folding switches and summer cascodes
    p_tails = [dummy("p_tail", "vdd", True)]
    p_tails += [Device(f"xmtp{k}", "p_tail", slice_node("tp", k), "ptail", "vdd", i < 2)
                for i, k in enumerate(TAIL_ORDER)]
    p_tails += [dummy("p_tail", "vdd")]
    p_switches = [Device(f"xmsp{k}", "p_switch", slice_node("sp", k), "vss" if k == 1 else "range_lo",
                         slice_node("tp", k)) for k in TAIL_ORDER]
    fold_switches = [Device(f"xmsf{side}{k}", "p_switch", "f" + side, "vss" if k == 1 else "range_lo",
                            slice_node("q" + side, k)) for side, k in UNIT_ORDER]
    p_cascodes = [dummy("p_cascode", "vdd", True), Device("xmca", "p_cascode", "cl", "pcas", "fa", True),
                  Device("xmcb", "p_cascode", "out", "pcas", "fb"), dummy("p_cascode", "vdd")]

    return [
        Row("n_tail", [n_tails, n_switches, gate_switches, n_cascodes], variants, "vss"),
        Row("mirror", [mirror], variants, "vss"),
        Row("n_pair", [n_pair], variants, "vss"),
        Row("p_pair", [p_pair], variants, "vdd"),
        Row("fold", [fold], variants, "vdd"),
        Row("p_tail", [p_tails, p_switches, fold_switches, p_cascodes], variants, "vdd"),
    ]


def main():
    # draw the device variants and list the rows
    print("layout: drawing the device variants", flush=True)
    variants = generate_variants(VARIANTS)
    rows = build_rows(variants)
    fingers = sum(1 for row in rows for _, device in row.placed if device.name != "dummy")
    dummies = sum(1 for row in rows for _, device in row.placed if device.name == "dummy")
    print(f"layout: {fingers} fingers and {dummies} dummies in {len(rows)} rows", flush=True)
    top = gdstk.Cell(TOP)

    # Stack the rows with a tap strip between each two. The pair rows face each other with their
    # gates across the well edge, so the NMOS pair is drawn mirrored in y.
    print("layout: placing rows and taps", flush=True)
    taps = []
    y = 0.0
    for row in rows:
        upward = row.name != "n_pair"
        if row.name == "p_pair":
            well_edge = y + WELL_GAP / 2
            y += WELL_GAP
        if not taps or row.name == "p_pair":
            taps.append((row.rail, y))
            y += TAP_HEIGHT[row.rail] + TAP_CLEARANCE
        origin = y - row.bottom if upward else y + row.top
        row.place(top, -row.length / 2, origin, upward)
        y += row.top - row.bottom + TAP_CLEARANCE
        taps.append((row.rail, y))
        y += TAP_HEIGHT[row.rail]
        if row.name != rows[-1].name:
            y += TAP_CLEARANCE
    height = y
    left = -max(row.length for row in rows) / 2 - 1.5
    right = -left

    # give each port, and each net that leaves its channel, a Metal3 spine
    channels = {}
    for row in rows:
        for net, tracks in row.tracks.items():
            channels.setdefault(net, []).extend(tracks)
    spine_nets = PORTS + sorted(net for net in channels if net not in PORTS and len(channels[net]) > 1)
    spines = {net: SPINE_PITCH * (i - (len(spine_nets) - 1) / 2) for i, net in enumerate(spine_nets)}
    print(f"layout: {sum(len(t) for t in channels.values())} tracks and {len(spines)} spines", flush=True)

    # draw the tap strips and join each to its rail's spine
    tap_variants = generate_variants({
        "vss": ("ptap1", {"w": f"{snap(right - left)}u", "l": f"{TAP_HEIGHT['vss']}u"}),
        "vdd": ("ntap1", {"w": f"{snap(right - left)}u", "l": f"{TAP_HEIGHT['vdd']}u"}),
    })
    for rail, y_tap in taps:
        top.add(gdstk.Reference(tap_variants[rail].cell, (snap(left), snap(y_tap))))
        x, centre = spines[rail], y_tap + TAP_HEIGHT[rail] / 2
        via(top, VIA1, x, centre)
        channels.setdefault(rail, []).append([x, x, centre])

    # run the tracks out to their spines
    for net, tracks in channels.items():
        for x0, x1, y_track in tracks:
            if net in spines:
                x0, x1 = min(x0, spines[net]), max(x1, spines[net])
                via(top, VIA2, spines[net], y_track)
            box(top, METAL2, x0 - 0.25, y_track - TRACK_WIDTH / 2, x1 + 0.25, y_track + TRACK_WIDTH / 2)

    # draw the spines, with the ports run up to the top edge and labelled there
    for net, x in spines.items():
        # A port that reaches no terminal still gets its labelled stub, so that LVS reports it.
        ys = [track[2] for track in channels.get(net, [])] or [height - 1.0]
        y0, y1 = min(ys) - 0.3, (height if net in PORTS else max(ys) + 0.3)
        box(top, METAL3, x - SPINE_WIDTH / 2, y0, x + SPINE_WIDTH / 2, y1)
        if net in PORTS:
            box(top, METAL3_PIN, x - SPINE_WIDTH / 2, y1 - 0.6, x + SPINE_WIDTH / 2, y1)
            top.add(gdstk.Label(net, (snap(x), snap(y1 - 0.3)), layer=METAL3_PIN[0], texttype=METAL3_PIN[1]))

    # cover the PMOS half with NWell and the whole cell with thick oxide
    box(top, NWELL, left - WELL_MARGIN, well_edge, right + WELL_MARGIN, height + WELL_MARGIN)
    box(top, THICK_OXIDE, left - WELL_MARGIN, -WELL_MARGIN, right + WELL_MARGIN, height + WELL_MARGIN)

    # write the GDS
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUTPUT))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"layout: {TOP} is {x1 - x0:.1f} um by {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um^2", flush=True)
    print(f"layout: wrote {OUTPUT.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
