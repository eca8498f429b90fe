# ------------------------------------------------------------------------------
# test_tha_post.py  T/H measurement tests
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import tha_post  # noqa: E402

FCLK = 2e9
FIN = 31 / 64 * FCLK
TFIRST = 5.265e-9
THOLD = 200e-12
AMP = 0.17825
TSTEP = 1e-9
VSTEP = 0.01
TRISE = 1e-12
TSINE = 3.5e-9


def ideal_th(t, tap, gain=1.0, hd3=0.0, amp=AMP):
    """An ideal sampler of sin input: output holds the input at the edge + tap."""
    per = 1 / FCLK
    vin = amp * np.sin(2 * np.pi * FIN * t)
    out = np.zeros_like(t)
    # track while the clock is high, hold the value at each falling edge + tap
    for i, ti in enumerate(t):
        k = np.floor((ti - TFIRST) / per)
        tk = TFIRST + k * per
        if ti - tk < per / 2 and k >= 0:
            x = np.sin(2 * np.pi * FIN * (tk + tap))
        else:
            x = np.sin(2 * np.pi * FIN * (ti + tap))
        out[i] = gain * amp * (x - hd3 * x ** 3)
    return vin, out


def first_order_ramp(t, tau):
    """Unit response of a single pole tau to a ramp from 0 to 1 over TRISE at TSTEP."""
    x = np.clip(t - TSTEP, 0, None)
    during = (x - tau * (1 - np.exp(-x / tau))) / TRISE
    after = 1 - tau / TRISE * (np.exp(-(x - TRISE) / tau) - np.exp(-x / tau))
    return np.where(x < TRISE, during, after)


def write_run(folder, tap, gain=1.0, hd3=0.0, step_gain=0.984, tau=8e-12):
    # solver-like time axis: fine steps after the small-signal step, coarse elsewhere
    t = np.unique(np.concatenate([
        np.arange(0, TSTEP, 50e-12), TSTEP + np.arange(0, 50e-12, 0.2e-12),
        TSTEP + 50e-12 + np.geomspace(1e-12, TSINE - TSTEP - 50e-12, 400),
        np.arange(TSINE, TFIRST + 64 / FCLK + 0.3e-9, 2e-12)]))
    vin, out = ideal_th(t, tap, gain, hd3)
    early = t < TSINE
    vin[early] = 0.0
    out[early] = step_gain * VSTEP * first_order_ramp(t[early], tau)
    np.savetxt(Path(folder) / "tha_out.txt", np.column_stack([t, out, t, vin]))
    p = [FCLK, TFIRST, THOLD, 64, AMP, TSTEP, VSTEP, TRISE]
    (Path(folder) / "tha_params.txt").write_text("".join(f" 0 {v:.9e}" for v in p) + "\n")


@pytest.mark.parametrize("tap_ps", [25.0, -10.0, 60.0])
def test_aperture_known_answer(tmp_path, tap_ps):
    write_run(tmp_path, tap_ps * 1e-12)
    r = tha_post.measure(tmp_path)
    assert r["aperture_ps"] == pytest.approx(tap_ps, abs=0.5)
    assert r["gain_ac"] == pytest.approx(1.0, abs=0.002)


@pytest.mark.parametrize("tau_ps", [4.0, 8.0, 30.0])
def test_step_bandwidth_of_one_pole(tmp_path, tau_ps):
    write_run(tmp_path, 20e-12, tau=tau_ps * 1e-12)
    r = tha_post.measure(tmp_path)
    assert r["bw_ghz"] == pytest.approx(1 / (2 * np.pi * tau_ps * 1e-12) / 1e9, rel=0.01)
    assert r["gain"] == pytest.approx(0.984, abs=1e-4)


def test_gain_factor_of_two_is_seen(tmp_path):
    write_run(tmp_path, 20e-12, gain=0.5)
    assert tha_post.measure(tmp_path)["gain_ac"] == pytest.approx(0.5, abs=0.002)


def test_thd_of_a_cubic(tmp_path):
    # y = x - a x^3 on a full sine: HD3/H1 = (a/4)/(1 - 3a/4)
    a = 0.04
    write_run(tmp_path, 20e-12, hd3=a)
    expect = 20 * np.log10((a / 4) / (1 - 3 * a / 4))
    assert tha_post.measure(tmp_path)["thd_db"] == pytest.approx(expect, abs=0.3)


def test_inverted_output_is_half_a_period_off(tmp_path):
    write_run(tmp_path, 20e-12, gain=-1.0)
    r = tha_post.measure(tmp_path)
    assert abs(r["aperture_ps"] - 20) > 400


def test_missing_and_garbled_inputs_fail(tmp_path):
    res = subprocess.run([sys.executable, str(ROOT / "scripts" / "tha_post.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert res.returncode != 0 and "missing" in res.stderr
    write_run(tmp_path, 20e-12)
    (tmp_path / "tha_params.txt").write_text(" 0 2e9 0 x\n")
    res = subprocess.run([sys.executable, str(ROOT / "scripts" / "tha_post.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert res.returncode != 0 and "tha_post:" in res.stderr
