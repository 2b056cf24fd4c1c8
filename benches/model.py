# Thawband model against the transistors

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import trim
from tools import measure

ROOT = Path(__file__).resolve().parent.parent

SOURCE = ROOT / "model" / "thawband.va"
PARENT = "thawband"
UNITS = {"gm_in": 1, "gm_q": 1, "gm_f": 2, "gm2": 2}
RANGES = (
    # label, range pin high, ac sweep start and stop as in the ac bench
    ("40k", False, "10k", "200k"),
    ("200k", True, "50k", "1meg"),
)
POINTS_PER_DECADE = 100
DEVICE_FREQUENCY = 10e3
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
CURVE_SPAN = 0.4
CURVE_STEP = 0.02
SMALLEST_VLIN = 0.01
LARGEST_VLIN = 5.0
GM_AGREEMENT = 0.2
BRANCH_AGREEMENT = 0.01

# trim law, with the specific current searched as a multiple of the code 8 reference current
NOMINAL_CODE = 8
CODES = range(16)
COMPARED_CODES = (8, 0, 15)
LAW_CODES = (0, 4, 12, 15)
LAW_AGREEMENT_PCT = 0.5
SPECIFIC_CURRENT_SPAN = (1e-3, 1e4)

# The tail line's diode in the bias generator carries the current that every NMOS tail unit copies.
REFERENCE_CURRENT = "@n.xbias.xmnt.nsg13_hv_nmos[ids]"

SOURCES = """\
* supply and common mode
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rvcm mid vcm 200

* transducer
c0 in 0 2.4n
r1 in motional1 1k noisy=0
l1 motional1 motional2 79.58m
cm motional2 sig 198.9p
vsig sig 0 dc 0 ac 1
cbp bp 0 1p
"""

TRIM_PINS = """\
* trim pins at code 8
* Each pin level is vdd times its source's gain, which alter moves.
etrim3 trim3 0 vdd 0 1
etrim2 trim2 0 vdd 0 0
etrim1 trim1 0 vdd 0 0
etrim0 trim0 0 vdd 0 0
"""

OTA_SUPPLY = """\
* supply, bias and range buffer
vdd vdd 0 {vdd}
erange range 0 vdd 0 1
xbias trim3 trim2 trim1 trim0 pd_hi pd_lo ntail ptail pfold ncas pcas vdd 0 thawband_bias
xctrl range 0 range_hi range_lo pd_hi pd_lo vdd 0 thawband_ctrl
vcm cm 0 dc {vdd/2}
""" + TRIM_PINS

BIAS_ALONE = """\
* bias generator alone
vdd vdd 0 {vdd}
xbias trim3 trim2 trim1 trim0 0 vdd ntail ptail pfold ncas pcas vdd 0 thawband_bias

* code of each written row
vcode code 0 dc 0
""" + TRIM_PINS

OTA_HELD = """\
* unit OTA with its output held at vcm
vinp inp cm dc 0 ac 0
vinn inn cm dc 0 ac 0
vout out cm dc 0 ac 0
xota inp inn out ntail ptail pfold ncas pcas range_hi range_lo vdd 0 thawband_ota
"""

OTA_LOADED = """\
* unit OTA under its integrator load
* The buffer keeps the DC loop resistor off the output.
vinp inp cm dc 0 ac 1
xota inp inn out ntail ptail pfold ncas pcas range_hi range_lo vdd 0 thawband_ota
cload out 0 {load}
efb feedback 0 out 0 1
rfb feedback inn 10meg
cfb inn 0 1
"""


NOTCH_OFF = """\
* notch summer, off, with its inputs driven from vcm
vamp amp cm dc 0 ac 0
vbp bp cm dc 0 ac 0
xnotch amp bp notch cm 0 pd_lo ntail ptail pfold ncas pcas vdd 0 thawband_notch
cnotch notch 0 1p
"""


class ModelError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: tuple
    model: str
    parameters: dict


@dataclass
class Passives:
    capacitors: dict
    zero_resistors: dict
    segments: dict
    switches: dict
    input_resistor: Device


@dataclass
class Law:
    currents: dict
    ispec: dict
    errors: dict


@dataclass
class Unit:
    gm: float
    go: float
    tau: float
    vlin: float
    cin: float
    cout: float
    phase: float
    curve_gm: float


# Read the passives of the parent netlist

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ModelError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def subcircuit_lines(text, name):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    body, inside = [], False
    for line in joined:
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif inside and first == ".ends":
            return body
        elif inside and words and not first.startswith("*"):
            body.append(words)
    raise ModelError(f"no complete .subckt {name} in the netlist")


