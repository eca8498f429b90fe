# ------------------------------------------------------------------------------
# test_stress_post.py  overrange code check tests
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import salfa_meas as m  # noqa: E402
import stress_post as sp  # noqa: E402

P = {"fclk": 2e9, "tlo": 20e-9, "tsweep": 28e-9, "thi": 4e-9, "tswitch": 56e-9, "tset": 6e-9}
T_DOWN = P["tswitch"] + P["tset"]


def write_run(folder, codes=(0, 31, 31, 0), flip_at=None, params=P):
    """Four plateaus with the given codes, code 16 on the sweeps between."""
    folder = Path(folder)
    t = np.arange(0, 96e-9, 10e-12)
    code = np.full(t.shape, 16)
    code = np.where(t < P["tlo"] + 4e-9 + 1e-9, codes[0], code)
    top = P["tlo"] + 4e-9 + P["tsweep"] + 1e-9
    code = np.where((t >= top) & (t < P["tswitch"]), codes[1], code)
    code = np.where((t >= P["tswitch"]) & (t < T_DOWN), codes[2], code)
    code = np.where(t >= T_DOWN + P["tsweep"] + 1e-9, codes[3], code)
    if flip_at is not None:
        code = np.where(np.abs(t - flip_at) < 0.2e-9, 17, code)
    gray = m.bin_to_gray(code)
    cols = []
    for b in range(5):
        cols += [t, np.where((gray >> b) & 1, 0.3, -0.3)]
    np.savetxt(folder / "stress_out.txt", np.column_stack(cols))
    vals = [params[k] for k in sp.PARAMS]
    (folder / "stress_params.txt").write_text("".join(f" 0 {v:.9e}" for v in vals) + "\n")


def test_clean_plateaus_pass(tmp_path):
    write_run(tmp_path)
    r = sp.measure(tmp_path)
    assert r["overrange_errors"] == 0
    assert [list(read) for _, read in r["codes"]] == [[0] * 6, [31] * 6, [31] * 6, [0] * 6]


@pytest.mark.parametrize("codes,expect", [((1, 31, 31, 0), 6), ((0, 30, 31, 0), 6),
                                          ((0, 31, 30, 0), 6), ((0, 31, 31, 1), 6),
                                          ((31, 0, 0, 31), 24)])
def test_wrong_codes_count(tmp_path, codes, expect):
    # the missing code-0 gate (DR-4) on either trim code and swapped ends are caught
    write_run(tmp_path, codes)
    assert sp.measure(tmp_path)["overrange_errors"] == expect


def test_one_bad_strobe(tmp_path):
    write_run(tmp_path, flip_at=P["tlo"] + 1.35e-9 + 2 / P["fclk"])
    assert sp.measure(tmp_path)["overrange_errors"] == 1


def test_settling_after_trim_step_not_strobed(tmp_path):
    # a wrong word in the first tset - thi after the trim step is the ladder
    # current settling; one in the last thi is an error
    write_run(tmp_path, flip_at=P["tswitch"] + 1e-9)
    assert sp.measure(tmp_path)["overrange_errors"] == 0
    write_run(tmp_path, flip_at=T_DOWN - P["thi"] + 1.35e-9)
    assert sp.measure(tmp_path)["overrange_errors"] == 1


def test_short_settling_fails(tmp_path):
    write_run(tmp_path, params=dict(P, tset=3e-9))
    with pytest.raises(m.MeasureError):
        sp.measure(tmp_path)


def test_missing_input_fails(tmp_path):
    res = subprocess.run([sys.executable, str(ROOT / "scripts" / "stress_post.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert res.returncode != 0 and "missing" in res.stderr
