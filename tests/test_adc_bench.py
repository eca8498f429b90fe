"""Known-answer tests of the trimmed adc command bench (scripts/adc_bench.py)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import adc_bench as ab  # noqa: E402
import salfa_meas as m  # noqa: E402

HEADER = ".temp 0\n.param vdd=2.375\n.param vdd_logic=1.14"


def last_value(text, name):
    """The value ngspice uses: the last .param definition of name."""
    found = [ln.split("=", 1)[1].strip() for ln in text.splitlines()
             if ln.replace(" ", "").lower().startswith(f".param{name}=")]
    return found[-1]


def test_code_overrides_the_deck_default():
    text = ab.adc_deck(HEADER, "/run/cells.spice", 11)
    assert last_value(text, "trim") == "11"
    assert last_value(text, "vdd") == "2.375"
    lines = text.splitlines()
    assert lines[0].startswith("SALFA adc") and lines[-1] == ".end"
    assert "$ROOT" not in text and f".include {ROOT}/cells/salfa_adc.spice" in text
    assert lines.index(".include /run/cells.spice") < lines.index(f".include {ROOT}/cells/salfa_adc.spice")


@pytest.mark.parametrize("code", [0, 15])
def test_deck_takes_either_end_code(code):
    assert last_value(ab.adc_deck(HEADER, "x.spice", code), "trim") == str(code)


def test_power_is_the_printed_value():
    out = "icc = -1.5e-01\npower_mw = 3.8850055480e+02\nNote: done\n"
    assert ab.power_mw(out) == pytest.approx(388.50055480)


@pytest.mark.parametrize("out", ["", "power_mw =\n", "power_mw = nan-ish\n", "power = 388\n"])
def test_missing_or_garbled_power_fails(out):
    with pytest.raises(m.MeasureError):
        ab.power_mw(out)


def test_clock_rate_of_a_row_overrides_the_default():
    assert last_value(ab.adc_deck(HEADER, "x.spice", 8, "3000000000.0"), "fclk") == "3000000000.0"
    assert last_value(ab.adc_deck(HEADER, "x.spice", 8), "fclk") == "2e9"
    header = HEADER + "\n.param fclk=3000000000.0"
    assert last_value(ab.adc_deck(header, "x.spice", 8), "fclk") == "3000000000.0"
