#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_spectrum.py  spectrum and output codes of an adc run
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import adc_post  # noqa: E402
import salfa_meas as m  # noqa: E402

USAGE = "usage: python3 scripts/plot_spectrum.py ADC_RUN_FOLDER OUT.png"


def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    try:
        r = adc_post.measure(argv[1])
    except m.MeasureError as exc:
        print(f"plot_spectrum: {exc}", file=sys.stderr)
        return 1
    codes = np.asarray(r["codes"], dtype=float)
    spec = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    spec_db = 10 * np.log10(np.maximum(spec / spec.max(), 1e-12))
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(9, 3.4))
    a1.stem(np.arange(len(spec_db)), spec_db, bottom=-80)
    a1.set_xlabel("bin (64-point FFT, signal at 31)")
    a1.set_ylabel("dB below the signal")
    a1.set_ylim(-80, 5)
    a1.set_title(f"ENOB {r['enob']:.2f} bit, code errors {r['code_errors']}")
    a2.plot(r["ideal"], "o", mfc="none", label="ideal code")
    a2.plot(codes, ".", label="SALFA output")
    a2.set_xlabel("sample")
    a2.set_ylabel("code")
    a2.legend(fontsize=8)
    fig.suptitle("SALFA adc bench, 968.75 MHz at 2 GS/s, -1 dBFS (ladder extracted, other blocks schematic)", fontsize=9)
    fig.tight_layout()
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(argv[2], dpi=72)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
