"""Known-answer tests of the overrange code check (scripts/stress_post.py)."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import salfa_meas as m  # noqa: E402
import stress_post as sp  # noqa: E402

P = {"fclk": 2e9, "tlo": 20e-9, "tsweep": 28e-9, "thi": 4e-9}


def write_run(folder, low_code=0, high_code=31, flip_at=None):
    folder = Path(folder)
    t = np.arange(0, 56e-9, 10e-12)
    t_hi = P["tlo"] + 4e-9 + P["tsweep"] + 1e-9
    code = np.where(t < P["tlo"] + 4e-9 + 1e-9, low_code, 16)
    code = np.where(t >= t_hi, high_code, code)
    if flip_at is not None:
        code = np.where(np.abs(t - flip_at) < 0.2e-9, 17, code)
    gray = m.bin_to_gray(code)
    cols = []
    for b in range(5):
        cols += [t, np.where((gray >> b) & 1, 0.3, -0.3)]
    np.savetxt(folder / "stress_out.txt", np.column_stack(cols))
    vals = [P[k] for k in sp.PARAMS]
    (folder / "stress_params.txt").write_text("".join(f" 0 {v:.9e}" for v in vals) + "\n")


def test_clean_plateaus_pass(tmp_path):
    write_run(tmp_path)
    assert sp.measure(tmp_path)["overrange_errors"] == 0


@pytest.mark.parametrize("low,high,expect", [(1, 31, 6), (0, 30, 6), (31, 0, 12)])
def test_wrong_codes_count(tmp_path, low, high, expect):
    # the missing code-0 gate (DR-4) and swapped ends are both caught
    write_run(tmp_path, low, high)
    assert sp.measure(tmp_path)["overrange_errors"] == expect


def test_one_bad_strobe(tmp_path):
    write_run(tmp_path, flip_at=P["tlo"] + 1.35e-9 + 2 / P["fclk"])
    assert sp.measure(tmp_path)["overrange_errors"] == 1


def test_missing_input_fails(tmp_path):
    res = subprocess.run([sys.executable, str(ROOT / "scripts" / "stress_post.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert res.returncode != 0 and "missing" in res.stderr
