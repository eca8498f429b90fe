#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_front.py  thresholds and T/H figures from the front-end run
# ------------------------------------------------------------------------------
"""Measurements of benches/model_front.sp for the model's parameter file.

Reads, in the run folder:
  front_params.txt  tstep, vstep, trise, tr0, tramp, tfall0, fclk, thold, tedge,
                    vdroop, tdroop1, tdroop2, tlow
  front_out.txt     VINP-VINN (pins), the source EMF, LA-LB and the 31
                    preamp outputs against time
Figures:
  thresholds     comparator k's threshold is the pin input at which its preamp
                 output crosses zero, the mean of the up and the down ramp, so
                 that a lag common to both drops out (hysteresis_mv is their
                 largest difference)
  gain, compression
                 a cubic fit of LA-LB against the pin input over both ramps,
                 H(x) = gain x (1 - compression (x / 200 mV)^2) + a0 + a2 x^2
  bw_ghz         -3 dB track bandwidth from the 10 mV step (scripts/tha_post.py)
  delay_ps       effective sampling instant after the CLK-pin falling edge
                 (50 %): the d for which H(input at edge + d) less the held
                 output is the same at two edges of opposite input slope, so
                 that the hold pedestal drops out (the input is the 1 GHz
                 sine, fclk / 2, fitted to the pins)
  aperture_ps    delay_ps plus the one-pole time constant: the model's capacitor
                 follows the input tau late, so its switch must open tau after
                 the effective sampling instant
  droop_per_ns   fractional decay rate of the held value, from the two holds
                 at +vdroop and -vdroop. LA-LB is fitted with a line from 150
                 to 450 ps after each CLK-pin falling edge (50 %), and the rate
                 is the difference of the two slopes over the difference of
                 the two values at the window's middle, so that the output's
                 offset and a drift common to both drop out. The edge's
                 ringing has settled by 150 ps at every corner, and the decay
                 is straight from there on, so the rate also holds for the
                 model's hold (aperture delay to 250 ps).
"""
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent))
import salfa_meas as m  # noqa: E402
import tha_post  # noqa: E402

PARAMS = ("tstep", "vstep", "trise", "tr0", "tramp", "tfall0", "fclk", "thold", "tedge",
          "vdroop", "tdroop1", "tdroop2", "tlow")
N_COMP = 31
HALF_FS = 0.2
FIT_SPAN = 0.21              # fit of the static transfer over +-210 mV of the ramps
COUNTED_EDGES = (1, 2)       # the first falling edge warms the clock path up
DELAY_RANGE = (-100e-12, 300e-12)
DROOP_WINDOW = (150e-12, 450e-12)
DROOP_POINTS = 4
HELD_FRACTION = 0.5          # least held difference, a fraction of gain times the input's


def trim_scale(code, reference):
    """Ratio of ladder currents IL(code)/IL(reference), IL = IL0 (1 + (2n-15)/120)."""
    return (1 + (2 * code - 15) / 120) / (1 + (2 * reference - 15) / 120)


def crossing(t, x, y, t0, t1):
    """x at the single zero crossing of y within [t0, t1], by cubic inverse
    interpolation through the two points on each side of it."""
    sel = (t >= t0) & (t <= t1)
    xs, ys = x[sel], y[sel]
    idx = np.nonzero(np.sign(ys[:-1]) * np.sign(ys[1:]) < 0)[0]
    if len(idx) != 1:
        raise m.MeasureError(f"{len(idx)} zero crossings between {t0 * 1e9:.1f} and {t1 * 1e9:.1f} ns, expected one")
    i = idx[0]
    near = slice(max(i - 1, 0), min(i + 3, len(ys)))
    yn, xn = ys[near], xs[near]
    if len(yn) == 4 and np.all(np.diff(yn) * (ys[i + 1] - ys[i]) > 0):
        return float(np.polynomial.polynomial.polyval(0.0, np.polynomial.polynomial.polyfit(yn, xn, 3)))
    w = ys[i] / (ys[i] - ys[i + 1])
    return float(xs[i] + w * (xs[i + 1] - xs[i]))


def thresholds(t, vpin, preamps, tr0, tramp):
    up = np.array([crossing(t, vpin, d, tr0, tr0 + tramp) for d in preamps])
    down = np.array([crossing(t, vpin, d, tr0 + tramp, tr0 + 2 * tramp) for d in preamps])
    return (up + down) / 2, float(np.max(np.abs(up - down)))


def static_transfer(t, vpin, out, tr0, tramp):
    """Cubic coefficients (a0..a3) of LA-LB against the pin input over both ramps."""
    sel = (t >= tr0) & (t <= tr0 + 2 * tramp) & (np.abs(vpin) <= FIT_SPAN)
    if np.count_nonzero(sel) < 20:
        raise m.MeasureError("too few points on the ramps for the static transfer")
    return np.polynomial.polynomial.polyfit(vpin[sel], out[sel], 3)


