# ------------------------------------------------------------------------------
# test_capture_post.py  known-answer tests of the capture measurement
# ------------------------------------------------------------------------------
"""Known-answer tests of the capture measurement (scripts/capture_post.py)."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import capture_post as cp  # noqa: E402

VL = 1.2
TPER = 500e-12
T_ON, T_OFF = 5e-9, 58e-9
EDGES = [10e-9 + 8e-9 * k for k in range(6)]
MISSION = [-1e-7, -2e-7, 0.0, -3e-7]
TEST = [-4.2e-3, -1e-5, -5e-4, -1.2e-3]


def dp_words(k):
    """Word on DP/DN during CLK period k: bit 0 and bit 4 differ, so a swapped
    bit order reads another word."""
    return (5 * k + k // 16) % 32


def write_run(folder, close_after=1.25e-9, q_override=None, qv_override=None, extra_close=None,
              skip_close=None, close_at_change=None, mission=None, first_valid=0):
    """A synthetic run: DP words change every CLK period at 60 ps past a period
    boundary; a load window after each TCK edge closes close_after later (at a
    period boundary plus 250 ps), and Q carries the loaded word until the next
    close. q_override: {read index k: word read at edge k}."""
    folder = Path(folder)
    t = np.arange(0, 62e-9, 5e-12)
    period = np.floor((t - 60e-12) / TPER).astype(int)
    ramp = np.ones(8) / 8                    # 40 ps edges
    dd = [np.convolve(np.where((dp_words(period) >> b) & 1, 0.3, -0.3), ramp, mode="same")
          for b in range(5)]
    ld = np.full(t.shape, -0.3)
    q = [np.zeros(t.shape) for _ in range(5)]
    qv = np.zeros(t.shape)
    closes = []
    for k, e in enumerate(EDGES):
        if skip_close == k:
            continue
        c = e + close_after
        if close_at_change == k:
            c = np.floor(c / TPER) * TPER + 60e-12
        closes.append((k, c))
        if extra_close == k:
            closes.append((k, c + 1e-9))
    for k, c in closes:
        ld[(t > c - TPER) & (t < c)] = 0.3
        word = dp_words(int(np.floor((c - 60e-12) / TPER)))
        nxt = [cc for kk, cc in closes if cc > c]
        end = min(nxt) if nxt else T_OFF
        span = (t > c + 300e-12) & (t < end + 300e-12) & (t < T_OFF)
        for b in range(5):
            q[b][span] = VL * ((word >> b) & 1)
        qv[(t > c + 300e-12) & (t < T_OFF)] = VL
    if first_valid:
        qv[(t > T_ON + 1e-9) & (t < EDGES[0])] = VL
    for k, word in (q_override or {}).items():
        span = (t > EDGES[k] - 1e-9) & (t < EDGES[k] + 1e-12)
        for b in range(5):
            q[b][span] = VL * ((word >> b) & 1)
    for k, level in (qv_override or {}).items():
        qv[(t > EDGES[k] - 1e-9) & (t < EDGES[k] + 1e-12)] = level
    tck = np.zeros(t.shape)
    for e in EDGES:
        tck[(t >= e) & (t < e + 4e-9)] = VL
    ten = np.where((t >= T_ON) & (t < T_OFF), VL, 0.0)
    cols = []
    for x in dd + [ld] + q + [qv, tck, ten]:
        cols += [t, x]
    np.savetxt(folder / "capture_tran.txt", np.column_stack(cols))
    vals = [TPER, len(EDGES), VL] + list(mission or MISSION) + TEST
    (folder / "capture_params.txt").write_text("".join(f" 0 {v:.9e}" for v in vals) + "\n")


def test_clean_run(tmp_path):
    write_run(tmp_path)
    r = cp.measure(tmp_path)
    assert r["word_errors"] == 0 and r["valid_errors"] == 0 and r["off_errors"] == 0
    assert r["words_checked"] == 5 and r["distinct_words"] == 5
    assert r["mission_ua"] == pytest.approx(0.6, rel=1e-6)
    assert r["capture_ma"] == pytest.approx(4.21, rel=1e-6)
    assert r["cml2cmos_ma"] == pytest.approx(1.7, rel=1e-6)
    # close at a boundary plus 250 ps: DP changed 190 ps before, changes again 310 ps after
    assert r["setup_ps"] == pytest.approx(190, abs=10)
    assert r["hold_ps"] == pytest.approx(310, abs=10)
    assert r["dp_margin_mv"] == pytest.approx(300, abs=1)
    # Q moves 300 ps after the close, 1.55 ns after the edge: 6.45 ns before the next
    assert r["tck_to_close_ns"] == pytest.approx(1.25, abs=0.01)
    assert r["read_margin_ns"] == pytest.approx(6.45, abs=0.01)


def test_balanced_start_opens_no_window(tmp_path):
    write_run(tmp_path)
    data = np.loadtxt(tmp_path / "capture_tran.txt")
    t = data[:, 0]
    col = 2 * cp.N_BITS + 1                     # LDP-LDN
    bump = (t > T_ON + 0.3e-9) & (t < T_ON + 0.5e-9)
    data[bump, col] = 0.002                     # a few mV while the tails come up
    np.savetxt(tmp_path / "capture_tran.txt", data)
    r = cp.measure(tmp_path)
    assert r["early_loads"] == 0 and r["word_errors"] == 0
    data[bump, col] = 0.3                       # a real window before the first edge
    np.savetxt(tmp_path / "capture_tran.txt", data)
    assert cp.measure(tmp_path)["early_loads"] == 1


def test_mission_current_sign_and_order(tmp_path):
    write_run(tmp_path, mission=[3e-7, 0.0, -2e-7, 1e-7])
    a = cp.measure(tmp_path)["mission_ua"]
    write_run(tmp_path, mission=[1e-7, -2e-7, 0.0, 3e-7])
    b = cp.measure(tmp_path)["mission_ua"]
    assert a == pytest.approx(0.6, rel=1e-6) and b == pytest.approx(0.6, rel=1e-6)


def test_wrong_word_and_swapped_bit_order(tmp_path):
    write_run(tmp_path)
    c = EDGES[3] + 1.25e-9
    word = dp_words(int(np.floor((c - 60e-12) / TPER)))
    swapped = int(f"{word:05b}"[::-1], 2)
    assert swapped != word
    write_run(tmp_path, q_override={4: swapped})
    assert cp.measure(tmp_path)["word_errors"] == 1
    write_run(tmp_path, q_override={1: 0, 4: 31})
    assert cp.measure(tmp_path)["word_errors"] == 2


def test_loads_must_be_one_a_period(tmp_path):
    write_run(tmp_path, extra_close=2)
    assert cp.measure(tmp_path)["word_errors"] == 1
    write_run(tmp_path, skip_close=3)
    assert cp.measure(tmp_path)["word_errors"] >= 1


def test_load_while_dp_changes(tmp_path):
    write_run(tmp_path, close_at_change=1)
    r = cp.measure(tmp_path)
    assert r["word_errors"] == 1
    assert r["setup_ps"] < 5 or r["hold_ps"] < 5


def test_valid_bit(tmp_path):
    write_run(tmp_path, first_valid=1)
    assert cp.measure(tmp_path)["valid_errors"] == 1
    write_run(tmp_path, qv_override={3: 0.0})
    assert cp.measure(tmp_path)["valid_errors"] == 1
    write_run(tmp_path, qv_override={2: 0.6})
    assert cp.measure(tmp_path)["valid_errors"] == 1


def test_outputs_low_while_off(tmp_path):
    write_run(tmp_path)
    data = np.loadtxt(tmp_path / "capture_tran.txt")
    t = data[:, 0]
    col = 2 * (cp.N_BITS + 1 + 2) + 1          # Q2
    data[t > T_OFF + 1e-9, col] = 0.7           # mid-rail after TEST_EN falls
    np.savetxt(tmp_path / "capture_tran.txt", data)
    assert cp.measure(tmp_path)["off_errors"] == 1


def test_missing_and_garbled_inputs_fail(tmp_path):
    r = subprocess.run([sys.executable, str(ROOT / "scripts" / "capture_post.py"), str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode != 0
    write_run(tmp_path)
    (tmp_path / "capture_tran.txt").write_text((ROOT / "tests" / "cases" / "capture_garbled.txt").read_text())
    r = subprocess.run([sys.executable, str(ROOT / "scripts" / "capture_post.py"), str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode != 0
    write_run(tmp_path)
    lines = (tmp_path / "capture_params.txt").read_text().split()
    (tmp_path / "capture_params.txt").write_text(" ".join(lines[:-4]) + "\n")
    with pytest.raises(cp.m.MeasureError):
        cp.measure(tmp_path)
