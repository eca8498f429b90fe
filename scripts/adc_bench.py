#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# adc_bench.py  whole converter, trimmed as the tester trims it
# ------------------------------------------------------------------------------
"""Command bench: the trim code at 27 C and 2.5 V, then benches/adc.sp.

Run by signoff once for each corner and sample, in $SIGNOFF_DIR, with
$SIGNOFF_HEADER and $SIGNOFF_NETLIST. The part keeps the code of the
datasheet's trim procedure (scripts/trim_bench.py, the same mismatch draw),
so the converter is judged as it is shipped. Prints trim_code, power_mw,
enob and code_errors; exits 1 when a simulation or a measurement fails.
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import adc_post  # noqa: E402
import salfa_meas as m  # noqa: E402
import trim_bench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "adc.sp"


def adc_deck(header, netlist, code, fclk=None):
    """benches/adc.sp under the corner's header, with TRIM set to code.

    ngspice keeps the last definition of a parameter, so the header's
    parameters, the row's clock rate and the code are given again after the
    deck's own defaults, as signoff does for a deck bench."""
    params = [f".param fclk={fclk}"] if fclk else []
    return m.deck_with_header(DECK, header, netlist, ROOT, params + [f".param trim={code}"])


def power_mw(text):
    """power_mw as the deck prints it; a missing value is an error."""
    found = re.findall(r"^\s*power_mw\s*=\s*([-+0-9.eE]+)", text, flags=re.M)
    if not found:
        raise m.MeasureError("the adc deck printed no power_mw")
    return float(found[-1])


def main():
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(var):
            print(f"adc_bench: {var} is not set (run it from signoff)", file=sys.stderr)
            return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    os.chdir(folder)
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]

    # tester's trim, same part
    try:
        code, _ = trim_bench.search(header, netlist)
    except m.MeasureError as exc:
        print(f"adc_bench: trim: {exc}", file=sys.stderr)
        return 1

    # conversion at the corner
    try:
        out = m.run_ngspice("adc", adc_deck(header, netlist, code, os.environ.get("SIGNOFF_FCLK")))
        power = power_mw(out)
        result = adc_post.measure(folder)
    except m.MeasureError as exc:
        print(f"adc_bench: {exc}", file=sys.stderr)
        return 1
    print(f"trim_code = {code}")
    print(f"power_mw = {power:.4f}")
    return adc_post.report(result)


if __name__ == "__main__":
    sys.exit(main())
