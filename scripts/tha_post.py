#!/usr/bin/env python3
"""Post script of the tha bench: aperture delay, THD and gain at 968.75 MHz.

Reads, in $SIGNOFF_DIR (or the folder given as the first argument):
  tha_params.txt  fclk, tfirst, thold, nsamp, amp (written by the deck)
  tha_out.txt     LA-LB (held output) and VINP-VINN (input pins) against time
Sample n is taken at the CLK-pin falling edge t_n = tfirst + n/fclk (50 %
point) and read thold later, in the hold phase. A sine of the input
frequency is fitted to the input pins' waveform, and one to the held
samples at the instants t_n; the phase difference over 2*pi*fin is the
aperture delay (effective sampling instant less t_n), wrapped to half an
input period. Prints aperture_ps, thd_db, gain_ac.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import salfa_meas as m  # noqa: E402

PARAMS = ("fclk", "tfirst", "thold", "nsamp", "amp")
SIGNAL_BIN = 31


def fit_sine(t, y, f):
    """Least-squares amplitude, phase (y = a sin(2 pi f t + phi) + c) and offset."""
    w = 2 * np.pi * f
    basis = np.column_stack([np.sin(w * t), np.cos(w * t), np.ones_like(t)])
    (s, c, off), *_ = np.linalg.lstsq(basis, y, rcond=None)
    return float(np.hypot(s, c)), float(np.arctan2(c, s)), float(off)


def measure(folder):
    folder = Path(folder)
    p = m.load_params(folder / "tha_params.txt", PARAMS)
    n = int(round(p["nsamp"]))
    t, (out, vin) = m.load_waves(folder / "tha_out.txt", 2)
    fclk = p["fclk"]
    fin = SIGNAL_BIN / n * fclk
    tn = p["tfirst"] + np.arange(n) / fclk
    tread = tn + p["thold"]
    if tread[-1] > t[-1]:
        raise m.MeasureError("the record ends before the last held sample")
    held = np.interp(tread, t, out)
    win = (t >= tn[0] - 1 / fin) & (t <= tread[-1])
    a_in, ph_in, _ = fit_sine(t[win], vin[win], fin)
    if a_in < 0.1 * p["amp"] / 2:
        raise m.MeasureError(f"input amplitude {a_in:.4g} V: no input sine")
    a_h, ph_h, _ = fit_sine(tn, held, fin)
    period = 1 / fin
    tap = ((ph_h - ph_in) / (2 * np.pi * fin) + period / 2) % period - period / 2
    return {"aperture_ps": tap * 1e12, "thd_db": m.thd_db(held, SIGNAL_BIN),
            "gain_ac": a_h / a_in}


def report(r):
    print(f"aperture_ps = {r['aperture_ps']:.2f}")
    print(f"thd_db = {r['thd_db']:.2f}")
    print(f"gain_ac = {r['gain_ac']:.4f}")
    return 0


def main(argv):
    return m.post_main("tha_post", argv, measure, report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
