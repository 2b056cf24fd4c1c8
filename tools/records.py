# Thawband records

import argparse
import csv
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from tools import measure
from tools.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

RUN_FILE = "record.json"
RECORDS = ROOT / "doc" / "records"
TARGETS_HZ = {"40k": 40e3, "200k": 200e3}
TRIM_CODES = range(16)

# Supply current windows, the supply bench's two 8 us windows moved 24 us later
# At slow_cold the 40 kHz range at low codes still rings from the power-up until about 28 us,
# which moves its current by just over 1% between the supply bench's own windows.
SUPPLY_STOP = 60e-6
SUPPLY_LATE = (52e-6, 60e-6)
SUPPLY_EARLY = (44e-6, 52e-6)
SUPPLY_MAX_DRIFT = 0.01
SUPPLY_MIN = 1e-6
MIN_WINDOW_POINTS = 10

RESPONSE_PER_DECADE = 50


class RecordError(Exception):
    pass


# Average a waveform over a window

def window_average(time, values, start, stop):
    """Time-weighted mean of a piecewise-linear waveform from start to stop."""
    time = measure._real_vector("time", time)
    values = measure._real_vector("waveform", values)
    measure._same_length("time", time, "waveform", values)
    measure._increasing("time", time)
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise RecordError(f"window {start} to {stop} s is not a rising pair of times")
    if start < time[0] or stop > time[-1]:
        raise RecordError(f"window {start:.6g} to {stop:.6g} s is not covered by data from "
                          f"{time[0]:.6g} to {time[-1]:.6g} s")
    inner = (time > start) & (time < stop)
    if np.count_nonzero(inner) < MIN_WINDOW_POINTS:
        raise RecordError(f"only {np.count_nonzero(inner)} points from {start:.6g} to {stop:.6g} s, "
                          f"at least {MIN_WINDOW_POINTS} needed")
    grid = np.concatenate(([start], time[inner], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


def supply_current(time, i_vdd):
    """Supply current drawn in A from i(vdd) after the ramp, with the supply bench's checks."""
    time = measure._real_vector("time", time)
    if abs(time[-1] - SUPPLY_STOP) > 1e-9:
        raise RecordError(f"run stopped at {time[-1]:.6g} s, not {SUPPLY_STOP:.6g} s")
    late = window_average(time, i_vdd, *SUPPLY_LATE)
    early = window_average(time, i_vdd, *SUPPLY_EARLY)

    # i(vdd) flows into the source's positive pin, so a drawn current reads negative
    current = -late
    if current < SUPPLY_MIN:
        raise RecordError(f"supply current {current:.6g} A is below {SUPPLY_MIN:.6g} A")
    drift = abs(late - early) / max(abs(late), 1e-12)
    if drift > SUPPLY_MAX_DRIFT:
        raise RecordError(f"supply current moved by {100 * drift:.3g}% of itself between "
                          f"{SUPPLY_EARLY[0] * 1e6:g} to {SUPPLY_EARLY[1] * 1e6:g} us and "
                          f"{SUPPLY_LATE[0] * 1e6:g} to {SUPPLY_LATE[1] * 1e6:g} us")
    return current


# Read responses and levels

def read_ratio(path, output, source):
    """Frequency and v(output)/v(source) from a wrdata file of two complex vectors."""
    table = measure.read_table(path, ("frequency", output, output, source, source))
    below = table[:, 3] + 1j * table[:, 4]
    if np.any(below == 0):
        raise MeasureError(f"{path}: {source} is zero at some frequency")
    return table[:, 0], (table[:, 1] + 1j * table[:, 2]) / below


def level_at(freq, h, at):
    """|h| in dB at one frequency, interpolated in log f."""
    freq = measure._real_vector("frequency", freq)
    h = measure._complex_vector("response", h)
    measure._same_length("frequency", freq, "response", h)
    measure._increasing("frequency", freq)
    if np.any(freq <= 0):
        raise RecordError("frequency holds zero or negative values")
    if np.any(np.abs(h) == 0):
        raise RecordError("response is exactly zero at some frequency")
    if not (math.isfinite(at) and freq[0] <= at <= freq[-1]):
        raise RecordError(f"{at:.6g} Hz lies outside the data from {freq[0]:.6g} to {freq[-1]:.6g} Hz")
    return float(np.interp(math.log10(at), np.log10(freq), 20 * np.log10(np.abs(h))))


def rejection(freq, signal, disturbance):
    """f0 of the signal path, its gain at f0, the disturbance's gain at f0 and their ratio, in dB."""
    f0 = measure.peak(freq, signal).f0
    gain = level_at(freq, signal, f0)
    leak = level_at(freq, disturbance, f0)
    return f0, gain, leak, gain - leak


def input_density(freq, onoise, h):
    """Output noise density referred to the input through |h|, in V/sqrt(Hz)."""
    freq = measure._real_vector("frequency", freq)
    onoise = measure._real_vector("noise density", onoise)
    h = measure._complex_vector("response", h)
    measure._same_length("frequency", freq, "noise density", onoise)
    measure._same_length("frequency", freq, "response", h)
    measure._increasing("frequency", freq)
    if np.any(onoise < 0):
        raise RecordError("noise density is negative at some frequency")
    if np.any(np.abs(h) == 0):
        raise RecordError("response is exactly zero at some frequency")
    return onoise / np.abs(h)


def thin(freq, per_decade):
    """Indices of a log grid kept at about per_decade points a decade, both ends included."""
    freq = measure._real_vector("frequency", freq)
    measure._increasing("frequency", freq)
    if np.any(freq <= 0):
        raise RecordError("frequency holds zero or negative values")
    if per_decade <= 0:
        raise RecordError(f"{per_decade} points a decade is not a positive number")
    logf = np.log10(freq)
    wanted = np.arange(logf[0], logf[-1] + 0.5 / per_decade, 1.0 / per_decade)
    nearest = np.abs(logf[None, :] - wanted[:, None]).argmin(axis=1)
    return np.unique(np.concatenate((nearest, [0, freq.size - 1])))


# Pick the best trim codes

def best_codes(rows, targets=TARGETS_HZ, codes=TRIM_CODES):
    """The code nearest each range's target at each corner, from rows of corner, range, code and f0_khz."""
    sweeps = {}
    for row in rows:
        key = (row["corner"], row["range"])
        if row["range"] not in targets:
            raise RecordError(f"{row['corner']}: no target for the {row['range']} range")
        if row["code"] in sweeps.setdefault(key, {}):
            raise RecordError(f"{row['corner']}, {row['range']} range: code {row['code']} appears twice")
        sweeps[key][row["code"]] = row["f0_khz"]
    picks = []
    for (corner, label), found in sweeps.items():
        missing = [code for code in codes if found.get(code) is None]
        if missing:
            raise RecordError(f"{corner}, {label} range: no f0 at code {', '.join(map(str, missing))}")
        try:
            code, f0 = measure.best_code({code: found[code] * 1e3 for code in codes}, targets[label])
        except (MeasureError, TypeError) as error:
            raise RecordError(f"{corner}, {label} range: {error}") from None
        picks.append({"corner": corner, "range": label, "target_khz": targets[label] / 1e3, "code": code,
                      "f0_khz": f0 / 1e3, "error_pct": 100 * (f0 - targets[label]) / targets[label]})
    return picks


# Describe the netlist and the revision

def cell_views(netlist):
    """Each subcircuit of a signoff cell netlist with the view that it was taken from.

    A name defined twice keeps its first view, which is the one that ngspice uses: a cell
    netlisted from its schematic brings the schematics of the cells inside it along.
    """
    views, comment, name, counts = {}, "", None, None
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if name is None and first.startswith("*"):
            comment = line.lower()
        elif first == ".subckt" and len(words) > 1:
            name, counts = words[1], {"c": 0, "r": 0}
        elif first == ".ends" and name is not None:
            if name in views:
                pass
            elif "extracted" in comment:
                kind = "capacitance only" if counts["r"] == 0 else "with resistance"
                views[name] = f"extracted ({kind}, {counts['c']} capacitors)"
            else:
                views[name] = "schematic"
            name, comment = None, ""
        elif name is not None and first[0] in counts:
            counts[first[0]] += 1
    if name is not None:
        raise RecordError(f".subckt {name} has no .ends")
    if not views:
        raise RecordError("the cell netlist holds no subcircuit")
    return views


def describe_views(views):
    """One line for the views of every run, or each distinct set of views with its runs."""
    kinds = {}
    for where, cells in views.items():
        text = ", ".join(f"{name} {view}" for name, view in sorted(cells.items()))
        kinds.setdefault(text, []).append(where)
    if not kinds:
        return ["unknown, no run wrote a result"]
    if len(kinds) == 1:
        return [f"transistors: {next(iter(kinds))}"]
    return [f"transistors: {text} ({', '.join(runs)})" for text, runs in kinds.items()]


def describe_revision(short, porcelain):
    """The short revision, marked when git lists changes to tracked files outside doc/records."""
    # The records themselves change as `make records` writes them one after another, and
    # they must not mark the later ones.
    tracked = [line for line in porcelain.splitlines()
               if line.strip() and not line.startswith("??") and not line[3:].startswith("doc/records/")]
    return f"{short} plus uncommitted changes" if tracked else short


def revision():
    try:
        short = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                               text=True, check=True).stdout.strip()
        porcelain = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                                   text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"git cannot name the revision: {error}") from None
    if not short:
        raise RecordError("git rev-parse printed no revision")
    return describe_revision(short, porcelain)


