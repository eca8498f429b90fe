#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rtl_bench.py  test logic benches in Icarus, counted
# ------------------------------------------------------------------------------
"""Usage: python3 scripts/rtl_bench.py [--model PATH]

Compiles rtl/tb_salfa_test.sv with rtl/salfa_test.sv and the model, and
rtl/tb_reset.sv with rtl/salfa_test.sv (iverilog -g2012), runs the model
bench with the ideal model and with the thresholds of
tests/cases/swapped_12_13.txt, and the reset test, two at a time. Works in
$SIGNOFF_DIR, or build/rtl when run by hand. Prints failures (every run's
sum) and unknown_outputs; exits 1 on a compile or run error or a missing
line.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SWAPPED = ROOT / "tests" / "cases" / "swapped_12_13.txt"


class BenchError(Exception):
    """A bench that did not compile, run or report."""


def read_figures(text, names, source):
    """The integer figures `name = N` that a run printed, each exactly once.

    A missing, repeated or non-integer figure raises BenchError."""
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, flags=re.M)
        if len(found) != 1:
            raise BenchError(f"{source}: {len(found)} lines '{name} = N', expected one")
        if not re.fullmatch(r"\d+", found[0]):
            raise BenchError(f"{source}: {name} = {found[0]} is not a count")
        figures[name] = int(found[0])
    return figures


def summarise(texts):
    """failures (every run's sum) and unknown_outputs from the three logs.

    texts maps ideal, swapped and reset to what each run printed. A log
    without $finish, without a check or a TDO sample, or with a figure
    missing raises BenchError."""
    for name in ("ideal", "swapped", "reset"):
        if name not in texts:
            raise BenchError(f"{name}: no log")
        if "$finish called" not in texts[name]:
            raise BenchError(f"{name}: the run did not reach $finish")
    failures = 0
    for name in ("ideal", "swapped"):
        figures = read_figures(texts[name], ("checks", "failures"), name)
        if figures["checks"] == 0:
            raise BenchError(f"{name}: no check ran")
        print(f"{name}: {figures['checks']} checks, {figures['failures']} failed")
        failures += figures["failures"]
    reset = read_figures(texts["reset"], ("samples", "unknown_outputs", "failures"), "reset")
    if reset["samples"] == 0:
        raise BenchError("reset: TDO was never sampled")
    return failures + reset["failures"], reset["unknown_outputs"]


def compile_bench(output, sources):
    missing = [str(s) for s in sources if not Path(s).is_file()]
    if missing:
        raise BenchError(f"missing source: {', '.join(missing)}")
    done = subprocess.run(["iverilog", "-g2012", "-o", str(output), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on {output.name}:\n{done.stderr}")


def start_run(folder, name, image, plusargs):
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["vvp", "-n", str(image), *plusargs],
                               stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    return name, process, log


def finish_run(folder, run):
    name, process, log = run
    process.wait()
    log.close()
    text = (folder / f"{name}.log").read_text(errors="replace")
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(f"{name}: {line}")
    if process.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {process.returncode}:\n{text[-2000:]}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", default=str(ROOT / "model" / "salfa_model.sv"))
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl")
    folder.mkdir(parents=True, exist_ok=True)

    runs = []
    try:
        # compile
        model_bench = folder / "tb_salfa_test.vvp"
        reset_bench = folder / "tb_reset.vvp"
        compile_bench(model_bench, [RTL / "tb_salfa_test.sv", RTL / "salfa_test.sv", args.model])
        compile_bench(reset_bench, [RTL / "tb_reset.sv", RTL / "salfa_test.sv"])
        if not SWAPPED.is_file():
            raise BenchError(f"missing parameter file {SWAPPED}")

        # run, two at a time
        ideal = start_run(folder, "ideal", model_bench, ["+case=ideal"])
        runs.append(ideal)
        swapped = start_run(folder, "swapped", model_bench,
                            ["+case=swapped", f"+salfa_params={SWAPPED}"])
        runs.append(swapped)
        texts = {"swapped": finish_run(folder, swapped)}
        reset = start_run(folder, "reset", reset_bench, [])
        runs.append(reset)
        texts["reset"] = finish_run(folder, reset)
        texts["ideal"] = finish_run(folder, ideal)

        # count
        failures, unknown_outputs = summarise(texts)
    except (BenchError, OSError) as error:
        print(f"rtl_bench: {error}", file=sys.stderr)
        return 1
    finally:
        for _, process, _ in runs:
            if process.poll() is None:
                process.kill()

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
