#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_bench.py  full-scale error before and after the tester's trim
# ------------------------------------------------------------------------------
"""Trim bench (signoff command bench): full-scale error before and after trim.

Run by signoff once for each corner and mismatch sample, in $SIGNOFF_DIR,
with $SIGNOFF_HEADER (models, seed, temperature, supplies of the corner) and
$SIGNOFF_NETLIST (the cells). The whole macro (cells/salfa_adc.spice) is
simulated with its clock stopped high (the T/H tracks), and the input ramped
slowly through the thresholds of comparators 1 and 31: a threshold is the
input at which that comparator's preamplifier output crosses zero. Full
scale is FS = (th31 - th1) * 32/30 (the thresholds are 30 LSB apart), and
the full-scale error is (FS - 400 mV) / 12.5 mV.

The trim follows the datasheet's tester procedure (review case 1 of the
second reading: a code searched at each corner's own temperature would hide
the drift of full scale with temperature). At the tester's conditions
(27 C, 2.5 V and 1.2 V, the part's own process and mismatch): FS at the
reset code 8, and from it the code whose ladder current, IL = IL0*(0.875 +
n/60), brings FS nearest 400 mV (FS is proportional to IL); that code is
kept. At the corner's own temperature and supplies, in one run: FS at code 8
(fs_error_untrimmed_lsb, signed) and at the kept code (fs_error_lsb,
magnitude), which also checks the prediction.

Prints trim_code, fs_error_untrimmed_lsb, fs_error_lsb; exits 1 when a
simulation fails or a threshold is not found.
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import salfa_meas as m  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
POWER_UP_INC = ROOT / "benches" / "power_up.inc"
FS_V = 0.4
LSB_V = 0.0125
RESET_CODE = 8
TESTER = {"temp": 27.0, "vdd": 2.5, "vdd_logic": 1.2}
# windows of the differential input around the two end thresholds (V):
# full scale moves +-12.5 % with the code and a few % with process
SWEEP_LO = (-0.235, -0.145)
SWEEP_HI = (0.145, 0.235)
POWER_UP_NS = 350      # full scale within 0.002 LSB of its value at 1 us from 310 ns on (typ)
SETTLE_NS = 10
RAMP_NS = 90           # a 20 ns ramp reads full scale 0.035 LSB higher (thermal lag)
SETTLE_CODE_NS = 50    # a TRIM step settles well inside this (a small change of IL)
WINDOW_NS = 2 * SETTLE_NS + 2 * RAMP_NS + 1 + 9 + SETTLE_CODE_NS


class TrimError(m.MeasureError):
    pass


def supply_ramp_ns():
    """tsup of benches/power_up.inc, the supplies' ramp time, in ns."""
    found = re.search(r"^\.param\s+tsup\s*=\s*([0-9.]+)n\s*$", POWER_UP_INC.read_text(), flags=re.M)
    if not found:
        raise TrimError(f"{POWER_UP_INC} sets no tsup in ns")
    return float(found.group(1))


def with_conditions(header, temp, vdd, vdd_logic):
    """The corner's header with its temperature and supplies replaced."""
    out = []
    for line in header.splitlines():
        low = line.strip().lower()
        if low.startswith(".temp"):
            line = f".temp {temp:g}"
        elif re.match(r"\.param\s+vdd\s*=", low):
            line = f".param vdd={vdd:g}"
        elif re.match(r"\.param\s+vdd_logic\s*=", low):
            line = f".param vdd_logic={vdd_logic:g}"
        out.append(line)
    return "\n".join(out) + "\n"


def pwl(points):
    """A SPICE pwl() list from (time in ns, value) pairs."""
    return " ".join(f"{t:g}n {v:.6g}" for t, v in points)


def schedule(codes):
    """Start time (ns) of each code's measuring window, after the power-up."""
    return [POWER_UP_NS + k * WINDOW_NS for k in range(len(codes))]


