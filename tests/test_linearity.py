"""Known-answer tests of the INL, DNL and missing-code measurement (scripts/linearity.py)."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import linearity as lin  # noqa: E402
import salfa_meas as m  # noqa: E402

LSB = 0.0125
CASES = ROOT / "tests" / "cases"


def ideal():
    return (np.arange(1, 32) - 16) * LSB


def test_ideal_ladder():
    r = lin.measure(ideal())
    assert r["inl_lsb"] == pytest.approx(0, abs=1e-12)
    assert r["dnl_lsb"] == pytest.approx(0, abs=1e-12)
    assert r["missing_codes"] == 0
    assert r["lsb_v"] == pytest.approx(LSB)


def test_gain_and_offset_are_not_linearity():
    r = lin.measure(1.12 * ideal() + 0.004)
    assert r["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert r["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert r["lsb_v"] == pytest.approx(1.12 * LSB)


@pytest.mark.parametrize("shift", [0.3, -0.3, 0.5, -0.5])
def test_one_threshold_moved(shift):
    # th10 moved: code 9 (th9..th10) and code 10 (th10..th11) change by +-shift
    th = ideal()
    th[9] += shift * LSB
    r = lin.measure(th)
    assert r["inl_lsb"] == pytest.approx(abs(shift))
    assert r["dnl_lsb"] == pytest.approx(abs(shift))
    assert r["missing_codes"] == 0
    assert r["inl"][9] == pytest.approx(shift)
    assert r["dnl"][8] == pytest.approx(shift)
    assert r["dnl"][9] == pytest.approx(-shift)
    assert np.count_nonzero(np.abs(r["inl"]) > 1e-9) == 1


def test_two_thresholds_swapped_give_one_missing_code():
    # th12 and th13 exchanged: the bubble correction keeps code 11 up to the
    # later crossing, code 12 never appears and code 11 is two LSB wide
    th = ideal()
    th[[11, 12]] = th[[12, 11]]
    r = lin.measure(th)
    assert r["missing_codes"] == 1
    assert r["dnl"][11] == pytest.approx(-1)
    assert r["dnl"][10] == pytest.approx(1)
    assert r["dnl_lsb"] == pytest.approx(1)
    assert r["inl_lsb"] == pytest.approx(1)


@pytest.mark.parametrize("first, second", [(0.2, -0.45), (-0.45, 0.2), (0.45, -0.2), (-0.2, 0.45)])
def test_worst_of_two_in_either_order(first, second):
    th = ideal()
    th[4] += first * LSB
    th[24] += second * LSB
    r = lin.measure(th)
    assert r["inl_lsb"] == pytest.approx(0.45)
    assert r["dnl_lsb"] == pytest.approx(0.45)


def test_encoder_truth_table():
    for code in range(32):
        assert lin.encode([1] * code + [0] * (31 - code)) == code
    # bubble cases of the encoder bench (scripts/gen_encoder.py)
    t = [1] * 11 + [0] * 20
    t[9] = 0
    assert lin.encode(t) == 9
    t = [1] * 15 + [0] * 16
    t[17] = 1
    assert lin.encode(t) == 15


@pytest.mark.parametrize("bad", [ideal()[:30], np.append(ideal(), 0.2), np.where(np.arange(31) == 3, np.nan, ideal()),
                                 np.zeros(31)])
def test_bad_thresholds_fail(bad):
    with pytest.raises(m.MeasureError):
        lin.measure(bad)


def test_files(tmp_path):
    plain = tmp_path / "plain.txt"
    plain.write_text("\n".join(f"{v:.6f}" for v in ideal()) + "\n")
    assert lin.read_thresholds(plain) == pytest.approx(ideal())
    named = CASES / "model_params_moved.txt"
    th = lin.read_thresholds(named)
    assert lin.measure(th)["inl_lsb"] == pytest.approx(0.4)


@pytest.mark.parametrize("text", ["0.1\n0.2 0.3 0.4\n", "th1 abc\n", "th1 0.1\n", "th1 0.1\n0.2\n", "oops\n"])
def test_garbled_file_fails(tmp_path, text):
    bad = tmp_path / "bad.txt"
    bad.write_text(text)
    with pytest.raises(m.MeasureError):
        lin.measure(lin.read_thresholds(bad))


def test_command_line():
    ok = subprocess.run([sys.executable, str(ROOT / "scripts" / "linearity.py"), str(CASES / "model_params_moved.txt")],
                        capture_output=True, text=True)
    assert ok.returncode == 0
    assert "inl_lsb = 0.4000" in ok.stdout and "missing_codes = 0" in ok.stdout
    missing = subprocess.run([sys.executable, str(ROOT / "scripts" / "linearity.py"), str(CASES / "no_such_file.txt")],
                             capture_output=True, text=True)
    assert missing.returncode != 0
