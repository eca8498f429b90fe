# ------------------------------------------------------------------------------
# test_step_post.py  known-answer tests of the step bench's post script
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import step_post as sp  # noqa: E402

P = {"fclk": 2e9, "tfall0": 12.25e-9, "tedge": 30e-12, "tap": 30e-12, "nwarm": 2,
     "ncount": 4, "vstep": 0.18, "vramp": 0.24, "tr0": 1e-9, "tr1": 5e-9,
     "tr2": 6e-9, "tr3": 10e-9}
PER = 1 / P["fclk"]
GAIN = 0.97
AMP = 0.25
SCALE = 0.03
CLOCK_DELAY = 25e-12
RAMP_LAG = 50e-12
THRESHOLDS = (np.arange(1, 32) - 16) * 0.0125 / GAIN


def sample_level(n):
    return P["vstep"] if n % 2 == 0 else -P["vstep"]


def input_wave(t):
    """Ramps with the clock stopped, then alternating steps at mid-track."""
    v = np.interp(t, [0, P["tr0"], P["tr1"], P["tr2"], P["tr3"], P["tr3"] + 1e-9],
                  [-0.24, -0.24, 0.24, 0.24, -0.24, -P["vstep"]])
    clocked = t >= P["tfall0"] - PER / 4
    n = np.floor((t[clocked] - P["tfall0"] + PER / 4) / PER).astype(int)
    v[clocked] = np.where(n % 2 == 0, P["vstep"], -P["vstep"])
    return v


def clock_pair(t):
    """Latch clock: high before tfall0 and in each second half-period, delayed."""
    x = t - CLOCK_DELAY - P["tedge"] / 2 - P["tfall0"]
    high = (x < 0) | ((x % PER) >= PER / 2)
    return np.where(high, 0.3, -0.3)


def write_run(folder, errors=None, tap_errors=None, default=0.0):
    """errors: {(sample n, comparator k): input-referred error V at the latch
    edge}; the held error grows linearly from the falling edge to the latch
    edge, so a reading at another instant gives another answer."""
    errors = errors or {}
    tap_errors = tap_errors or {}
    folder = Path(folder)
    t = np.concatenate([np.arange(0, P["tfall0"] - 1e-9, 10e-12),
                        np.arange(P["tfall0"] - 1e-9, P["tfall0"] + 8 * PER, 1e-12)])
    vin = input_wave(t)
    ramp_v = input_wave(t - RAMP_LAG)
    clocked = t >= P["tfall0"] + P["tedge"] / 2
    n = np.floor((t - P["tfall0"] - P["tedge"] / 2) / PER).astype(int)
    n = np.clip(n, -1, 11)
    since = t - P["tfall0"] - P["tedge"] / 2 - n * PER
    ramp_of = since / (PER / 2 + CLOCK_DELAY)
    pre, taps = [], []
    for k in range(1, 32):
        e = np.array([errors.get((i, k), default) for i in range(-1, 12)])[n + 1]
        et = np.array([tap_errors.get((i, k), default) for i in range(-1, 12)])[n + 1]
        held = np.array([sample_level(i) for i in range(-1, 12)])[n + 1]
        v = np.where(clocked, held + e * ramp_of, ramp_v)
        vt = np.where(clocked, held + et * ramp_of, ramp_v)
        pre.append(AMP * np.tanh((v - THRESHOLDS[k - 1]) / SCALE))
        taps.append(GAIN * vt - (2 * k - 32) * 0.00625)
    ck = clock_pair(t)
    cols = []
    for w in [vin, ck, ck] + pre + taps:
        cols += [t, w]
    np.savetxt(folder / "step_tran.txt", np.column_stack(cols))
    vals = [P[k] for k in sp.PARAMS]
    (folder / "step_params.txt").write_text("".join(f" 0 {v:.9e}" for v in vals) + "\n")


def test_known_error_at_the_latch_edge(tmp_path):
    write_run(tmp_path, {(2, 30): 0.002})
    r = sp.measure(tmp_path)
    assert r["hold_error_mv"] == pytest.approx(2.0, abs=0.05)
    assert r["worst_sample"] == 2 and r["worst_comparator"] == 30
    assert r["hold_error_tap_mv"] < 0.05


def test_ramp_lag_and_track_gain_cancel(tmp_path):
    write_run(tmp_path)
    r = sp.measure(tmp_path)
    assert r["hold_error_mv"] < 0.05
    assert r["track_gain"] == pytest.approx(GAIN, rel=1e-3)
    assert r["counted"] == 4 * 3


def test_negative_error_and_end_comparators(tmp_path):
    write_run(tmp_path, {(3, 2): -0.004})
    r = sp.measure(tmp_path)
    assert r["hold_error_mv"] == pytest.approx(4.0, abs=0.05)
    assert r["worst_comparator"] == 2


def test_worst_is_picked_in_both_orders(tmp_path):
    write_run(tmp_path, {(3, 1): 0.0015, (4, 31): -0.0025})
    a = sp.measure(tmp_path)
    write_run(tmp_path, {(3, 1): -0.0025, (4, 31): 0.0015})
    b = sp.measure(tmp_path)
    assert a["hold_error_mv"] == pytest.approx(2.5, abs=0.05)
    assert b["hold_error_mv"] == pytest.approx(2.5, abs=0.05)
    assert (a["worst_sample"], a["worst_comparator"]) == (4, 31)
    assert (b["worst_sample"], b["worst_comparator"]) == (3, 1)


def test_tap_figure_is_separate(tmp_path):
    write_run(tmp_path, tap_errors={(4, 29): 0.003})
    r = sp.measure(tmp_path)
    assert r["hold_error_tap_mv"] == pytest.approx(3.0, abs=0.05)
    assert r["hold_error_mv"] < 0.05


def test_uncounted_samples_are_not_read(tmp_path):
    write_run(tmp_path, {(0, 30): 0.02, (1, 2): 0.02, (6, 30): 0.02})
    assert sp.measure(tmp_path)["hold_error_mv"] < 0.05


def test_record_ending_early_fails(tmp_path):
    write_run(tmp_path)
    data = np.loadtxt(tmp_path / "step_tran.txt")
    np.savetxt(tmp_path / "step_tran.txt", data[data[:, 0] < P["tfall0"] + 5 * PER])
    with pytest.raises(sp.m.MeasureError):
        sp.measure(tmp_path)


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "step_post.py"), str(folder)],
                          capture_output=True, text=True)


def test_missing_or_garbled_input_fails(tmp_path):
    res = run_script(tmp_path)
    assert res.returncode != 0 and "missing" in res.stderr
    write_run(tmp_path)
    (tmp_path / "step_tran.txt").write_text("0 1 2\nx y z\n")
    res = run_script(tmp_path)
    assert res.returncode != 0 and "step_post:" in res.stderr
    write_run(tmp_path)
    (tmp_path / "step_params.txt").write_text("0 1\n")
    res = run_script(tmp_path)
    assert res.returncode != 0 and "step_post:" in res.stderr
