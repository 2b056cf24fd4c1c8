# Thawband operating-point margins on the OTA schematic

import subprocess
import sys
from pathlib import Path

from benches import opmargin, trim

ROOT = Path(__file__).resolve().parent.parent

DECK = ROOT / "benches" / "opmargin.sp"
OTA = ROOT / "netlist" / "thawband_ota.sp"


def main():
    header = Path(trim.environment("SIGNOFF_HEADER"))
    cells = Path(trim.environment("SIGNOFF_NETLIST"))
    folder = Path(trim.environment("SIGNOFF_DIR"))

    # Swap the extracted OTA for its schematic
    # Capacitance-only extraction moves no DC point, and the extracted devices
    # lose the names that the deck reads their operating points by.
    print(f"reading {OTA} and {DECK}", flush=True)
    body = DECK.read_text().splitlines()[1:]
    if not body or body[-1].strip().lower() != ".end":
        raise trim.TrimError(f"{DECK} does not end with .end")
    deck = folder / "opmargin_schematic.sp"
    deck.write_text("\n".join(["Thawband operating-point margins, OTA schematic", f'.include "{header}"',
                               *trim.flatten(cells, {"thawband_ota"}), *trim.flatten(OTA, set()),
                               *body, ""]))

    # Run it and read the margins from its log
    print("running the operating points", flush=True)
    # Keep ngspice's notes apart, so that they never break a printed row.
    log = folder / "run.log"
    notes = folder / "run.stderr.log"
    with open(log, "w") as output, open(notes, "w") as errors:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output, stderr=errors)
    for path in (log, notes):
        text = path.read_text(errors="replace")
        if problem := trim.FAILURE.search(text):
            raise trim.TrimError(f"ngspice reported '{text[problem.start():].splitlines()[0].strip()}'; see {path}")
    if done.returncode != 0:
        raise trim.TrimError(f"ngspice exited with code {done.returncode}; see {log}")
    return opmargin.main()


if __name__ == "__main__":
    try:
        sys.exit(main())
    except trim.TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