def instance(words):
    """A subcircuit instance split into name, nodes, model and parameters."""
    plain = [index for index, word in enumerate(words) if "=" not in word]
    model_index = plain[-1]
    if model_index < 2:
        raise ModelError(f"cannot read instance '{' '.join(words)}'")
    parameters = {}
    for word in words[model_index + 1:]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise ModelError(f"cannot read parameter '{word}' of {words[0]}")
        parameters[key.lower()] = value
    return Device(words[0].lower(), tuple(words[1:model_index]), words[model_index].lower(), parameters)


def read_passives(text):
    """C1, C2, their zero resistors, range segments and range switches, and Rin, grouped by instance name.

    The groups follow the names (xc1a, xrl1a, xrs1, xms1n, xrin), never the nodes, so that a
    wiring slip in the netlist shows as a model error instead of entering the model.
    """
    capacitors, zero_resistors, segments, switches, inputs = {}, {}, {}, {}, []
    for words in subcircuit_lines(text, PARENT):
        if not words[0].lower().startswith("x"):
            continue
        device = instance(words)
        if match := re.fullmatch(r"xc(\d+)(\w+)", device.name):
            capacitors.setdefault(int(match.group(1)), {})[match.group(2)] = device
        elif match := re.fullmatch(r"xrl(\d+)(\w+)", device.name):
            zero_resistors.setdefault(int(match.group(1)), {})[match.group(2)] = device
        elif match := re.fullmatch(r"xrs(\d+)", device.name):
            segments.setdefault(int(match.group(1)), []).append(device)
        elif match := re.fullmatch(r"xms(\d+)([np])", device.name):
            switches.setdefault(int(match.group(1)), {})[match.group(2)] = device
        elif device.name == "xrin":
            inputs.append(device)

    # Check that the groups pair up
    if sorted(capacitors) != [1, 2]:
        raise ModelError(f"expected capacitors C1 and C2, found {sorted(capacitors) or 'none'}")
    if sorted(zero_resistors) != [1, 2]:
        raise ModelError(f"expected zero resistors for C1 and C2, found {sorted(zero_resistors) or 'none'}")
    for number in (1, 2):
        if sorted(capacitors[number]) != sorted(zero_resistors[number]):
            raise ModelError(f"C{number} devices {sorted(capacitors[number])} and their zero resistors "
                             f"{sorted(zero_resistors[number])} do not pair up")
        for device in capacitors[number].values():
            if device.model != "cap_cmim":
                raise ModelError(f"{device.name} is a {device.model}, not a cap_cmim")
        for device in zero_resistors[number].values():
            if device.model != "rppd":
                raise ModelError(f"{device.name} is a {device.model}, not an rppd")
    if sorted(segments) != [1, 2] or any(len(found) != 1 or found[0].model != "rppd" for found in segments.values()):
        raise ModelError("expected one rppd range segment each for C1 and C2, xrs1 and xrs2")
    for number in (1, 2):
        pair = switches.get(number, {})
        if sorted(pair) != ["n", "p"] or pair["n"].model != "sg13_hv_nmos" or pair["p"].model != "sg13_hv_pmos":
            raise ModelError(f"expected the range switch of C{number} as xms{number}n (sg13_hv_nmos) "
                             f"and xms{number}p (sg13_hv_pmos)")
    if len(inputs) != 1 or inputs[0].model != "rppd":
        raise ModelError("expected one rppd input resistor xrin")
    return Passives(capacitors, zero_resistors, {number: found[0] for number, found in segments.items()}, switches,
                    inputs[0])


def kit_devices(passives):
    """Each distinct kit device of the passives once, as (model, sorted parameters)."""
    devices = [*passives.capacitors[1].values(), *passives.capacitors[2].values(),
               *passives.zero_resistors[1].values(), *passives.zero_resistors[2].values(),
               *passives.segments.values(), passives.input_resistor]
    return sorted({kit_key(device) for device in devices})


def kit_key(device):
    try:
        return device.model, tuple(sorted((key, spice_number(value)) for key, value in device.parameters.items()))
    except ModelError as error:
        raise ModelError(f"{device.name}: {error}") from None


def combine(passives, values, switch_on):
    """C1, C2, their zero resistors, their range segments and Rin from each kit device's value.

    rz is the six branches' resistors in parallel plus the segment across the closed range
    switch, whose on-resistance switch_on gives for each capacitor: the zero resistor in
    the 200 kHz range. rzs is what the 40 kHz range adds in series, with the switch open.
    """
    result = {}
    for number in (1, 2):
        capacitance = [values[kit_key(device)] for _, device in sorted(passives.capacitors[number].items())]
        resistance = [values[kit_key(device)] for _, device in sorted(passives.zero_resistors[number].items())]
        times = [r * c for r, c in zip(resistance, capacitance)]
        if max(times) > min(times) * (1 + BRANCH_AGREEMENT):
            raise ModelError(f"the branches of C{number} have unequal time constants, which one series "
                             f"resistor cannot stand for")
        result[f"c{number}"] = sum(capacitance)
        segment, switch = values[kit_key(passives.segments[number])], switch_on[number]
        shorted = segment * switch / (segment + switch)
        result[f"rz{number}"] = 1 / sum(1 / value for value in resistance) + shorted
        result[f"rzs{number}"] = segment - shorted
    result["rin"] = values[kit_key(passives.input_resistor)]
    for name, value in result.items():
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"{name} is {value}, not a positive number")
    return result


