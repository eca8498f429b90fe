# ------------------------------------------------------------------------------
# test_plot_model.py  model ENOB sweep tests
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import plot_model  # noqa: E402
import salfa_meas as m  # noqa: E402


def test_coherent_bins_are_the_odd_bins():
    assert plot_model.coherent_bins() == list(range(1, 32, 2))


def test_ideal_model_sweep(tmp_path):
    params = tmp_path / "ideal.txt"
    params.write_text("# ideal converter\ngain 1\n")
    freqs, enobs = plot_model.enob_sweep(params)
    assert len(freqs) == 16
    assert freqs[0] == pytest.approx(2.0 / 64) and freqs[-1] == pytest.approx(2.0 * 31 / 64)
    # an ideal 5-bit quantiser gives 4.63 to 5.02 in this record, by phase
    assert all(4.6 < e < 5.05 for e in enobs)


def test_slow_track_lowers_enob_at_high_frequency(tmp_path):
    slow = tmp_path / "slow.txt"
    slow.write_text("bw_ghz 0.3\n")
    freqs, enobs = plot_model.enob_sweep(slow)
    assert enobs[-1] < enobs[0] - 1.0


def test_missing_params_fail(tmp_path):
    with pytest.raises(m.MeasureError):
        plot_model.enob_sweep(tmp_path / "none.txt")
