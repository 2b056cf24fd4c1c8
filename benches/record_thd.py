# Thawband THD against amplitude

import math
import sys
from pathlib import Path

import numpy as np

from benches import model, record_deck, trim
from benches.model import ModelError
from tools import measure, records
from tools.records import RecordError

ROOT = Path(__file__).resolve().parent.parent

THD_BENCHES = {"40k": ROOT / "benches" / "thd_40k.sp", "200k": ROOT / "benches" / "thd_200k.sp"}
INPUT_LEVELS_MVPP = (50, 100, 200, 400, 600, 800, 1000, 1400, 2000)
CHECK_RANGE = "40k"
CHECK_LEVELS_MVPP = (200, 600)

SPECTRUM_LEVEL_MVPP = 200

# Raise the 40 kHz tones over 20 cycles, because under the decks' five the ringing transducer overloads the OTAs
# abruptly and ngspice stops with "Timestep too small" at node vcm at 600 mVpp. The 200 kHz range settles too briefly.
RISE_CYCLES = {"40k": 20, "200k": 5}

# Steps and kept cycles as in the thd decks, and a longer, finer run for the spectrum
KEPT_CYCLES = 12
POINTS_PER_CYCLE = 100
SPECTRUM_CYCLES = 100
SPARE_CYCLES = 2
SPECTRUM_POINTS_PER_CYCLE = 200

# A tanh output never quite stops growing, so a log slope of 0.1 (26% more output for ten times the input)
# counts as stopped
CLIPPING_THD_DB = -20.0
STALLED_SLOPE = 0.1
INPUT_AGREEMENT = 0.03

# The model stands in for xdut in the thd decks' own netlist
MODEL_INSTANCE = "ndut in vcm bp 0 thawband_filter"
ERRORS = (RecordError, ModelError, trim.TrimError, measure.MeasureError)


# Set the tone from an ac sweep

def tone_setting(path):
    """Tone frequency (f0 rounded to whole hertz) and the in pin's volts per volt of drive there.

    The sweep must hold v(bp) and v(in) with the drive at 1 V ac, so that v(in) is the gain from the drive.
    """
    table = measure.read_table(path, measure.AC_COLUMNS)
    freq, h = measure.read_ac(path)
    frequency = float(round(measure.peak(freq, h).f0))
    source = table[:, 3] + 1j * table[:, 4]
    gain = 10 ** (records.level_at(freq, source, frequency) / 20)
    return frequency, gain


# Measure one tone run

def tone_figures(path, frequency, cycles=measure.THD_CYCLES):
    """THD of bp, its peak-to-peak swing and the in pin's fundamental, peak to peak, over the last cycles."""
    table = measure.read_table(path, measure.TRAN_COLUMNS)
    time, v_in, v_bp = table[:, 0], table[:, 1], table[:, 2]
    tone = measure.thd(time, v_bp, frequency, cycles)
    window = time >= time[-1] - cycles / frequency
    source = measure.harmonics(time, v_in, frequency, cycles, count=1)[0]
    return {"thd_db": tone.thd_db, "amplitude_mvpp": float(np.ptp(v_bp[window])) * 1e3,
            "input_mvpp": 2e3 * abs(source), "harmonics": tone.harmonics}


def harmonic_levels(phasors):
    """Levels of harmonics 2 and up in dB below the fundamental, from the phasors of harmonics 1 and up."""
    phasors = measure._complex_vector("harmonics", phasors)
    if phasors.size < 2:
        raise RecordError("at least the fundamental and the second harmonic are needed")
    magnitude = np.abs(phasors)
    if magnitude[0] == 0:
        raise RecordError("the fundamental is exactly zero")
    if np.any(magnitude[1:] == 0):
        raise RecordError("a harmonic is exactly zero, so its level has no finite value")
    return 20 * np.log10(magnitude[1:] / magnitude[0])


def clipping(levels, amplitudes, thd_db, limit=CLIPPING_THD_DB, stalled=STALLED_SLOPE):
    """The first point of a rising input sweep where THD passes limit or the output stops growing.

    Returns the input level and output amplitude there and the reason. A THD crossing is interpolated
    in log level between the two points around it. Where the output's slope against the input, both in
    log, falls below stalled from one point to the next, the output counts as clipped at the earlier point.
    """
    levels = measure._real_vector("input levels", levels)
    amplitudes = measure._real_vector("output amplitudes", amplitudes)
    thd_db = measure._real_vector("THD", thd_db)
    measure._same_length("input levels", levels, "output amplitudes", amplitudes)
    measure._same_length("input levels", levels, "THD", thd_db)
    measure._increasing("input levels", levels)
    if levels.size < 2 or np.any(levels <= 0) or np.any(amplitudes <= 0):
        raise RecordError("at least two points with positive input levels and output amplitudes are needed")
    if thd_db[0] >= limit:
        raise RecordError(f"THD is already {thd_db[0]:.3g} dB at the smallest level, {levels[0]:.6g}")
    for index in range(1, levels.size):
        if thd_db[index] >= limit:
            share = (limit - thd_db[index - 1]) / (thd_db[index] - thd_db[index - 1])
            level = math.exp(np.interp(share, [0, 1], np.log(levels[index - 1:index + 1])))
            amplitude = math.exp(np.interp(share, [0, 1], np.log(amplitudes[index - 1:index + 1])))
            return level, amplitude, f"THD passes {limit:g} dB"
        slope = math.log(amplitudes[index] / amplitudes[index - 1]) / math.log(levels[index] / levels[index - 1])
        if slope < stalled:
            return float(levels[index - 1]), float(amplitudes[index - 1]), "the output stops growing"
    raise RecordError(f"no clipping up to {levels[-1]:.6g}: THD stays below {limit:g} dB and the output grows")


