# Thawband noise contributors by device group

import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

# the unit OTA's devices by name, without the slice number
OTA_GROUPS = {
    "xmna": "pair_n", "xmnb": "pair_n",
    "xmpa": "pair_p", "xmpb": "pair_p",
    "xmtn": "tail", "xmtp": "tail",
    "xmfa": "fold", "xmfb": "fold",
    "xmka": "mirror", "xmkb": "mirror",
    "xmca": "cascode", "xmcb": "cascode", "xmcna": "cascode", "xmcnb": "cascode",
    "xmsn": "switch", "xmsp": "switch", "xmsfa": "switch", "xmsfb": "switch",
    "xmgp": "switch", "xmgd": "switch",
}
# transistor noise parts, and resistor parts, whose names hold spaces
PARTS = ("flicker", "ibd", "ibs", "idid", "ididedge", "igd", "igig", "igs", "rbulk",
         "rdrain", "rgate", "rjund", "rjuns", "rsource", "rwell")
PART = re.compile(r"(.*?)_(" + "|".join(PARTS) + r"|[\w ]+ [\w/ ]+)$")
FLICKER_PARTS = ("flicker", "body 1/f noise")
DEVICE = re.compile(r"onoise_\w\.xdut\.(\w+)(?:\.(\w+))?\.\w+$")
SUM_TOLERANCE = 0.02


class GroupError(Exception):
    pass


def group_of(instance, device):
    device = device or ""
    if instance == "xbias":
        return "bias"
    if instance == "xctrl":
        return "range_buffer"
    if instance.startswith("xr"):
        return "resistors"
    if instance.startswith("xc"):
        return "capacitors"
    group = OTA_GROUPS.get(re.sub(r"\d+$", "", device))
    if group is None:
        raise GroupError(f"{instance}.{device} is no device of the OTA schematic; an extracted OTA loses the names")
    return group


def read(path):
    """Name and value of every 'name = value' line of a noise1 'print all'."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise GroupError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if " = " not in line:
            raise GroupError(f"{path}:{number}: not a 'name = value' line")
        name, value = (part.strip() for part in line.split(" = ", 1))
        try:
            number_value = float(value)
        except ValueError:
            raise GroupError(f"{path}:{number}: {value!r} is not a number") from None
        if not math.isfinite(number_value) or number_value < 0:
            raise GroupError(f"{path}:{number}: {name} is {value}")
        values.setdefault(name, []).append(number_value)
    return values


def shares(values):
    """Share of the output noise power of each group, and of its flicker part, in %."""
    if "frequency" not in values or "onoise_spectrum" not in values:
        raise GroupError("frequency or onoise_spectrum is missing")
    if len(values["frequency"]) != 1:
        raise GroupError("more than one frequency: run the noise analysis at one point")
    total = values["onoise_spectrum"][0] ** 2
    if total <= 0:
        raise GroupError("the total output noise is zero")
    power = defaultdict(float)
    flicker = defaultdict(float)
    for name, found in values.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        part = PART.match(name)
        base = part.group(1) if part else name
        device = DEVICE.match(base)
        if device:
            group = group_of(*device.groups())
        elif re.fullmatch(r"onoise_\w+", base):
            group = "bench"
        else:
            raise GroupError(f"{name} is not a device of the filter or the bench")
        # densities add as squares
        if part:
            if part.group(2) in FLICKER_PARTS:
                flicker[group] += sum(value * value for value in found)
            continue
        power[group] += sum(value * value for value in found)
    counted = sum(power.values())
    if abs(counted / total - 1) > SUM_TOLERANCE:
        raise GroupError(f"the devices add up to {100 * counted / total:.1f}% of the total")
    return ({group: 100 * value / total for group, value in power.items()},
            {group: 100 * flicker[group] / total for group in power})


def main(arguments):
    if len(arguments) > 1:
        path = Path(arguments[1])
    else:
        path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise_groups.txt"
    try:
        values = read(path)
        power, flicker = shares(values)
    except GroupError as error:
        print(f"noise_groups: {error}", file=sys.stderr)
        return 1
    print(f"noise_f0_khz = {values['frequency'][0] / 1e3:.4g}")
    for group, share in sorted(power.items(), key=lambda item: -item[1]):
        print(f"share_{group}_pct = {share:.2f}")
        print(f"flicker_{group}_pct = {flicker[group]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
