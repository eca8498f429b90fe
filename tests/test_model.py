# ------------------------------------------------------------------------------
# test_model.py  real-number model and model bench steps
# ------------------------------------------------------------------------------
"""Known-answer tests of the real-number model (model/salfa_model.sv) in Icarus,
and of the model bench's own steps (scripts/model_bench.py)."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench as mb  # noqa: E402
import salfa_meas as m  # noqa: E402

CASES = ROOT / "tests" / "cases"
LSB = 0.0125
FIN = 31 / 64 * 2e9

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


def run_check(tmp_path, params=None):
    vvp = tmp_path / "check.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(mb.MODEL), str(CASES / "model_check_tb.sv")],
                   check=True)
    args = ["vvp", "-n", str(vvp)] + ([f"+salfa_params={params}"] if params else [])
    res = subprocess.run(args, capture_output=True, text=True, cwd=tmp_path)
    assert res.returncode == 0, res.stdout + res.stderr
    return res.stdout


def sweep(text):
    rows = re.findall(r"^sweep (\S+) ([01]{5})$", text, flags=re.M)
    assert len(rows) == 351
    v = np.array([float(a) for a, _ in rows])
    return v, m.gray_to_bin([int(b, 2) for _, b in rows])


def convert(tmp_path, params_text, tap_ps=0.0):
    """64 codes of the adc bench's sine through the model."""
    os.chdir(tmp_path)
    Path("p.txt").write_text(params_text)
    mb.TAP_ADC_PS = tap_ps
    return mb.run_model("p.txt", "codes.txt")


def sine_codes(gain=1.0, delay=0.0):
    """Ideal codes of the sine as seen delay seconds late, scaled by gain."""
    n = np.arange(64)
    return m.ideal_codes(gain * mb.AMP * np.sin(2 * np.pi * 31 / 64 * n - 2 * np.pi * FIN * delay))


def test_ideal_transfer(tmp_path):
    v, codes = sweep(run_check(tmp_path))
    assert np.array_equal(codes, m.ideal_codes(v))


def test_moved_threshold_from_file(tmp_path):
    # th20 is 0.4 LSB high: the four levels between 4.0 and 4.4 LSB give 19, not 20
    v, codes = sweep(run_check(tmp_path, CASES / "model_params_moved.txt"))
    expect = m.ideal_codes(v)
    expect[(v > 4.0 * LSB) & (v < 4.4 * LSB)] = 19
    assert np.array_equal(codes, expect)
    assert np.count_nonzero(codes != m.ideal_codes(v)) == 4


def test_latency_and_capture(tmp_path):
    text = run_check(tmp_path)
    assert re.search(r"^latency_ps 750\.000$", text, flags=re.M)
    lines = dict(re.findall(r"^(idle|enabled|loaded|held|reloaded|disabled|reenabled) ([01]{5} [01])$", text, flags=re.M))
    g20, g11 = format(20 ^ 10, "05b"), format(11 ^ 5, "05b")
    assert lines == {"idle": "00000 0", "enabled": "00000 0", "loaded": f"{g20} 1", "held": f"{g20} 1",
                     "reloaded": f"{g11} 1", "disabled": "00000 0", "reenabled": f"{g11} 0"}


@pytest.mark.parametrize("text", ["bogus 1\n", "th5\n", "th5 0.1abc\n", "th32 0.1\n", "gain -1\n",
                                  "droop_per_ns -0.01\n"])
def test_garbled_parameters_fail(tmp_path, text):
    with pytest.raises(m.MeasureError):
        convert(tmp_path, text)


def test_aperture_delay(tmp_path):
    # the input crosses zero 39.93 ps after the edges: sampled 2 ps after
    # that, the codes are those of the sine 2 ps late; sampled at the edge,
    # those of the sine 39.93 ps early, 3.5 LSB off at the zero crossings
    assert np.array_equal(convert(tmp_path, "aperture_ps 41.93\n", tap_ps=39.93), sine_codes(delay=-2e-12))
    early = convert(tmp_path, "", tap_ps=39.93)
    assert np.array_equal(early, sine_codes(delay=39.93e-12))
    assert np.count_nonzero(early != sine_codes()) > 40