# Fit the unit OTA

def transconductance(freq, current):
    """Real part of the output current per input volt at the lowest frequency."""
    freq, current = np.asarray(freq, float), np.asarray(current, complex)
    if freq.size == 0 or freq[0] > 100:
        raise ModelError("the sweep does not start at 100 Hz or below")
    return float(current[0].real)


def capacitance(freq, admittance, at):
    """Imaginary part of an admittance over omega, at the frequency at."""
    freq, admittance = np.asarray(freq, float), np.asarray(admittance, complex)
    if not freq[0] <= at <= freq[-1]:
        raise ModelError(f"{at:.6g} Hz lies outside the sweep from {freq[0]:.6g} to {freq[-1]:.6g} Hz")
    return float(np.interp(math.log10(at), np.log10(freq), admittance.imag / (2 * np.pi * freq)))


def golden_section(cost, low, high, steps=60):
    """The point between low and high where a cost with one minimum there is least."""
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(steps):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if cost(left) < cost(right):
            high = right
        else:
            low = left
    return (low + high) / 2


def fit_tanh(voltage, current):
    """i0 + imax tanh(v / vlin) through a swept curve, as (imax, vlin, i0)."""
    voltage = measure._real_vector("input voltage", voltage)
    current = measure._real_vector("output current", current)
    measure._same_length("input voltage", voltage, "output current", current)
    measure._increasing("input voltage", voltage)
    if voltage[0] > -0.3 or voltage[-1] < 0.3 or voltage.size < 11:
        raise ModelError(f"curve spans {voltage[0]:.3g} to {voltage[-1]:.3g} V in {voltage.size} points, "
                         f"at least -0.3 to 0.3 V in 11 points needed")

    def solve(vlin):
        basis = np.column_stack([np.ones_like(voltage), np.tanh(voltage / vlin)])
        (offset, imax), *_ = np.linalg.lstsq(basis, current, rcond=None)
        return float(np.sum((basis @ [offset, imax] - current) ** 2)), imax, offset

    # Search log vlin on a grid, then by golden section
    grid = np.geomspace(SMALLEST_VLIN, LARGEST_VLIN, 200)
    best = int(np.argmin([solve(each)[0] for each in grid]))
    if best in (0, grid.size - 1):
        raise ModelError(f"no tanh fits the curve between {SMALLEST_VLIN} and {LARGEST_VLIN} V of linear range")
    vlin = math.exp(golden_section(lambda each: solve(math.exp(each))[0], math.log(grid[best - 1]),
                                   math.log(grid[best + 1])))
    _, imax, offset = solve(vlin)
    if imax <= 0:
        raise ModelError("the output current falls as the input rises, so the curve has the wrong sign")
    return float(imax), vlin, float(offset)


def excess_phase(freq, gain, at, go, load):
    """Lag in radians beyond that of the loaded integrator gm / (go + j w load), at the frequency at."""
    freq, gain = np.asarray(freq, float), np.asarray(gain, complex)
    if not freq[0] <= at <= freq[-1]:
        raise ModelError(f"{at:.6g} Hz lies outside the sweep from {freq[0]:.6g} to {freq[-1]:.6g} Hz")
    transadmittance = gain * (go + 2j * np.pi * freq * load)
    lag = -np.unwrap(np.angle(transadmittance))
    phase = float(np.interp(math.log10(at), np.log10(freq), lag))
    if phase <= 0:
        raise ModelError(f"the OTA leads by {math.degrees(-phase):.3g} degrees at {at:.6g} Hz, "
                         f"where a lag is expected")
    if phase >= math.pi / 2:
        raise ModelError(f"the OTA lags by {math.degrees(phase):.3g} degrees at {at:.6g} Hz, beyond one pole")
    return phase


def pole(phase, freq):
    """Time constant of the one pole that lags by phase radians at freq."""
    if not 0 < phase < math.pi / 2:
        raise ModelError(f"phase {phase} rad is no lag of one pole")
    return math.tan(phase) / (2 * math.pi * freq)


def biquad(gm, c1, c2):
    """f0 and Q of the biquad with unit transconductance gm."""
    gm_q, gm_f, gm2 = UNITS["gm_q"] * gm, UNITS["gm_f"] * gm, UNITS["gm2"] * gm
    return math.sqrt(gm_f * gm2 / (c1 * c2)) / (2 * math.pi), math.sqrt(gm_f * gm2 * c1 / c2) / gm_q


