#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py  model fed by its own front-end run
# ------------------------------------------------------------------------------
"""Command bench: benches/model_front.sp at the corner, then the model.

Run by signoff once for each corner and mismatch sample, in $SIGNOFF_DIR,
with $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The front end on transistors
gives the 31 thresholds and the T/H figures (scripts/model_front.py); they
go into the model's parameter file, and the model converts the adc bench's
stimulus in Icarus (model/salfa_model_tb.sv). Prints the parameters, then
inl_lsb, dnl_lsb, missing_codes and enob; exits 1 when a simulation or a
measurement fails.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import linearity  # noqa: E402
import model_front  # noqa: E402
import salfa_meas as m  # noqa: E402
import trim_bench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "model_front.sp"
MODEL = ROOT / "model" / "salfa_model.sv"
TESTBENCH = ROOT / "model" / "salfa_model_tb.sv"
TESTER = trim_bench.TESTER

# adc bench stimulus (benches/adc.sp)
FCLK = 2e9
NSAMP = 64
SIGNAL_BIN = 31
AMP = 0.17825
TAP_ADC_PS = 39.93


def front_deck(header, netlist):
    """benches/model_front.sp under the corner's header; the header's
    parameters are given again after the deck's own, as signoff does."""
    return m.deck_with_header(DECK, header, netlist, ROOT)


def at_tester(env):
    """True when the corner's conditions are the tester's (27 C, 2.5 V and 1.2 V)."""
    return all(abs(float(env.get(f"SIGNOFF_{k.upper()}", "nan")) - v) < 1e-9 for k, v in TESTER.items())


def write_params(path, figures, thresholds):
    lines = ["# model parameters from benches/model_front.sp (written by scripts/model_bench.py)"]
    for name in ("gain", "compression", "bw_ghz", "aperture_ps", "droop_per_ns"):
        lines.append(f"{name:<12} {figures[name]:.6g}")
    for k, th in enumerate(thresholds, 1):
        lines.append(f"th{k:<10} {th:.7g}")
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(params, codes_file, signal_bin=SIGNAL_BIN):
    """Compile and run the model's testbench; return the 64 output codes."""
    build = subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", str(MODEL), str(TESTBENCH)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise m.MeasureError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", "model.vvp", f"+salfa_params={params}", f"+codes={codes_file}",
                          f"+tap_ps={TAP_ADC_PS}", f"+signal_bin={signal_bin}"],
                         capture_output=True, text=True)
    Path("model_sim.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr.upper():
        raise m.MeasureError("the model's simulation failed (see model_sim.log)")
    return read_codes(codes_file)


def read_codes(path):
    """Binary codes of the model's output file (one Gray word a line, sample order)."""
    path = Path(path)
    if not path.is_file():
        raise m.MeasureError(f"{path}: missing")
    words = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not re.fullmatch(r"[01]{5}", line.strip()):
            raise m.MeasureError(f"{path}:{n}: not a 5-bit word: {line[:20]!r}")
        words.append(int(line.strip(), 2))
    if len(words) != NSAMP:
        raise m.MeasureError(f"{path}: {len(words)} words, expected {NSAMP}")
    return m.gray_to_bin(words)


def main():
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(var):
            print(f"model_bench: {var} is not set (run it from signoff)", file=sys.stderr)
            return 1
    os.chdir(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        m.run_ngspice("front", front_deck(header, netlist))
        front = model_front.measure(".")
        thresholds = front["thresholds"]

        # tester's trim, where the corner is the tester's conditions
        code = trim_bench.RESET_CODE
        if at_tester(os.environ):
            fs = (thresholds[-1] - thresholds[0]) * 32 / 30
            code = trim_bench.predicted_code(fs)
        thresholds = thresholds * model_front.trim_scale(code, trim_bench.RESET_CODE)

        write_params("model_params.txt", front, thresholds)
        lin = linearity.measure(thresholds)
        codes = run_model("model_params.txt", "model_codes.txt")
        enob = m.enob(codes, SIGNAL_BIN)
    except m.MeasureError as exc:
        print(f"model_bench: {exc}", file=sys.stderr)
        return 1

    print("thresholds_mv: " + " ".join(f"{1e3 * v:.3f}" for v in thresholds))
    print("codes: " + " ".join(str(c) for c in codes))
    print(f"trim_code = {code}")
    for name in ("gain", "compression", "bw_ghz", "aperture_ps", "droop_per_ns", "hysteresis_mv"):
        print(f"{name} = {front[name]:.4f}")
    print(f"inl_lsb = {lin['inl_lsb']:.4f}")
    print(f"dnl_lsb = {lin['dnl_lsb']:.4f}")
    print(f"missing_codes = {lin['missing_codes']}")
    print(f"enob = {enob:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
