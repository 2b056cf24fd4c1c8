# Thawband range change figures

import os
import sys
from pathlib import Path

import numpy as np

from tools import measure

STEP_DELAY = 20e-6
STEP_SPAN = 5e-6
HIGH_CYCLES = 5
LOW_CYCLES = 3
TIMING_COLUMNS = ("rise", "fall", "flow", "fhigh")
TRAN_COLUMNS = ("time", "v(in)", "v(bp)", "i(vdd)")


def read_timing(path):
    """Range edge times in seconds and the two tone frequencies in hertz."""
    table = measure.read_table(path, TIMING_COLUMNS)
    if table.shape[0] != 1:
        raise measure.MeasureError(f"{path}: expected one row of timing, found {table.shape[0]}")
    rise, fall, flow, fhigh = (float(value) for value in table[0])
    if not (0 < flow < fhigh):
        raise measure.MeasureError(f"{path}: tones {flow} and {fhigh} Hz are not a rising pair")
    if not (0 < rise < fall):
        raise measure.MeasureError(f"{path}: range edges at {rise} and {fall} s are not in order")
    return rise, fall, flow, fhigh


def average(time, values, start, stop):
    """Mean of a waveform from start to stop by the trapezoid rule."""
    if start < time[0] or stop > time[-1] or not start < stop:
        raise measure.MeasureError(f"window {start:.6g} to {stop:.6g} s is not inside the data "
                                   f"from {time[0]:.6g} to {time[-1]:.6g} s")
    inner = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inner], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


def edge_figures(time, v_in, v_bp, supply, edge, settled_end, frequency, cycles):
    """Bias step 20 us after an edge against the settled supply current, and the gain after it.

    The settled window and the gain window are the same whole cycles of the tone,
    ending at settled_end.
    """
    settled_start = settled_end - cycles / frequency
    if settled_start < edge + STEP_DELAY + STEP_SPAN / 2:
        raise measure.MeasureError(f"the settled window from {settled_start:.6g} s overlaps the "
                                   f"step window after the edge at {edge:.6g} s")
    settled = average(time, supply, settled_start, settled_end)
    if not settled > 0:
        raise measure.MeasureError(f"settled supply current after the edge at {edge:.6g} s is "
                                   f"{settled:.6g} A, not a positive current")
    early = average(time, supply, edge + STEP_DELAY - STEP_SPAN / 2, edge + STEP_DELAY + STEP_SPAN / 2)
    step_pct = 100 * abs(early - settled) / settled

    gain_db, _ = measure.tone_gain_until(time, v_in, v_bp, settled_end, frequency, cycles)
    return step_pct, gain_db, settled


def main(arguments):
    name = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "")
    if not name or not Path(name).is_dir():
        print("error: give the run folder or set SIGNOFF_DIR to it", file=sys.stderr)
        return 2
    folder = Path(name)
    try:
        print(f"reading {folder / 'toggle_timing.txt'} and {folder / 'toggle_tran.txt'}", flush=True)
        rise, fall, flow, fhigh = read_timing(folder / "toggle_timing.txt")
        table = measure.read_table(folder / "toggle_tran.txt", TRAN_COLUMNS)
        time, v_in, v_bp = table[:, 0], table[:, 1], table[:, 2]
        supply = -table[:, 3]

        # range 0 to 1, settled over the last cycles before the fall
        up = edge_figures(time, v_in, v_bp, supply, rise, fall, fhigh, HIGH_CYCLES)

        # range 1 to 0, settled over the last cycles of the run
        down = edge_figures(time, v_in, v_bp, supply, fall, time[-1], flow, LOW_CYCLES)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for label, (step_pct, gain_db, settled) in (("range 0 to 1", up), ("range 1 to 0", down)):
        print(f"{label}:", flush=True)
        print(f"idd_settled_ua = {settled * 1e6:.6g}")
        print(f"bias_step_pct = {step_pct:.6g}")
        print(f"gain_after_db = {gain_db:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