def f0_error_pct(model, transistors):
    for name, value in (("model f0", model), ("transistor f0", transistors)):
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"{name} is {value}, not a positive frequency")
    return 100 * abs(model - transistors) / transistors


# Take the trim law from the bias generator

def trim_alters(code):
    """alter lines that set the trim pins to a code."""
    if code not in CODES:
        raise ModelError(f"trim code {code} lies outside {CODES[0]} to {CODES[-1]}")
    return [f"alter etrim{bit} gain = {code >> bit & 1}" for bit in (3, 2, 1, 0)]


def read_law(path):
    """The reference current at every code, from the rows that the bias generator's runs wrote."""
    table = measure.read_table(path, ("v-sweep", REFERENCE_CURRENT))
    codes, currents = table[:, 0], table[:, 1]
    if codes.size != len(CODES) or np.any(np.abs(codes - np.arange(len(CODES))) > 1e-9):
        raise ModelError(f"{path}: rows for codes {' '.join(f'{code:g}' for code in codes)}, "
                         f"expected {CODES[0]} to {CODES[-1]} in order")
    if np.any(currents <= 0):
        raise ModelError(f"{path}: the reference current is not positive at every code")
    if np.any(np.diff(currents) <= 0):
        raise ModelError(f"{path}: the reference current does not rise with the code")
    return {code: float(current) for code, current in zip(CODES, currents)}


def pair_gm(current, ispec):
    """gm n UT of a pair at a current, from the EKV interpolation between weak and strong inversion."""
    return 2 * current / (1 + math.sqrt(1 + 4 * current / ispec))


def trim_scale(currents, ispec, code):
    """The unit gm at a code over its gm at code 8, as the model computes it."""
    return pair_gm(currents[code], ispec) / pair_gm(currents[NOMINAL_CODE], ispec)


def fit_inversion(currents, gms):
    """The pairs' specific current that carries the reference current over to the unit gm.

    gms holds the unit OTA's gm at code 8 and at other codes. Returns the specific current and the
    law's error at each of those codes, in percent of the measured gm.
    """
    if NOMINAL_CODE not in gms or len(gms) < 2:
        raise ModelError(f"the unit gm at code {NOMINAL_CODE} and at one other code at least is needed")
    for code, gm in gms.items():
        if code not in currents:
            raise ModelError(f"no reference current at code {code}")
        if not (math.isfinite(gm) and gm > 0):
            raise ModelError(f"the unit gm at code {code} is {gm}, not a positive number")
    others = sorted(code for code in gms if code != NOMINAL_CODE)
    measured = np.log([gms[code] / gms[NOMINAL_CODE] for code in others])
    nominal = currents[NOMINAL_CODE]

    def cost(log_ratio):
        ispec = nominal * math.exp(log_ratio)
        return float(np.sum((np.log([trim_scale(currents, ispec, code) for code in others]) - measured) ** 2))

    # Search log ispec on a grid, then by golden section
    # The top of the grid is weak inversion, where gm follows the current, so a best point there stands.
    grid = np.linspace(math.log(SPECIFIC_CURRENT_SPAN[0]), math.log(SPECIFIC_CURRENT_SPAN[1]), 200)
    best = int(np.argmin([cost(each) for each in grid]))
    if best == 0:
        raise ModelError("the unit gm grows more slowly with the reference current than a pair's can")
    ispec = nominal * math.exp(golden_section(cost, grid[best - 1], grid[min(best + 1, grid.size - 1)]))

    # Check the law at every measured code
    errors = {code: 100 * (trim_scale(currents, ispec, code) * gms[NOMINAL_CODE] / gms[code] - 1) for code in gms}
    worst, error = worst_law_error(errors)
    if abs(error) > LAW_AGREEMENT_PCT:
        raise ModelError(f"the trim law misses the unit gm at code {worst} by {error:.3g}%, "
                         f"more than {LAW_AGREEMENT_PCT}%")
    return ispec, errors


def worst_law_error(errors):
    """The code whose law error is largest in size, and that error."""
    if not errors:
        raise ModelError("no law errors to compare")
    worst = max(errors, key=lambda code: abs(errors[code]))
    return worst, errors[worst]


def law_gms(files, gm):
    """The unit gm at code 8 and at each code of the law's check runs."""
    gms = {NOMINAL_CODE: gm}
    for code, path in sorted(files["trim"].items()):
        table = measure.read_table(path, ("frequency", "i(vout)", "i(vout)"))
        gms[code] = transconductance(table[:, 0], complex_columns(table, 1))
    return gms


# Run ngspice

def simulate(deck, lines, outputs):
    """Write and run one deck; every output file must come back."""
    for path in outputs:
        path.unlink(missing_ok=True)
    deck.write_text("\n".join(lines) + "\n")
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if problem := trim.FAILURE.search(text):
        raise ModelError(f"ngspice reported '{text[problem.start():].splitlines()[0].strip()}'; see {log}")
    if done.returncode != 0:
        raise ModelError(f"ngspice exited with code {done.returncode}; see {log}")
    if "Transient op finished" in text:
        print(f"note: an operating point of {deck.name} converged only by ngspice's transient fallback", flush=True)
    for path in outputs:
        if not path.is_file():
            raise ModelError(f"{path} was not written; see {log}")


