# ------------------------------------------------------------------------------
# test_model_front.py  front-end measurements for the model
# ------------------------------------------------------------------------------
"""Known-answer tests of the front-end measurements (scripts/model_front.py).

The waveforms are written from known figures: thresholds with offsets, a
static transfer with gain and compression, a one-pole step response, a
held output at a known sampling delay with a pedestal, and two holds at DC
that decay at a known rate after a ringing, under a common drift. The
ramps are sampled every 1 ns (9.2 mV at 9.2 mV/ns), as coarse as the deck's,
through preamps that saturate like tanh.
"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_front as mf  # noqa: E402
import salfa_meas as m  # noqa: E402

P = {"tstep": 10e-9, "vstep": 0.01, "trise": 1e-12, "tr0": 20e-9, "tramp": 50e-9,
     "tfall0": 125e-9, "fclk": 2e9, "thold": 200e-12, "tedge": 30e-12,
     "vdroop": 0.15, "tdroop1": 3e-9, "tdroop2": 6e-9, "tlow": 600e-12}
GAIN = 0.97
COMPRESSION = 0.02
BW = 20e9
PEDESTAL = 0.003
HYST = 0.3e-3
DROOP = 0.05e9
DRIFT = 4e6
TH = (np.arange(1, 32) - 16) * 0.0125 + 0.001 * np.sin(np.arange(31))


def transfer(x):
    return GAIN * x * (1 - COMPRESSION * (x / 0.2) ** 2) + 0.002


def write_case(folder, delay=40e-12, th=TH, drop=None, levels=(0.15, -0.15), pedestals=(PEDESTAL, PEDESTAL),
               droop=DROOP, hold_step=10e-12, params=None):
    p = {k: v for k, v in dict(P, **(params or {})).items() if v is not None}
    tau = 1 / (2 * np.pi * BW)
    edges = P["tfall0"] + P["tedge"] / 2 + np.arange(4) / P["fclk"]
    holds = [P[k] + P["tedge"] / 2 for k in ("tdroop1", "tdroop2")]
    t = np.unique(np.concatenate([np.arange(0, 127e-9, 1e-9),
                                  P["tstep"] + np.arange(-1e-9, 3e-9, 1e-12),
                                  np.arange(edges[0] - 1e-9, edges[-1] + 0.3e-9, 1e-12)]
                                 + [np.arange(h - 0.2e-9, h + P["tlow"] + 0.2e-9, hold_step) for h in holds]))
    span = 0.23
    tr0, tramp = P["tr0"], P["tramp"]
    ramp = np.interp(t, [0, 14e-9, 15e-9, tr0, tr0 + tramp, tr0 + 2 * tramp, tr0 + 2 * tramp + 5e-9],
                     [0, 0, -span, -span, span, -span, 0])
    slope = np.gradient(ramp, t)
    sine = np.where(t > edges[0] - 0.9e-9, 0.1 * np.sin(2 * np.pi * 1e9 * (t - edges[0] - delay)), 0.0)
    dc = sum(np.interp(t, [h - 1.2e-9, h - 1e-9, h + 1e-9, h + 1.2e-9], [0, v, v, 0]) for h, v in zip(holds, levels))
    vpin = ramp + sine + dc
    out = transfer(np.interp(t - tau, t, vpin))
    after = t - P["tstep"]
    out += np.where((after >= 0) & (after < 3e-9), GAIN * P["vstep"] * (1 - np.exp(-np.clip(after, 0, None) / tau)), 0)
    for e in edges:
        hold = (t >= e) & (t < e + 250e-12)
        out[hold] = transfer(np.interp(e + delay, t, vpin)) + PEDESTAL
    for h, v, pedestal in zip(holds, levels, pedestals):
        hold = (t >= h) & (t < h + P["tlow"])
        after = t[hold] - h
        ringing = 0.03 * v * np.exp(-after / 20e-12) * np.cos(2 * np.pi * after / 40e-12)
        out[hold] = transfer(v) * np.exp(-droop * after) + pedestal + DRIFT * after + ringing
    preamps = [0.34 * np.tanh(13 * (vpin - k - HYST * np.sign(slope)) / 0.34) for k in th]
    cols = [vpin, vpin, out] + preamps
    if drop is not None:
        cols = cols[:drop]
    data = np.column_stack(sum([[t, c] for c in cols], []))
    np.savetxt(folder / "front_out.txt", data, fmt="%.12g")
    np.savetxt(folder / "front_params.txt",
               np.column_stack(sum([[[0.0], [p[k]]] for k in p], [])), fmt="%.12g")


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    folder = tmp_path_factory.mktemp("front")
    write_case(folder)
    return mf.measure(folder)


def test_thresholds(result):
    assert result["thresholds"] == pytest.approx(TH, abs=2e-5)
    assert result["hysteresis_mv"] == pytest.approx(2e3 * HYST, rel=0.02)


def test_gain_and_compression(result):
    assert result["gain"] == pytest.approx(GAIN, rel=2e-3)
    assert result["compression"] == pytest.approx(COMPRESSION, rel=0.05)


def test_bandwidth(result):
    assert result["bw_ghz"] == pytest.approx(BW / 1e9, rel=0.03)


@pytest.mark.parametrize("delay", [40e-12, 15e-12, -20e-12])
def test_sampling_delay_and_aperture(tmp_path, delay):
    write_case(tmp_path, delay=delay)
    r = mf.measure(tmp_path)
    assert r["delay_ps"] == pytest.approx(delay * 1e12, abs=0.5)
    assert r["aperture_ps"] == pytest.approx(delay * 1e12 + 1e12 / (2 * np.pi * BW), abs=0.6)


def test_droop(result):
    assert result["droop_per_ns"] == pytest.approx(DROOP * 1e-9, rel=0.03)


@pytest.mark.parametrize("levels, pedestals, droop", [
    ((0.15, -0.15), (PEDESTAL, PEDESTAL), 0.02e9),
    ((-0.15, 0.15), (PEDESTAL, PEDESTAL), DROOP),
    ((0.15, -0.1), (0.003, 0.001), DROOP),
    ((-0.1, 0.15), (0.001, 0.003), DROOP),
    ((0.15, -0.15), (PEDESTAL, PEDESTAL), -0.03e9),
])
def test_droop_orders_and_offsets(tmp_path, levels, pedestals, droop):
    write_case(tmp_path, levels=levels, pedestals=pedestals, droop=droop)
    assert mf.measure(tmp_path)["droop_per_ns"] == pytest.approx(droop * 1e-9, rel=0.03)


def test_droop_equal_holds_fail(tmp_path):
    write_case(tmp_path, levels=(0.15, 0.15))
    with pytest.raises(m.MeasureError):
        mf.measure(tmp_path)


def test_droop_without_held_output_fails(tmp_path):
    write_case(tmp_path, levels=(0.15, -0.15), droop=1e12)
    with pytest.raises(m.MeasureError):
        mf.measure(tmp_path)


@pytest.mark.parametrize("params, hold_step", [
    ({"tlow": 200e-12}, 10e-12),
    ({"tdroop2": 130e-9}, 10e-12),
    ({}, 100e-12),
])
def test_droop_window_missing_fails(tmp_path, params, hold_step):
    write_case(tmp_path, params=params, hold_step=hold_step)
    with pytest.raises(m.MeasureError):
        mf.measure(tmp_path)


def test_params_without_droop_hold_fail(tmp_path):
    write_case(tmp_path, params={"tlow": None})
    with pytest.raises(m.MeasureError):
        mf.measure(tmp_path)


def test_trim_scale():
    assert mf.trim_scale(8, 8) == 1
    assert mf.trim_scale(15, 0) == pytest.approx((1 + 15 / 120) / (1 - 15 / 120))
    assert mf.trim_scale(6, 8) < 1


def test_missing_crossing_fails(tmp_path):
    th = TH.copy()
    th[30] = 0.5
    write_case(tmp_path, th=th)
    with pytest.raises(m.MeasureError):
        mf.measure(tmp_path)


def test_missing_columns_fail(tmp_path):
    write_case(tmp_path, drop=20)
    with pytest.raises(m.MeasureError):
        mf.measure(tmp_path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(m.MeasureError):
        mf.measure(tmp_path)
