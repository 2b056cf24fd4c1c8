# Thawband supply and vcm rejection

import sys
from pathlib import Path

from benches import record_deck, trim
from tools import measure, records
from tools.records import RecordError

ROOT = Path(__file__).resolve().parent.parent

AC_BENCH = ROOT / "benches" / "ac.sp"
POINTS_PER_DECADE = 100

# Each run drives one source and reads bp against that source's own node
SOURCES = {"signal": ("vsig", "v(in)"), "vdd": ("vdd", "v(vdd)"), "vcm": ("vmid", "v(mid)")}


def control():
    """Control lines: in each range, one ac sweep with the signal, one with vdd and one with the vcm source driven."""
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for label, _, high, c0, r1, l1, cm, start, stop in trim.RANGES:
        lines += [f"alter erange gain = {int(high)}", f"alter c0 = {c0}", f"alter r1 = {r1}", f"alter l1 = {l1}",
                  f"alter cm = {cm}"]
        for driven, (_, node) in SOURCES.items():
            lines += [f"alter @{source}[acmag] = {int(name == driven)}" for name, (source, _) in SOURCES.items()]
            lines += [f"ac dec {POINTS_PER_DECADE} {start} {stop}",
                      f"wrdata rejection_{label}_{driven}.txt v(bp) {node}"]
    return lines


def main():
    header, cells, folder = record_deck.signoff_files()

    # Take the ac bench's netlist at code 8
    print(f"reading {AC_BENCH}", flush=True)
    netlist, _ = record_deck.bench_parts(AC_BENCH, cells)
    for label, *_ in trim.RANGES:
        for driven in SOURCES:
            (folder / f"rejection_{label}_{driven}.txt").unlink(missing_ok=True)
    deck = folder / "record_rejection.sp"
    record_deck.write_deck(deck, "Thawband rejection of vdd and vcm at f0", header, cells, netlist, control())
    print(f"running {deck.name}", flush=True)

    # Compare each disturbance with the signal at f0
    failures, points = [], []
    try:
        record_deck.run(deck, folder / "record_rejection.log")
    except RecordError as error:
        failures.append(str(error))
    for label, *_ in trim.RANGES:
        if failures:
            break
        try:
            sweeps = {driven: records.read_ratio(folder / f"rejection_{label}_{driven}.txt", "v(bp)", node)
                      for driven, (_, node) in SOURCES.items()}
            freq, signal = sweeps["signal"]
            point = {"range": label}
            for driven, figure in (("vdd", "psrr_db"), ("vcm", "vcm_rejection_db")):
                other, disturbance = sweeps[driven]
                if other.shape != freq.shape or not (abs(other / freq - 1) < 1e-6).all():
                    raise RecordError(f"the {driven} sweep is not on the signal sweep's grid")
                f0, gain, leak, ratio = records.rejection(freq, signal, disturbance)
                point.update({"f0_khz": f0 / 1e3, "gain_db": gain, f"{driven}_gain_db": leak, figure: ratio})
        except (RecordError, measure.MeasureError) as error:
            failures.append(f"{label} range: {error}")
            continue
        for name, unit in (("f0", "khz"), ("gain", "db"), ("vdd_gain", "db"), ("psrr", "db"), ("vcm_gain", "db"),
                           ("vcm_rejection", "db")):
            print(f"{name}_{label}_{unit} = {point[f'{name}_{unit}']:.6g}", flush=True)
        points.append(point)
    return record_deck.finish("record_rejection", folder, header, cells, {"points": points}, failures)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
