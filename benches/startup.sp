SALFA startup: bias and ladder_isrc start-up on a supply ramp
* ------------------------------------------------------------------------------
* startup.sp  bias start-up on a supply ramp
* ------------------------------------------------------------------------------
* VCC ramps 0 -> {vdd} in 100 ns (from 10 ns), VDDL 0 -> {vdd_logic} with it,
* through 0.1 ohm. Two runs:
*   vrefr=0: VREF 1.2 V (through 1 kohm) present from the start, as a bandgap
*            on another supply would be;
*   vrefr=1: VREF ramped 0 -> 1.2 V with VCC (a bandgap on the same supply).
* TRIM at the reset code 8 (TRIM3 to VDDL through 1 kohm, the others to GND).
* Ladder equivalent: coarse tops LA/LB through 500 ohm from VCC (the T/H load,
* VCC-0.25 V at IL), coarse arrays 400 ohm (8 x 4R, R = 12.5 ohm) to CBA/CBB;
* fine-tap followers at A0/B0 and A32/B32: npn13G2 (Nx=8) emitter followers
* carrying IEF = 1 mA (bases at VCC-0.2 V and VCC-0.4 V from resistor
* dividers), emitters at about VCC-1.02 V and VCC-1.22 V; 0.5 pF a tap.
* Bias loads: 150 lv unit tails on VBN, 150 hv unit tails on VBNH, VCAS 10 pF
* with a 7.2 kohm base-current load (0.3 mA).
*
* settle_ns: from VCC reaching 95 % until the CBA sink current (0 V sense
* source in series) stays within 1 % of its value at the end (2 us); the
* larger of the two runs. Also printed: settle_ns_vref_on, settle_ns_vref_ramp,
* il_final_ua (CBA current at 2 us, run 1), and for run 1 the time from VCC at
* 95 % until VBN and VBNH are within 1 % and VCC-VCAS within 2 % of their
* final values (vbn_settle_ns, vbnh_settle_ns, vcas_settle_ns; negative when
* settled before VCC reached 95 %).

.param vrefr=0

VCCS vccs 0 PWL(0 0 10n 0 110n {vdd})
RVCC vccs vcc 0.1
VDDS vddls 0 PWL(0 0 10n 0 110n {vdd_logic})
RVDDL vddls vddl 0.1
VREFS vrefs 0 PWL(0 {1.2*(1-vrefr)} 10n {1.2*(1-vrefr)} 110n 1.2)
RREF vrefs vref 1k

XB vcc 0 vref vbn vbnh vcas ilref bias
XI vcc vddl 0 ilref trim0 trim1 trim2 trim3 cba cbb a0 b0 a32 b32 ladder_isrc

* TRIM = 8
RT3 vddl trim3 1k
RT2 0 trim2 1k
RT1 0 trim1 1k
RT0 0 trim0 1k

* bias loads
XLN vcc vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=150
XLH vcc vbnh 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=150
CCAS vcas 0 10p
RCAS vcas 0 7.2k

* coarse ladders
RLA vcc la 500
RLB vcc lb 500
CLA la 0 0.5p
CLB lb 0 0.5p
RCA la cbas 400
RCB lb cbb 400
VSNS cbas cba 0
CCBA cba 0 0.5p
CCBB cbb 0 0.5p

* top fine-tap followers (A0/B0), IEF = 1 mA: the source adds IL
RBT1 vcc bt 200
RBT2 bt 0 2.3k
XQA0 vcc bt a0 0 npn13G2 Nx=8
XQB0 vcc bt b0 0 npn13G2 Nx=8
REA0 a0 0 3k
REB0 b0 0 3k
CA0 a0 0 0.5p
CB0 b0 0 0.5p
* bottom fine-tap followers (A32/B32): the sink takes IL of their current
RBB1 vcc bb 400
RBB2 bb 0 2.1k
XQA32 vcc bb a32 0 npn13G2 Nx=8
XQB32 vcc bb b32 0 npn13G2 Nx=8
REA32 a32 0 1.28k
REB32 b32 0 1.28k
CA32 a32 0 0.5p
CB32 b32 0 0.5p

.control
let st = vector(3)
foreach r 0 1
  alterparam vrefr=$r
  reset
  tran 0.5n 2u 0 1n
  let il = i(vsns)
  let ilf = il[length(il)-1]
  let err = abs(il - ilf)/abs(ilf)
  let vend = v(vcc)
  let v95 = 0.95*vend[length(vend)-1]
  meas tran t95 when v(vcc)=$&v95 rise=1
  meas tran tlast when err=0.01 fall=last
  let s = (tlast - t95)*1e9
  if s < 0
    let s = 0
  end
  * the bias lines, each against its own value at the end (run 1 only)
  if $r = 0
    let vbnf = v(vbn)
    let vbnf = vbnf[length(vbnf)-1]
    let e1 = abs(v(vbn) - vbnf)/vbnf
    meas tran tvbn when e1=0.01 fall=last
    let vbhf = v(vbnh)
    let vbhf = vbhf[length(vbhf)-1]
    let e2 = abs(v(vbnh) - vbhf)/vbhf
    meas tran tvbnh when e2=0.01 fall=last
    let dcf = v(vcc) - v(vcas)
    let dcf = dcf[length(dcf)-1]
    let e3 = abs(v(vcc) - v(vcas) - dcf)/dcf
    meas tran tvcas when e3=0.02 fall=last
    let sv1 = (tvbn - t95)*1e9
    let sv2 = (tvbnh - t95)*1e9
    let sv3 = (tvcas - t95)*1e9
    echo "vbn_settle_ns = $&sv1"
    echo "vbnh_settle_ns = $&sv2"
    echo "vcas_settle_ns = $&sv3"
  end
  if $r = 0
    let st[0] = s
    let st[2] = ilf*1e6
  else
    let st[1] = s
  end
end
let s0 = st[0]
let s1 = st[1]
let ilfin = st[2]
let smax = s0
if s1 > s0
  let smax = s1
end
echo "settle_ns_vref_on = $&s0"
echo "settle_ns_vref_ramp = $&s1"
echo "il_final_ua = $&ilfin"
echo "settle_ns = $&smax"
.endc
.end
