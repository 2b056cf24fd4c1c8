# Thawband record decks

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from benches import trim
from tools import records
from tools.records import RecordError

ROOT = Path(__file__).resolve().parent.parent


def signoff_files():
    """The corner header, the cell netlist and the run folder that signoff hands a command bench."""
    try:
        header = Path(trim.environment("SIGNOFF_HEADER"))
        cells = Path(trim.environment("SIGNOFF_NETLIST"))
        folder = Path(trim.environment("SIGNOFF_DIR"))
    except trim.TrimError as error:
        raise RecordError(str(error)) from None
    for path in (header, cells):
        if not path.is_file():
            raise RecordError(f"{path}: signoff file is missing")
    return header, cells, folder


def bench_parts(bench, cells):
    """A bench deck's netlist and control lines, with its includes read in and the signoff cells left out."""
    try:
        lines = trim.flatten(Path(bench), trim.subcircuits(Path(cells).read_text()))
    except trim.TrimError as error:
        raise RecordError(str(error)) from None

    # Drop the title line, which flatten keeps as an ordinary line
    lines = lines[1:]
    starts = [index for index, line in enumerate(lines) if line.split()[:1] == [".control"]]
    ends = [index for index, line in enumerate(lines) if line.split()[:1] == [".endc"]]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise RecordError(f"{bench}: expected one .control block")
    return lines[:starts[0]] + lines[ends[0] + 1:], lines[starts[0] + 1:ends[0]]


def resweep(control, start, stop):
    """Control lines with every ac and noise sweep set to run from start to stop, and the count of sweeps."""
    changed, count = [], 0
    for line in control:
        words = line.split()
        if words and words[0].lower() in ("ac", "noise") and "dec" in words:
            at = words.index("dec")
            if len(words) != at + 4:
                raise RecordError(f"cannot read the sweep '{line.strip()}'")
            line = " ".join(words[:at + 2] + [start, stop])
            count += 1
        changed.append(line)
    return changed, count


def write_deck(path, title, header, cells, netlist, control):
    lines = [title, f'.include "{header}"', f'.include "{cells}"', "", *netlist, "", ".control",
             "set num_threads=1", *control, ".endc", ".end", ""]
    Path(path).write_text("\n".join(lines))


def run(deck, log):
    """Run one ngspice deck in its own folder, and fail on any error that it reports."""
    deck, log = Path(deck), Path(log)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if problem := trim.FAILURE.search(text):
        raise RecordError(f"ngspice reported '{text[problem.start():].splitlines()[0].strip()}', see {log.name}")
    if done.returncode != 0:
        raise RecordError(f"ngspice exited with code {done.returncode}, see {log.name}")
    if "Transient op finished" in text:
        print(f"note: the operating point of {deck.name} converged only by ngspice's transient fallback", flush=True)
    return text


def cpu_seconds():
    """CPU time of the simulations that this process has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def seed(header):
    """The seed that the corner header gives ngspice, or none."""
    found = re.findall(r"(?im)^\s*\.options?\b.*?\bseed\s*=\s*(\d+)", Path(header).read_text())
    return found[-1] if found else "none"


def finish(bench, folder, header, cells, payload, failures):
    """Write the run's result, report its failures and give the exit status."""
    views = records.cell_views(Path(cells).read_text())
    environment = {**os.environ, "SIGNOFF_SEED": seed(header)}
    records.write_run(folder, bench, environment, views, payload, failures, round(cpu_seconds(), 1))
    for line in failures:
        print(f"error: {line}", file=sys.stderr, flush=True)
    return 1 if failures else 0
