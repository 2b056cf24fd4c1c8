# Thawband tone burst figures

import os
import sys
from pathlib import Path

import numpy as np

from tools import measure

GAIN_CYCLES = 10
TIMING_COLUMNS = ("start", "stop", "frequency")
TRAN_COLUMNS = ("time", "v(in)", "v(vcm)", "v(bp)")


def read_timing(path):
    """Burst start and stop in seconds and its frequency in hertz."""
    table = measure.read_table(path, TIMING_COLUMNS)
    if table.shape[0] != 1:
        raise measure.MeasureError(f"{path}: expected one row of timing, found {table.shape[0]}")
    start, stop, frequency = (float(value) for value in table[0])
    if not (frequency > 0 and 0 <= start < stop):
        raise measure.MeasureError(f"{path}: start {start}, stop {stop} and frequency {frequency} "
                                   "are not a burst")
    if (stop - start) * frequency < GAIN_CYCLES:
        raise measure.MeasureError(f"{path}: the burst holds fewer than {GAIN_CYCLES} cycles")
    return start, stop, frequency


def burst_figures(time, v_in, v_vcm, v_bp, start, stop, frequency):
    """Input offset at the burst start, gain and output swing over the last cycles of the burst."""
    if time[0] > start or time[-1] < stop:
        raise measure.MeasureError(f"the waveform covers {time[0]:.6g} to {time[-1]:.6g} s, "
                                   f"not the burst from {start:.6g} to {stop:.6g} s")
    offset = float(np.interp(start, time, v_in - v_vcm))

    # end the data exactly at the burst stop
    gain_db, _ = measure.tone_gain_until(time, v_in, v_bp, stop, frequency, GAIN_CYCLES)

    window = (time >= stop - GAIN_CYCLES / frequency) & (time <= stop)
    swing = float(np.max(v_bp[window]) - np.min(v_bp[window]))
    return offset, gain_db, swing


def main(arguments):
    name = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "")
    if not name or not Path(name).is_dir():
        print("error: give the run folder or set SIGNOFF_DIR to it", file=sys.stderr)
        return 2
    folder = Path(name)
    try:
        print(f"reading {folder / 'burst_timing.txt'} and {folder / 'burst_tran.txt'}", flush=True)
        start, stop, frequency = read_timing(folder / "burst_timing.txt")
        table = measure.read_table(folder / "burst_tran.txt", TRAN_COLUMNS)
        offset, gain_db, swing = burst_figures(table[:, 0], table[:, 1], table[:, 2], table[:, 3],
                                               start, stop, frequency)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"in_offset_mv = {offset * 1e3:.6g}")
    print(f"gain_db = {gain_db:.6g}")
    print(f"bp_mvpp = {swing * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