# Write and read the result of one run

def write_run(folder, bench, environment, cells, payload, failures, cpu_s):
    """record.json in a run's folder, with its corner, views and failures."""
    try:
        where = {"corner": environment["SIGNOFF_CORNER"], "process": environment["SIGNOFF_PROCESS"],
                 "vdd": float(environment["SIGNOFF_VDD"]), "temp": float(environment["SIGNOFF_TEMP"]),
                 "seed": environment.get("SIGNOFF_SEED", "")}
    except KeyError as error:
        raise RecordError(f"{error.args[0]} is not set; this bench runs under signoff") from None
    except ValueError as error:
        raise RecordError(f"corner setting is not a number: {error}") from None
    record = {"bench": bench, **where, "cells": cells, "failures": failures, "cpu_s": cpu_s, **payload}
    (Path(folder) / RUN_FILE).write_text(json.dumps(record, indent=1) + "\n")


REQUIRED = {"bench": str, "corner": str, "process": str, "vdd": (int, float), "temp": (int, float),
            "cells": dict, "failures": list, "cpu_s": (int, float)}


def read_runs(folder, bench):
    """The results of every run of one bench under a signoff output folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RecordError(f"{folder}: no signoff output folder")
    runs = []
    for path in sorted(folder.rglob(RUN_FILE)):
        try:
            record = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise RecordError(f"{path}: not a readable run result: {error}") from None
        if not isinstance(record, dict):
            raise RecordError(f"{path}: not a run result")
        for key, kind in REQUIRED.items():
            if not isinstance(record.get(key), kind):
                raise RecordError(f"{path}: {key} is missing or of the wrong type")
        if record["bench"] == bench:
            record["path"] = str(path)
            runs.append(record)
    return runs


def place(record):
    return f"{record['corner']} {record['temp']:g} C"


def describe_run(record):
    return f"{record['corner']} ({record['process']}, {record['vdd']:g} V, {record['temp']:g} C)"


def match_runs(runs, expected, key):
    """The run of each expected place, and a failure line for each place without exactly one."""
    found, failures = {}, []
    for place_key in expected:
        matches = [run for run in runs if key(run) == place_key]
        if len(matches) == 1:
            found[place_key] = matches[0]
        elif not matches:
            failures.append(f"{place_key}: no result, the run failed before it wrote one")
        else:
            failures.append(f"{place_key}: {len(matches)} results for one run")
    for run in runs:
        if key(run) not in expected:
            failures.append(f"{key(run)}: a result that was not asked for ({run['path']})")
    for place_key, run in found.items():
        failures += [f"{place_key}: {text}" for text in run["failures"]]
    return found, failures


# Write a record file

def number(value, digits=6):
    return "" if value is None else f"{value:.{digits}g}"


def write_record(path, target, scripts, runs, failures, status, columns, rows, notes=(), run_notes=True):
    """A CSV with comment lines that say how, where and from what it was made."""
    cpu = sum(run["cpu_s"] for run in runs.values())
    seeds = sorted({str(run.get("seed", "")) for run in runs.values()}) or ["none"]
    if status:
        failures = [*failures, f"signoff sim exited with {status}"]
    views = describe_views({place(run): run["cells"] for run in runs.values()})
    text = [f"# Generated by `make {target}` ({scripts}). Do not edit.",
            f"# Revision {revision()}",
            *[f"# Netlist view: {line}" for line in views],
            f"# Runs: {', '.join(map(describe_run, runs.values())) or 'none'}, seed {', '.join(seeds)}, "
            f"no mismatch samples, {cpu:.0f} s of ngspice CPU time",
            *[f"# {note}" for note in notes],
            *[f"# Note: {place(run)}: {note}" for run in runs.values() if run_notes for note in run.get("notes", [])],
            *([f"# Failed: {line}" for line in failures] or ["# Failed: none"])]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as output:
        output.write("\n".join(text) + "\n")
        writer = csv.writer(output, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} ({len(rows)} rows, "
          f"{len(failures)} failures)", flush=True)
    return failures


def read_record(path):
    """Comment lines, columns and rows of a record file."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: record file is missing")
    lines = path.read_text().splitlines()
    comments = [line[2:] for line in lines if line.startswith("# ")]
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    table = list(csv.reader(body))
    if len(table) < 2:
        raise RecordError(f"{path}: no data rows")
    columns, rows = table[0], table[1:]
    for index, row in enumerate(rows, start=1):
        if len(row) != len(columns):
            raise RecordError(f"{path}: data row {index} has {len(row)} fields, expected {len(columns)}")
    return comments, columns, rows


