#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# adc_post.py  ENOB and code errors of the adc bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import salfa_meas as m  # noqa: E402

PARAMS = ("fclk", "tfirst", "tap", "tstrobe", "nsamp", "amp")
SIGNAL_BIN = 31
LATENCY_PERIODS = 2


def measure(folder):
    """ENOB and code errors of the whole converter from one run folder.

    Reads, in $SIGNOFF_DIR (or the folder given as the first argument):
      adc_params.txt  fclk, tfirst, tap, tstrobe, nsamp, amp (written by the deck)
      adc_out.txt     DP-DN of bits 0..4 against time
    Sample n (n = 0..nsamp-1) is taken at the falling CLK edge tfirst + n/fclk
    plus the aperture delay tap; its input is amp*sin(2*pi*31/64*n) (the deck
    states the phase so), and its code is on DP/DN 2 periods plus tstrobe after
    that edge (fixed latency). Prints enob and code_errors; exits 1 with a
    message when an input is missing or garbled.
    """
    folder = Path(folder)
    p = m.load_params(folder / "adc_params.txt", PARAMS)
    n = int(round(p["nsamp"]))
    if n != 64:
        raise m.MeasureError(f"nsamp = {n}; the plan's record is 64 samples")
    t, diffs = m.load_waves(folder / "adc_out.txt", 5)
    period = 1.0 / p["fclk"]
    k = np.arange(n)
    strobes = p["tfirst"] + k * period + LATENCY_PERIODS * period + p["tstrobe"]
    codes = m.strobe_bits(t, diffs, strobes)
    vin = p["amp"] * np.sin(2 * np.pi * SIGNAL_BIN / n * k)
    ideal = m.ideal_codes(vin)
    errors = m.code_errors(codes, ideal)
    if np.any(codes < 0):
        e = float("nan")
    else:
        e = m.enob(codes, SIGNAL_BIN)
    return {"enob": e, "code_errors": errors, "codes": codes, "ideal": ideal}


def report(r):
    print("codes: " + " ".join(str(c) for c in r["codes"]))
    print("ideal: " + " ".join(str(c) for c in r["ideal"]))
    print(f"code_errors = {r['code_errors']}")
    if np.isnan(r["enob"]):
        print("adc_post: an output had no logic level at its strobe; ENOB not computed", file=sys.stderr)
        return 1
    print(f"enob = {r['enob']:.4f}")
    return 0


def main(argv):
    return m.post_main("adc_post", argv, measure, report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
