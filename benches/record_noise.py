# Thawband noise record

import sys
from pathlib import Path

import numpy as np

from benches import record_deck
from tools import measure, records
from tools.records import RecordError

ROOT = Path(__file__).resolve().parent.parent

NOISE_BENCH = ROOT / "benches" / "noise.sp"
START, STOP = "1k", "1meg"


def main():
    header, cells, folder = record_deck.signoff_files()

    # Widen the noise bench's two sweeps
    print(f"reading {NOISE_BENCH}", flush=True)
    netlist, control = record_deck.bench_parts(NOISE_BENCH, cells)
    control, count = record_deck.resweep(control, START, STOP)
    if count != 2:
        raise RecordError(f"{NOISE_BENCH.name}: expected an ac and a noise sweep, found {count} sweeps")
    for name in ("noise_h.txt", "noise_out.txt"):
        (folder / name).unlink(missing_ok=True)
    deck = folder / "record_noise.sp"
    record_deck.write_deck(deck, f"Thawband input-referred noise from {START} to {STOP}", header, cells, netlist,
                           control)
    print(f"running {deck.name}", flush=True)

    # Integrate and refer the density as the noise row does
    failures, payload = [], {}
    try:
        record_deck.run(deck, folder / "record_noise.log")
        freq, h = measure.read_ac(folder / "noise_h.txt")
        output = measure.read_table(folder / "noise_out.txt", measure.NOISE_COLUMNS)
        if output.shape[0] != freq.size or not np.allclose(output[:, 0], freq, rtol=1e-6, atol=0):
            raise RecordError("noise_out.txt and noise_h.txt are not on the same frequency grid")
        f0 = measure.peak(freq, h).f0
        uvrms = measure.noise(freq, output[:, 1], h, f0 / 2, 2 * f0) * 1e6
        density = records.input_density(freq, output[:, 1], h) * 1e9
        print(f"noise_uvrms = {uvrms:.6g}", flush=True)
        print(f"f0_khz = {f0 / 1e3:.6g}", flush=True)
        payload = {"f0_khz": f0 / 1e3, "noise_uvrms": uvrms, "frequency_hz": freq.tolist(),
                   "density_nv_rthz": density.tolist()}
    except (RecordError, measure.MeasureError) as error:
        failures.append(str(error))
    return record_deck.finish("record_noise", folder, header, cells, payload, failures)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
