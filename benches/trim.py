# Thawband trim search

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from tools import measure

ROOT = Path(__file__).resolve().parent.parent

CODES = range(16)
RANGES = (
    # label, target Hz, range pin high, C0, R1, L1, Cm, sweep start and stop
    ("40k", 40e3, False, "2.4n", "1k", "79.58m", "198.9p", "15k", "110k"),
    ("200k", 200e3, True, "1n", "400", "3.183m", "198.9p", "75k", "550k"),
)
POINTS_PER_DECADE = 50
FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                     r"Warning from checkvalid|no such (vector|variable)|Unable to open|Undefined parameter", re.M)

BENCH = """\
* supply and common mode
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rvcm mid vcm 200

* range and trim pins
* Each pin level is vdd times the gain of its source (0 or 1), so that the
* control block can move it with alter and without reading vdd.
erange rangeset 0 vdd 0 0
rrange rangeset range 1k
etrim3 trimset3 0 vdd 0 1
rtrim3 trimset3 trim3 1k
etrim2 trimset2 0 vdd 0 0
rtrim2 trimset2 trim2 1k
etrim1 trimset1 0 vdd 0 0
rtrim1 trimset1 trim1 1k
etrim0 trimset0 0 vdd 0 0
rtrim0 trimset0 trim0 1k

* gain pins, stage bypassed
egain1 gainset1 0 vdd 0 0
rgain1 gainset1 gain1 1k
egain0 gainset0 0 vdd 0 0
rgain0 gainset0 gain0 1k

* transducer
c0 in 0 2.4n
r1 in motional1 1k noisy=0
l1 motional1 motional2 79.58m
cm motional2 sig 198.9p
vsig sig 0 dc 0 ac 1

xdut vdd 0 in vcm bp notch range trim3 trim2 trim1 trim0 gain1 gain0 0 0 0 thawband
cbp bp 0 1p
cnotch notch 0 1p

.options method=gear reltol=1e-4
"""


class TrimError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise TrimError(f"{name} is not set; this bench runs under signoff")
    return value


def subcircuits(text):
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def flatten(path, skipped, parents=()):
    """The netlist with its includes read in, less the subcircuits that the signoff netlist already holds."""
    if not path.is_file():
        raise TrimError(f"{path}: netlist file is missing")
    lines, inside = [], None
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        first = words[0].lower() if words else ""
        if inside is not None:
            if first == ".ends":
                inside = None
            continue
        if first == ".subckt" and len(words) > 1 and words[1].lower() in skipped:
            inside = words[1]
            continue
        if first == ".end" or first == ".lib":
            continue
        if first.startswith(".inc") and len(words) > 1:
            name = words[1].strip("'\"")
            if "/libs.tech/" in name:
                continue
            other = path.parent / name if (path.parent / name).exists() else ROOT / name
            if other.resolve() in parents:
                raise TrimError(f"{path} includes {name} in a loop")
            lines += flatten(other, skipped, (*parents, path.resolve()))
            continue
        lines.append(line)
    if inside is not None:
        raise TrimError(f"{path}: .subckt {inside} has no .ends")
    return lines


def control(label, code, result):
    """Control lines: one ac sweep, with its own operating point, for one range and code."""
    for name, _, high, c0, r1, l1, cm, start, stop in RANGES:
        if name == label:
            break
    else:
        raise TrimError(f"no range named {label}")
    return ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"alter erange gain = {int(high)}", f"alter c0 = {c0}", f"alter r1 = {r1}",
            f"alter l1 = {l1}", f"alter cm = {cm}",
            *[f"alter etrim{bit} gain = {code >> bit & 1}" for bit in (3, 2, 1, 0)],
            f"ac dec {POINTS_PER_DECADE} {start} {stop}", f"wrdata {result.name} v(bp) v(in)"]


def search_code(evaluate, target, codes=CODES):
    """Bisect the codes for the f0 nearest the target; f0 must rise with the code."""
    codes = sorted(codes)
    found = {}

    def f0(code):
        if code not in found:
            found[code] = evaluate(code)
        return found[code]

    low, high = codes[0], codes[-1]
    while high - low > 1:
        middle = (low + high) // 2
        if f0(middle) < target:
            low = middle
        else:
            high = middle
    if not f0(low) < f0(high):
        raise TrimError(f"f0 does not rise from code {low} ({f0(low):.6g} Hz) to code {high} ({f0(high):.6g} Hz)")
    candidates = {code: found[code] for code in (low, high)}
    code, value = measure.best_code(candidates, target)
    return code, value, found


def simulate(label, code, header, cells, parent, folder):
    """f0 of one range and code from its own ngspice run."""
    result = folder / f"trim_{label}_code{code}.txt"
    result.unlink(missing_ok=True)
    deck = folder / f"trim_{label}_code{code}.sp"
    deck.write_text("\n".join([f"Thawband f0 at code {code}, {label} range", f'.include "{header}"', f'.include "{cells}"',
                               f'.include "{parent}"', "", BENCH, ".control", *control(label, code, result), ".endc",
                               ".end", ""]))
    log = folder / f"trim_{label}_code{code}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if problem := FAILURE.search(text):
        raise TrimError(f"ngspice reported '{text[problem.start():].splitlines()[0].strip()}'; see {log}")
    if done.returncode != 0:
        raise TrimError(f"ngspice exited with code {done.returncode}; see {log}")
    if "Transient op finished" in text:
        print(f"note: the {label} operating point at code {code} converged only by ngspice's transient fallback", flush=True)
    try:
        f0 = measure.peak(*measure.read_ac(result)).f0
    except measure.MeasureError as error:
        raise TrimError(f"{label} range, code {code}: {error}") from None
    print(f"f0_{label}_code{code}_khz = {f0 / 1e3:.6g}", flush=True)
    return f0


def main(arguments):
    parser = argparse.ArgumentParser(description="f0 at the best trim code in both ranges, found by bisection")
    parser.add_argument("--netlist", type=Path, default=ROOT / "netlist" / "thawband.sp", help="the thawband parent netlist")
    options = parser.parse_args(arguments)

    header = Path(environment("SIGNOFF_HEADER"))
    cells = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR"))
    if not cells.is_file():
        raise TrimError(f"{cells}: SIGNOFF_NETLIST is missing")

    # Write the parent netlist
    print(f"reading {options.netlist}", flush=True)
    parent = folder / "thawband_parent.sp"
    parent.write_text("* thawband parent netlist with includes read in\n"
                      + "\n".join(flatten(options.netlist.resolve(), subcircuits(cells.read_text()))) + "\n")

    # Search each range for the code nearest its target
    for label, target, *_ in RANGES:
        print(f"searching the {label} range", flush=True)
        code, f0, _ = search_code(lambda each: simulate(label, each, header, cells, parent, folder), target)
        print(f"f0_{label}_khz = {f0 / 1e3:.6g}", flush=True)
        print(f"code_{label} = {code}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (TrimError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
