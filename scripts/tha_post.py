#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tha_post.py  T/H gain, bandwidth, aperture and THD
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import salfa_meas as m  # noqa: E402

PARAMS = ("fclk", "tfirst", "thold", "nsamp", "amp", "tstep", "vstep", "trise")
SIGNAL_BIN = 31

# step response: baseline before, settled level and record length after the step
BASE_WINDOW = (-200e-12, -10e-12)
SETTLED_WINDOW = (1.5e-9, 2e-9)
GRID = 0.1e-12
NFFT = 1 << 18


def fit_sine(t, y, f):
    """Least-squares amplitude, phase (y = a sin(2 pi f t + phi) + c) and offset."""
    w = 2 * np.pi * f
    basis = np.column_stack([np.sin(w * t), np.cos(w * t), np.ones_like(t)])
    (s, c, off), *_ = np.linalg.lstsq(basis, y, rcond=None)
    return float(np.hypot(s, c)), float(np.arctan2(c, s)), float(off)


def step_response(t, out, tstep, vstep, trise):
    """Track gain and -3 dB bandwidth (Hz) from the response to a source ramp."""
    if t[0] > tstep + BASE_WINDOW[0] or t[-1] < tstep + SETTLED_WINDOW[1]:
        raise m.MeasureError("the record does not cover the small-signal step")
    y0 = np.mean(np.interp(tstep + np.linspace(*BASE_WINDOW, 20), t, out))
    y1 = np.mean(np.interp(tstep + np.linspace(*SETTLED_WINDOW, 51), t, out))
    gain = (y1 - y0) / vstep
    grid = np.arange(tstep + BASE_WINDOW[1], tstep + SETTLED_WINDOW[1], GRID)
    slope = np.diff(np.interp(grid, t, out)) / GRID
    f = np.fft.rfftfreq(NFFT, GRID)
    response = np.abs(np.fft.rfft(slope, NFFT)) * GRID / (vstep * np.abs(np.sinc(f * trise)))
    level = 20 * np.log10(response / abs(gain))
    below = np.nonzero(level < -3)[0]
    if abs(gain) < 0.1 or len(below) == 0 or below[0] == 0:
        raise m.MeasureError(f"no -3 dB point in the step response (gain {gain:.3g})")
    k = below[0]
    bw = f[k - 1] + (f[k] - f[k - 1]) * (-3 - level[k - 1]) / (level[k] - level[k - 1])
    return float(gain), float(bw)


def measure(folder):
    """Track gain and bandwidth, aperture and THD, from one run folder.

    Reads, in $SIGNOFF_DIR (or the folder given as the first argument):
      tha_params.txt  fclk, tfirst, thold, nsamp, amp, tstep, vstep, trise
                      (written by the deck)
      tha_out.txt     LA-LB (held output) and VINP-VINN (input pins) against time
    Track gain and bandwidth come from a small differential step of vstep at
    the sources (rise trise, at tstep) with the clock stopped high: gain is the
    settled output step over vstep, and the -3 dB bandwidth is read from the
    step's frequency response, the spectrum of the output's derivative over
    that of the source ramp.
    Sample n is taken at the CLK-pin falling edge t_n = tfirst + n/fclk (50 %
    point) and read thold later, in the hold phase. A sine of the input
    frequency is fitted to the input pins' waveform, and one to the held
    samples at the instants t_n; the phase difference over 2*pi*fin is the
    aperture delay (effective sampling instant less t_n), wrapped to half an
    input period. Prints gain, bw_ghz, aperture_ps, thd_db, gain_ac.
    """
    folder = Path(folder)
    p = m.load_params(folder / "tha_params.txt", PARAMS)
    n = int(round(p["nsamp"]))
    t, (out, vin) = m.load_waves(folder / "tha_out.txt", 2)
    gain, bw = step_response(t, out, p["tstep"], p["vstep"], p["trise"])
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
    return {"gain": gain, "bw_ghz": bw / 1e9, "aperture_ps": tap * 1e12,
            "thd_db": m.thd_db(held, SIGNAL_BIN), "gain_ac": a_h / a_in}


def report(r):
    print(f"gain = {r['gain']:.4f}")
    print(f"bw_ghz = {r['bw_ghz']:.3f}")
    print(f"aperture_ps = {r['aperture_ps']:.2f}")
    print(f"thd_db = {r['thd_db']:.2f}")
    print(f"gain_ac = {r['gain_ac']:.4f}")
    return 0


def main(argv):
    return m.post_main("tha_post", argv, measure, report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
