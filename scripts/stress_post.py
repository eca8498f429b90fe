#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# stress_post.py  overrange output words of the stress bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import salfa_meas as m  # noqa: E402

PARAMS = ("fclk", "tlo", "tsweep", "thi", "tswitch", "tset")
N_STROBES = 6
FIRST_STROBE = 1.35e-9

# plateaus: (name, expected code, start, end) from the run's parameters
def plateaus(p):
    tdown = p["tswitch"] + p["tset"]
    return [("-2x, TRIM 15", 0, p["tlo"], p["tlo"] + 4e-9),
            ("+2x, TRIM 15", m.N_CODES - 1, p["tlo"] + 4e-9 + p["tsweep"], p["tswitch"]),
            ("+2x, TRIM 8", m.N_CODES - 1, tdown - p["thi"], tdown),
            ("-2x, TRIM 8", 0, tdown + p["tsweep"], tdown + p["tsweep"] + p["thi"])]


def measure(folder):
    """Output codes at the 2x-overrange plateaus, from one run folder.

    Reads stress_params.txt and stress_out.txt (DP-DN of bits 0..4) in
    $SIGNOFF_DIR or the folder given. The input sits at -2x full scale from tlo
    for 4 ns and at +2x from tlo + 4 ns + tsweep until tswitch, with TRIM = 15;
    then at +2x for tset more and, after a second sweep, at -2x for thi, with
    TRIM = 8. Six strobes a plateau, one clock period apart from 1.35 ns after
    its start, read the output word; on the +2x plateau after the trim step the
    first tset - thi are left to the ladder current. A word other than code 0 at
    -2x or code 31 at +2x is an error (design review DR-4). Prints
    overrange_errors.
    """
    folder = Path(folder)
    p = m.load_params(folder / "stress_params.txt", PARAMS)
    if p["tset"] < p["thi"]:
        raise m.MeasureError("tset is shorter than thi: no room for the strobes after the trim step")
    t, diffs = m.load_waves(folder / "stress_out.txt", 5)
    per = 1 / p["fclk"]
    k = np.arange(N_STROBES)
    errors = 0
    codes = []
    for name, expect, start, end in plateaus(p):
        times = start + FIRST_STROBE + k * per
        if times[-1] > end:
            raise m.MeasureError(f"the plateau at {name} is too short for its strobes")
        read = m.strobe_bits(t, diffs, times)
        errors += int(np.sum(read != expect))
        codes.append((name, read))
    return {"overrange_errors": errors, "codes": codes}


def report(r):
    for name, read in r["codes"]:
        print(f"codes at {name}: " + " ".join(str(c) for c in read))
    print(f"overrange_errors = {r['overrange_errors']}")
    return 0


def main(argv):
    return m.post_main("stress_post", argv, measure, report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
