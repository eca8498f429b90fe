#!/usr/bin/env python3
"""Post script of the stress bench: output codes at the 2x-overrange plateaus.

Reads, in $SIGNOFF_DIR (or the folder given as the first argument):
  stress_params.txt  fclk, tlo, tsweep, thi (written by the deck)
  stress_out.txt     DP-DN of bits 0..4 against time
The input sits at -2x full scale from tlo for 4 ns and at +2x full scale
from tlo + 4 ns + tsweep for thi. Six strobes on each plateau, from 1.35 ns
after its start (two periods of latency and then some) one clock period
apart, read the output word; a word other than code 0 on the low plateau or
code 31 on the high one is an error (design review DR-4). Prints
overrange_errors.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import salfa_meas as m  # noqa: E402

PARAMS = ("fclk", "tlo", "tsweep", "thi")
N_STROBES = 6
FIRST_STROBE = 1.35e-9


def measure(folder):
    folder = Path(folder)
    p = m.load_params(folder / "stress_params.txt", PARAMS)
    t, diffs = m.load_waves(folder / "stress_out.txt", 5)
    per = 1 / p["fclk"]
    k = np.arange(N_STROBES)
    lo = p["tlo"] + FIRST_STROBE + k * per
    hi = p["tlo"] + 4e-9 + p["tsweep"] + FIRST_STROBE + k * per
    if hi[-1] > p["tlo"] + 4e-9 + p["tsweep"] + p["thi"]:
        raise m.MeasureError("the high plateau is too short for its strobes")
    codes_lo = m.strobe_bits(t, diffs, lo)
    codes_hi = m.strobe_bits(t, diffs, hi)
    errors = int(np.sum(codes_lo != 0) + np.sum(codes_hi != m.N_CODES - 1))
    return {"overrange_errors": errors, "low": codes_lo, "high": codes_hi}


def report(r):
    print("codes at -2x full scale: " + " ".join(str(c) for c in r["low"]))
    print("codes at +2x full scale: " + " ".join(str(c) for c in r["high"]))
    print(f"overrange_errors = {r['overrange_errors']}")
    return 0


def main(argv):
    return m.post_main("stress_post", argv, measure, report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
