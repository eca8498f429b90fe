SALFA isrc: ladder current against TRIM, and output match
* ------------------------------------------------------------------------------
* isrc.sp  ladder current source at DC
* ------------------------------------------------------------------------------
* The bias cell makes ILREF from VREF (1.2 V through 1 kohm, as the host's
* bandgap). The ladder's nodes are held by bench voltage sources at their
* nominal levels (CBA/CBB VCC-0.575 V, A0/B0 VCC-1.14 V, A32/B32 VCC-1.34 V),
* moved together by dv for the output-conductance part of the match.
* TRIM pins are driven from 1.2 V CMOS levels ({vdd_logic}) through 1 kohm.
*
* Prints:
*   il_codeN_ua      IL (half the CBA sink, which carries 2*IL) for every code N = 0..15, uA
*   il_code8_err_pct IL at the reset code against 4*(VREF/Rb)*(0.875+8/60),
*                    the full-scale law (VREF/Rb from a replica of Rb in the
*                    bench, so the sheet and temperature of rsil cancel)
*   ilref_err_pct    ILREF (bias cell's sink) against VREF/Rb
*   isrc_gain_err_pct  IL at code 8 against 4*ILREF*(0.875+8/60): ladder_isrc alone
*   il0_ideal_ua     4*VREF/Rb at this corner, uA (504.17 at typ would be IL at code 8)
*   trim_step_pct    (IL15-IL0)/15 over the mid-range IL, % (ideal 1.667)
*   trim_dnl_pct     worst single step against the mean step, % of the step
*   match_nom_pct    worst output against the mean of the six, code 8, nominal levels
*   match_pct        the same over each node's range, nominal +-0.1 V
*                    (the mean is that of the six at nominal levels)
*   icc_isrc_ma      ladder_isrc VCC current (code 8, nominal), mA
*   icc_bias_ma      bias VCC current, 0.5 mA VCAS load included, mA
*   unit_vbn_ua      current of one lv unit tail on VBN at Vds 0.3 V, uA
*   unit_vbnh_ua     current of one hv unit tail on VBNH at Vds 0.5 V, uA
*   vcas_drop_mv     VCC - VCAS with 0.5 mA of base current, mV
*   vref_in_ua       current drawn from VREF (through its 1 kohm), uA

.param b0=0 b1=0 b2=0 b3=1 dv=0

VCC vcc 0 {vdd}
VCCI vcc vcci 0
VCCB vcc vccb 0
VDDL vddl 0 {vdd_logic}

* reference: bandgap through 1 kohm
VREFS vrefs 0 1.2
RREF vrefs vref 1k

XB vccb 0 vref vbn vbnh vcas ilrefb bias
* ammeter on ILREF
VAM ilref ilrefb 0
* measuring replica of Rb (same rsil geometry as in the bias cell, same corner
* and temperature): IL0/4 ideal = 1.2 V / Rb, the full-scale law's reference
VRB rbr 0 1.2
XRBR rbr 0 0 rsil w=1u l=1397.6u
* bias line loads: 150 lv unit tails on VBN, 150 hv unit tails on VBNH
* (the fan-out of the whole macro on each line: conservative), drains at the
* tails' planned levels (lv 0.3 V, hv 0.5 V)
VTL tl 0 0.3
XLN tl vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=150
VTH th 0 0.5
XLH th vbnh 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=150
* VCAS loaded with the spec's 0.5 mA of cascode base current
ICAS vcas 0 0.5m

* trim pins
VT0 t0s 0 {b0*vdd_logic}
VT1 t1s 0 {b1*vdd_logic}
VT2 t2s 0 {b2*vdd_logic}
VT3 t3s 0 {b3*vdd_logic}
RT0 t0s trim0 1k
RT1 t1s trim1 1k
RT2 t2s trim2 1k
RT3 t3s trim3 1k

XI vcci vddl 0 ilref trim0 trim1 trim2 trim3 cba cbb a0 b0 a32 b32 ladder_isrc

* ladder nodes held at their levels
* (CBA and CBB carry 2*IL: their currents are halved below)
VCBA cba 0 {vdd-0.575+dv}
VCBB cbb 0 {vdd-0.575+dv}
VA0  a0  0 {vdd-1.14+dv}
VB0  b0  0 {vdd-1.14+dv}
VA32 a32 0 {vdd-1.34+dv}
VB32 b32 0 {vdd-1.34+dv}

.control
* vectors made here live in the const plot and survive each op
let ilv = vector(16)
let st = vector(2)
let k = 0
foreach c3 0 1
  foreach c2 0 1
    foreach c1 0 1
      foreach c0 0 1
        alterparam b0=$c0
        alterparam b1=$c1
        alterparam b2=$c2
        alterparam b3=$c3
        reset
        op
        let ilv[k] = -i(vcba)*1e6/2
        let x = ilv[k]
        echo il_code{$&k}_ua = $&x
        let k = k + 1
      end
    end
  end
end
let il0 = ilv[0]
let il15 = ilv[15]
let il8 = ilv[8]
let step = (il15 - il0)/15
let trim_step_pct = 100*step/((il15 + il0)/2)
let iref = -i(vrb)
let il0i = 4e6*iref
let iam = i(vam)
let il_code8_err_pct = 100*(il8/(il0i*(0.875+8/60)) - 1)
let ilref_err_pct = 100*(iam/iref - 1)
let isrc_gain_err_pct = 100*(il8/(4e6*iam*(0.875+8/60)) - 1)
echo "il0_ideal_ua = $&il0i"
echo "ilref_err_pct = $&ilref_err_pct"
echo "isrc_gain_err_pct = $&isrc_gain_err_pct"
let worst = 0
let n = 1
while n < 16
  let s = ilv[n] - ilv[n-1]
  let e = abs(s - step)/step*100
  if e > worst
    let worst = e
  end
  let n = n + 1
end
echo "il_code8_err_pct = $&il_code8_err_pct"
echo "trim_step_pct = $&trim_step_pct"
echo "trim_dnl_pct = $&worst"

* output match at the reset code (8)
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam dv=0
reset
op
let io = vector(6)
let io[0] = -i(vcba)/2
let io[1] = -i(vcbb)/2
let io[2] = i(va0)
let io[3] = i(vb0)
let io[4] = -i(va32)
let io[5] = -i(vb32)
let st[0] = mean(io)
let mnom = 100*vecmax(abs(io - st[0]))/st[0]
let st[1] = mnom
let icc_isrc_ma = i(vcci)*1e3
let icc_bias_ma = i(vccb)*1e3
echo "match_nom_pct = $&mnom"
echo "icc_isrc_ma = $&icc_isrc_ma"
echo "icc_bias_ma = $&icc_bias_ma"
let unit_vbn_ua = -i(vtl)*1e6/150
let unit_vbnh_ua = -i(vth)*1e6/150
let vcas_drop_mv = (v(vcc) - v(vcas))*1e3
echo "unit_vbn_ua = $&unit_vbn_ua"
echo "unit_vbnh_ua = $&unit_vbnh_ua"
echo "vcas_drop_mv = $&vcas_drop_mv"
let vref_in_ua = (1.2 - v(vref))*1e6/1e3
echo "vref_in_ua = $&vref_in_ua"
print io
foreach d -0.1 0.1
  alterparam dv=$d
  reset
  op
  let io2 = vector(6)
  let io2[0] = -i(vcba)/2
  let io2[1] = -i(vcbb)/2
  let io2[2] = i(va0)
  let io2[3] = i(vb0)
  let io2[4] = -i(va32)
  let io2[5] = -i(vb32)
  print io2
  let m2 = 100*vecmax(abs(io2 - st[0]))/st[0]
  if m2 > st[1]
    let st[1] = m2
  end
end
let mall = st[1]
echo "match_pct = $&mall"
.endc
.end
