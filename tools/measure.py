# Thawband bench measurements

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIN_POINTS_PER_DECADE = 20
HALF_POWER_DB = 20 * math.log10(math.sqrt(0.5))
MIN_CYCLES = 2
MIN_SAMPLES_PER_CYCLE = 50
RESAMPLE_PER_CYCLE = 1024
HARMONICS = 9
THD_CYCLES = 10
MIN_BAND_POINTS = 10

# Name the wrdata columns that the benches write (wr_singlescale, wr_vecnames)
# A complex vector takes two columns under one name, real then imaginary.
AC_COLUMNS = ("frequency", "v(bp)", "v(bp)", "v(in)", "v(in)")
NOISE_COLUMNS = ("frequency", "onoise_spectrum")
TRAN_COLUMNS = ("time", "v(in)", "v(bp)")
TONE_COLUMNS = ("frequency",)
WINDOW_COLUMNS = ("end", "frequency", "cycles", "reference_db")
NOTCH_COLUMNS = ("frequency", "v(bp)", "v(bp)", "v(notch)", "v(notch)", "v(in)", "v(in)")
NOTCH_TRAN_COLUMNS = ("time", "vin", "vnotch")
NOTCH_FINE_STEP = 1e-3
NOTCH_SIDES = (0.25, 4.0)


class MeasureError(Exception):
    pass


@dataclass
class Peak:
    f0: float
    q: float
    gain_db: float
    f_lo: float
    f_hi: float


@dataclass
class Tone:
    thd_db: float
    amplitude: float
    phase_deg: float
    harmonics: np.ndarray


# Check inputs

def _vector(name, values, kind):
    try:
        array = np.asarray(values, dtype=kind)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} is empty or not a vector")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _real_vector(name, values):
    return _vector(name, values, float)


def _complex_vector(name, values):
    return _vector(name, values, complex)


def _increasing(name, array):
    if array.size > 1 and not np.all(np.diff(array) > 0):
        raise MeasureError(f"{name} is not strictly increasing")


def _same_length(first_name, first, second_name, second):
    if first.size != second.size:
        raise MeasureError(f"{first_name} has {first.size} points but {second_name} has {second.size}")


# Measure a band-pass peak

def peak(freq, h):
    """f0, Q and peak gain of a band-pass response sampled on a rising frequency grid."""
    freq = _real_vector("frequency", freq)
    h = _complex_vector("response", h)
    _same_length("frequency", freq, "response", h)
    if freq.size < 5:
        raise MeasureError(f"only {freq.size} frequency points")
    if np.any(freq <= 0):
        raise MeasureError("frequency holds zero or negative values")
    _increasing("frequency", freq)
    widest = np.max(np.diff(np.log10(freq)))
    if widest > 1.0 / MIN_POINTS_PER_DECADE * 1.001:
        raise MeasureError(f"frequency grid too coarse: {1.0 / widest:.1f} points per decade, "
                           f"at least {MIN_POINTS_PER_DECADE} needed")
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        raise MeasureError("response is exactly zero at some frequency")

    decibels = 20 * np.log10(magnitude)
    logf = np.log10(freq)
    top = int(np.argmax(decibels))
    if top == 0 or top == freq.size - 1:
        raise MeasureError(f"peak at the edge of the sweep ({freq[top]:.6g} Hz), so f0 lies outside it")

    # Refine the peak by a parabola through three points in log f
    a, b, c = np.polyfit(logf[top - 1:top + 2], decibels[top - 1:top + 2], 2)
    if a < 0:
        vertex = min(max(-b / (2 * a), logf[top - 1]), logf[top + 1])
    else:
        vertex = logf[top]
    f0 = 10 ** vertex
    gain_db = max(float(np.polyval([a, b, c], vertex)), float(decibels[top]))
    level = gain_db + HALF_POWER_DB

    # Find the half-power crossings nearest the peak
    below = np.nonzero(decibels[:top] < level)[0]
    if below.size == 0:
        raise MeasureError(f"no lower -3 dB point between {freq[0]:.6g} Hz and the peak")
    i = below[-1]
    f_lo = 10 ** np.interp(level, [decibels[i], decibels[i + 1]], [logf[i], logf[i + 1]])
    above = np.nonzero(decibels[top + 1:] < level)[0]
    if above.size == 0:
        raise MeasureError(f"no upper -3 dB point between the peak and {freq[-1]:.6g} Hz")
    j = top + 1 + above[0]
    f_hi = 10 ** np.interp(level, [decibels[j], decibels[j - 1]], [logf[j], logf[j - 1]])

    return Peak(f0=float(f0), q=float(f0 / (f_hi - f_lo)), gain_db=gain_db, f_lo=float(f_lo), f_hi=float(f_hi))