def test_bandwidth(tmp_path):
    # one pole at 5 GHz: at 968.75 MHz the held sine is 0.982 of the input and
    # 31.4 ps late (the pole settles within the 250 ps of track, e^-7.9)
    fc = 5e9
    gain = 1 / np.hypot(1, FIN / fc)
    delay = np.arctan(FIN / fc) / (2 * np.pi * FIN)
    codes = convert(tmp_path, "bw_ghz 5\n")
    assert np.array_equal(codes, sine_codes(gain, delay))
    assert not np.array_equal(codes, sine_codes())


def test_params_file_round_trip(tmp_path):
    th = (np.arange(1, 32) - 16) * LSB
    th[19] += 0.4 * LSB
    os.chdir(tmp_path)
    mb.write_params("p.txt", {"gain": 0.97, "compression": 0.01, "bw_ghz": 20.0, "aperture_ps": 30.0,
                              "droop_per_ns": 0.0}, th)
    text = Path("p.txt").read_text()
    assert re.search(r"^th20\s+0\.055$", text, flags=re.M)
    assert re.search(r"^aperture_ps\s+30$", text, flags=re.M)
    assert re.search(r"^droop_per_ns\s+0$", text, flags=re.M)
    v, codes = sweep(run_check(tmp_path, tmp_path / "p.txt"))
    assert np.count_nonzero(codes != m.ideal_codes(v)) == 4


@pytest.mark.parametrize("text", ["", "00000\n" * 63, "00000\n" * 63 + "0x000\n", "00000\n" * 63 + "0000\n"])
def test_garbled_codes_fail(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(m.MeasureError):
        mb.read_codes(path)


def test_tester_conditions():
    assert mb.at_tester({"SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "2.5", "SIGNOFF_VDD_LOGIC": "1.2"})
    assert not mb.at_tester({"SIGNOFF_TEMP": "0", "SIGNOFF_VDD": "2.375", "SIGNOFF_VDD_LOGIC": "1.14"})
    assert not mb.at_tester({})


def test_droop(tmp_path):
    # held from 41.93 ps after the falling edge to the rising edge 250 ps
    # after it: at 0.4/ns the comparators see the sine scaled by
    # exp(-0.4 * 0.20807) = 0.920, and at twice the rate by 0.847
    held = 0.25 - 0.04193
    codes = convert(tmp_path, "aperture_ps 41.93\ndroop_per_ns 0.4\n", tap_ps=39.93)
    assert np.array_equal(codes, sine_codes(gain=np.exp(-0.4 * held), delay=-2e-12))
    assert np.count_nonzero(codes != sine_codes(gain=np.exp(-0.8 * held), delay=-2e-12)) > 20
    assert np.count_nonzero(codes != sine_codes(delay=-2e-12)) > 20


def test_aperture_and_pole_together(tmp_path):
    # scripts/model_front.py gives aperture_ps = effective delay + tau: with
    # that aperture the model samples at the effective delay (here 2 ps
    # after the zero crossing); with delay - tau it would sample 2 tau early
    bw = 18.0
    tau_ps = 1e3 / (2 * np.pi * bw)
    gain = 1 / np.hypot(1, FIN / (bw * 1e9))
    codes = convert(tmp_path, f"bw_ghz {bw}\naperture_ps {39.93 + 2 + tau_ps}\n", tap_ps=39.93)
    assert np.array_equal(codes, sine_codes(gain, delay=-2e-12))
    early = convert(tmp_path, f"bw_ghz {bw}\naperture_ps {39.93 + 2 - tau_ps}\n", tap_ps=39.93)
    assert np.count_nonzero(early != sine_codes(gain, delay=-2e-12)) > 20