def complex_columns(table, first):
    return table[:, first] + 1j * table[:, first + 1]


def measure_devices(passives, header, folder):
    """Each distinct kit device alone at this corner, as farads or ohms."""
    keys = kit_devices(passives)
    lines = ["Thawband model, kit devices", f'.include "{header}"', "vhold hold 0 dc {vdd/2}"]
    for index, (model, parameters) in enumerate(keys):
        settings = " ".join(f"{key}={value:.6g}" for key, value in parameters)
        lines.append(f"vdevice{index} device{index} 0 dc {{vdd/2}} ac 1")
        if model == "cap_cmim":
            lines.append(f"xdevice{index} device{index} 0 {model} {settings}")
        else:
            lines.append(f"xdevice{index} device{index} hold 0 {model} {settings}")
    result = folder / "model_devices.txt"
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"ac lin 1 {DEVICE_FREQUENCY:g} {DEVICE_FREQUENCY:g}",
              f"wrdata {result.name} " + " ".join(f"i(vdevice{index})" for index in range(len(keys))),
              ".endc", ".end"]
    simulate(folder / "model_devices.sp", lines, [result])
    columns = ("frequency", *[f"i(vdevice{index})" for index in range(len(keys)) for _ in (0, 1)])
    table = measure.read_table(result, columns)
    values = {}
    for index, key in enumerate(keys):
        admittance = -complex_columns(table, 1 + 2 * index)[0]
        if key[0] == "cap_cmim":
            values[key] = admittance.imag / (2 * math.pi * DEVICE_FREQUENCY)
        else:
            values[key] = (1 / admittance).real
    return values


def measure_switches(passives, header, folder):
    """On-resistance of each closed range switch at vcm, at this corner."""
    lines = ["Thawband model, range switches", f'.include "{header}"', "vdd vdd 0 {vdd}", "vhold hold 0 dc {vdd/2}"]
    for number, pair in sorted(passives.switches.items()):
        lines.append(f"vswitch{number} switch{number} 0 dc {{vdd/2}} ac 1")
        for kind, gate, bulk in (("n", "vdd", "0"), ("p", "0", "vdd")):
            device = pair[kind]
            settings = " ".join(f"{key}={value}" for key, value in device.parameters.items())
            lines.append(f"x{kind}{number} switch{number} {gate} hold {bulk} {device.model} {settings}")
    result = folder / "model_switches.txt"
    numbers = sorted(passives.switches)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"ac lin 1 {DEVICE_FREQUENCY:g} {DEVICE_FREQUENCY:g}",
              f"wrdata {result.name} " + " ".join(f"i(vswitch{number})" for number in numbers), ".endc", ".end"]
    simulate(folder / "model_switches.sp", lines, [result])
    table = measure.read_table(result, ("frequency", *[f"i(vswitch{number})" for number in numbers for _ in (0, 1)]))
    found = {}
    for index, number in enumerate(numbers):
        resistance = (1 / -complex_columns(table, 1 + 2 * index)[0]).real
        if not (math.isfinite(resistance) and resistance > 0):
            raise ModelError(f"the range switch of C{number} reads {resistance:.4g} Ohm, not a closed switch")
        found[number] = resistance
    return found


def measure_law(header, cells, folder):
    """The bias generator alone at every code, one operating point each."""
    result = folder / "model_law.txt"
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set appendwrite",
               f"save {REFERENCE_CURRENT}"]
    for code in CODES:
        control += [*trim_alters(code), f"dc vcode {code} {code} 1", f"wrdata {result.name} {REFERENCE_CURRENT}"]

        # Drop the column names after the first row, which appendwrite would repeat on every row
        if code == CODES[0]:
            control.append("unset wr_vecnames")
    lines = ["Thawband model, bias generator at every code", f'.include "{header}"', f'.include "{cells}"',
             BIAS_ALONE, *control, ".endc", ".end"]
    simulate(folder / "model_law.sp", lines, [result])
    return result