# Measure a notch against the band-pass

@dataclass
class Notch:
    f0: float
    f_min: float | None
    depth_db: float
    shift_pct: float | None
    floor_db: float
    low_db: float
    high_db: float


def notch(wide_freq, wide_notch, fine_freq, fine_bp, fine_notch):
    """Depth and frequency of a notch against the band-pass f0.

    The fine sweep gives the bp f0 and the notch's deepest point. The wide sweep gives
    the notch's level at f0/4 and 4 f0, read between its points in log f and dB; the
    depth is the lower of the two over the deepest point. A deepest point at an edge of
    the fine sweep is no null: the depth is still given, but f_min and shift_pct are None.
    """
    wide_freq = _real_vector("wide frequency", wide_freq)
    wide_notch = _complex_vector("wide notch response", wide_notch)
    fine_freq = _real_vector("fine frequency", fine_freq)
    fine_notch = _complex_vector("fine notch response", fine_notch)
    _same_length("wide frequency", wide_freq, "wide notch response", wide_notch)
    _same_length("fine frequency", fine_freq, "fine notch response", fine_notch)
    _increasing("wide frequency", wide_freq)
    _increasing("fine frequency", fine_freq)
    if np.any(wide_freq <= 0) or np.any(fine_freq <= 0):
        raise MeasureError("frequency holds zero or negative values")
    if np.any(np.abs(wide_notch) == 0) or np.any(np.abs(fine_notch) == 0):
        raise MeasureError("notch response is exactly zero at some frequency")

    f0 = peak(fine_freq, fine_bp).f0
    magnitude = np.abs(fine_notch)
    deepest = int(np.argmin(magnitude))
    f_min = shift_pct = None
    if 0 < deepest < fine_freq.size - 1:
        step = float((fine_freq[deepest + 1] - fine_freq[deepest - 1]) / 2 / fine_freq[deepest])
        if step > NOTCH_FINE_STEP:
            raise MeasureError(f"fine sweep steps by {100 * step:.3g}% of the frequency at the notch, at most "
                               f"{100 * NOTCH_FINE_STEP:.3g}% allowed")
        f_min = float(fine_freq[deepest])
        shift_pct = 100 * (f_min / f0 - 1)
    floor_db = 20 * math.log10(magnitude[deepest])

    sides = []
    for ratio in NOTCH_SIDES:
        at = f0 * ratio
        if not wide_freq[0] <= at <= wide_freq[-1]:
            raise MeasureError(f"{at:.6g} Hz lies outside the wide sweep from {wide_freq[0]:.6g} "
                               f"to {wide_freq[-1]:.6g} Hz")
        sides.append(float(np.interp(math.log10(at), np.log10(wide_freq), 20 * np.log10(np.abs(wide_notch)))))
    low_db, high_db = sides
    return Notch(f0=f0, f_min=f_min, depth_db=min(low_db, high_db) - floor_db, shift_pct=shift_pct,
                 floor_db=floor_db, low_db=low_db, high_db=high_db)


# Measure harmonics of a tone

def harmonics(time, v, freq, cycles, count=HARMONICS):
    """Phasors of harmonics 1..count over the last whole cycles; v = A cos(wt + phi) gives A exp(j phi)."""
    time = _real_vector("time", time)
    v = _real_vector("waveform", v)
    _same_length("time", time, "waveform", v)
    _increasing("time", time)
    if not (math.isfinite(freq) and freq > 0):
        raise MeasureError(f"tone frequency {freq} is not a positive number")
    if int(cycles) != cycles or cycles < MIN_CYCLES:
        raise MeasureError(f"cycles must be a whole number of at least {MIN_CYCLES}, not {cycles}")
    cycles = int(cycles)

    period = 1.0 / freq
    end = time[-1]
    start = end - cycles * period
    if start < time[0] - 1e-9 * period:
        have = (end - time[0]) / period
        raise MeasureError(f"only {have:.2f} cycles of {freq:.6g} Hz in the data, {cycles} needed")
    inside = np.count_nonzero(time >= start - 1e-9 * period)
    if inside < MIN_SAMPLES_PER_CYCLE * cycles:
        raise MeasureError(f"only {inside / cycles:.1f} samples a cycle, at least {MIN_SAMPLES_PER_CYCLE} needed")

    # Resample uniformly over exactly the whole cycles
    points = RESAMPLE_PER_CYCLE * cycles
    grid = start + np.arange(points) * (cycles * period / points)
    uniform = np.interp(grid, time, v)
    orders = np.arange(1, count + 1)
    kernel = np.exp(-2j * np.pi * freq * np.outer(orders, grid))
    return 2.0 / points * kernel @ uniform