def deck(header, netlist, codes, vdd, vdd_logic):
    """A deck that prints fs_<code> for each code, from slow input ramps.

    The macro powers up from 0 V (VCC and VDDL ramp as benches/power_up.inc
    sets, transient from zero: uic) with the clock stopped high, so the T/H
    tracks. After POWER_UP_NS, for each code in turn, the differential
    input rests at the low end of the first window, ramps through it in
    RAMP_NS, steps to the second window and ramps through that: 1 mV/ns,
    slow enough that the T/H, ladder and preamp lag (about 0.1 mV) is the
    same at both thresholds and drops out of their difference. The TRIM pins step to the next code
    SETTLE_CODE_NS before its window. One run is one mismatch draw.
    The operating point fails in ngspice (the kit's HBT self-heating returns
    NaN from the first Newton step, and gmin stepping, source stepping and
    the pseudo-transient with or without a supply ramp all stop), and .dc
    cannot start without one, so the thresholds come from this power-up and
    the ramps rather than from a DC sweep. The macro stays whole: without
    the encoder and the CML-to-CMOS converters the run is no faster, and
    one such run stopped in its power-up (slow_cold at 85 C, sample 3).
    """
    starts = schedule(codes)
    tsup = supply_ramp_ns()
    t_end = starts[-1] + WINDOW_NS
    lo1, hi1 = (v / 2 for v in SWEEP_LO)
    lo2, hi2 = (v / 2 for v in SWEEP_HI)
    vin = [(0, lo1)]
    for s in starts:
        vin += [(s + SETTLE_NS, lo1), (s + SETTLE_NS + RAMP_NS, hi1),
                (s + SETTLE_NS + RAMP_NS + 1, lo2), (s + 2 * SETTLE_NS + RAMP_NS + 1, lo2),
                (s + 2 * SETTLE_NS + 2 * RAMP_NS + 1, hi2), (s + WINDOW_NS - 1, lo1)]
    bits = []
    for b in range(4):
        pts = [(0, 0.0), (tsup, vdd_logic if (codes[0] >> b) & 1 else 0.0)]
        for k in range(1, len(codes)):
            t = starts[k] - SETTLE_CODE_NS
            pts += [(t - 1, vdd_logic if (codes[k - 1] >> b) & 1 else 0.0),
                    (t, vdd_logic if (codes[k] >> b) & 1 else 0.0)]
        bits.append(pts)
    measures = [f"tran 1n {t_end}n 0 1n uic",
                "let vd = v(NP1) - v(NN1)",
                "let d1 = v(xadc.xc1.pp) - v(xadc.xc1.pn)",
                "let d31 = v(xadc.xc31.pp) - v(xadc.xc31.pn)"]
    for n, s in zip(codes, starts):
        r1 = (s + SETTLE_NS, s + SETTLE_NS + RAMP_NS)
        r2 = (s + 2 * SETTLE_NS + RAMP_NS + 1, s + 2 * SETTLE_NS + 2 * RAMP_NS + 1)
        measures += [
            f"meas tran th1_{n} find vd when d1=0 cross=1 from={r1[0]}n to={r1[1]}n",
            f"meas tran th31_{n} find vd when d31=0 cross=1 from={r2[0]}n to={r2[1]}n",
            f"let fs_{n} = (th31_{n} - th1_{n})*32/30",
            f"print fs_{n}",
        ]
    body = "\n".join(measures)
    return f"""SALFA trim: full scale from the end thresholds
{header}
.include {netlist}
.include {ROOT}/cells/salfa_adc.spice
.include {POWER_UP_INC}
* TRIM pins from 1.2 V CMOS drivers, stepping through the codes {codes}
Vt3 T3S 0 pwl({pwl(bits[3])})
Vt2 T2S 0 pwl({pwl(bits[2])})
Vt1 T1S 0 pwl({pwl(bits[1])})
Vt0 T0S 0 pwl({pwl(bits[0])})
Rt3 T3S TRIM3 200
Rt2 T2S TRIM2 200
Rt1 T1S TRIM1 200
Rt0 T0S TRIM0 200
* input: CM VCC-0.45 V (following the supply ramp), differential 2*Vdp, 50 ohm a side
Vcm VCM 0 pwl(0 0 {tsup:g}n {vdd - 0.45:g})
Vdp NP1 VCM pwl({pwl(vin)})
Edn NN1 VCM NP1 VCM -1
Rip NP1 VINP 50
Rin NN1 VINN 50
* clock stopped high (the T/H tracks), CML around VCC-0.3 V
Vckp CLKP 0 pwl(0 0 {tsup:g}n {vdd - 0.2:g})
Vckn CLKN 0 pwl(0 0 {tsup:g}n {vdd - 0.4:g})
.include {ROOT}/benches/test_off.inc
XADC VCC VDDL 0 VINP VINN CLKP CLKN VREF TRIM0 TRIM1 TRIM2 TRIM3
+ DP0 DN0 DP1 DN1 DP2 DN2 DP3 DN3 DP4 DN4 TEST_EN TCK Q0 Q1 Q2 Q3 Q4 QV salfa_adc
.options method=gear reltol=1e-4 klu
.save v(NP1) v(NN1) v(xadc.xc1.pp) v(xadc.xc1.pn) v(xadc.xc31.pp) v(xadc.xc31.pn)
.control
{body}
.endc
.end
"""


