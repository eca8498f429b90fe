SALFA ladder_dc: comparator thresholds of the ladder alone at DC
* ------------------------------------------------------------------------------
* ladder_dc.sp  ladder thresholds at DC
* ------------------------------------------------------------------------------
* The ladder's neighbours are bench sources at their levels: LA and LB at
* VCC-0.375 V (the T/H loads), 2*IL sunk at CBA and CBB, IL sourced into
* A0/B0 and sunk from A32/B32, VBNH from one hv unit carrying 100 uA (7.5
* units a sink, so IEF = 0.75 mA). Threshold k is A_k - B_(32-k).
*
* Prints:
*   lsb_mv              threshold step, endpoint fit over k = 1..31, mV
*   threshold_error_mv  worst threshold against that straight line, mV

.param il=0.5m

VCC vcc 0 {vdd}
VLA la 0 {vdd-0.375}
VLB lb 0 {vdd-0.375}
ICBA cba 0 {2*il}
ICBB cbb 0 {2*il}
IA0 vcc a0 {il}
IB0 vcc b0 {il}
IA32 a32 0 {il}
IB32 b32 0 {il}
IBH vcc vbnh 100u
XDH vbnh vbnh 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=21u pd=21u

XL vcc 0 la lb cba cbb
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16
+ a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 a32
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16
+ b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32
+ vbnh ladder

.control
op
let th1 = v(a1) - v(b31)
let th31 = v(a31) - v(b1)
let step = (th31 - th1) / 30
let worst = 0
let k = 2
while k < 31
  let m = 32 - k
  let th = v(a{$&k}) - v(b{$&m})
  let err = abs(th - th1 - step * (k - 1))
  if err > worst
    let worst = err
  end
  let k = k + 1
end
let lsb_mv = 1000 * abs(step)
let threshold_error_mv = 1000 * worst
print lsb_mv
print threshold_error_mv
.endc
.end