def thd(time, v, freq, cycles):
    """THD in dB from harmonics 2..9, with the fundamental's amplitude and phase."""
    phasors = harmonics(time, v, freq, cycles)
    fundamental = abs(phasors[0])
    if fundamental == 0:
        raise MeasureError(f"no component at {freq:.6g} Hz")
    distortion = math.sqrt(float(np.sum(np.abs(phasors[1:]) ** 2)))
    if distortion == 0:
        raise MeasureError("harmonics are exactly zero, so THD has no finite value")
    return Tone(thd_db=20 * math.log10(distortion / fundamental), amplitude=fundamental,
                phase_deg=math.degrees(np.angle(phasors[0])), harmonics=phasors)


def tone_gain(time, v_in, v_out, freq, cycles):
    """Gain in dB and phase in degrees of the fundamental from v_in to v_out."""
    source = harmonics(time, v_in, freq, cycles, count=1)[0]
    output = harmonics(time, v_out, freq, cycles, count=1)[0]
    if source == 0:
        raise MeasureError(f"input has no component at {freq:.6g} Hz")
    if output == 0:
        raise MeasureError(f"output has no component at {freq:.6g} Hz")
    ratio = output / source
    return 20 * math.log10(abs(ratio)), math.degrees(np.angle(ratio))


def tone_gain_until(time, v_in, v_out, stop, freq, cycles):
    """tone_gain over the whole cycles that end exactly at stop, interpolating the last point."""
    inside = time < stop
    cut_time = np.append(time[inside], stop)
    cut_in = np.append(v_in[inside], np.interp(stop, time, v_in))
    cut_out = np.append(v_out[inside], np.interp(stop, time, v_out))
    return tone_gain(cut_time, cut_in, cut_out, freq, cycles)


# Integrate input-referred noise

def noise(freq, onoise_density, h_in_to_bp, f_lo, f_hi):
    """Vrms of the output noise density referred to the input through |h|, from f_lo to f_hi."""
    freq = _real_vector("frequency", freq)
    density = _real_vector("noise density", onoise_density)
    h = _complex_vector("response", h_in_to_bp)
    _same_length("frequency", freq, "noise density", density)
    _same_length("frequency", freq, "response", h)
    _increasing("frequency", freq)
    if np.any(density < 0):
        raise MeasureError("noise density is negative at some frequency")
    if np.any(np.abs(h) == 0):
        raise MeasureError("response is exactly zero at some frequency")
    if not (math.isfinite(f_lo) and math.isfinite(f_hi) and 0 < f_lo < f_hi):
        raise MeasureError(f"band {f_lo} to {f_hi} Hz is not a rising pair of positive frequencies")
    if f_lo < freq[0] * (1 - 1e-9) or f_hi > freq[-1] * (1 + 1e-9):
        raise MeasureError(f"band {f_lo:.6g} to {f_hi:.6g} Hz is not covered by data from "
                           f"{freq[0]:.6g} to {freq[-1]:.6g} Hz")
    inner = (freq > f_lo) & (freq < f_hi)
    if np.count_nonzero(inner) < MIN_BAND_POINTS:
        raise MeasureError(f"only {np.count_nonzero(inner)} points inside the band, at least {MIN_BAND_POINTS} needed")

    power = (density / np.abs(h)) ** 2
    grid = np.concatenate(([f_lo], freq[inner], [f_hi]))
    values = np.interp(grid, freq, power)
    return math.sqrt(float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2)))


# Choose a trim code

def best_code(f0_by_code, target):
    """The code whose f0 is nearest the target; the lower code on a tie."""
    if not f0_by_code:
        raise MeasureError("no trim codes measured")
    for code, f0 in f0_by_code.items():
        if not (isinstance(f0, (int, float)) and math.isfinite(f0) and f0 > 0):
            raise MeasureError(f"f0 of code {code} is not a positive number: {f0}")
    code = min(sorted(f0_by_code), key=lambda each: abs(f0_by_code[each] - target))
    return code, f0_by_code[code]


# Read wrdata files

