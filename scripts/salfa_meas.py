# ------------------------------------------------------------------------------
# salfa_meas.py  the project's measurements and its ngspice call
# ------------------------------------------------------------------------------
"""SALFA measurements: the figures that the project's own scripts compute.

Everything here reads what an ngspice deck wrote (wrdata text files) and
returns numbers; the benches' post scripts print them as `name = number`.
The command benches (adc, trim, model) also build their decks and run
ngspice through deck_with_header and run_ngspice.
Definitions follow the architecture plan (section ENOB):

* ENOB: 64-point FFT of the output codes, no window; SINAD is the power of
  the signal bin over the power of every other bin but DC;
  ENOB = (SINAD_dB - 1.76) / 6.02.
* code error: an output sample more than 1 LSB from the ideal code of the
  input at its sampling instant.
* Ideal 5-bit quantiser of the plan: thresholds (k - 16) * LSB for
  k = 1..31, LSB = 12.5 mV (full scale 400 mV); the code is the number of
  thresholds below the input.
"""
from __future__ import annotations

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

LSB_V = 0.0125
N_BITS = 5
N_CODES = 1 << N_BITS


class MeasureError(Exception):
    """An input that can't be measured: missing, empty, garbled or short."""


# ---------------------------------------------------------------- input files

def load_wrdata(path, ncols: int | None = None) -> np.ndarray:
    """Read an ngspice `wrdata` text file into a 2-D array.

    wrdata writes, for every vector, a scale column and a value column, so a
    file of k vectors has 2k columns. ncols, if given, is the expected count
    of vectors. Raises MeasureError on a missing, empty or garbled file.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing (did the simulation run?)")
    rows = []
    for n, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(x) for x in line.split()])
        except ValueError:
            raise MeasureError(f"{path}:{n}: not a row of numbers: {line[:60]!r}") from None
    if not rows:
        raise MeasureError(f"{path}: empty")
    width = len(rows[0])
    if any(len(r) != width for r in rows):
        raise MeasureError(f"{path}: rows of unequal length")
    if width % 2:
        raise MeasureError(f"{path}: {width} columns, not scale/value pairs")
    if ncols is not None and width != 2 * ncols:
        raise MeasureError(f"{path}: {width // 2} vectors, expected {ncols}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return data


def load_waves(path, ncols: int):
    """Time axis and value columns of a wrdata file written from a transient."""
    data = load_wrdata(path, ncols)
    t = data[:, 0]
    if len(t) < 2 or np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time axis not increasing")
    return t, [data[:, 2 * i + 1] for i in range(ncols)]


def load_params(path, names):
    """Scalars written by a deck as one wrdata row (`wrdata FILE a b c`)."""
    data = load_wrdata(path, len(names))
    if data.shape[0] != 1:
        raise MeasureError(f"{path}: {data.shape[0]} rows, expected one row of {len(names)} scalars")
    return dict(zip(names, (float(v) for v in data[0, 1::2])))


# ---------------------------------------------------------------- codes

def gray_to_bin(g):
    """Binary value of a Gray code (scalar or integer array)."""
    g = np.asarray(g, dtype=int)
    b = g.copy()
    shift = g >> 1
    while np.any(shift):
        b ^= shift
        shift >>= 1
    return b


def bin_to_gray(b):
    b = np.asarray(b, dtype=int)
    return b ^ (b >> 1)


def strobe_bits(t, diffs, times, min_level=0.05):
    """Logic value of each differential output at each strobe time.

    diffs: list of differential waveforms (bit 0 first). A level smaller
    than min_level volts at a strobe is no logic value: that sample's code
    is returned as -1 (counted as an error, never as a guess).
    """
    times = np.asarray(times, dtype=float)
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError("strobe times lie outside the simulated interval")
    gray = np.zeros(len(times), dtype=int)
    bad = np.zeros(len(times), dtype=bool)
    for bit, d in enumerate(diffs):
        v = np.interp(times, t, d)
        bad |= np.abs(v) < min_level
        gray |= (v > 0).astype(int) << bit
    codes = gray_to_bin(gray)
    codes[bad] = -1
    return codes


def ideal_codes(v, lsb=LSB_V):
    """Codes of the plan's ideal 5-bit quantiser for input voltages v."""
    v = np.asarray(v, dtype=float)
    return np.clip(np.floor(v / lsb).astype(int) + N_CODES // 2, 0, N_CODES - 1)


def code_errors(codes, ideal):
    """Count of samples more than 1 LSB from the ideal code (-1 counts)."""
    codes = np.asarray(codes)
    ideal = np.asarray(ideal)
    if codes.shape != ideal.shape:
        raise MeasureError(f"{codes.shape[0]} codes against {ideal.shape[0]} ideal codes")
    return int(np.sum((codes < 0) | (np.abs(codes - ideal) > 1)))


# ---------------------------------------------------------------- spectra

def sinad_db(x, signal_bin):
    """SINAD of a record: signal bin over all other bins but DC (no window)."""
    x = np.asarray(x, dtype=float)
    n = len(x)
    if n < 8:
        raise MeasureError(f"{n} samples are too few for a spectrum")
    if not 0 < signal_bin <= n // 2:
        raise MeasureError(f"signal bin {signal_bin} outside 1..{n // 2}")
    p = np.abs(np.fft.rfft(x)) ** 2
    sig = p[signal_bin]
    other = p[1:].sum() - sig
    if sig <= 0:
        raise MeasureError("no power in the signal bin")
    if other <= 0:
        return np.inf
    return 10 * np.log10(sig / other)


def enob(x, signal_bin):
    return (sinad_db(x, signal_bin) - 1.76) / 6.02


def thd_db(x, signal_bin, harmonics=(2, 3, 4, 5)):
    """Total harmonic distortion of a coherent record, harmonics folded into
    the first Nyquist zone, in dB below the signal (negative)."""
    x = np.asarray(x, dtype=float)
    n = len(x)
    p = np.abs(np.fft.rfft(x)) ** 2
    hp = 0.0
    for h in harmonics:
        b = (h * signal_bin) % n
        b = min(b, n - b)
        if b in (0, signal_bin):
            continue
        hp += p[b]
    return 10 * np.log10(hp / p[signal_bin]) if hp > 0 else -np.inf


# ---------------------------------------------------------------- worst cases

def worst_abs(values):
    """Largest magnitude of a set of deviations, and its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to pick a worst from")
    i = int(np.argmax(np.abs(values)))
    return float(np.abs(values[i])), i


def worst_max(values):
    """Largest value of a set, and its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to pick a worst from")
    i = int(np.argmax(values))
    return float(values[i]), i


# ---------------------------------------------------------------- simulation

STOPPED = re.compile(r"timestep too small|simulation\(s\) aborted|^\s*error", re.M | re.I)
TRAN_TMAX = re.compile(r"^(\s*tran\s+\S+\s+\S+\s+\S+\s+)1n(\s+uic\s*)$", re.M | re.I)
RETRY_TMAX = ("0.5n", "0.25n")


def deck_with_header(deck, header, netlist, root, params=()):
    """A deck file under the corner's header and netlist, for the command
    benches: $ROOT becomes root, and since ngspice keeps the last definition
    of a parameter, the header's parameters and then params (lines) are
    given again after the deck's own defaults, as signoff does for a deck
    bench. A deck that does not end with .end raises MeasureError."""
    title, body = Path(deck).read_text().split("\n", 1)
    body = body.replace("$ROOT", str(root)).rstrip()
    if not body.lower().endswith(".end"):
        raise MeasureError(f"{deck} does not end with .end")
    tail = [ln for ln in header.splitlines() if ln.strip().lower().startswith(".param")]
    tail += list(params)
    return f"{title}\n{header}\n.include {netlist}\n{body[:-4]}" + "\n".join(tail) + "\n.end\n"


def run_ngspice(name, text):
    """Write NAME.sp, run ngspice on it in batch mode in the current folder,
    keep its output in NAME.log and return that output. The command benches
    (adc, trim, model) share this call.

    ngspice stops at random in the macro's runs ("timestep too small" after
    the npn13G2 self-heating NaN, doc/failures.md): which run stops changes
    with any change of the step sequence. A run that stops so, and whose
    transient bounds its step at 1 ns, is run again from the start with the
    bound at 0.5 ns (NAME_retry1.sp), and if that stops too, at 0.25 ns
    (NAME_retry2.sp); the output of the run that completes is returned, and
    a note on stderr says which. A non-zero exit, a stop of the last retry or
    of a deck without that bound, or any line that starts with 'Error'
    raises MeasureError."""
    out = _ngspice(name, text)
    if not STOPPED.search(out):
        return out
    if not ("timestep too small" in out.lower() and TRAN_TMAX.search(text)):
        raise MeasureError(f"ngspice failed on {name}.sp (see {name}.log)")
    stops = [f"{name}.sp {_stop_time(out)}"]
    for k, bound in enumerate(RETRY_TMAX, 1):
        again = f"{name}_retry{k}"
        out = _ngspice(again, TRAN_TMAX.sub(rf"\g<1>{bound}\g<2>", text, count=1))
        if not STOPPED.search(out):
            print(f"note: ngspice stopped (timestep too small): {'; '.join(stops)}; {again}.sp, "
                  f"the same deck with its step bounded at {bound}, completed and gives the figures",
                  file=sys.stderr)
            return out
        if "timestep too small" not in out.lower():
            break
        stops.append(f"{again}.sp {_stop_time(out)}")
    raise MeasureError(f"ngspice failed on {name}.sp and its retries (see {name}*.log)")


def _stop_time(out):
    at = re.search(r"timestep too small;\s*time\s*=\s*([-+0-9.eE]+)", out, flags=re.I)
    return f"at {float(at.group(1)) * 1e9:.2f} ns" if at else "in its transient"


def _ngspice(name, text):
    Path(name + ".sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    res = subprocess.run(["ngspice", "-b", name + ".sp"], capture_output=True, text=True)
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    # the run's cost, for the README's record of CPU-minutes by bench
    print(f"note: ngspice on {name}.sp took {used:.1f} s of user CPU time", file=sys.stderr)
    out = res.stdout + res.stderr
    Path(name + ".log").write_text(out)
    if res.returncode != 0:
        # a stop is told apart from other failures by its text
        out += "\nError: ngspice exited with status %d\n" % res.returncode
    return out


# ---------------------------------------------------------------- post scripts

def post_main(name, argv, measure, report):
    """Shared entry of the benches' post scripts: the run folder is argv[1] or
    $SIGNOFF_DIR; a missing folder or a MeasureError prints a message and
    gives exit status 1; otherwise report(measure(folder)) prints the figures
    and returns the exit status."""
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: no folder (set SIGNOFF_DIR or give one)", file=sys.stderr)
        return 1
    try:
        result = measure(folder)
    except MeasureError as exc:
        print(f"{name}: {exc}", file=sys.stderr)
        return 1
    return report(result)