def run(name, text):
    """Run one deck with ngspice in batch mode; return {code: FS in V}.
    A stopped run or a failed measure raises MeasureError (TrimError for the
    latter)."""
    out = m.run_ngspice(name, text)
    found = {}
    for line in out.splitlines():
        if "failed" in line and "meas" in line:
            raise TrimError(f"{name}.sp: a threshold was not found: {line.strip()}")
        m_fs = re.match(r"\s*fs_(\d+)\s*=\s*([-+0-9.eE]+)", line)
        if m_fs:
            found[int(m_fs.group(1))] = float(m_fs.group(2))
    return found


def predicted_code(fs_at_reset):
    """Code whose IL scales FS at the reset code to 400 mV (FS is proportional to IL)."""
    il_rel = (0.875 + RESET_CODE / 60) * FS_V / fs_at_reset
    return min(15, max(0, round((il_rel - 0.875) * 60)))


def search(header, netlist):
    """The tester's trim: full scale at the reset code, at 27 C and 2.5 V, and
    the code that the trim law (IL proportional to 0.875 + n/60) predicts
    nearest 400 mV from it."""
    tester = with_conditions(header, **TESTER)
    fs = run("tester", deck(tester, netlist, [RESET_CODE], TESTER["vdd"], TESTER["vdd_logic"]))
    if RESET_CODE not in fs:
        raise TrimError("no full scale at the reset code")
    return predicted_code(fs[RESET_CODE]), fs


def main():
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(var):
            print(f"trim_bench: {var} is not set (run it from signoff)", file=sys.stderr)
            return 1
    os.chdir(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        code, tester_fs = search(header, netlist)
        vdd, vdd_logic = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDD_LOGIC"])
        corner = with_conditions(header, float(os.environ["SIGNOFF_TEMP"]), vdd, vdd_logic)
        codes = [RESET_CODE] if code == RESET_CODE else [RESET_CODE, code]
        at_corner = run("corner", deck(corner, netlist, codes, vdd, vdd_logic))
        if RESET_CODE not in at_corner or code not in at_corner:
            raise TrimError("no full scale at the corner")
    except m.MeasureError as exc:
        print(f"trim_bench: {exc}", file=sys.stderr)
        return 1
    for c in sorted(tester_fs):
        print(f"tester, code {c}: full scale {tester_fs[c] * 1e3:.2f} mV")
    print(f"corner, code {RESET_CODE}: full scale {at_corner[RESET_CODE] * 1e3:.2f} mV")
    print(f"corner, code {code}: full scale {at_corner[code] * 1e3:.2f} mV")
    print(f"trim_code = {code}")
    print(f"fs_error_untrimmed_lsb = {(at_corner[RESET_CODE] - FS_V) / LSB_V:.4f}")
    print(f"fs_error_lsb = {abs(at_corner[code] - FS_V) / LSB_V:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
