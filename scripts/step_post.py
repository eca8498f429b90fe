#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# step_post.py  hold-to-latch error of the step bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import salfa_meas as m  # noqa: E402

PARAMS = ("fclk", "tfall0", "tedge", "tap", "nwarm", "ncount", "vstep", "vramp",
          "tr0", "tr1", "tr2", "tr3")
N_COMP = 31
WINDOW = 2 * m.LSB_V
RAMP_GUARD = 0.02
SAT_SLOPE = 0.05
LATCH_SEARCH = (-20e-12, 150e-12)
STAGES = ("h", "hcm", "l", "lcm", "c2", "c4", "c6", "c8", "f0", "f32")
STAGE_TIMES = (30e-12, 120e-12, 200e-12, 245e-12)


# ---------------------------------------------------------------- static transfer

class Transfer:
    """Inverse of one output's static transfer, from an up and a down ramp."""

    def __init__(self, v_up, y_up, v_down, y_down, vlim):
        self.up = self._branch(v_up, y_up, vlim)
        self.down = self._branch(v_down, y_down, vlim)
        self.sign = 1.0 if self.up[2] > 0 else -1.0

    @staticmethod
    def _branch(v, y, vlim):
        keep = np.abs(v) <= vlim
        v, y = v[keep], y[keep]
        if len(v) < 8:
            raise m.MeasureError("too few ramp points inside the input range")
        order = np.argsort(v)
        v, y = v[order], y[order]
        slope = np.polyfit(v, y, 1)[0]
        if slope == 0:
            raise m.MeasureError("an output does not move with the input on the ramp")
        ys = np.maximum.accumulate(y * np.sign(slope))
        uniq = np.concatenate([[True], np.diff(ys) > 0])
        v, ys = v[uniq], ys[uniq]
        # keep the stretch around the steepest point whose slope stays above
        # SAT_SLOPE of the steepest: a saturated preamp is not inverted
        local = np.diff(ys) / np.diff(v)
        i0 = i1 = int(np.argmax(local))
        while i0 > 0 and local[i0 - 1] >= SAT_SLOPE * local.max():
            i0 -= 1
        while i1 < len(local) - 1 and local[i1 + 1] >= SAT_SLOPE * local.max():
            i1 += 1
        ys, v = ys[i0:i1 + 2], v[i0:i1 + 2]
        return ys, v, slope, ys[0], ys[-1]

    def input_of(self, y):
        """Input giving output y on the average of the two ramps, and whether
        y lay beyond the invertible range (the inverse is then clipped)."""
        y = np.asarray(y, dtype=float) * self.sign
        out = []
        beyond = np.zeros(y.shape, dtype=bool)
        for ys, vs, _, lo, hi in (self.up, self.down):
            beyond |= (y < lo) | (y > hi)
            out.append(np.interp(y, ys, vs))
        return 0.5 * (out[0] + out[1]), beyond


def transfers(t, vin, waves, p):
    up = (t >= p["tr0"]) & (t <= p["tr1"])
    down = (t >= p["tr2"]) & (t <= p["tr3"])
    if not up.any() or not down.any():
        raise m.MeasureError("the record does not hold both input ramps")
    if np.ptp(vin[up]) < p["vramp"] or np.ptp(vin[down]) < p["vramp"]:
        raise m.MeasureError("no input ramp seen at the input pins")
    vlim = p["vramp"] - RAMP_GUARD
    return [Transfer(vin[up], w[up], vin[down], w[down], vlim) for w in waves]


# ---------------------------------------------------------------- clocked part

def sample_times(p):
    n = np.arange(int(round(p["nwarm"])), int(round(p["nwarm"] + p["ncount"])))
    fall = p["tfall0"] + n / p["fclk"] + p["tedge"] / 2
    return n, fall


def rising_crossing(t, x, t0, t1):
    """First rising zero crossing of x in [t0, t1], linearly interpolated."""
    i = np.nonzero((t >= t0) & (t <= t1))[0]
    if len(i) < 2:
        raise m.MeasureError(f"no record around {t0 * 1e9:.3f} ns")
    xs, ts = x[i], t[i]
    j = np.nonzero((xs[:-1] < 0) & (xs[1:] >= 0))[0]
    if len(j) == 0:
        raise m.MeasureError(f"no rising latch-clock edge in {t0 * 1e9:.3f}-{t1 * 1e9:.3f} ns")
    j = j[0]
    return ts[j] - xs[j] * (ts[j + 1] - ts[j]) / (xs[j + 1] - xs[j])


def latch_times(t, cka, ckb, fall, p):
    rise = fall + 0.5 / p["fclk"]
    a = np.array([rising_crossing(t, cka, r + LATCH_SEARCH[0], r + LATCH_SEARCH[1]) for r in rise])
    b = np.array([rising_crossing(t, ckb, r + LATCH_SEARCH[0], r + LATCH_SEARCH[1]) for r in rise])
    return a, b


def held_errors(t, waves, inverses, thresholds, vin_n, t_latch):
    """Input-referred error of every counted (sample, comparator), as rows
    (error V, sample index, comparator number, beyond the invertible range)."""
    rows = []
    for i, v in enumerate(vin_n):
        for k in range(N_COMP):
            if abs(v - thresholds[k]) > WINDOW:
                continue
            tl = t_latch[0][i] if k < 16 else t_latch[1][i]
            y = np.interp(tl, t, waves[k])
            v_eq, beyond = inverses[k].input_of(y)
            rows.append((float(v_eq) - v, i, k + 1, bool(beyond)))
    if not rows:
        raise m.MeasureError("no comparator threshold lies near the sampled inputs")
    return rows


def worst(rows):
    err, i = m.worst_abs([r[0] for r in rows])
    return err, rows[i]


