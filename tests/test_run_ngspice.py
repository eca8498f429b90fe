# ------------------------------------------------------------------------------
# test_run_ngspice.py  the command benches' shared ngspice call
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import salfa_meas as m  # noqa: E402

DECK = "title\nV1 a 0 1\n.control\ntran 10p 100n 0 1n uic\n.endc\n.end\n"
STOP = "doAnalyses: TRAN:  Timestep too small; time = 1.43505e-07, timestep = 1.25e-21\n" \
       "tran simulation(s) aborted\n"


class Fake:
    """ngspice stand-in: one (returncode, stdout) per call, the decks kept."""

    def __init__(self, *results):
        self.results = list(results)
        self.decks = []

    def __call__(self, cmd, **kw):
        self.decks.append(Path(cmd[-1]).read_text())
        code, out = self.results.pop(0)
        return type("Res", (), {"returncode": code, "stdout": out, "stderr": ""})()


def test_a_clean_run_returns_its_output(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    fake = Fake((0, "fs_8 = 0.4\n"))
    monkeypatch.setattr(m.subprocess, "run", fake)
    assert m.run_ngspice("x", DECK) == "fs_8 = 0.4\n"
    assert len(fake.decks) == 1 and (tmp_path / "x.log").read_text() == "fs_8 = 0.4\n"


def test_a_stop_is_run_again_with_half_the_step_bound(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(tmp_path)
    fake = Fake((1, STOP), (0, "fs_8 = 0.41\n"))
    monkeypatch.setattr(m.subprocess, "run", fake)
    assert m.run_ngspice("x", DECK) == "fs_8 = 0.41\n"
    assert "tran 10p 100n 0 0.5n uic" in fake.decks[1]
    assert "tran 10p 100n 0 1n uic" in fake.decks[0]
    assert (tmp_path / "x_retry1.sp").exists()
    note = capsys.readouterr().err
    assert "x.sp at 143.50 ns" in note and "x_retry1.sp" in note and "0.5n" in note


def test_a_second_stop_is_run_with_a_quarter(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(tmp_path)
    fake = Fake((1, STOP), (1, STOP.replace("1.43505e-07", "5.9e-07")), (0, "fs_8 = 0.42\n"))
    monkeypatch.setattr(m.subprocess, "run", fake)
    assert m.run_ngspice("x", DECK) == "fs_8 = 0.42\n"
    assert "tran 10p 100n 0 0.25n uic" in fake.decks[2]
    note = capsys.readouterr().err
    assert "x_retry1.sp at 590.00 ns" in note and "x_retry2.sp" in note


def failing_calls(monkeypatch, tmp_path, *results, deck=DECK):
    """Run run_ngspice against the given ngspice results; it must raise
    MeasureError. Returns how many decks it ran."""
    monkeypatch.chdir(tmp_path)
    fake = Fake(*results)
    monkeypatch.setattr(m.subprocess, "run", fake)
    with pytest.raises(m.MeasureError):
        m.run_ngspice("x", deck)
    return len(fake.decks)


def test_three_stops_fail(monkeypatch, tmp_path):
    assert failing_calls(monkeypatch, tmp_path, (1, STOP), (1, STOP), (1, STOP)) == 3


def test_a_retry_that_fails_otherwise_is_not_run_again(monkeypatch, tmp_path):
    assert failing_calls(monkeypatch, tmp_path, (1, STOP), (1, "Error: no such vector fs_8\n")) == 2


def test_another_error_is_not_run_again(monkeypatch, tmp_path):
    assert failing_calls(monkeypatch, tmp_path, (0, "Error: unknown subckt: xbias\n")) == 1


def test_a_non_zero_exit_fails(monkeypatch, tmp_path):
    assert failing_calls(monkeypatch, tmp_path, (1, "fs_8 = 0.4\n")) == 1


def test_a_deck_without_the_1ns_bound_is_not_run_again(monkeypatch, tmp_path):
    deck = DECK.replace(" 1n uic", " 10p uic")
    assert failing_calls(monkeypatch, tmp_path, (1, STOP), deck=deck) == 1
