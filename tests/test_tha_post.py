"""Known-answer tests of the T/H measurements (scripts/tha_post.py)."""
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
TFIRST = 2.265e-9
THOLD = 200e-12
AMP = 0.17825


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


def write_run(folder, tap, gain=1.0, hd3=0.0):
    t = np.arange(0, TFIRST + 64 / FCLK + 0.3e-9, 2e-12)
    vin, out = ideal_th(t, tap, gain, hd3)
    np.savetxt(Path(folder) / "tha_out.txt", np.column_stack([t, out, t, vin]))
    p = [FCLK, TFIRST, THOLD, 64, AMP]
    (Path(folder) / "tha_params.txt").write_text("".join(f" 0 {v:.9e}" for v in p) + "\n")


@pytest.mark.parametrize("tap_ps", [25.0, -10.0, 60.0])
def test_aperture_known_answer(tmp_path, tap_ps):
    write_run(tmp_path, tap_ps * 1e-12)
    r = tha_post.measure(tmp_path)
    assert r["aperture_ps"] == pytest.approx(tap_ps, abs=0.5)
    assert r["gain_ac"] == pytest.approx(1.0, abs=0.002)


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