# ---------------------------------------------------------------- measurement

def measure(folder):
    """Hold-to-latch error of the step bench, from one run folder.

    Reads, in $SIGNOFF_DIR or the folder given as the first argument:

        step_params.txt  fclk tfall0 tedge tap nwarm ncount vstep vramp tr0 tr1 tr2 tr3
        step_tran.txt    VINP-VINN, CKAP-CKAN, CKBP-CKBN, the 31 preamp outputs
                         PP-PN and the 31 tap pairs A_k - B_(32-k)
        step_nodes.txt   (optional) T/H and ladder node pairs for the stage report

    The input ramps up from tr0 to tr1 and down from tr2 to tr3 with the clock
    stopped. Each output is inverted against the input on each ramp, and the two
    inverses are averaged at equal output, which cancels the lag of the path.
    Sample n is taken at the CLK-pin falling edge (50 %) plus tap; comparator k
    latches at the rising zero crossing of its clock pair after the CLK-pin
    rising edge. Comparators whose static threshold lies within WINDOW of the
    sampled input are counted.
    """
    folder = Path(folder)
    p = m.load_params(folder / "step_params.txt", PARAMS)
    t, waves = m.load_waves(folder / "step_tran.txt", 3 + 2 * N_COMP)
    vin, cka, ckb = waves[:3]
    pre = waves[3:3 + N_COMP]
    taps = waves[3 + N_COMP:]

    n, fall = sample_times(p)
    if fall[-1] + 0.5 / p["fclk"] + LATCH_SEARCH[1] > t[-1]:
        raise m.MeasureError("the record ends before the last counted latch edge")
    if fall[0] <= p["tr3"]:
        raise m.MeasureError("the clocked samples overlap the input ramps")
    vin_n = np.interp(fall + p["tap"], t, vin)
    if np.min(np.abs(vin_n)) < 0.5 * p["vstep"]:
        raise m.MeasureError("the sampled input is not at the step levels")
    t_latch = latch_times(t, cka, ckb, fall, p)

    pre_inv = transfers(t, vin, pre, p)
    tap_inv = transfers(t, vin, taps, p)
    thresholds = np.array([float(x.input_of(0.0)[0]) for x in pre_inv])
    ideal = (np.arange(1, N_COMP + 1) - 16) * m.LSB_V
    slope, offset = np.polyfit(ideal, thresholds, 1)

    rows = held_errors(t, pre, pre_inv, thresholds, vin_n, t_latch)
    tap_rows = held_errors(t, taps, tap_inv, thresholds, vin_n, t_latch)
    err, (_, i, k, _) = worst(rows)
    tap_err, _ = worst(tap_rows)
    r = {"hold_error_mv": err * 1e3, "hold_error_tap_mv": tap_err * 1e3,
         "hold_error_mean_mv": float(np.mean([abs(x[0]) for x in rows])) * 1e3,
         "worst_sample": int(n[i]), "worst_comparator": k,
         "beyond": sum(x[3] for x in rows), "counted": len(rows),
         "track_gain": 1 / slope, "track_offset_mv": offset * 1e3,
         "latch_delay_ps": float(np.mean(t_latch[0] - fall - 0.5 / p["fclk"])) * 1e12}
    nodes = folder / "step_nodes.txt"
    if nodes.is_file():
        r["stages"] = stage_report(p, t, vin, nodes, fall, vin_n)
    return r


def stage_report(p, t, vin, path, fall, vin_n):
    """Apparent gain of each T/H and ladder node pair (held value referred to
    the input through its static transfer, over the input) at STAGE_TIMES
    after the CLK-pin falling edge, and the common modes' peak-to-peak."""
    tn, waves = m.load_waves(path, len(STAGES))
    waves = [np.interp(t, tn, w) for w in waves]
    out = {}
    clocked = (t >= fall[0]) & (t <= fall[-1] + 1 / p["fclk"])
    for name, w in zip(STAGES, waves):
        if name.endswith("cm"):
            out[name] = ("pp_mv", float(np.ptp(w[clocked])) * 1e3)
            continue
        inv = transfers(t, vin, [w], p)[0]
        gains = []
        for dt in STAGE_TIMES:
            v_eq, _ = inv.input_of(np.interp(fall + dt, t, w))
            gains.append(float(np.mean(v_eq / vin_n)))
        out[name] = ("gain", gains)
    return out


def report(r):
    print(f"counted readings: {r['counted']} (sample, comparator) pairs within "
          f"{WINDOW * 1e3:.1f} mV of a threshold; worst: sample {r['worst_sample']}, "
          f"comparator {r['worst_comparator']}")
    if r["beyond"]:
        print(f"note: {r['beyond']} readings beyond the invertible range (clipped: lower bounds)")
    for name, (kind, val) in r.get("stages", {}).items():
        if kind == "gain":
            times = " ".join(f"{g:.3f}@{dt * 1e12:.0f}ps" for g, dt in zip(val, STAGE_TIMES))
            print(f"stage {name:4s} gain {times}")
        else:
            print(f"stage {name:4s} clocked peak-to-peak {val:.1f} mV")
    print(f"hold_error_mv = {r['hold_error_mv']:.4f}")
    print(f"hold_error_tap_mv = {r['hold_error_tap_mv']:.4f}")
    print(f"hold_error_mean_mv = {r['hold_error_mean_mv']:.4f}")
    print(f"track_gain = {r['track_gain']:.4f}")
    print(f"track_offset_mv = {r['track_offset_mv']:.4f}")
    print(f"latch_delay_ps = {r['latch_delay_ps']:.2f}")
    return 0


def main(argv):
    return m.post_main("step_post", argv, measure, report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