def measure_unit(header, cells, folder, load):
    """Sweeps of the unit OTA in both ranges: held output, then integrator load."""
    controls = {"held": [], "loaded": []}
    files = {}
    for label, high, *_ in RANGES:
        names = {kind: folder / f"model_ota_{kind}_{label}.txt" for kind in ("inp", "inn", "out", "curve", "load")}
        names["trim"] = {code: folder / f"model_ota_gm_{label}_code{code}.txt" for code in LAW_CODES}
        files[label] = names
        controls["held"] += [
            f"alter erange gain = {int(high)}", *trim_alters(NOMINAL_CODE),
            "alter vinp ac = 1", "ac dec 10 10 1meg", f"wrdata {names['inp'].name} i(vout) i(vinp)",
            "alter vinp ac = 0", "alter vinn ac = 1", "ac dec 10 10 1meg", f"wrdata {names['inn'].name} i(vinn)",
            "alter vinn ac = 0", "alter vout ac = 1", "ac dec 10 10 1meg", f"wrdata {names['out'].name} i(vout)",
            "alter vout ac = 0", f"dc vinp {-CURVE_SPAN} {CURVE_SPAN} {CURVE_STEP}",
            f"wrdata {names['curve'].name} i(vout)", "alter vinp ac = 1"]
        for code, path in names["trim"].items():
            controls["held"] += [*trim_alters(code), "ac lin 1 10 10", f"wrdata {path.name} i(vout)"]
        controls["held"] += ["alter vinp ac = 0", *trim_alters(NOMINAL_CODE)]
        controls["loaded"] += [f"alter erange gain = {int(high)}", "ac dec 20 1k 1meg",
                               f"wrdata {names['load'].name} v(out) v(inp)"]
    start = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for kind, title, body, outputs in (
            ("held", "unit OTA held at vcm", OTA_HELD, ("inp", "inn", "out", "curve")),
            ("loaded", "unit OTA under load", OTA_LOADED.replace("{load}", f"{load:.6g}"), ("load",))):
        lines = [f"Thawband model, {title}", f'.include "{header}"', f'.include "{cells}"', OTA_SUPPLY, body,
                 *start, *controls[kind], ".endc", ".end"]
        expected = [files[label][name] for label, *_ in RANGES for name in outputs]
        if kind == "held":
            expected += [path for label, *_ in RANGES for path in files[label]["trim"].values()]
        simulate(folder / f"model_ota_{kind}.sp", lines, expected)
    return files


def unit_figures(files, c1, c2, load):
    """gm, go, pole, linear range and pin capacitances of the unit OTA in one range."""
    table = measure.read_table(files["inp"], ("frequency", "i(vout)", "i(vout)", "i(vinp)", "i(vinp)"))
    freq = table[:, 0]
    gm = transconductance(freq, complex_columns(table, 1))
    if gm <= 0:
        raise ModelError(f"small-signal gm is {gm:.4g} S, so the output falls as inp rises")
    f0, _ = biquad(gm, c1, c2)
    cin_plus = capacitance(freq, -complex_columns(table, 3), f0)
    table = measure.read_table(files["inn"], ("frequency", "i(vinn)", "i(vinn)"))
    cin_minus = capacitance(table[:, 0], -complex_columns(table, 1), f0)

    # Read the output conductance and capacitance
    table = measure.read_table(files["out"], ("frequency", "i(vout)", "i(vout)"))
    admittance = -complex_columns(table, 1)
    go = float(admittance[0].real)
    cout = capacitance(table[:, 0], admittance, f0)

    # Fit the large-signal curve
    # The model keeps the small-signal gm and the curve's saturation current, so its
    # linear range is imax / gm rather than the fitted tanh's own.
    table = measure.read_table(files["curve"], ("v-sweep", "i(vout)"))
    imax, vlin, _ = fit_tanh(table[:, 0], table[:, 1])
    if abs(imax / vlin - gm) > GM_AGREEMENT * gm:
        raise ModelError(f"the swept curve's slope {imax / vlin:.4g} S and the small-signal gm {gm:.4g} S disagree")

    # Read the excess phase under the integrator load
    table = measure.read_table(files["load"], ("frequency", "v(out)", "v(out)", "v(inp)", "v(inp)"))
    gain = complex_columns(table, 1) / complex_columns(table, 3)
    loaded_gm = float(np.interp(math.log10(f0), np.log10(table[:, 0]),
                                np.abs(gain) * 2 * np.pi * table[:, 0] * (load + cout)))
    if abs(loaded_gm - gm) > GM_AGREEMENT * gm:
        raise ModelError(f"the loaded OTA shows {loaded_gm:.4g} S against {gm:.4g} S with its output held, "
                         f"so the two runs did not see the same OTA")
    phase = excess_phase(table[:, 0], gain, f0, go, load + cout)
    return Unit(gm=gm, go=go, tau=pole(phase, f0), vlin=imax / gm, cin=(cin_plus + cin_minus) / 2, cout=cout,
                phase=phase, curve_gm=imax / vlin)


