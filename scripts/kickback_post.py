#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# kickback_post.py  ladder tap error of the kickback bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import salfa_meas as m  # noqa: E402

PARAMS = ("fclk", "tfall0", "tedge", "nwarm", "ncount", "tafter")
N_PAIRS = 31
N_TAPS = 66
DC_BEFORE = 1e-9
TAP_NAMES = [f"{side}{k}" for k in range(33) for side in "AB"]


def latch_edges(p):
    per = 1 / p["fclk"]
    n = np.arange(int(round(p["nwarm"])), int(round(p["nwarm"] + p["ncount"])))
    return p["tfall0"] + (n + 0.5) * per + p["tedge"] / 2


def read_times(p):
    return latch_edges(p) + p["tafter"]


def clocked_offsets(t, waves, dc, p):
    """Mean of each wave over the counted clock periods, less its DC value."""
    edges = latch_edges(p)
    if len(edges) < 2:
        raise m.MeasureError("the clocked offset needs two counted latch edges")
    grid = np.linspace(edges[0], edges[-1], 100 * (len(edges) - 1) + 1)
    return np.array([np.interp(grid, t, w)[:-1].mean() - d for w, d in zip(waves, dc)])


def worst_deviation(t, waves, dc, times):
    """Largest |wave(time) - dc| over all waves and times, with (wave, time) index."""
    dev = np.array([np.interp(times, t, w) - d for w, d in zip(waves, dc)])
    flat, i = m.worst_abs(dev.ravel())
    return flat, divmod(i, len(times))


def measure(folder):
    """Ladder tap error 100 ps after the latch edge, from one run folder.

    Reads, in $SIGNOFF_DIR (or the folder given as the first argument):
      kick_params.txt  fclk, tfall0, tedge, nwarm, ncount, tafter
      kick_tran.txt    the 31 comparator tap pairs A_k - B_(32-k), then the 66
                       single taps A0, B0, ..., A32, B32, against time; the value
                       1 ns before the first clock edge (tfall0), with the clock
                       stopped high, is the DC value of each
      kick_top.txt     LA and LB, the tops of the coarse arrays, the same way
    The latch edge n is the CLK pin's rising edge, 50 % at
    tfall0 + (n + 1/2)/fclk + tedge/2; edges nwarm .. nwarm+ncount-1 are counted,
    each read tafter later. Prints tap_error_mv (worst single tap, the locked
    row's figure) and tap_error_pair_mv (worst pair, for the record), each the
    largest magnitude of (value - DC value).

    For the record it also splits the single-tap error: tap_offset_mv is the
    largest clocked offset, a tap's mean over the counted clock periods less its
    DC value, and tap_transient_mv the largest reading less DC value and offset.
    top_error_mv and top_offset_mv are the same two figures for LA and LB, which
    every tap follows.
    """
    folder = Path(folder)
    p = m.load_params(folder / "kick_params.txt", PARAMS)
    t, waves = m.load_waves(folder / "kick_tran.txt", N_PAIRS + N_TAPS)
    t_dc = p["tfall0"] - DC_BEFORE
    if t_dc < t[0]:
        raise m.MeasureError("kick_tran.txt starts after the stopped-clock reading")
    dc = [float(np.interp(t_dc, t, w)) for w in waves]
    times = read_times(p)
    if times[0] <= p["tfall0"] or times[-1] > t[-1]:
        raise m.MeasureError("the record ends before the last counted latch edge")
    pair, (k, _) = worst_deviation(t, waves[:N_PAIRS], dc[:N_PAIRS], times)
    single, (j, _) = worst_deviation(t, waves[N_PAIRS:], dc[N_PAIRS:], times)

    # split into clocked offset and transient
    offsets = clocked_offsets(t, waves[N_PAIRS:], dc[N_PAIRS:], p)
    offset, i_offset = m.worst_abs(offsets)
    transient, _ = worst_deviation(t, waves[N_PAIRS:], np.array(dc[N_PAIRS:]) + offsets, times)

    # LA and LB
    t_top, tops = m.load_waves(folder / "kick_top.txt", 2)
    if t_top[0] > t_dc or t_top[-1] < times[-1]:
        raise m.MeasureError("kick_top.txt does not cover the readings")
    dc_top = [float(np.interp(t_dc, t_top, w)) for w in tops]
    top, _ = worst_deviation(t_top, tops, dc_top, times)
    top_offset, _ = m.worst_abs(clocked_offsets(t_top, tops, dc_top, p))
    return {"tap_error_mv": single * 1e3, "tap_error_pair_mv": pair * 1e3,
            "worst_tap": TAP_NAMES[j], "worst_comparator": k + 1,
            "tap_offset_mv": offset * 1e3, "worst_offset_tap": TAP_NAMES[i_offset],
            "tap_transient_mv": transient * 1e3,
            "top_error_mv": top * 1e3, "top_offset_mv": top_offset * 1e3}


def report(r):
    print(f"worst tap: {r['worst_tap']}")
    print(f"worst pair: comparator {r['worst_comparator']}")
    print(f"tap_error_mv = {r['tap_error_mv']:.4f}")
    print(f"tap_error_pair_mv = {r['tap_error_pair_mv']:.4f}")
    print(f"worst offset tap: {r['worst_offset_tap']}")
    print(f"tap_offset_mv = {r['tap_offset_mv']:.4f}")
    print(f"tap_transient_mv = {r['tap_transient_mv']:.4f}")
    print(f"top_error_mv = {r['top_error_mv']:.4f}")
    print(f"top_offset_mv = {r['top_offset_mv']:.4f}")
    return 0


def main(argv):
    return m.post_main("kickback_post", argv, measure, report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
