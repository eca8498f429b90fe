# ------------------------------------------------------------------------------
# test_adc_post.py  ENOB and code-error measurement tests
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import adc_post  # noqa: E402
import salfa_meas as m  # noqa: E402

AMP = 0.17825          # -1 dBFS of 200 mV peak
FCLK = 2e9
K = np.arange(64)


def ideal_record(phase_s=0.0, amp=AMP, lsb=m.LSB_V):
    v = amp * np.sin(2 * np.pi * 31 / 64 * K + 2 * np.pi * 31 / 64 * FCLK * phase_s)
    return m.ideal_codes(v, lsb)


def test_ideal_quantiser_zero_phase_is_4_632():
    # design review DR-3: 4.632 at zero phase
    assert m.enob(ideal_record(), 31) == pytest.approx(4.632, abs=0.001)


def test_enob_against_sampling_phase_spans_4_625_to_5_017():
    # DR-3: the sampling instant moving within 16 ps spans 4.625 to 5.017
    e = [m.enob(ideal_record(p * 1e-12), 31) for p in np.arange(0, 16.01, 0.25)]
    assert min(e) == pytest.approx(4.625, abs=0.002)
    assert max(e) == pytest.approx(5.017, abs=0.002)


def test_a_four_bit_quantiser_loses_about_one_bit():
    # a factor of 2 in the LSB must show as about 1 bit
    e5 = m.enob(ideal_record(), 31)
    e4 = m.enob(ideal_record(lsb=2 * m.LSB_V) * 2, 31)
    assert 0.6 < e5 - e4 < 1.4


def test_sine_plus_noise_matches_the_formula():
    rng = np.random.default_rng(1)
    x = np.sin(2 * np.pi * 31 / 64 * K) + rng.normal(0, 0.01, 64)
    # SINAD from the definition, by hand
    p = np.abs(np.fft.rfft(x)) ** 2
    sinad = 10 * np.log10(p[31] / (p[1:].sum() - p[31]))
    assert m.enob(x, 31) == pytest.approx((sinad - 1.76) / 6.02)


def test_gray_round_trip_and_bit_order():
    b = np.arange(32)
    assert np.array_equal(m.gray_to_bin(m.bin_to_gray(b)), b)
    assert m.bin_to_gray(2) == 3 and m.bin_to_gray(31) == 16
    assert m.gray_to_bin(16) == 31


def test_ideal_codes_thresholds():
    lsb = m.LSB_V
    assert m.ideal_codes(1e-6) == 16 and m.ideal_codes(-1e-6) == 15
    assert m.ideal_codes(-0.1875 - 1e-6) == 0 and m.ideal_codes(-0.1875 + 1e-6) == 1
    assert m.ideal_codes(0.1875 + 1e-6) == 31 and m.ideal_codes(0.1875 - 1e-6) == 30
    assert m.ideal_codes(1.0) == 31 and m.ideal_codes(-1.0) == 0
    assert m.ideal_codes(3.5 * lsb) == 19


def test_code_errors_counts_only_more_than_one_lsb():
    ideal = np.array([5, 5, 5, 5, 5])
    assert m.code_errors(np.array([5, 6, 4, 7, 3]), ideal) == 2
    assert m.code_errors(np.array([5, 5, 5, 5, -1]), ideal) == 1


def test_code_errors_catch_a_swapped_sign():
    ideal = ideal_record()
    assert m.code_errors(ideal, ideal) == 0
    assert m.code_errors(31 - ideal, ideal) > 40


# ---------------------------------------------------------------- whole post script

def write_run(folder, codes, fclk=FCLK, tfirst=3.265e-9, tap=21e-12, tstrobe=100e-12,
              amp=AMP, latency=2, glitch=None):
    """Write adc_params.txt and adc_out.txt as the deck would, with the given
    codes appearing on DP/DN at latency periods after each sampling edge."""
    folder = Path(folder)
    per = 1 / fclk
    p = [fclk, tfirst, tap, tstrobe, 64, amp]
    (folder / "adc_params.txt").write_text("".join(f" 0 {v:.9e}" for v in p) + "\n")
    t = np.arange(0, tfirst + 70 * per, 5e-12)
    gray = m.bin_to_gray(np.asarray(codes))
    cols = []
    for bit in range(5):
        d = np.full_like(t, 0.3)
        # value of sample n holds from tfirst + (n + latency - 0.5)*per on
        for n, g in enumerate(gray):
            t0 = tfirst + (n + latency - 0.5) * per
            level = 0.3 if (g >> bit) & 1 else -0.3
            d[t >= t0] = level
        if glitch is not None and bit == 0:
            d[np.abs(t - glitch) < 20e-12] = 0.0
        cols += [t, d]
    np.savetxt(folder / "adc_out.txt", np.column_stack(cols))


def test_post_script_on_ideal_codes(tmp_path):
    write_run(tmp_path, ideal_record())
    r = adc_post.measure(tmp_path)
    assert r["code_errors"] == 0
    assert r["enob"] == pytest.approx(4.632, abs=0.001)


def test_post_script_catches_a_one_period_latency_slip(tmp_path):
    # the codes come one period late: a swapped edge in the pipeline
    write_run(tmp_path, ideal_record(), latency=3)
    r = adc_post.measure(tmp_path)
    assert r["code_errors"] > 20


def test_post_script_catches_inverted_output(tmp_path):
    write_run(tmp_path, 31 - ideal_record())
    assert adc_post.measure(tmp_path)["code_errors"] > 40


def test_post_script_undecided_output_is_an_error(tmp_path):
    tfirst, per = 3.265e-9, 1 / FCLK
    write_run(tmp_path, ideal_record(), glitch=tfirst + 10 * per + 2 * per + 100e-12)
    r = adc_post.measure(tmp_path)
    assert r["code_errors"] >= 1
    assert np.isnan(r["enob"])


def test_missing_files_fail_with_a_message(tmp_path):
    res = subprocess.run([sys.executable, str(ROOT / "scripts" / "adc_post.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert res.returncode != 0
    assert "missing" in res.stderr


def test_garbled_file_fails_with_a_message(tmp_path):
    write_run(tmp_path, ideal_record())
    (tmp_path / "adc_out.txt").write_text("0 1e-12 0.3\nnot numbers here\n")
    res = subprocess.run([sys.executable, str(ROOT / "scripts" / "adc_post.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert res.returncode != 0
    assert "adc_post:" in res.stderr


def test_short_record_fails(tmp_path):
    write_run(tmp_path, ideal_record())
    # cut the waveforms before the last strobe
    data = np.loadtxt(tmp_path / "adc_out.txt")
    np.savetxt(tmp_path / "adc_out.txt", data[: len(data) // 2])
    with pytest.raises(m.MeasureError):
        adc_post.measure(tmp_path)
