# ------------------------------------------------------------------------------
# test_kickback_post.py  tap-error measurement tests
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import kickback_post as kp  # noqa: E402

P = {"fclk": 2e9, "tfall0": 2.25e-9, "tedge": 30e-12, "nwarm": 3, "ncount": 4, "tafter": 100e-12}
NV = kp.N_PAIRS + kp.N_TAPS


def write_run(folder, bumps, offsets=None, top_bumps=None):
    """bumps: {(vector index, latch edge n): (amplitude V, delay after the edge s)}.
    Each bump is a decaying step: amp * exp(-(t - edge - delay)/20 ps) after edge+delay.
    offsets: {vector index: V}, a step at the first clock edge (tfall0).
    top_bumps: bumps of LA (0) and LB (1) in kick_top.txt."""
    folder = Path(folder)
    t = np.arange(0, 6.6e-9, 2e-12)
    per = 1 / P["fclk"]

    def waves_of(dc, bumps, offsets):
        waves = np.tile(dc[:, None], (1, len(t)))
        for (v, n), (amp, delay) in bumps.items():
            te = P["tfall0"] + (n + 0.5) * per + P["tedge"] / 2 + delay
            on = t >= te
            waves[v, on] += amp * np.exp(-(t[on] - te) / 20e-12)
        for v, amp in offsets.items():
            waves[v, t >= P["tfall0"]] += amp
        cols = []
        for w in waves:
            cols += [t, w]
        return np.column_stack(cols)

    np.savetxt(folder / "kick_tran.txt", waves_of(np.linspace(-0.2, 0.2, NV), bumps, offsets or {}))
    np.savetxt(folder / "kick_top.txt", waves_of(np.array([2.1, 2.06]), top_bumps or {}, {}))
    vals = [P[k] for k in kp.PARAMS]
    (folder / "kick_params.txt").write_text("".join(f" 0 {v:.9e}" for v in vals) + "\n")


def test_known_bump_read_at_100_ps(tmp_path):
    # a 10 mV step decaying with 20 ps, starting at the edge: exp(-5) * 10 mV at 100 ps
    write_run(tmp_path, {(kp.N_PAIRS + 9, 4): (0.010, 0.0)})
    r = kp.measure(tmp_path)
    assert r["tap_error_mv"] == pytest.approx(10 * np.exp(-5), rel=0.02)
    assert r["worst_tap"] == "B4"


def test_worst_tap_is_picked_in_both_orders(tmp_path):
    a_side, b_side = kp.N_PAIRS + 4, kp.N_PAIRS + 41
    write_run(tmp_path, {(a_side, 3): (0.004, 90e-12), (b_side, 5): (-0.006, 90e-12)})
    a = kp.measure(tmp_path)
    write_run(tmp_path, {(a_side, 3): (-0.006, 90e-12), (b_side, 5): (0.004, 90e-12)})
    b = kp.measure(tmp_path)
    assert a["tap_error_mv"] == pytest.approx(b["tap_error_mv"], rel=1e-6)
    assert a["worst_tap"] == "B20" and b["worst_tap"] == "A2"
    assert a["tap_error_mv"] == pytest.approx(6 * np.exp(-0.5), rel=0.02)


def test_worst_pair_is_picked_in_both_orders(tmp_path):
    write_run(tmp_path, {(2, 3): (0.004, 90e-12), (20, 5): (-0.006, 90e-12)})
    a = kp.measure(tmp_path)
    write_run(tmp_path, {(2, 3): (-0.006, 90e-12), (20, 5): (0.004, 90e-12)})
    b = kp.measure(tmp_path)
    assert a["tap_error_pair_mv"] == pytest.approx(b["tap_error_pair_mv"], rel=1e-6)
    assert a["worst_comparator"] == 21 and b["worst_comparator"] == 3
    assert a["tap_error_pair_mv"] == pytest.approx(6 * np.exp(-0.5), rel=0.02)


def test_uncounted_edges_are_not_read(tmp_path):
    # a bump at warm-up edge 1 has decayed before the first counted read
    write_run(tmp_path, {(kp.N_PAIRS, 1): (0.05, 90e-12)})
    assert kp.measure(tmp_path)["tap_error_mv"] < 0.01


def test_pair_figure_is_separate(tmp_path):
    write_run(tmp_path, {(3, 4): (0.02, 95e-12)})
    r = kp.measure(tmp_path)
    assert r["tap_error_mv"] < 0.01
    assert r["tap_error_pair_mv"] == pytest.approx(20 * np.exp(-0.25), rel=0.02)


def test_clocked_offset_and_transient_are_split(tmp_path):
    # a 2 mV step from the first clock edge on B16, a 4 mV bump at 90 ps on A2;
    # the bump's own mean over the three counted periods is 4 mV * 20 ps / 1.5 ns
    write_run(tmp_path, {(kp.N_PAIRS + 4, 5): (0.004, 90e-12)}, offsets={kp.N_PAIRS + 33: 0.002})
    r = kp.measure(tmp_path)
    assert r["tap_offset_mv"] == pytest.approx(2.0, rel=1e-3)
    assert r["worst_offset_tap"] == "B16"
    assert r["tap_transient_mv"] == pytest.approx(4 * np.exp(-0.5) - 4 * 20 / 1500, rel=0.01)
    assert r["tap_error_mv"] == pytest.approx(4 * np.exp(-0.5), rel=0.02)


def test_top_of_the_coarse_array_is_read(tmp_path):
    # LB: a 10 mV bump at 80 ps after edge 4 reads exp(-1) * 10 mV
    write_run(tmp_path, {}, top_bumps={(1, 4): (-0.010, 80e-12)})
    r = kp.measure(tmp_path)
    assert r["top_error_mv"] == pytest.approx(10 * np.exp(-1), rel=0.02)
    assert r["top_offset_mv"] < 0.2
    assert r["tap_error_mv"] < 0.01


def test_record_must_hold_the_stopped_clock_reading(tmp_path):
    write_run(tmp_path, {})
    data = np.loadtxt(tmp_path / "kick_tran.txt")
    np.savetxt(tmp_path / "kick_tran.txt", data[data[:, 0] > P["tfall0"] - 0.5e-9])
    with pytest.raises(kp.m.MeasureError):
        kp.measure(tmp_path)


def test_missing_or_garbled_input_fails(tmp_path):
    res = subprocess.run([sys.executable, str(ROOT / "scripts" / "kickback_post.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert res.returncode != 0 and "missing" in res.stderr
    write_run(tmp_path, {})
    (tmp_path / "kick_tran.txt").write_text("0 1 2\n")
    res = subprocess.run([sys.executable, str(ROOT / "scripts" / "kickback_post.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert res.returncode != 0 and "kickback_post:" in res.stderr


def test_missing_or_short_top_record_fails(tmp_path):
    write_run(tmp_path, {})
    (tmp_path / "kick_top.txt").unlink()
    with pytest.raises(kp.m.MeasureError):
        kp.measure(tmp_path)
    write_run(tmp_path, {})
    data = np.loadtxt(tmp_path / "kick_top.txt")
    np.savetxt(tmp_path / "kick_top.txt", data[data[:, 0] > P["tfall0"] - 0.5e-9])
    with pytest.raises(kp.m.MeasureError):
        kp.measure(tmp_path)
