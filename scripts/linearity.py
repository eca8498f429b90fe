#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# linearity.py  endpoint INL, DNL and missing codes from thresholds
# ------------------------------------------------------------------------------
"""INL, DNL and missing codes of the converter from its 31 thresholds.

The thresholds are taken through the encoder's own logic, so that crossed
thresholds count as the converter shows them: between each pair of sorted
thresholds the thermometer word is fixed, and the one-hot gates with their
bubble correction and the wired-OR Gray ROM give its code. The width of a
code is the total input span that gives it. LSB is the endpoint step,
(highest - lowest threshold) / 30; DNL of codes 1..30 is width / LSB - 1,
and a code of zero width is missing. The transition level of code c is the
lowest threshold plus the widths of codes 1..c-1, and INL is its distance
from the endpoint line in LSB, for c = 1..31.

    python3 scripts/linearity.py FILE   # one threshold (V) a line, or a
                                        # model parameter file (th1 .. th31)
"""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import salfa_meas as m  # noqa: E402

N_THRESHOLDS = m.N_CODES - 1


def encode(t):
    """Binary output code of a thermometer word t[0..30] (comparators 1..31)."""
    t_ext = [1] + [int(bool(x)) for x in t] + [0]
    gray = 0
    for k in range(m.N_CODES):
        hot = (not t_ext[1]) if k == 0 else (t_ext[k - 1] and t_ext[k] and not t_ext[k + 1])
        if hot:
            gray |= k ^ (k >> 1)
    return int(m.gray_to_bin(gray))


def code_widths(thresholds):
    """Input span (V) of each code 0..31 between the lowest and highest threshold."""
    th = np.asarray(thresholds, dtype=float)
    order = np.sort(th)
    widths = np.zeros(m.N_CODES)
    for lo, hi in zip(order[:-1], order[1:]):
        widths[encode(th <= (lo + hi) / 2)] += hi - lo
    return widths


def check(thresholds):
    th = np.asarray(thresholds, dtype=float)
    if th.shape != (N_THRESHOLDS,):
        raise m.MeasureError(f"{th.size} thresholds, expected {N_THRESHOLDS}")
    if not np.all(np.isfinite(th)):
        raise m.MeasureError("a threshold is not a finite number")
    if th.max() - th.min() <= 0:
        raise m.MeasureError("the thresholds span no range")
    return th


def measure(thresholds):
    """inl_lsb, dnl_lsb (largest magnitudes), missing_codes and the per-code lists."""
    th = check(thresholds)
    lsb = (th.max() - th.min()) / (N_THRESHOLDS - 1)
    widths = code_widths(th)[1:N_THRESHOLDS]
    dnl = widths / lsb - 1
    transitions = th.min() + np.concatenate(([0.0], np.cumsum(widths)))
    inl = (transitions - th.min()) / lsb - np.arange(N_THRESHOLDS)
    return {"inl_lsb": m.worst_abs(inl)[0], "dnl_lsb": m.worst_abs(dnl)[0],
            "missing_codes": int(np.sum(widths <= 0)), "inl": inl, "dnl": dnl, "lsb_v": lsb}


def read_thresholds(path):
    """Thresholds from a file: 31 numbers one a line, or th1 .. th31 lines
    of a model parameter file (other names are skipped)."""
    path = Path(path)
    if not path.is_file():
        raise m.MeasureError(f"{path}: missing")
    named, plain = {}, []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        try:
            if len(fields) == 1:
                plain.append(float(fields[0]))
            elif len(fields) == 2 and re.fullmatch(r"th([1-9]|[12][0-9]|3[01])", fields[0]):
                named[int(fields[0][2:])] = float(fields[1])
            elif len(fields) != 2:
                raise ValueError
        except ValueError:
            raise m.MeasureError(f"{path}:{n}: garbled line: {line[:60]!r}") from None
    if named and plain:
        raise m.MeasureError(f"{path}: plain and named thresholds mixed")
    if named:
        if sorted(named) != list(range(1, N_THRESHOLDS + 1)):
            raise m.MeasureError(f"{path}: th1 .. th31 not all given")
        return np.array([named[k] for k in range(1, N_THRESHOLDS + 1)])
    return np.array(plain)


def main(argv):
    if len(argv) != 2:
        print("usage: linearity.py FILE", file=sys.stderr)
        return 1
    try:
        r = measure(read_thresholds(argv[1]))
    except m.MeasureError as exc:
        print(f"linearity: {exc}", file=sys.stderr)
        return 1
    print(f"inl_lsb = {r['inl_lsb']:.4f}")
    print(f"dnl_lsb = {r['dnl_lsb']:.4f}")
    print(f"missing_codes = {r['missing_codes']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
