"""Known-answer tests of the trimmed adc command bench (scripts/adc_bench.py)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import adc_bench as ab  # noqa: E402
import salfa_meas as m  # noqa: E402

HEADER = ".temp 0\n.param vdd=2.375\n.param vdd_logic=1.14"


def test_deck_sets_the_code_ahead_of_the_default():
    text = ab.adc_deck(HEADER, "/run/cells.spice", 11)
    lines = text.splitlines()
    assert lines[0].startswith("SALFA adc")
    first = lines.index(".param trim=11")
    default = next(i for i, ln in enumerate(lines) if ln.replace(" ", "") == ".paramtrim=8")
    assert lines.index(".param vdd=2.375") < first < default
    assert "$ROOT" not in text and f".include {ROOT}/cells/salfa_adc.spice" in text
    assert lines.index(".include /run/cells.spice") < lines.index(f".include {ROOT}/cells/salfa_adc.spice")


@pytest.mark.parametrize("code", [0, 15])
def test_deck_takes_either_end_code(code):
    assert f".param trim={code}" in ab.adc_deck(HEADER, "x.spice", code).splitlines()


def test_power_is_the_printed_value():
    out = "icc = -1.5e-01\npower_mw = 3.8850055480e+02\nNote: done\n"
    assert ab.power_mw(out) == pytest.approx(388.50055480)


@pytest.mark.parametrize("out", ["", "power_mw =\n", "power_mw = nan-ish\n", "power = 388\n"])
def test_missing_or_garbled_power_fails(out):
    with pytest.raises(m.MeasureError):
        ab.power_mw(out)


def test_clock_rate_of_a_row_comes_first():
    lines = ab.adc_deck(HEADER, "x.spice", 8, "3000000000.0").splitlines()
    first = lines.index(".param fclk=3000000000.0")
    default = next(i for i, ln in enumerate(lines) if ln.replace(" ", "") == ".paramfclk=2e9")
    assert first < default
    assert not any(ln.startswith(".param fclk=") for ln in ab.adc_deck(HEADER, "x.spice", 8).splitlines())
