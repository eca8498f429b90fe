# ------------------------------------------------------------------------------
# test_rtl_bench.py  known answers of the logic bench's counting
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import rtl_bench as rb  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_clean_runs_sum_to_zero():
    texts = {"ideal": case("rtl_ideal_pass.log"),
             "swapped": case("rtl_ideal_pass.log"),
             "reset": "samples = 10\nunknown_outputs = 0\nfailures = 0\n$finish called\n"}
    assert rb.summarise(texts) == (0, 0)


def test_failures_of_every_run_are_added():
    texts = {"ideal": case("rtl_ideal_pass.log"),
             "swapped": case("rtl_swapped_fail.log"),
             "reset": case("rtl_reset_unknown.log")}
    assert rb.summarise(texts) == (4, 7)
    texts["ideal"], texts["swapped"] = texts["swapped"], texts["ideal"]
    assert rb.summarise(texts) == (4, 7)


def test_stopped_run_fails():
    texts = {"ideal": case("rtl_ideal_stopped.log"),
             "swapped": case("rtl_ideal_pass.log"),
             "reset": case("rtl_reset_unknown.log")}
    with pytest.raises(rb.BenchError):
        rb.summarise(texts)


def test_missing_log_fails():
    with pytest.raises(rb.BenchError):
        rb.summarise({"ideal": case("rtl_ideal_pass.log"), "swapped": case("rtl_ideal_pass.log")})


@pytest.mark.parametrize("text", [
    "checks = 435\n$finish called\n",
    "checks = 435\nfailures = 0\nfailures = 2\n$finish called\n",
    "checks = 435\nfailures = x\n$finish called\n",
    "checks = 0\nfailures = 0\n$finish called\n",
])
def test_missing_repeated_garbled_or_empty_figures_fail(text):
    texts = {"ideal": text, "swapped": case("rtl_ideal_pass.log"),
             "reset": case("rtl_reset_unknown.log")}
    with pytest.raises(rb.BenchError):
        rb.summarise(texts)


def test_reset_without_samples_fails():
    texts = {"ideal": case("rtl_ideal_pass.log"), "swapped": case("rtl_ideal_pass.log"),
             "reset": "samples = 0\nunknown_outputs = 0\nfailures = 0\n$finish called\n"}
    with pytest.raises(rb.BenchError):
        rb.summarise(texts)


def test_missing_model_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rb.main(["--model", str(tmp_path / "nomodel.sv")]) == 1