def sampling_delay(t, vpin, out, coef, edges, thold, fsin):
    """Effective sampling delay (s) after the edges, one of each input slope.
    The input is a sine of known frequency fitted to the pins' waveform, so
    that no interpolation between time points enters the delay."""
    if edges[-1] + thold > t[-1]:
        raise m.MeasureError("the record ends before the last held sample")
    held = np.interp(np.asarray(edges) + thold, t, out)
    fit = (t >= edges[0] - 0.5 / fsin) & (t <= edges[-1] + thold)
    if np.count_nonzero(fit) < 8:
        raise m.MeasureError("too few points of the input around the counted edges")
    w = 2 * np.pi * fsin
    basis = np.column_stack([np.sin(w * t[fit]), np.cos(w * t[fit]), np.ones(np.count_nonzero(fit))])
    (a_s, a_c, a_0), *_ = np.linalg.lstsq(basis, vpin[fit], rcond=None)

    def vin(x):
        return a_s * np.sin(w * x) + a_c * np.cos(w * x) + a_0

    slopes = [vin(e + 5e-12) - vin(e - 5e-12) for e in edges]
    if np.sign(slopes[0]) == np.sign(slopes[1]):
        raise m.MeasureError("the input has the same slope at both counted edges")

    def mismatch(d):
        track = np.polynomial.polynomial.polyval(vin(np.asarray(edges) + d), coef)
        return (track[0] - held[0]) - (track[1] - held[1])

    lo, hi = DELAY_RANGE
    if mismatch(lo) * mismatch(hi) > 0:
        raise m.MeasureError("no sampling instant within -100 .. 300 ps of the edges")
    return brentq(mismatch, lo, hi, xtol=1e-15)


def held_line(t, out, edge):
    """Value at the middle of the droop window and slope (V/s) of a line
    fitted to the held output."""
    t0, t1 = edge + DROOP_WINDOW[0], edge + DROOP_WINDOW[1]
    if t1 > t[-1]:
        raise m.MeasureError(f"the record ends before the droop window at {t0 * 1e9:.3f} ns")
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < DROOP_POINTS:
        raise m.MeasureError(f"{np.count_nonzero(sel)} time points in the droop window at {t0 * 1e9:.3f} ns")
    slope, value = np.polynomial.polynomial.polyfit(t[sel] - (t0 + t1) / 2, out[sel], 1)[::-1]
    return value, slope


def droop(t, vpin, out, edges, tlow, gain):
    """Fractional decay rate (1/s) of the held difference of two holds at
    different inputs."""
    if DROOP_WINDOW[1] > tlow:
        raise m.MeasureError(f"the hold ({tlow * 1e12:.0f} ps) ends before the droop window")
    (v1, s1), (v2, s2) = (held_line(t, out, e) for e in edges)
    span = np.interp(edges[0], t, vpin) - np.interp(edges[1], t, vpin)
    held = v1 - v2
    if abs(span) < 1e-3 or held / span < HELD_FRACTION * gain:
        raise m.MeasureError(f"held difference {1e3 * held:.2f} mV for {1e3 * span:.2f} mV of input: too small for the droop")
    return -(s1 - s2) / held


def measure(folder):
    folder = Path(folder)
    p = m.load_params(folder / "front_params.txt", PARAMS)
    t, waves = m.load_waves(folder / "front_out.txt", 3 + N_COMP)
    vpin, out, preamps = waves[0], waves[2], waves[3:]
    th, hysteresis = thresholds(t, vpin, preamps, p["tr0"], p["tramp"])
    coef = static_transfer(t, vpin, out, p["tr0"], p["tramp"])
    gain = coef[1]
    if gain <= 0.1:
        raise m.MeasureError(f"static gain {gain:.3g}: no T/H output")
    compression = -coef[3] * HALF_FS ** 2 / gain
    _, bw = tha_post.step_response(t, out, p["tstep"], p["vstep"], p["trise"])
    edges = [p["tfall0"] + p["tedge"] / 2 + n / p["fclk"] for n in COUNTED_EDGES]
    delay = sampling_delay(t, vpin, out, coef, edges, p["thold"], p["fclk"] / 2)
    tau = 1 / (2 * np.pi * bw)
    holds = [p[k] + p["tedge"] / 2 for k in ("tdroop1", "tdroop2")]
    rate = droop(t, vpin, out, holds, p["tlow"], gain)
    return {"thresholds": th, "hysteresis_mv": 1e3 * hysteresis, "gain": float(gain),
            "compression": float(compression), "bw_ghz": bw / 1e9, "delay_ps": delay * 1e12,
            "aperture_ps": (delay + tau) * 1e12, "droop_per_ns": rate * 1e-9}
