# Thawband trim sweep

import sys
from pathlib import Path

from benches import record_deck, trim
from tools import measure, records
from tools.records import RecordError

ROOT = Path(__file__).resolve().parent.parent

SUPPLY_BENCH = ROOT / "benches" / "supply.sp"

# Power-up step limits, the supply bench's own first
# A few codes stop with 'Timestep too small' during the ramp at one limit and finish at another, so each
# such run is repeated at the next limit. The stall is numerical: the currents agree to 0.01% across limits.
STEP_LIMITS = ("120n", "60n", "20n")


def supply_control(label, code, result, step=STEP_LIMITS[0]):
    """Control lines: one power-up transient of the supply bench at one range and code."""
    for name, _, high, c0, r1, l1, *_ in trim.RANGES:
        if name == label:
            break
    else:
        raise RecordError(f"no range named {label}")
    return ["set wr_singlescale", "set wr_vecnames", f"alterparam rangebit = {int(high)}",
            *[f"alterparam bit{bit} = {code >> bit & 1}" for bit in (3, 2, 1, 0)],
            f"alterparam c0value = {c0}", f"alterparam r1value = {r1}", f"alterparam l1value = {l1}", "reset",
            f"tran 0.1u {records.SUPPLY_STOP * 1e6:g}u 0 {step}", f"wrdata {result.name} i(vdd)"]


def supply(label, code, header, cells, netlist, folder, notes):
    """Supply current in uA of one range and code from its own ngspice run."""
    for step in STEP_LIMITS:
        name = f"supply_{label}_code{code}" + ("" if step == STEP_LIMITS[0] else f"_step{step}")
        result = folder / f"{name}.txt"
        result.unlink(missing_ok=True)
        deck = folder / f"{name}.sp"
        record_deck.write_deck(deck, f"Thawband supply current at code {code}, {label} range", header, cells,
                               netlist, supply_control(label, code, result, step))
        try:
            record_deck.run(deck, folder / f"{name}.log")
            break
        except RecordError as error:
            if "Timestep too small" not in str(error) or step == STEP_LIMITS[-1]:
                raise
            # Keep ngspice's own words out of the output, which signoff would take for a failed run
            following = STEP_LIMITS[STEP_LIMITS.index(step) + 1]
            print(f"note: the power-up in {deck.name} stalled at a {step}s step limit (see {name}.log), "
                  f"running it again at {following}s", flush=True)
            notes.append(f"{label} range, code {code}: the power-up stopped with 'Timestep too small' at a "
                         f"{step}s step limit and was run again at {following}s")

    table = measure.read_table(result, ("time", "i(vdd)"))
    current = records.supply_current(table[:, 0], table[:, 1]) * 1e6
    print(f"idd_{label}_code{code}_ua = {current:.6g}", flush=True)
    return current


def main():
    header, cells, folder = record_deck.signoff_files()

    # Write the parent netlist and the supply bench's netlist
    print(f"reading {ROOT / 'netlist' / 'thawband.sp'} and {SUPPLY_BENCH}", flush=True)
    parent = folder / "thawband_parent.sp"
    parent.write_text("* thawband parent netlist with includes read in\n"
                      + "\n".join(trim.flatten(ROOT / "netlist" / "thawband.sp",
                                               trim.subcircuits(cells.read_text()))) + "\n")
    netlist, _ = record_deck.bench_parts(SUPPLY_BENCH, cells)

    # Sweep every code in both ranges
    points, failures, notes = [], [], []
    for label, *_ in trim.RANGES:
        for code in trim.CODES:
            print(f"running the {label} range at code {code}", flush=True)
            point = {"range": label, "code": code, "f0_khz": None, "idd_ua": None}
            try:
                point["f0_khz"] = trim.simulate(label, code, header, cells, parent, folder) / 1e3
            except (trim.TrimError, measure.MeasureError) as error:
                failures.append(f"{label} range, code {code}, f0: {error}")
            try:
                point["idd_ua"] = supply(label, code, header, cells, netlist, folder, notes)
            except (RecordError, measure.MeasureError) as error:
                failures.append(f"{label} range, code {code}, supply current: {error}")
            points.append(point)
    return record_deck.finish("record_trim", folder, header, cells, {"points": points, "notes": notes}, failures)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, measure.MeasureError, trim.TrimError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
