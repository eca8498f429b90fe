#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# capture_post.py  held words, valid bit and mission current
# ------------------------------------------------------------------------------
"""Post script of the capture bench.

Reads, in $SIGNOFF_DIR (or the folder given as the first argument):
  capture_params.txt  tper, ntck, vddl, then the mean supply currents (A, as
                      ngspice signs them) of capture VCC, capture VDDL,
                      cml2cmos VCC, cml2cmos VDDL, first in the mission window
                      and then in test mode before the first TCK edge
  capture_tran.txt    DP-DN of bits 0..4, LDP-LDN (the load window), Q0..Q4,
                      QV, TCK and TEST_EN against time

A load window opens where LDP-LDN rises past MIN_LD and closes where it
next falls through zero; the word it loaded
is the sign of every DP-DN there. Every TCK rising edge after the first must
find exactly one close since the edge before, and Q read READ_BEFORE ahead
of the edge must equal that word; read_margin_ns is the shortest time from
the last move of Q or QV to that edge. QV must be low ahead of the first edge and
high ahead of every later one. With TEST_EN low, Q and QV must be low.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import salfa_meas as m  # noqa: E402

PARAMS = ("tper", "ntck", "vddl", "mcap_vcc", "mcap_vddl", "mc2c_vcc", "mc2c_vddl",
          "tcap_vcc", "tcap_vddl", "tc2c_vcc", "tc2c_vddl")
N_BITS = 5
N_WAVES = N_BITS + 1 + N_BITS + 1 + 2
READ_BEFORE = 20e-12     # the test logic's flip-flop samples at the TCK edge
MIN_DP = 0.1             # |DP-DN| at the close, V: a smaller one is a word caught changing
MIN_LD = 0.1             # LDP-LDN of an open load window, V
HIGH, LOW = 0.8, 0.2     # fractions of VDDL for a 1.2 V logic level
EN_SETTLE = 1e-9         # TEST_EN edge to outputs read as off


def crossings(t, x, level, rising):
    """Times where x crosses level upwards (rising) or downwards, interpolated."""
    a, b = x[:-1] - level, x[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-a[idx]) / (b[idx] - a[idx])


def load_closes(t, ld):
    """Close of every load window: LD falling through zero after it rose past
    MIN_LD, so that the balanced start at test-mode entry opens no window."""
    opens = crossings(t, ld, MIN_LD, True)
    falls = crossings(t, ld, 0.0, False)
    out = []
    for o in opens:
        later = falls[falls > o]
        if len(later) and (not out or later[0] > out[-1]):
            out.append(later[0])
    return np.array(out)


def logic_levels(values, vddl):
    """1, 0, or -1 for a level between the thresholds."""
    v = np.asarray(values, dtype=float) / vddl
    out = np.full(v.shape, -1, dtype=int)
    out[v > HIGH] = 1
    out[v < LOW] = 0
    return out


def word_of(bits):
    return int(sum(int(b) << i for i, b in enumerate(bits)))


def measure(folder):
    folder = Path(folder)
    p = m.load_params(folder / "capture_params.txt", PARAMS)
    t, w = m.load_waves(folder / "capture_tran.txt", N_WAVES)
    dd = w[:N_BITS]
    ld = w[N_BITS]
    q = w[N_BITS + 1:2 * N_BITS + 1]
    qv = w[2 * N_BITS + 1]
    tck, ten = w[-2], w[-1]
    vl = p["vddl"]
    if not vl > 0:
        raise m.MeasureError(f"VDDL of {vl} V")

    en_up = crossings(t, ten, vl / 2, True)
    en_down = crossings(t, ten, vl / 2, False)
    if len(en_up) != 1 or len(en_down) != 1 or not en_up[0] < en_down[0]:
        raise m.MeasureError("TEST_EN must rise once and then fall once")
    t_on, t_off = en_up[0], en_down[0]
    edges = crossings(t, tck, vl / 2, True)
    edges = edges[(edges > t_on) & (edges < t_off)]
    ntck = int(round(p["ntck"]))
    if len(edges) != ntck or ntck < 2:
        raise m.MeasureError(f"{len(edges)} TCK rising edges in test mode, the deck set {ntck}")
    closes = load_closes(t, ld)
    dp_changes = np.sort(np.concatenate([crossings(t, d, 0.0, r) for d in dd for r in (True, False)]))

    word_errors = 0
    setups, holds, margins, words = [], [], [], []
    latency, read_margins = [], []
    for k in range(1, ntck):
        inside = closes[(closes > edges[k - 1]) & (closes < edges[k])]
        if len(inside) != 1:
            word_errors += 1
            continue
        c = inside[0]
        at = np.array([np.interp(c, t, d) for d in dd])
        margins.append(float(np.min(np.abs(at))))
        loaded = word_of(at > 0)
        before = dp_changes[dp_changes < c]
        after = dp_changes[dp_changes > c]
        if len(before) and len(after):
            setups.append(c - before[-1])
            holds.append(after[0] - c)
        latency.append(c - edges[k - 1])
        last = c
        for x in list(q) + [qv]:
            for rising in (True, False):
                moves = crossings(t, x, vl / 2, rising)
                moves = moves[(moves > c) & (moves < edges[k])]
                if len(moves):
                    last = max(last, moves[-1])
        read_margins.append(edges[k] - last)
        read = logic_levels([np.interp(edges[k] - READ_BEFORE, t, x) for x in q], vl)
        words.append(loaded)
        if np.min(np.abs(at)) < MIN_DP or np.any(read < 0) or word_of(read) != loaded:
            word_errors += 1
    early = closes[(closes > t_on) & (closes < edges[0])]

    valid_reads = logic_levels(np.interp(edges - READ_BEFORE, t, qv), vl)
    expect = np.ones(ntck, dtype=int)
    expect[0] = 0
    valid_errors = int(np.sum(valid_reads != expect))

    off_times = np.array([t_on - EN_SETTLE / 10, t_off + 2 * EN_SETTLE])
    if off_times[-1] > t[-1]:
        raise m.MeasureError("the run ends before the outputs are read after TEST_EN falls")
    off = [logic_levels(np.interp(off_times, t, x), vl) for x in list(q) + [qv]]
    off_errors = int(sum(np.sum(o != 0) for o in off))

    mission = [p[k] for k in ("mcap_vcc", "mcap_vddl", "mc2c_vcc", "mc2c_vddl")]
    test = [p[k] for k in ("tcap_vcc", "tcap_vddl", "tc2c_vcc", "tc2c_vddl")]
    return {
        "word_errors": word_errors,
        "valid_errors": valid_errors,
        "off_errors": off_errors,
        "early_loads": len(early),
        "words_checked": ntck - 1,
        "distinct_words": len(set(words)),
        "dp_margin_mv": 1e3 * min(margins) if margins else float("nan"),
        "setup_ps": 1e12 * min(setups) if setups else float("nan"),
        "hold_ps": 1e12 * min(holds) if holds else float("nan"),
        "tck_to_close_ns": 1e9 * max(latency) if latency else float("nan"),
        "read_margin_ns": 1e9 * min(read_margins) if read_margins else float("nan"),
        "mission_ua": 1e6 * float(np.sum(np.abs(mission))),
        "capture_ma": 1e3 * (abs(test[0]) + abs(test[1])),
        "cml2cmos_ma": 1e3 * (abs(test[2]) + abs(test[3])),
    }


def report(r):
    for name in ("word_errors", "valid_errors", "off_errors", "early_loads", "words_checked",
                 "distinct_words"):
        print(f"{name} = {r[name]}")
    for name in ("dp_margin_mv", "setup_ps", "hold_ps", "tck_to_close_ns", "read_margin_ns",
                 "mission_ua", "capture_ma", "cml2cmos_ma"):
        print(f"{name} = {r[name]:.4g}")
    return 0


def main(argv):
    return m.post_main("capture_post", argv, measure, report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