def measure_notch(header, cells, folder):
    """Sweeps of the notch summer's two inputs with notch_en low, as in every filter bench."""
    files = {"amp": folder / "model_notch_amp.txt", "bp": folder / "model_notch_bp.txt"}
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *trim_alters(NOMINAL_CODE),
               "alter vamp ac = 1", "ac dec 10 10 1meg", f"wrdata {files['amp'].name} i(vamp)",
               "alter vamp ac = 0", "alter vbp ac = 1", "ac dec 10 10 1meg", f"wrdata {files['bp'].name} i(vbp)"]
    lines = ["Thawband model, notch summer off", f'.include "{header}"', f'.include "{cells}"', OTA_SUPPLY, NOTCH_OFF,
             *control, ".endc", ".end"]
    simulate(folder / "model_notch.sp", lines, list(files.values()))
    return files


def notch_capacitances(files, at):
    """The summer's capacitance on amp and on bp at the frequency at."""
    found = {}
    for pin, path in files.items():
        table = measure.read_table(path, ("frequency", f"i(v{pin})", f"i(v{pin})"))
        found[pin] = capacitance(table[:, 0], -complex_columns(table, 1), at)
        if not found[pin] > 0:
            raise ModelError(f"the notch summer shows {found[pin]:.4g} F on {pin}, not a capacitance")
    return found


def notch_loads(header, cells, folder, unit, values):
    """The off summer's capacitance on amp and bp as model parameters, read at the 40 kHz f0, where it weighs most."""
    f0, _ = biquad(unit.gm, values["c1"], values["c2"])
    loads = notch_capacitances(measure_notch(header, cells, folder), f0)
    return {"cnotch_in": loads["amp"], "cnotch_bp": loads["bp"]}


# Run the model and the transistors

def compile_model(folder):
    target = folder / "thawband.osdi"
    target.unlink(missing_ok=True)
    log = folder / "openvaf.log"
    with open(log, "w") as output:
        done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not target.is_file():
        raise ModelError(f"openvaf could not compile {SOURCE}; see {log}")
    return target


def model_card(values, units, law=None):
    """The model's card at code 8; without a law the model keeps its ideal resistor law."""
    settings = {"trim": NOMINAL_CODE, **{name: f"{value:.6g}" for name, value in values.items()}}
    for label, unit in units.items():
        for name in ("gm", "go", "tau", "vlin", "cin", "cout"):
            settings[f"{name}_{label}"] = f"{getattr(unit, name):.6g}"
    if law is not None:
        settings.update({f"iref_{code}": f"{current:.7g}" for code, current in sorted(law.currents.items())})
        settings.update({f"ispec_{label}": f"{value:.7g}" for label, value in law.ispec.items()})
    return ".model thawband_filter thawband " + " ".join(f"{key}={value}" for key, value in settings.items())


def transducer(label):
    for name, _, _, c0, r1, l1, cm, *_ in trim.RANGES:
        if name == label:
            return [f"alter c0 = {c0}", f"alter r1 = {r1}", f"alter l1 = {l1}", f"alter cm = {cm}"]
    raise ModelError(f"no transducer for the {label} range")


def sweeps(kind, folder, code=NOMINAL_CODE):
    """Control lines of the ac runs in both ranges at one code, and their files."""
    lines, files = [], {}
    for label, high, start, stop in RANGES:
        files[label] = folder / f"model_{kind}_{label}_code{code}.txt"
        if kind == "model":
            # ngspice drops every parameter of an altermod line after the first.
            lines += [f"altermod thawband_filter range={int(high)}", f"altermod thawband_filter trim={code}"]
        else:
            lines += [f"alter erange gain = {int(high)}", *trim_alters(code)]
        lines += [*transducer(label), f"ac dec {POINTS_PER_DECADE} {start} {stop}",
                  f"wrdata {files[label].name} v(bp) v(in)"]
    return lines, files


def run_model(osdi, card, header, folder, code=NOMINAL_CODE):
    control, files = sweeps("model", folder, code)
    lines = [f"Thawband model ac response, code {code}", f'.include "{header}"', SOURCES,
             "ndut in vcm bp 0 thawband_filter", card, "",
             ".control", f"pre_osdi {osdi}", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             *control, ".endc", ".end"]
    simulate(folder / f"model_ac_code{code}.sp", lines, list(files.values()))
    return {label: measure.peak(*measure.read_ac(path)) for label, path in files.items()}


