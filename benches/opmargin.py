#!/usr/bin/env python3
# thawband operating-point margins

import math
import os
import sys

SUMMER = ("xmfa1", "xmfb1", "xmka1", "xmkb1", "xmca", "xmcb", "xmcna", "xmcnb")
TAILS = ("xmtn1", "xmtp1")
BRANCHES = ("xmca", "xmcb", "xmcna", "xmcnb")
SLICES = {0: 1, 1: 5}
STEPS = (1, 2, 3, 4, 5)
STEERS = (-0.1, 0.0, 0.1)


class MarginError(Exception):
    pass


def finite(fields):
    values = tuple(float(field) for field in fields)
    if not all(math.isfinite(value) for value in values):
        raise ValueError("value is not finite")
    return values


def parse(lines):
    rows = {}
    steers = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0] not in ("oprow", "steerrow"):
            continue
        try:
            if fields[0] == "oprow":
                if len(fields) != 7:
                    raise ValueError("expected 7 fields")
                key = (int(fields[1]), int(fields[2]), fields[3])
                rows[key] = finite(fields[4:7])
            else:
                if len(fields) != 7:
                    raise ValueError("expected 7 fields")
                key = (int(fields[1]), float(fields[2]))
                steers[key] = finite(fields[3:7])
        except ValueError as error:
            raise MarginError(f"line {number}: cannot read '{line.strip()}': {error}")
    return rows, steers


def margins(rows, steers):
    results = []
    for range_hi, slices in SLICES.items():
        saturation = []
        tails = []
        ratios = []
        for step in STEPS:
            for device in SUMMER + TAILS:
                if (range_hi, step, device) not in rows:
                    raise MarginError(f"no operating point for {device}, range {range_hi}, step {step}")
            tail_current = rows[(range_hi, step, "xmtn1")][2] * slices
            if tail_current <= 0:
                raise MarginError(f"tail current is {tail_current} A in range {range_hi}, step {step}")
            for device in SUMMER:
                vds, vdsat, _ = rows[(range_hi, step, device)]
                saturation.append(vds - vdsat)
            for device in TAILS:
                vds, vdsat, _ = rows[(range_hi, step, device)]
                tails.append(vds - vdsat)
            ratios.append(min(rows[(range_hi, step, device)][2] for device in BRANCHES) / tail_current)
        for steer in STEERS:
            if (range_hi, steer) not in steers:
                raise MarginError(f"no steered point at {steer} V in range {range_hi}")
        idle = min(steers[(range_hi, 0.0)])
        if idle <= 0:
            raise MarginError(f"idle branch current is {idle} A in range {range_hi}")
        steered = min(min(steers[(range_hi, steer)]) for steer in STEERS)
        results.append({
            "range_hi": range_hi,
            "sat_margin_mv": 1000 * min(saturation),
            "tail_margin_mv": 1000 * min(tails),
            "summer_ratio": min(ratios),
            "branch_min_pct": 100 * steered / idle,
        })
    return results


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as log:
            rows, steers = parse(log.readlines())
        results = margins(rows, steers)
    except (OSError, MarginError) as error:
        print(f"opmargin: {error}", file=sys.stderr)
        return 1
    for result in results:
        for name in ("sat_margin_mv", "tail_margin_mv", "summer_ratio", "branch_min_pct"):
            print(f"{name} = {result[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