def read_table(path, columns):
    """Rows of a wrdata file whose first line names the columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")
    if tuple(lines[0]) != tuple(columns):
        raise MeasureError(f"{path}: header is {' '.join(lines[0])!r}, expected {' '.join(columns)!r}")
    if len(lines) == 1:
        raise MeasureError(f"{path}: header but no data")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(columns):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {len(columns)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(words)!r}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinite values")
    return table


def read_ac(path):
    """Frequency and v(bp)/v(in) from an ac file."""
    table = read_table(path, AC_COLUMNS)
    v_in = table[:, 3] + 1j * table[:, 4]
    if np.any(v_in == 0):
        raise MeasureError(f"{path}: v(in) is zero at some frequency")
    return table[:, 0], (table[:, 1] + 1j * table[:, 2]) / v_in


def read_tone(path):
    """The one positive tone frequency of a tone file."""
    tone = read_table(path, TONE_COLUMNS)
    if tone.shape[0] != 1 or not tone[0, 0] > 0:
        raise MeasureError(f"{path}: expected one positive frequency")
    return float(tone[0, 0])


def read_notch(path):
    """Frequency, v(bp)/v(in) and v(notch)/v(in) from a notch ac file."""
    table = read_table(path, NOTCH_COLUMNS)
    v_in = table[:, 5] + 1j * table[:, 6]
    if np.any(v_in == 0):
        raise MeasureError(f"{path}: v(in) is zero at some frequency")
    return (table[:, 0], (table[:, 1] + 1j * table[:, 2]) / v_in, (table[:, 3] + 1j * table[:, 4]) / v_in)


# Report figures

def _folder(arguments):
    if arguments:
        return Path(arguments[0])
    if not os.environ.get("SIGNOFF_DIR"):
        raise MeasureError("SIGNOFF_DIR is not set and no folder was given")
    return Path(os.environ["SIGNOFF_DIR"])


def _show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def report_ac(folder):
    for label, file in (("40k", "ac_40k.txt"), ("200k", "ac_200k.txt")):
        print(f"reading {folder / file}", flush=True)
        found = peak(*read_ac(folder / file))
        _show(f"f0_{label}_khz", found.f0 / 1e3)
        _show(f"q_{label}", found.q)
        _show(f"gain_{label}_db", found.gain_db)


def report_noise(folder):
    print(f"reading {folder / 'noise_h.txt'} and {folder / 'noise_out.txt'}", flush=True)
    freq, h = read_ac(folder / "noise_h.txt")
    output = read_table(folder / "noise_out.txt", NOISE_COLUMNS)
    if output.shape[0] != freq.size or not np.allclose(output[:, 0], freq, rtol=1e-6, atol=0):
        raise MeasureError("noise_out.txt and noise_h.txt are not on the same frequency grid")
    f0 = peak(freq, h).f0
    _show("noise_uvrms", noise(freq, output[:, 1], h, f0 / 2, 2 * f0) * 1e6)
    _show("f0_khz", f0 / 1e3)


def report_thd(folder):
    print(f"reading {folder / 'tone.txt'} and {folder / 'tran.txt'}", flush=True)
    freq = read_tone(folder / "tone.txt")
    table = read_table(folder / "tran.txt", TRAN_COLUMNS)
    time, v_in, v_bp = table[:, 0], table[:, 1], table[:, 2]
    gain_db, _ = tone_gain(time, v_in, v_bp, freq, THD_CYCLES)
    window = time >= time[-1] - THD_CYCLES / freq
    _show("thd_db", thd(time, v_bp, freq, THD_CYCLES).thd_db)
    _show("gain_db", gain_db)
    _show("f_khz", freq / 1e3)
    _show("bp_mvpp", (np.max(v_bp[window]) - np.min(v_bp[window])) * 1e3)


def report_notch(folder):
    for label in ("40k", "200k"):
        wide, fine = folder / f"notch_{label}_wide.txt", folder / f"notch_{label}_fine.txt"
        print(f"reading {wide} and {fine}", flush=True)
        wide_freq, _, wide_notch = read_notch(wide)
        fine_freq, fine_bp, fine_notch = read_notch(fine)
        found = notch(wide_freq, wide_notch, fine_freq, fine_bp, fine_notch)
        _show(f"f0_{label}_khz", found.f0 / 1e3)
        _show(f"floor_{label}_db", found.floor_db)
        _show(f"quarter_{label}_db", found.low_db)
        _show(f"fourfold_{label}_db", found.high_db)
        _show(f"depth_{label}_db", found.depth_db)
        _show("depth_db", found.depth_db)

        # A response without a null gives no notch frequency, and the frequency row then has no value.
        if found.f_min is None:
            print(f"notch_{label}: the deepest point lies at an edge of the fine sweep, so there is no null "
                  "and no notch frequency", flush=True)
            continue
        _show(f"notch_{label}_khz", found.f_min / 1e3)
        _show("shift_pct", found.shift_pct)


def report_notch_thd(folder):
    for label in ("40k", "200k"):
        tone_file, tran_file = folder / f"notch_tone_{label}.txt", folder / f"notch_tran_{label}.txt"
        print(f"reading {tone_file} and {tran_file}", flush=True)
        freq = read_tone(tone_file)
        table = read_table(tran_file, NOTCH_TRAN_COLUMNS)
        time, v_notch = table[:, 0], table[:, 2]
        _increasing("time", time)
        window = time >= time[-1] - THD_CYCLES / freq
        found = thd(time, v_notch, freq, THD_CYCLES).thd_db
        _show(f"thd_{label}_db", found)
        _show("thd_db", found)
        _show(f"f_{label}_khz", freq / 1e3)
        _show(f"notch_{label}_mvpp", (np.max(v_notch[window]) - np.min(v_notch[window])) * 1e3)


def chain_shift(bypassed, amplified):
    """f0 shift in percent and Q shift of the amplified chain against the bypassed filter."""
    return 100 * (amplified.f0 / bypassed.f0 - 1), amplified.q - bypassed.q


def report_chain(folder):
    for label in ("40k", "200k"):
        found = {}
        for setting in ("bypass", "gain24"):
            path = folder / f"chain_{label}_{setting}.txt"
            print(f"reading {path}", flush=True)
            found[setting] = peak(*read_ac(path))
        f0_shift, q_shift = chain_shift(found["bypass"], found["gain24"])
        _show(f"f0_{label}_bypass_khz", found["bypass"].f0 / 1e3)
        _show(f"q_{label}_bypass", found["bypass"].q)
        _show(f"f0_{label}_gain24_khz", found["gain24"].f0 / 1e3)
        _show(f"q_{label}_gain24", found["gain24"].q)
        _show("f0_shift_pct", f0_shift)
        _show("q_shift", q_shift)


def window_gains(time, v_in, v_out, windows):
    """Gain of each window (end, frequency, cycles, reference dB) less its reference, in dB."""
    errors = []
    for end, freq, cycles, reference_db in windows:
        if not (time[0] < end <= time[-1] * (1 + 1e-9)):
            raise MeasureError(f"window ending at {end:.6g} s lies outside the data from {time[0]:.6g} "
                               f"to {time[-1]:.6g} s")
        if not math.isfinite(reference_db):
            raise MeasureError(f"reference gain {reference_db} is not a number")
        gain_db, _ = tone_gain_until(time, v_in, v_out, min(end, time[-1]), freq, cycles)
        errors.append(gain_db - reference_db)
    return errors


def report_windows(folder, names):
    # One name serves every window, or a comma-separated list names each window in turn
    names = names.split(",")
    for name in names:
        if not name.isidentifier():
            raise MeasureError(f"figure name {name!r} is not a plain word")
    print(f"reading {folder / 'windows.txt'} and {folder / 'tran.txt'}", flush=True)
    windows = read_table(folder / "windows.txt", WINDOW_COLUMNS)
    if len(names) > 1 and len(names) != len(windows):
        raise MeasureError(f"{len(names)} figure names for {len(windows)} windows")
    table = read_table(folder / "tran.txt", TRAN_COLUMNS)
    time, v_in, v_bp = table[:, 0], table[:, 1], table[:, 2]
    _increasing("time", time)
    for index, error in enumerate(window_gains(time, v_in, v_bp, windows)):
        _show(names[index] if len(names) > 1 else names[0], error)


COMMANDS = {"ac": report_ac, "noise": report_noise, "thd": report_thd, "chain": report_chain,
            "windows": report_windows, "notch": report_notch, "notch_thd": report_notch_thd}
ARGUMENTS = {"windows": ("figure names",)}


def main(arguments):
    if not arguments or arguments[0] not in COMMANDS:
        print(f"usage: measure.py {{{','.join(COMMANDS)}}} [name] [folder]", file=sys.stderr)
        return 2
    command, rest = arguments[0], arguments[1:]
    needed = ARGUMENTS.get(command, ())
    if len(rest) < len(needed):
        print(f"usage: measure.py {command} {' '.join(needed)} [folder]", file=sys.stderr)
        return 2
    try:
        COMMANDS[command](_folder(rest[len(needed):]), *rest[:len(needed)])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