# Characterise the model at this corner

def model_parameters(header, cells, folder):
    """The model card and compiled model, from the same block runs as the model bench."""
    print("simulating one kit device of each size", flush=True)
    netlist = ROOT / "netlist" / "thawband.sp"
    passives = model.read_passives(netlist.read_text())
    values = model.combine(passives, model.measure_devices(passives, header, folder),
                           model.measure_switches(passives, header, folder))
    load = values["c2"] / model.UNITS["gm2"]
    print("simulating the unit OTA in both ranges", flush=True)
    files = model.measure_unit(header, cells, folder, load)
    units = {label: model.unit_figures(files[label], values["c1"], values["c2"], load) for label, *_ in model.RANGES}
    print("simulating the notch summer, off", flush=True)
    values.update(model.notch_loads(header, cells, folder, units["40k"], values))
    for label, unit in units.items():
        show(f"vlin_{label}_mv", unit.vlin * 1e3)
    print(f"compiling {model.SOURCE}", flush=True)
    return model.model_card(values, units), model.compile_model(folder)


def model_tones(header, cells, folder, osdi, card):
    """f0 of the model's own ac in each range, and the drive for the in pin's level there."""
    print("simulating the model's ac response in both ranges", flush=True)
    peaks = model.run_model(osdi, card, header, folder)
    _, files = model.sweeps("model", folder)
    settings = {}
    for label, *_ in model.RANGES:
        settings[label] = tone_setting(files[label])
        show(f"model_f0_{label}_khz", peaks[label].f0 / 1e3)
    return settings


# Write the tone runs

def tone_run(frequency, gain, level_mvpp, result, rise, cycles=KEPT_CYCLES, points=POINTS_PER_CYCLE):
    """Control lines of one tone at level_mvpp on the in pin, rising over rise cycles and kept for cycles
    after the deck's settling time."""
    step = 1 / (frequency * points)
    return [f"alter vtoneamp dc = {level_mvpp * 1e-3 / 2 / gain:.9g}",
            f"alter vtonefreq dc = {frequency / 1e3:.9g}",
            f"alter vtonerise dc = {rise:g}",
            "let tstart = settle_time",
            f"let tstop = tstart + {cycles / frequency:.9g}",
            f"tran {step:.6g} $&tstop $&tstart {step:.6g}",
            f"wrdata {result.name} v(in) v(bp)"]


def model_netlist(label, cells, card):
    """The thd deck's netlist of one range with the model in place of the transistor filter."""
    netlist, _ = record_deck.bench_parts(THD_BENCHES[label], cells)
    found = [index for index, line in enumerate(netlist) if line.split()[:1] == ["xdut"]]
    if len(found) != 1:
        raise RecordError(f"{THD_BENCHES[label].name}: expected one xdut line, found {len(found)}")
    high = label == "200k"
    netlist[found[0]] = MODEL_INSTANCE
    return [*netlist, f"{card} range={int(high)}"]


def run_model(label, setting, header, cells, folder, osdi, card):
    """THD at every level and the long spectrum of the model in one range."""
    frequency, gain = setting
    files = {level: folder / f"thd_model_{label}_{level}.txt" for level in INPUT_LEVELS_MVPP}
    spectrum = folder / f"thd_model_{label}_spectrum.txt"
    control = [f"pre_osdi {osdi}", "set wr_singlescale", "set wr_vecnames"]
    for level, path in files.items():
        control += tone_run(frequency, gain, level, path, RISE_CYCLES[label])
    control += tone_run(frequency, gain, SPECTRUM_LEVEL_MVPP, spectrum, RISE_CYCLES[label],
                        SPECTRUM_CYCLES + SPARE_CYCLES, SPECTRUM_POINTS_PER_CYCLE)
    for path in (*files.values(), spectrum):
        path.unlink(missing_ok=True)
    deck = folder / f"thd_model_{label}.sp"
    record_deck.write_deck(deck, f"Thawband model THD against amplitude, {label} range", header, cells,
                           model_netlist(label, cells, card), control)
    print(f"running {deck.name}", flush=True)
    record_deck.run(deck, deck.with_suffix(".log"))
    points = {level: check_input(tone_figures(path, frequency), level) for level, path in files.items()}
    long = tone_figures(spectrum, frequency, SPECTRUM_CYCLES)
    return points, harmonic_levels(long["harmonics"])


