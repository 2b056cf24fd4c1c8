# Thawband notch response record

import sys
from pathlib import Path

import numpy as np

from benches import record_deck
from tools import measure
from tools.records import RecordError

ROOT = Path(__file__).resolve().parent.parent

NOTCH_BENCH = ROOT / "benches" / "notch.sp"
LABELS = ("40k", "200k")
NEAR_NOTCH = 0.03


def main():
    header, cells, folder = record_deck.signoff_files()

    # Run the notch bench as it is: a wide and a fine sweep in each range
    print(f"reading {NOTCH_BENCH}", flush=True)
    netlist, control = record_deck.bench_parts(NOTCH_BENCH, cells)
    for label in LABELS:
        for sweep in ("wide", "fine"):
            (folder / f"notch_{label}_{sweep}.txt").unlink(missing_ok=True)
    deck = folder / "record_notch.sp"
    record_deck.write_deck(deck, "Thawband notch response", header, cells, netlist, control)
    print(f"running {deck.name}", flush=True)

    # Keep each range's sweeps of notch and bp with the notch figures
    failures, ranges = [], {}
    try:
        record_deck.run(deck, folder / "record_notch.log")
    except RecordError as error:
        failures.append(str(error))
    for label in LABELS:
        if failures:
            break
        try:
            freq, bp, notch = measure.read_notch(folder / f"notch_{label}_wide.txt")
            fine_freq, fine_bp, fine_notch = measure.read_notch(folder / f"notch_{label}_fine.txt")
            found = measure.notch(freq, notch, fine_freq, fine_bp, fine_notch)
        except measure.MeasureError as error:
            failures.append(f"{label} range: {error}")
            continue
        print(f"depth_{label}_db = {found.depth_db:.6g}", flush=True)
        if found.f_min is None:
            failures.append(f"{label} range: the notch has no null inside the fine sweep")
            continue
        print(f"shift_{label}_pct = {found.shift_pct:.6g}", flush=True)
        # The fine sweep's points within 3% of the notch join the wide sweep's, so that the
        # curve shows the notch's floor.
        near = np.abs(fine_freq / found.f_min - 1) <= NEAR_NOTCH
        grid, first = np.unique(np.concatenate((freq, fine_freq[near])), return_index=True)
        notch_all = np.concatenate((notch, fine_notch[near]))[first]
        bp_all = np.concatenate((bp, fine_bp[near]))[first]
        ranges[label] = {"f0_khz": found.f0 / 1e3, "notch_khz": found.f_min / 1e3, "depth_db": found.depth_db,
                         "frequency_hz": grid.tolist(), "notch_db": (20 * np.log10(np.abs(notch_all))).tolist(),
                         "bp_db": (20 * np.log10(np.abs(bp_all))).tolist()}
    return record_deck.finish("record_notch", folder, header, cells, {"ranges": ranges}, failures)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
