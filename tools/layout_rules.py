#!/usr/bin/env python3
# Thawband latch-up and wide-metal figures

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# SG13G2 layers as (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width: float
    run: float
    space: float


# Wide-line spacing rules, all lengths in um
# A line is wide where it is strictly wider than width, and a pair counts where
# the facing edges run alongside each other for strictly more than run.
SPACING_RULES = (
    SpacingRule("M1.e", "metal1", 0.3, 1.0, 0.22),
    SpacingRule("M1.f", "metal1", 10.0, 10.0, 0.6),
    *(SpacingRule(f"M{n}.e", f"metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)),
    *(SpacingRule(f"M{n}.f", f"metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)),
    SpacingRule("TM2.bR", "topmetal2", 5.0, 50.0, 5.0),
)

# Limits that --limits holds the figures to
LU_B_MAX_UM = 20.0
SLACK_MIN_UM = 0.0

# Neighbours are searched up to this far beyond the required space, so a
# slack is never printed above this value.
SLACK_CAP_UM = 1.0

# Ties are grown by an inscribed 256-gon, so the distance reads at most 0.01% long
CIRCLE_POINTS = 256

EPILOG = f"""\
figures on stdout:
  lu_tie_distance_um              largest distance from any point of N+ Activ
                                  outside NWell to the nearest pSD tie (LU.b)
  wide_lines_LAYER                wide lines on LAYER
  wide_spacing_slack_LAYER_um     smallest space minus required space on LAYER
  wide_lines                      wide lines on every layer together
  wide_spacing_slack_um           smallest slack over every layer

A slack is capped at +{SLACK_CAP_UM:g} um, the figure for a wide line with no neighbour
within that margin. Where a layer has no wide line, its slack line is left out,
and where no layer has one, wide_spacing_slack_um is left out as well and
wide_lines reads 0.
"""


class RuleError(Exception):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


# Read and flatten

def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({error})") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell named {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise RuleError(f"{path}: give --cell, the top cells are {names}")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# LU.b

def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def farthest_from_ties(nplus, ties):
    """Largest distance in dbu from a point of nplus to the nearest tie, and where it is."""
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(1.001 * math.hypot(box.width(), box.height())) + 1

    # Bisect on the radius that ties must grow by to cover every N+ point
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - ties.minkowski_sum(circle(middle))).is_empty():
            high = middle
        else:
            low = middle

    left = nplus - ties.minkowski_sum(circle(low)) if low else nplus
    return high, left.bbox().center()


def measure_latchup(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)

    # Derive N+ and ties in PWell
    pwell = db.Region(cell.bbox()) - shapes(layout, cell, PWELL_BLOCK) - shapes(layout, cell, NWELL)
    nplus = (activ - psd - shapes(layout, cell, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    progress(f"LU.b: {nplus.count()} N+ areas and {ties.count()} ties outside NWell")

    if nplus.is_empty():
        raise RuleError("no N+ Activ outside NWell, so LU.b cannot be measured")
    if ties.is_empty():
        raise RuleError("N+ Activ outside NWell has no pSD substrate tie")

    distance, where = farthest_from_ties(nplus, ties)
    distance *= layout.dbu
    spot = where.to_dtype(layout.dbu)
    progress(f"LU.b: farthest N+ point near ({spot.x:.3f}, {spot.y:.3f}) is {distance:.3f} um from a tie")
    return distance


# Wide-metal spacing

def wide_slack(layout, metal, rule, excluded):
    """Count of wide lines and the smallest space minus required space, in um."""
    dbu = layout.dbu
    half_width = round(rule.width / 2 / dbu)
    required = round(rule.space / dbu)

    # Open by half the width to keep only the parts wider than the limit
    wide = (metal - excluded).sized(-half_width).sized(half_width).merged()
    if wide.is_empty():
        return 0, None

    # Measure metal against wide lines, then wide lines against each other
    # The second check is needed because the wide copy of a line shields its
    # own metal edge, so the first check misses every pair of two wide lines.
    reach = required + round(SLACK_CAP_UM / dbu)
    run = round(rule.run / dbu) + 1
    pairs = metal.separation_check(wide, reach, False, db.Region.Euclidian, None, run, None)
    pairs += wide.space_check(reach, False, db.Region.Euclidian, None, run, None)
    if pairs.is_empty():
        progress(f"{rule.name}: {wide.count()} wide lines, no neighbour within the margin")
        return wide.count(), SLACK_CAP_UM

    worst = min(pairs.each(), key=lambda pair: pair.distance())
    slack = (worst.distance() - required) * dbu
    spot = worst.bbox().center().to_dtype(dbu)
    progress(f"{rule.name}: {wide.count()} wide lines, {pairs.count()} pairs, "
             f"worst space {worst.distance() * dbu:.3f} um near ({spot.x:.3f}, {spot.y:.3f})")
    return wide.count(), slack


def measure_spacing(layout, cell):
    inductor = shapes(layout, cell, IND)
    figures = {}
    for layer, pair in METALS.items():
        metal = shapes(layout, cell, pair)
        excluded = inductor if layer == "topmetal2" else db.Region()
        counts, slacks = [], []
        for rule in (rule for rule in SPACING_RULES if rule.layer == layer):
            count, slack = wide_slack(layout, metal, rule, excluded)
            counts.append(count)
            if slack is not None:
                slacks.append(slack)
        figures[layer] = (max(counts), min(slacks) if slacks else None)
        if not slacks:
            progress(f"{layer}: no wide line, no slack given")
    return figures


# Report figures

def show(name, value):
    print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def main(arguments):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing of a layout.",
                                     epilog=EPILOG, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", help="top cell, needed when the file has more than one")
    parser.add_argument("--limits", action="store_true",
                        help=f"exit 1 unless LU.b is at most {LU_B_MAX_UM:g} um and every wide-line slack "
                             f"at least {SLACK_MIN_UM:g} um")
    options = parser.parse_args(arguments)

    try:
        progress(f"reading {options.gds}")
        layout, cell = load(options.gds, options.cell)
        progress(f"measuring cell {cell.name}")
        distance = measure_latchup(layout, cell)
        spacing = measure_spacing(layout, cell)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    show("lu_tie_distance_um", distance)
    for layer, (count, slack) in spacing.items():
        show(f"wide_lines_{layer}", count)
        if slack is not None:
            show(f"wide_spacing_slack_{layer}_um", slack)

    slacks = [slack for _, slack in spacing.values() if slack is not None]
    show("wide_lines", sum(count for count, _ in spacing.values()))
    if slacks:
        show("wide_spacing_slack_um", min(slacks))
    else:
        progress("no wide line on Metal1 to Metal5 or TopMetal2, wide_spacing_slack_um is not given")
    if options.limits:
        return judge(distance, min(slacks) if slacks else None)
    return 0


def judge(distance, slack):
    """Print each figure against its limit, and 1 if one misses."""
    missed = distance > LU_B_MAX_UM
    print(f"LU.b: {distance:.3f} um, at most {LU_B_MAX_UM:g}: {'missed' if missed else 'met'}", flush=True)
    if slack is None:
        print("wide spacing: no wide line, so no spacing was judged", flush=True)
    else:
        missed_space = slack < SLACK_MIN_UM
        print(f"wide spacing: slack {slack:.3f} um, at least {SLACK_MIN_UM:g}: "
              f"{'missed' if missed_space else 'met'}", flush=True)
        missed = missed or missed_space
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