def run_transistors(label, header, cells, folder):
    """THD at the check levels on the transistor filter, with its own f0 and drive."""
    netlist, _ = record_deck.bench_parts(THD_BENCHES[label], cells)

    # Find f0 and the drive on the transistors
    sweep = folder / f"thd_transistor_{label}_ac.txt"
    sweep.unlink(missing_ok=True)
    deck = folder / f"thd_transistor_{label}_ac.sp"
    record_deck.write_deck(deck, f"Thawband transistor f0 for THD, {label} range", header, cells, netlist,
                           ["set wr_singlescale", "set wr_vecnames", "ac dec 200 $&sweep_start $&sweep_stop",
                            f"wrdata {sweep.name} v(bp) v(in)"])
    print(f"running {deck.name}", flush=True)
    record_deck.run(deck, deck.with_suffix(".log"))
    frequency, gain = tone_setting(sweep)
    show(f"transistor_f0_{label}_khz", frequency / 1e3)

    # Run each check level
    files = {level: folder / f"thd_transistor_{label}_{level}.txt" for level in CHECK_LEVELS_MVPP}
    control = ["set wr_singlescale", "set wr_vecnames"]
    for level, path in files.items():
        path.unlink(missing_ok=True)
        control += tone_run(frequency, gain, level, path, RISE_CYCLES[label])
    deck = folder / f"thd_transistor_{label}.sp"
    record_deck.write_deck(deck, f"Thawband transistor THD, {label} range", header, cells, netlist, control)
    print(f"running {deck.name}", flush=True)
    record_deck.run(deck, deck.with_suffix(".log"))
    return {level: check_input(tone_figures(path, frequency), level) for level, path in files.items()}


def check_input(figures, level):
    if abs(figures["input_mvpp"] / level - 1) > INPUT_AGREEMENT:
        raise RecordError(f"the in pin carries {figures['input_mvpp']:.4g} mVpp where {level} mVpp was set")
    return figures


def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    header, cells, folder = record_deck.signoff_files()
    failures, sweep, spectrum, checks, notes = [], [], [], [], []
    model_points = {}

    # Characterise and run the model
    try:
        card, osdi = model_parameters(header, cells, folder)
        settings = model_tones(header, cells, folder, osdi, card)
    except ERRORS as error:
        failures.append(f"model: {error}")
        settings = {}
    for label, setting in settings.items():
        try:
            points, levels = run_model(label, setting, header, cells, folder, osdi, card)
        except ERRORS as error:
            failures.append(f"model, {label} range: {error}")
            continue
        model_points[label] = points
        for level, point in points.items():
            show(f"model_thd_{label}_in{level}_db", point["thd_db"])
            show(f"model_out_{label}_in{level}_mvpp", point["amplitude_mvpp"])
            sweep.append({"range": label, "input_mvpp": level, "amplitude_mvpp": point["amplitude_mvpp"],
                          "thd_db": point["thd_db"]})
        for harmonic, level_dbc in enumerate(levels, start=2):
            show(f"model_h{harmonic}_{label}_dbc", level_dbc)
            spectrum.append({"range": label, "harmonic": harmonic, "level_dbc": float(level_dbc)})

        # Find where the output clips
        try:
            level, amplitude, reason = clipping(list(points), [point["amplitude_mvpp"] for point in points.values()],
                                                [point["thd_db"] for point in points.values()])
        except ERRORS as error:
            failures.append(f"model, {label} range: {error}")
            continue
        show(f"clip_in_{label}_mvpp", level)
        show(f"clip_out_{label}_mvpp", amplitude)
        notes.append(f"{label} range: the model clips at {amplitude:.0f} mVpp out ({level:.0f} mVpp in), "
                     f"where {reason}.")

    # Check two levels on the transistors
    print(f"simulating the transistor filter in the {CHECK_RANGE} range", flush=True)
    try:
        transistors = run_transistors(CHECK_RANGE, header, cells, folder)
    except ERRORS as error:
        failures.append(f"transistors, {CHECK_RANGE} range: {error}")
        transistors = {}
    for level, point in transistors.items():
        show(f"transistor_thd_{CHECK_RANGE}_in{level}_db", point["thd_db"])
        show(f"transistor_out_{CHECK_RANGE}_in{level}_mvpp", point["amplitude_mvpp"])
        own = model_points.get(CHECK_RANGE, {}).get(level)
        if own is None:
            continue
        show(f"thd_difference_{CHECK_RANGE}_in{level}_db", own["thd_db"] - point["thd_db"])
        checks.append({"range": CHECK_RANGE, "input_mvpp": level, "model_thd_db": own["thd_db"],
                       "transistor_thd_db": point["thd_db"], "model_amplitude_mvpp": own["amplitude_mvpp"],
                       "transistor_amplitude_mvpp": point["amplitude_mvpp"]})

    payload = {"sweep": sweep, "spectrum": spectrum, "checks": checks, "notes": notes}
    return record_deck.finish("record_thd", folder, header, cells, payload, failures)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