# Collect each record

def corner_list(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    if not names:
        raise RecordError("no corners given")
    return names


def collect_trim(folder, corners, status):
    runs = read_runs(folder, "record_trim")
    found, failures = match_runs(runs, corners, lambda run: run["corner"])
    rows, sweep = [], []
    for corner in corners:
        if corner not in found:
            continue
        for point in found[corner].get("points", []):
            rows.append([corner, point["range"], point["code"], number(point["f0_khz"]), number(point["idd_ua"])])
            sweep.append({"corner": corner, "range": point["range"], "code": point["code"], "f0_khz": point["f0_khz"]})

    # Pick the codes of each corner and range alone, so that one failed code spoils only its own sweep
    picks = []
    for corner in found:
        for label in TARGETS_HZ:
            own = [row for row in sweep if row["corner"] == corner and row["range"] == label]
            try:
                picks += best_codes(own)
            except RecordError as error:
                failures.append(f"best code not picked: {error}")
    for pick in picks:
        print(f"best code at {pick['corner']}, {pick['range']} range: {pick['code']} "
              f"({pick['f0_khz']:.5g} kHz, {pick['error_pct']:+.2f}%)", flush=True)

    scripts = "benches/record_trim.py under signoff sim, collected by tools/records.py"
    notes = ["f0 is the peak of v(bp)/v(in) from an ac sweep at each code, as the trim bench finds it.",
             f"idd_ua is the mean supply current from {SUPPLY_LATE[0] * 1e6:g} to {SUPPLY_LATE[1] * 1e6:g} us after "
             f"the start of a 10 us supply ramp, as the supply bench takes it 24 us later, and must move by less than "
             f"{100 * SUPPLY_MAX_DRIFT:g}% from the 8 us before."]
    failures = write_record(RECORDS / "trim_sweep.csv", "record-trim", scripts, found, failures, status,
                            ["corner", "range", "code", "f0_khz", "idd_ua"], rows, notes)
    write_record(RECORDS / "trim_best.csv", "record-trim", scripts, found, failures, 0,
                 ["corner", "range", "target_khz", "code", "f0_khz", "error_pct"],
                 [[pick["corner"], pick["range"], number(pick["target_khz"]), pick["code"], number(pick["f0_khz"]),
                   number(pick["error_pct"], 4)] for pick in picks],
                 ["The best code is the one whose f0 lies nearest the target, the lower code on a tie."],
                 run_notes=False)
    return failures


def collect_noise(folder, corner, temps, status):
    runs = read_runs(folder, "record_noise")
    expected = [f"{corner} {temp:g} C" for temp in temps]
    found, failures = match_runs(runs, expected, place)
    rows, columns, grid = [], ["frequency_hz"], None
    densities = []
    for key, temp in zip(expected, temps):
        if "noise_uvrms" not in found.get(key, {}):
            continue
        run = found[key]
        rows.append([number(temp), number(run["f0_khz"]), number(run["noise_uvrms"])])
        freq = np.asarray(run["frequency_hz"], dtype=float)
        if grid is None:
            grid = freq
        elif freq.shape != grid.shape or not np.allclose(freq, grid, rtol=1e-6):
            failures.append(f"{key}: density not on the frequency grid of the other runs")
            continue
        columns.append(f"density_{temp:g}c_nv_rthz")
        densities.append(run["density_nv_rthz"])

    scripts = "benches/record_noise.py under signoff sim, collected by tools/records.py"
    notes = ["The noise is the output density of the noise bench, widened to 1 kHz to 1 MHz, referred to the in pin "
             "through |v(bp)/v(in)| and integrated from f0/2 to 2 f0, as the noise row takes it."]
    failures = write_record(RECORDS / "noise_temperature.csv", "record-noise", scripts, found, failures, status,
                            ["temp_c", "f0_khz", "noise_uvrms"], rows, notes)
    table = [] if grid is None else [[number(f)] + [number(values[index], 5) for values in densities]
                                     for index, f in enumerate(grid)]
    write_record(RECORDS / "noise_density.csv", "record-noise", scripts, found, failures, 0, columns, table,
                 ["Input-referred noise density in nV/sqrt(Hz), 40 kHz range at code 8."])
    return failures


def collect_rejection(folder, corners, status):
    runs = read_runs(folder, "record_rejection")
    found, failures = match_runs(runs, corners, lambda run: run["corner"])
    rows = []
    for corner in corners:
        if corner not in found:
            continue
        for point in found[corner].get("points", []):
            rows.append([corner, point["range"], number(point["f0_khz"]), number(point["gain_db"], 4),
                         number(point["vdd_gain_db"], 4), number(point["psrr_db"], 4),
                         number(point["vcm_gain_db"], 4), number(point["vcm_rejection_db"], 4)])
    scripts = "benches/record_rejection.py under signoff sim, collected by tools/records.py"
    notes = ["gain_db is |v(bp)/v(in)| at f0 with the signal on the transducer and vdd and the vcm source quiet.",
             "vdd_gain_db is |v(bp)/v(vdd)| at f0 with an ac source on vdd alone (the range and trim pins follow vdd).",
             "vcm_gain_db is |v(bp)/v(mid)| at f0 with an ac source on the vcm source alone (vdd/2 through 200 Ohm).",
             "psrr_db and vcm_rejection_db are the signal gain at f0 over the disturbance's gain to bp at f0 "
             "(gain_db - vdd_gain_db and gain_db - vcm_gain_db), so a larger figure is better."]
    return write_record(RECORDS / "rejection.csv", "record-rejection", scripts, found, failures, status,
                        ["corner", "range", "f0_khz", "gain_db", "vdd_gain_db", "psrr_db", "vcm_gain_db",
                         "vcm_rejection_db"], rows, notes)


def collect_response(folder, corners, status):
    runs = read_runs(folder, "record_response")
    found, failures = match_runs(runs, corners, lambda run: run["corner"])
    columns, series, grid = ["frequency_hz"], [], None
    for corner in corners:
        if corner not in found:
            continue
        for label in TARGETS_HZ:
            sweep = found[corner].get("ranges", {}).get(label)
            if sweep is None:
                if not found[corner]["failures"]:
                    failures.append(f"{corner}: no {label} response in {found[corner]['path']}")
                continue
            freq = np.asarray(sweep["frequency_hz"], dtype=float)
            if grid is None:
                grid = freq
            elif freq.shape != grid.shape or not np.allclose(freq, grid, rtol=1e-6):
                failures.append(f"{corner}: {label} response not on the frequency grid of the others")
                continue
            columns.append(f"{corner}_{label}_db")
            series.append(np.asarray(sweep["magnitude_db"], dtype=float))
    table = []
    if grid is not None:
        keep = thin(grid, RESPONSE_PER_DECADE)
        table = [[number(grid[index])] + [f"{values[index]:.3f}" for values in series] for index in keep]
    scripts = "benches/record_response.py under signoff sim, collected by tools/records.py"
    notes = [f"Magnitude of v(bp)/v(in) in dB at code 8, the ac bench's sweep widened to 1 kHz to 2 MHz and thinned "
             f"to {RESPONSE_PER_DECADE} points a decade."]
    return write_record(RECORDS / "response.csv", "record-response", scripts, found, failures, status,
                        columns, table, notes)


def collect_notch(folder, corners, status):
    runs = read_runs(folder, "record_notch")
    found, failures = match_runs(runs, corners, lambda run: run["corner"])
    columns, rows = ["corner", "range", "frequency_hz", "notch_db", "bp_db"], []
    for corner in corners:
        if corner not in found:
            continue
        for label in TARGETS_HZ:
            sweep = found[corner].get("ranges", {}).get(label)
            if sweep is None:
                if not found[corner]["failures"]:
                    failures.append(f"{corner}: no {label} notch response in {found[corner]['path']}")
                continue
            freq = np.asarray(sweep["frequency_hz"], dtype=float)
            notch = np.asarray(sweep["notch_db"], dtype=float)
            bp = np.asarray(sweep["bp_db"], dtype=float)
            if not (freq.shape == notch.shape == bp.shape):
                failures.append(f"{corner}: {label} notch response has columns of unequal length")
                continue
            rows += [[corner, label, number(freq[index]), f"{notch[index]:.3f}", f"{bp[index]:.3f}"]
                     for index in range(freq.size)]
    scripts = "benches/record_notch.py under signoff sim, collected by tools/records.py"
    notes = ["Magnitudes of v(notch)/v(in) and v(bp)/v(in) in dB at code 8 with notch_en high, from the notch "
             "bench's wide sweeps (f0/8 to 8 f0 of the nominal f0, 100 points a decade) with the points of its fine "
             "sweeps (0.07% of the nominal f0 a step) within 3% of the notch, on one frequency grid."]
    return write_record(RECORDS / "notch_response.csv", "record-notch", scripts, found, failures, status,
                        columns, rows, notes)


def collect_thd(folder, corners, status):
    runs = read_runs(folder, "record_thd")
    found, failures = match_runs(runs, corners, lambda run: run["corner"])
    sweep, checks, spectrum = [], [], []
    for corner in corners:
        if corner not in found:
            continue
        run = found[corner]
        sweep += [[corner, point["range"], number(point["amplitude_mvpp"], 5), number(point["thd_db"], 4)]
                  for point in run.get("sweep", [])]
        checks += [[corner, point["range"], number(point["input_mvpp"]), number(point["model_thd_db"], 4),
                    number(point["transistor_thd_db"], 4), number(point["model_amplitude_mvpp"], 5),
                    number(point["transistor_amplitude_mvpp"], 5)] for point in run.get("checks", [])]
        spectrum += [[corner, point["range"], point["harmonic"], number(point["level_dbc"], 4)]
                     for point in run.get("spectrum", [])]
    scripts = "benches/record_thd.py under signoff sim, collected by tools/records.py"
    method = ("The model's parameters come from the model bench's block runs at the same corner. Each tone is set "
              "at f0 of its own ac response, in the thd decks' netlist and transducer, with its level given peak to "
              "peak on the in pin.")
    failures = write_record(RECORDS / "thd_amplitude.csv", "record-thd", scripts, found, failures, status,
                            ["corner", "range", "amplitude_mvpp", "thd_db"], sweep,
                            [method, "THD of bp from harmonics 2 to 9 and its peak-to-peak swing over the last 10 "
                             "cycles, at in pin levels from 50 to 2000 mVpp, from the model alone."])
    write_record(RECORDS / "thd_check.csv", "record-thd", scripts, found, failures, 0,
                 ["corner", "range", "input_mvpp", "model_thd_db", "transistor_thd_db", "model_amplitude_mvpp",
                  "transistor_amplitude_mvpp"], checks,
                 [method, "The transistor filter finds its own f0 and drive in the same way, and both columns of "
                  "THD and swing are taken over the last 10 cycles. In the 40 kHz range every tone rises over 20 "
                  "cycles, because under a five-cycle rise the 600 mVpp transistor run stops with a time step too "
                  "small."],
                 run_notes=False)
    write_record(RECORDS / "thd_spectrum.csv", "record-thd", scripts, found, failures, 0,
                 ["corner", "range", "harmonic", "level_dbc"], spectrum,
                 [method, "Harmonic levels of bp against its fundamental over 100 cycles at 200 mVpp on the in pin, "
                  "from the model alone. The model's tanh is odd, so its even harmonics show only the numerical "
                  "floor."], run_notes=False)
    return failures


def main(arguments):
    parser = argparse.ArgumentParser(description="collect the record runs into doc/records")
    parser.add_argument("record", choices=("trim", "noise", "rejection", "response", "thd", "notch"))
    parser.add_argument("folder", type=Path, help="the signoff sim output folder of the record")
    parser.add_argument("--corners", default="tt,slow_cold,fast_hot")
    parser.add_argument("--temps", default="-40,0,27,85,125", help="temperatures of the noise record")
    parser.add_argument("--status", type=int, default=0, help="exit status of signoff sim")
    options = parser.parse_args(arguments)

    corners = corner_list(options.corners)
    print(f"collecting {options.record} from {options.folder}", flush=True)
    if options.record == "trim":
        failures = collect_trim(options.folder, corners, options.status)
    elif options.record == "noise":
        try:
            temps = [float(temp) for temp in corner_list(options.temps)]
        except ValueError as error:
            raise RecordError(f"temperatures: {error}") from None
        if len(corners) != 1:
            raise RecordError("the noise record runs at one corner")
        failures = collect_noise(options.folder, corners[0], temps, options.status)
    elif options.record == "rejection":
        failures = collect_rejection(options.folder, corners, options.status)
    elif options.record == "thd":
        failures = collect_thd(options.folder, corners, options.status)
    elif options.record == "notch":
        failures = collect_notch(options.folder, corners, options.status)
    else:
        failures = collect_response(options.folder, corners, options.status)
    for line in failures:
        print(f"failed: {line}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RecordError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
