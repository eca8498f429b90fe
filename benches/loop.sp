SALFA loop: loop gain and phase margin of the bias loops
* ------------------------------------------------------------------------------
* loop.sp  bias loop gain and phase margin
* ------------------------------------------------------------------------------
* Method: Tian's two-injection probe (Tian et al., "Striving for small-signal
* stability", IEEE Circuits and Devices Magazine, 2001). Each loop's feedback
* link inside the bias cell is an rppd stub with m = mfb; here mfb = 1e-12
* opens it (1e14 ohm, no capacitance) and the bench bridges it with a probe:
* Vp (0 V, from the OTA gate side A to the feedback node B) and Ip (0 A, into
* A). Run 1: Vp ac 1; run 2: Ip ac 1; with v = v(A), i = i(Vp):
*   T = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
* exact for bidirectional links (checked against an analytic two-pole loop:
* PM 56.4 deg from the probe, 55.7 deg from the closed-form expression, a
* plain ngspice run with ideal transconductors). DC is untouched (0 V probe).
* Phase margin = 180 + phase(T) at |T| = 1, phase unwrapped from 0 at DC.
*
* Loops: IL (VREF across Rb), IT (VREF across Rt), CAS (VCAS regulator) with
* no cascode base current and with 0.5 mA (the spec's most), each with 10 pF
* and with 100 pF on the VCAS line (the cascode bases' load is not yet known).
* Loads: ILREF held by ladder_isrc; VBN and VBNH each with 150 unit tails (the
* whole macro's fan-out on each line: conservative); VCAS with 10 pF or 100 pF
* of cascode bases and wiring and the base current (a bench current sink).
*
* Prints pm_il_deg, ugf_il_mhz, pm_it_deg, ugf_it_mhz, pm_cas0_deg,
* ugf_cas0_mhz, pm_cas_deg, ugf_cas_mhz (10 pF), pm_cas0_c100_deg,
* pm_cas_c100_deg (100 pF), dc gain (gain_*_db), and
* phase_margin_deg = the least of the six margins; vcas_drop0_mv and
* vcas_drop_mv, VCC - VCAS with no and with 0.5 mA base current (operating point).

.param iload=0.5m ccas=10p

VCC vcc 0 {vdd}
VDDL vddl 0 {vdd_logic}
VREFS vrefs 0 1.2
RREF vrefs vref 1k

XB vcc 0 vref vbn vbnh vcas ilref bias mfb=1e-12

* probes (A = OTA gate side, B = feedback node)
Vp1 xb.fb1g xb.fb1 dc 0 ac 0
Ip1 0 xb.fb1g dc 0 ac 0
Vp2 xb.fb2g xb.fb2 dc 0 ac 0
Ip2 0 xb.fb2g dc 0 ac 0
Vp3 xb.fsag vcas dc 0 ac 0
Ip3 0 xb.fsag dc 0 ac 0

* loads
VTL tl 0 0.5
XLN tl vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=150
VTH th 0 0.8
XLH th vbnh 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=150
CCAS vcas 0 {ccas}
ICAS vcas 0 {iload}

* ladder_isrc at the reset code, its outputs held at the ladder's levels
RT3 vddl trim3 1k
RT2 0 trim2 1k
RT1 0 trim1 1k
RT0 0 trim0 1k
XI vcc vddl 0 ilref trim0 trim1 trim2 trim3 cba cbb a0 b0 a32 b32 ladder_isrc
VCBA cba 0 {vdd-0.45}
VCBB cbb 0 {vdd-0.45}
VA0  a0  0 {vdd-1.02}
VB0  b0  0 {vdd-1.02}
VA32 a32 0 {vdd-1.22}
VB32 b32 0 {vdd-1.22}

.control
let res = vector(12)
let k = 0
* cases: (VCAS base current, VCAS line capacitance) = (0, 10p) (0.5m, 10p)
* (0, 100p) (0.5m, 100p); loops IL and IT run in the first case only
foreach cs 1 2 3 4
if $cs = 1
  alterparam iload=0
  alterparam ccas=10p
end
if $cs = 2
  alterparam iload=0.5m
  alterparam ccas=10p
end
if $cs = 3
  alterparam iload=0
  alterparam ccas=100p
end
if $cs = 4
  alterparam iload=0.5m
  alterparam ccas=100p
end
reset
op
let vdrop = (v(vcc) - v(vcas))*1e3
if $cs = 1
  echo "vcas_drop0_mv = $&vdrop"
end
if $cs = 2
  echo "vcas_drop_mv = $&vdrop"
end
* loops IL and IT do not see the VCAS load: they run with the first load only
set lps = ( 1 2 3 )
if k > 0
  set lps = ( 3 )
end
foreach lp $lps
  alter vp$lp ac = 1
  ac dec 20 1k 10g
  let vv = v(xb.fb1g)
  if $lp = 2
    let vv = v(xb.fb2g)
  end
  if $lp = 3
    let vv = v(xb.fsag)
  end
  let iv = i(vp$lp)
  set pv = $curplot
  alter vp$lp ac = 0
  alter ip$lp ac = 1
  ac dec 20 1k 10g
  let vi = v(xb.fb1g)
  if $lp = 2
    let vi = v(xb.fb2g)
  end
  if $lp = 3
    let vi = v(xb.fsag)
  end
  let ii = i(vp$lp)
  alter ip$lp ac = 0
  let tl = -1/(1-1/(2*({$pv}.iv*vi - {$pv}.vv*ii) + {$pv}.vv + ii))
  let mag = db(tl)
  let ph = 180/pi*cph(tl)
  meas ac ugf when mag=0
  meas ac phu find ph when mag=0
  let res[k] = 180 + phu
  let res[k+1] = ugf/1e6
  let g0 = mag[0]
  let pmv = res[k]
  let ugv = res[k+1]
  if $lp = 1
    echo "pm_il_deg = $&pmv"
    echo "ugf_il_mhz = $&ugv"
    echo "gain_il_db = $&g0"
  end
  if $lp = 2
    echo "pm_it_deg = $&pmv"
    echo "ugf_it_mhz = $&ugv"
    echo "gain_it_db = $&g0"
  end
  if $lp = 3
    if $cs = 1
      echo "pm_cas0_deg = $&pmv"
      echo "ugf_cas0_mhz = $&ugv"
      echo "gain_cas0_db = $&g0"
    end
    if $cs = 2
      echo "pm_cas_deg = $&pmv"
      echo "ugf_cas_mhz = $&ugv"
      echo "gain_cas_db = $&g0"
    end
    if $cs = 3
      echo "pm_cas0_c100_deg = $&pmv"
      echo "ugf_cas0_c100_mhz = $&ugv"
    end
    if $cs = 4
      echo "pm_cas_c100_deg = $&pmv"
      echo "ugf_cas_c100_mhz = $&ugv"
    end
  end
  let k = k + 2
end
end
let pmin = res[0]
let n = 2
while n < k
  if res[n] < pmin
    let pmin = res[n]
  end
  let n = n + 2
end
echo "phase_margin_deg = $&pmin"
.endc
.end