def run_transistors(header, cells, parent, folder, code=NOMINAL_CODE):
    control, files = sweeps("transistors", folder, code)
    lines = [f"Thawband transistor ac response, code {code}", f'.include "{header}"', f'.include "{cells}"',
             f'.include "{parent}"', trim.BENCH,
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end"]
    simulate(folder / f"model_transistors_code{code}.sp", lines, list(files.values()))
    return {label: measure.peak(*measure.read_ac(path)) for label, path in files.items()}


def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main(arguments):
    parser = argparse.ArgumentParser(description="f0 of the Verilog-A model against the transistors")
    parser.add_argument("--netlist", type=Path, default=ROOT / "netlist" / "thawband.sp", help="the thawband parent netlist")
    options = parser.parse_args(arguments)

    header = Path(trim.environment("SIGNOFF_HEADER"))
    cells = Path(trim.environment("SIGNOFF_NETLIST"))
    folder = Path(trim.environment("SIGNOFF_DIR"))
    if not cells.is_file():
        raise ModelError(f"{cells}: SIGNOFF_NETLIST is missing")

    # Write the parent netlist
    print(f"reading {options.netlist}", flush=True)
    parent = folder / "thawband_parent.sp"
    parent.write_text("* thawband parent netlist with includes read in\n"
                      + "\n".join(trim.flatten(options.netlist.resolve(), trim.subcircuits(cells.read_text()))) + "\n")

    # Value the passives at this corner
    passives = read_passives(options.netlist.read_text())
    print("simulating one kit device of each size", flush=True)
    switch_on = measure_switches(passives, header, folder)
    for number, resistance in sorted(switch_on.items()):
        show(f"switch{number}_ohm", resistance)
    values = combine(passives, measure_devices(passives, header, folder), switch_on)
    show("c1_pf", values["c1"] * 1e12)
    show("c2_pf", values["c2"] * 1e12)
    show("rz1_ohm", values["rz1"])
    show("rz2_ohm", values["rz2"])
    show("rzs1_ohm", values["rzs1"])
    show("rzs2_ohm", values["rzs2"])
    show("rin_kohm", values["rin"] * 1e-3)

    # Characterise the unit OTA
    # Each unit of Gm2 drives half of C2.
    load = values["c2"] / UNITS["gm2"]
    print("simulating the unit OTA in both ranges", flush=True)
    files = measure_unit(header, cells, folder, load)
    units = {}
    for label, *_ in RANGES:
        unit = units[label] = unit_figures(files[label], values["c1"], values["c2"], load)
        show(f"gm_{label}_us", unit.gm * 1e6)
        show(f"curve_gm_{label}_us", unit.curve_gm * 1e6)
        show(f"go_{label}_ns", unit.go * 1e9)
        show(f"excess_phase_{label}_deg", math.degrees(unit.phase))
        show(f"tau_{label}_ns", unit.tau * 1e9)
        show(f"vlin_{label}_mv", unit.vlin * 1e3)
        show(f"cin_{label}_pf", unit.cin * 1e12)
        show(f"cout_{label}_pf", unit.cout * 1e12)

    # Read the notch summer's load on amp and bp
    print("simulating the notch summer, off", flush=True)
    values.update(notch_loads(header, cells, folder, units["40k"], values))
    show("cnotch_in_pf", values["cnotch_in"] * 1e12)
    show("cnotch_bp_pf", values["cnotch_bp"] * 1e12)

    # Take the trim law from the bias generator
    print("simulating the bias generator at every code", flush=True)
    law = Law(read_law(measure_law(header, cells, folder)), {}, {})
    for code in CODES:
        show(f"iref_code{code}_ua", law.currents[code] * 1e6)
    for label, *_ in RANGES:
        gms = law_gms(files[label], units[label].gm)
        law.ispec[label], law.errors[label] = fit_inversion(law.currents, gms)
        for code in LAW_CODES:
            show(f"gm_{label}_code{code}_us", gms[code] * 1e6)
        show(f"ispec_{label}_ua", law.ispec[label] * 1e6)
        show(f"gm_law_error_{label}_pct", worst_law_error(law.errors[label])[1])

    # Run the model
    print(f"compiling {SOURCE}", flush=True)
    osdi = compile_model(folder)
    card = model_card(values, units, law)
    model = {}
    for code in COMPARED_CODES:
        print(f"simulating the model in both ranges at code {code}", flush=True)
        model[code] = run_model(osdi, card, header, folder, code)

    # Run the transistors
    transistors = {}
    for code in COMPARED_CODES:
        print(f"simulating the transistor filter in both ranges at code {code}", flush=True)
        transistors[code] = run_transistors(header, cells, parent, folder, code)

    # Compare
    for code in COMPARED_CODES:
        suffix = "" if code == NOMINAL_CODE else f"_code{code}"
        for label, *_ in RANGES:
            show(f"model_f0_{label}{suffix}_khz", model[code][label].f0 * 1e-3)
            show(f"model_q_{label}{suffix}", model[code][label].q)
            show(f"model_gain_{label}{suffix}_db", model[code][label].gain_db)
            show(f"transistor_f0_{label}{suffix}_khz", transistors[code][label].f0 * 1e-3)
            show(f"transistor_q_{label}{suffix}", transistors[code][label].q)
            show(f"transistor_gain_{label}{suffix}_db", transistors[code][label].gain_db)
    for code in COMPARED_CODES:
        name = "f0_error_pct" if code == NOMINAL_CODE else f"f0_error_code{code}_pct"
        for label, *_ in RANGES:
            show(name, f0_error_pct(model[code][label].f0, transistors[code][label].f0))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ModelError, trim.TrimError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
