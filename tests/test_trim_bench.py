# ------------------------------------------------------------------------------
# test_trim_bench.py  the trim search's own logic
# ------------------------------------------------------------------------------
"""Known-answer tests of the trim search's own logic (scripts/trim_bench.py)."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import trim_bench as tb  # noqa: E402

HEADER = """* typ
.lib /kit/cornerHBT.lib hbt_typ
.option seed=3
.temp 85
.param vdd=2.625
.param vdd_logic=1.26
"""


def il(n):
    return 1 + (2 * n - 15) / 120


def test_conditions_replace_only_temperature_and_supplies():
    out = tb.with_conditions(HEADER, 27, 2.5, 1.2)
    assert ".temp 27" in out and ".param vdd=2.5" in out and ".param vdd_logic=1.2" in out
    assert ".option seed=3" in out and "hbt_typ" in out
    assert "85" not in out and "2.625" not in out


@pytest.mark.parametrize("gain", [0.9, 0.97, 1.0, 1.04, 1.1])
def test_predicted_code_centres_full_scale(gain):
    # a part whose FS at code n is 400 mV * gain * IL(n)/IL(8)... the best code
    fs8 = 0.4 * gain
    best = min(range(16), key=lambda n: abs(fs8 * il(n) / il(8) - 0.4))
    assert tb.predicted_code(fs8) == best


def test_predicted_code_saturates():
    assert tb.predicted_code(0.30) == 15
    assert tb.predicted_code(0.55) == 0


def fake_run(table):
    def run(name, text):
        codes = [int(line.split("_")[1]) for line in text.splitlines() if line.startswith("print fs_")]
        return {c: table[c] for c in codes}
    return run


@pytest.mark.parametrize("gain", [0.93, 1.06])
def test_search_measures_the_reset_code_and_predicts(monkeypatch, gain):
    table = {c: 0.4 * gain * il(c) / il(8) for c in range(16)}
    monkeypatch.setattr(tb, "run", fake_run(table))
    code, fs = tb.search(HEADER, "cells.spice")
    assert set(fs) == {8}
    assert code == min(range(16), key=lambda n: abs(table[n] - 0.4))


def test_deck_steps_the_trim_pins_through_the_codes():
    text = tb.deck(HEADER, "cells.spice", [8, 11], 2.5, 1.2)
    starts = tb.schedule([8, 11])
    t_switch = starts[1] - tb.SETTLE_CODE_NS
    # TRIM0: 8 has bit 0 low, 11 has it high; TRIM3 high in both
    line0 = next(l for l in text.splitlines() if l.startswith("Vt0 "))
    assert f"{t_switch - 1:g}n 0 {t_switch:g}n 1.2" in line0
    line3 = next(l for l in text.splitlines() if l.startswith("Vt3 "))
    assert f"0n 0 {tb.supply_ramp_ns():g}n 1.2" in line3 and f"{t_switch:g}n 1.2" in line3
    assert "print fs_8" in text and "print fs_11" in text
    assert " uic" in text and ".temp 85" in text


def ngspice_prints(monkeypatch, tmp_path, stdout):
    """ngspice stand-in that prints stdout and exits 0, in a scratch folder."""
    monkeypatch.chdir(tmp_path)

    class Res:
        returncode = 0
        stderr = ""
    Res.stdout = stdout
    monkeypatch.setattr(tb.m.subprocess, "run", lambda *a, **k: Res())


def test_failed_measure_is_an_error(monkeypatch, tmp_path):
    ngspice_prints(monkeypatch, tmp_path, "Error: measure  th1  when : out of interval\n meas dc th1 when d1=0 failed!\n")
    with pytest.raises(tb.m.MeasureError):
        tb.run("x", "deck")


def test_values_are_read(monkeypatch, tmp_path):
    ngspice_prints(monkeypatch, tmp_path, "fs_8 = 4.012e-01\nfs_9 = 4.05e-01\n")
    assert tb.run("x", "deck") == {8: pytest.approx(0.4012), 9: pytest.approx(0.405)}


def test_outside_signoff_it_fails_with_a_message():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    res = subprocess.run([sys.executable, str(ROOT / "scripts" / "trim_bench.py")],
                         capture_output=True, text=True, env=env)
    assert res.returncode != 0 and "SIGNOFF_HEADER" in res.stderr


def test_the_supply_ramp_comes_from_the_shared_power_up():
    assert tb.supply_ramp_ns() == 10
    text = tb.deck(HEADER, "cells.spice", [8], 2.5, 1.2)
    assert f".include {tb.POWER_UP_INC}" in text
    assert "Vpu" not in text


def test_a_stopped_transient_is_an_error(monkeypatch, tmp_path):
    ngspice_prints(monkeypatch, tmp_path, "doAnalyses: TRAN:  Timestep too small; time = 1.03e-08\ntran simulation(s) aborted\n")
    with pytest.raises(tb.m.MeasureError):
        tb.run("x", "deck")
