# =====================================================================
# stimuli.py             Regenerates the committed test stimuli
# =====================================================================

import argparse
import sys
from pathlib import Path

from dhavo import MeasureError
from dhavo.prbs import write_stimulus

CASES = Path(__file__).resolve().parents[1] / "tests" / "cases"
COMMAND = "python -m dhavo.stimuli"

# The wake stimuli start at en's rise, just after a clock edge, so the
# sequencer waits the longest for its first sample: 21.4 ns where the
# bench first measures standby, 5.4 ns where it does not. lit_rewake's
# second wake falls 168 ns later, again just after an edge.
# The dark wake runs at the largest threshold code, 175 uA, so its light
# peaks at 350 uA and the sink stays at half the peak current.
STIMULI = (
    # name          rate   edge       t0         pattern                       peak
    ("prbs7_1g",    "1e9", "100e-12", "5e-9",    "prbs7:137",                  "250e-6"),
    ("prbs7_2g",    "2e9", "50e-12",  "5e-9",    "prbs7:137",                  "250e-6"),
    ("prbs7_wake",  "1e9", "100e-12", "21.4e-9", "prbs7:170",                  "250e-6"),
    ("prbs7_burst", "1e9", "100e-12", "21.4e-9", "prbs7:750",                  "250e-6"),
    ("dark_wake",   "1e9", "100e-12", "5.4e-9",  "zeros:40 prbs7:30",          "350e-6"),
    ("lit_rewake",  "1e9", "100e-12", "5.4e-9",  "prbs7:60 ones:108 prbs7:60", "250e-6"),
)


def generate(folder=CASES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return [write_stimulus(folder / f"{name}.spice", name, pattern, rate, edge, t0, peak,
                           generated_by=COMMAND)
            for name, rate, edge, t0, pattern, peak in STIMULI]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Regenerate the PRBS stimuli.")
    parser.add_argument("--out", default=str(CASES), help="folder to write (default: tests/cases)")
    args = parser.parse_args(argv)
    try:
        for path in generate(args.out):
            print(path)
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
