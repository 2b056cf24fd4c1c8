# Thawband response record

import sys
from pathlib import Path

import numpy as np

from benches import record_deck
from tools import measure
from tools.records import RecordError

ROOT = Path(__file__).resolve().parent.parent

AC_BENCH = ROOT / "benches" / "ac.sp"
START, STOP = "1k", "2meg"
FILES = {"40k": "ac_40k.txt", "200k": "ac_200k.txt"}


def main():
    header, cells, folder = record_deck.signoff_files()

    # Widen the ac bench's sweeps in both ranges
    print(f"reading {AC_BENCH}", flush=True)
    netlist, control = record_deck.bench_parts(AC_BENCH, cells)
    control, count = record_deck.resweep(control, START, STOP)
    if count != len(FILES):
        raise RecordError(f"{AC_BENCH.name}: expected {len(FILES)} ac sweeps, found {count}")
    for name in FILES.values():
        (folder / name).unlink(missing_ok=True)
    deck = folder / "record_response.sp"
    record_deck.write_deck(deck, f"Thawband ac response from {START} to {STOP}", header, cells, netlist, control)
    print(f"running {deck.name}", flush=True)

    # Keep each range's magnitude with its peak figures
    failures, ranges = [], {}
    try:
        record_deck.run(deck, folder / "record_response.log")
    except RecordError as error:
        failures.append(str(error))
    for label, name in FILES.items():
        if failures:
            break
        try:
            freq, h = measure.read_ac(folder / name)
            found = measure.peak(freq, h)
        except measure.MeasureError as error:
            failures.append(f"{label} range: {error}")
            continue
        print(f"f0_{label}_khz = {found.f0 / 1e3:.6g}", flush=True)
        print(f"q_{label} = {found.q:.6g}", flush=True)
        print(f"gain_{label}_db = {found.gain_db:.6g}", flush=True)
        ranges[label] = {"f0_khz": found.f0 / 1e3, "q": found.q, "gain_db": found.gain_db,
                         "frequency_hz": freq.tolist(), "magnitude_db": (20 * np.log10(np.abs(h))).tolist()}
    return record_deck.finish("record_response", folder, header, cells, {"ranges": ranges}, failures)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
