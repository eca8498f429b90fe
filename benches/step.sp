SALFA step: hold-to-latch error of T/H, ladder and preamps, alternating full-scale steps
* ------------------------------------------------------------------------------
* step.sp  hold-to-latch error under alternating full-scale steps
* ------------------------------------------------------------------------------
* Bias, ladder_isrc, clkbuf, tha, ladder and the 31 comparators on transistors,
* as in the kickback bench. The macro powers up from 0 V (supplies and common
* modes ramp in 10 ns, benches/power_up.inc; transient from zero with uic) and
* its bias settles with the clock stopped high (track).
*
* Figure hold_error_mv (scripts/step_post.py). Before the clock starts, the
* differential input ramps slowly from -vramp to +vramp and back. This gives
* each comparator's static transfer, its preamp output PP-PN against the input
* pins VINP-VINN. The up and down ramps are inverted separately and averaged
* at equal output, which cancels their lag. The clock then runs at fclk and
* the input alternates between +vstep and -vstep every sample, with edges of
* tin (0-100 %) centred in the track phase. For each counted sample n, and
* each comparator whose threshold lies within 2 LSB of the input, the preamp
* output at the latch edge is referred to the input through that comparator's
* static transfer. It is compared with the input pins at the sampling instant
* (CLK-pin falling edge at 50 %, plus the typical aperture delay tap). The
* worst magnitude over samples and comparators is printed in mV. The latch
* edge of a comparator is the rising zero crossing of its own clock pair
* (CKAP-CKAN for comparators 1-16, CKBP-CKBN for 17-31). The first nwarm
* samples are not counted: after 0.5 us with the clock stopped, bias lines and
* device temperatures take a few nanoseconds to reach the clocked state.
*
* The static transfer carries the path's DC gain in track. The figure
* therefore holds what happens between the sampling instant and the latch
* edge (droop, settling, pedestal, feedthrough, common-mode steps). Static
* gain and full scale belong to the trim and fs_error rows. The post script
* prints that static gain as track_gain, and the fine tap pairs' error
* against their own static value beside the figure, as hold_error_tap_mv.
.param fclk   = 2e9
.param tedge  = 30p
.param tpu    = 500n
.param tfall0 = {tpu + 0.5/fclk}
.param tap    = 39.93p
.param nwarm  = 8
.param ncount = 6
.param vstep  = 0.18
.param vramp  = 0.24
.param tramp  = 8n
.param tin    = 60p
.param tr0    = {tpu - 32n}
.param tr1    = {tr0 + tramp}
.param tr2    = {tr1 + 4n}
.param tr3    = {tr2 + tramp}
.param tr4    = {tr3 + 2n}
.param tin0   = {tfall0 - 0.25/fclk - tin/2}
.param tstop  = {tfall0 + (nwarm + ncount + 1)/fclk}

* ---- supplies, reference, trim code 8
.include $ROOT/benches/power_up.inc
Vt3 T3S 0 pwl(0 0 {tsup} {vdd_logic})
Rt3 T3S TRIM3 200
Rt2 TRIM2 0 200
Rt1 TRIM1 0 200
Rt0 TRIM0 0 200

* ---- input, CM VCC-0.45 V, 50 ohm a side
* slow ramp source, then the alternating steps from a pulse source in series
Vicm ICM 0 pwl(0 0 {tsup} {vdd-0.45})
Vipr VP1 ICM pwl(0 {-vramp/2} {tr0} {-vramp/2} {tr1} {vramp/2} {tr2} {vramp/2} {tr3} {-vramp/2} {tr4} {-vramp/2} {tr4+1n} {-vstep/2})
Vinr VN1 ICM pwl(0 {vramp/2} {tr0} {vramp/2} {tr1} {-vramp/2} {tr2} {-vramp/2} {tr3} {vramp/2} {tr4} {vramp/2} {tr4+1n} {vstep/2})
Vips VIPS VP1 pulse(0 {vstep} {tin0} {tin} {tin} {1/fclk-tin} {2/fclk})
Vins VINS VN1 pulse(0 {-vstep} {tin0} {tin} {tin} {1/fclk-tin} {2/fclk})
Rip VIPS VINP 50
Rin VINS VINN 50

* ---- clock, CML 400 mVppd through 50 ohm, high until tfall0
Vckm CKM 0 pwl(0 0 {tsup} {vdd-0.3})
Vckp CKPS CKM dc 0.1 pulse(0.1 -0.1 {tfall0} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Vckn CKNS CKM dc -0.1 pulse(-0.1 0.1 {tfall0} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Rckp CKPS CLKP 50
Rckn CKNS CLKN 50

* ---- time-step limits
* 100 ps through the ramps, so that the static transfer is sampled every
* 6 mV; 10 ps while clocked, 2.5 ps off the clock's 5 ps grid of breakpoints.
* A pulse of zero width sets breakpoints for its first period only, so each
* has a width of 1-10 ps.
Vtup TICKU 0 pulse(0 1m {tr0} 45p 45p 10p 100p {tramp/100p})
Rtup TICKU 0 1k
Vtdn TICKD 0 pulse(0 1m {tr2} 45p 45p 10p 100p {tramp/100p})
Rtdn TICKD 0 1k
Vtick TICK 0 pulse(0 1m {tfall0-2n+2.5p} 9p 9p 1p 20p)
Rtick TICK 0 1k

* ---- macro front end
XBIAS VCC 0 VREF VBN VBNH VCAS ILREF bias
XISRC VCC VDDL 0 ILREF TRIM0 TRIM1 TRIM2 TRIM3 CBA CBB A0 B0 A32 B32 ladder_isrc
XCLK VCC 0 CLKP CLKN THP THN CKAP CKAN CKBP CKBN CKFP CKFN VBNH clkbuf
XTHA VCC 0 VINP VINN THP THN LA LB VBN VBNH VCAS tha
XLAD VCC 0 LA LB CBA CBB
+ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 A16
+ A17 A18 A19 A20 A21 A22 A23 A24 A25 A26 A27 A28 A29 A30 A31 A32
+ B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B16
+ B17 B18 B19 B20 B21 B22 B23 B24 B25 B26 B27 B28 B29 B30 B31 B32 VBNH ladder

XC1 VCC 0 A1 B31 CKAP CKAN T1P T1N VBN VCAS comparator
XC2 VCC 0 A2 B30 CKAP CKAN T2P T2N VBN VCAS comparator
XC3 VCC 0 A3 B29 CKAP CKAN T3P T3N VBN VCAS comparator
XC4 VCC 0 A4 B28 CKAP CKAN T4P T4N VBN VCAS comparator
XC5 VCC 0 A5 B27 CKAP CKAN T5P T5N VBN VCAS comparator
XC6 VCC 0 A6 B26 CKAP CKAN T6P T6N VBN VCAS comparator
XC7 VCC 0 A7 B25 CKAP CKAN T7P T7N VBN VCAS comparator
XC8 VCC 0 A8 B24 CKAP CKAN T8P T8N VBN VCAS comparator
XC9 VCC 0 A9 B23 CKAP CKAN T9P T9N VBN VCAS comparator
XC10 VCC 0 A10 B22 CKAP CKAN T10P T10N VBN VCAS comparator
XC11 VCC 0 A11 B21 CKAP CKAN T11P T11N VBN VCAS comparator
XC12 VCC 0 A12 B20 CKAP CKAN T12P T12N VBN VCAS comparator
XC13 VCC 0 A13 B19 CKAP CKAN T13P T13N VBN VCAS comparator
XC14 VCC 0 A14 B18 CKAP CKAN T14P T14N VBN VCAS comparator
XC15 VCC 0 A15 B17 CKAP CKAN T15P T15N VBN VCAS comparator
XC16 VCC 0 A16 B16 CKAP CKAN T16P T16N VBN VCAS comparator
XC17 VCC 0 A17 B15 CKBP CKBN T17P T17N VBN VCAS comparator
XC18 VCC 0 A18 B14 CKBP CKBN T18P T18N VBN VCAS comparator
XC19 VCC 0 A19 B13 CKBP CKBN T19P T19N VBN VCAS comparator
XC20 VCC 0 A20 B12 CKBP CKBN T20P T20N VBN VCAS comparator
XC21 VCC 0 A21 B11 CKBP CKBN T21P T21N VBN VCAS comparator
XC22 VCC 0 A22 B10 CKBP CKBN T22P T22N VBN VCAS comparator
XC23 VCC 0 A23 B9 CKBP CKBN T23P T23N VBN VCAS comparator
XC24 VCC 0 A24 B8 CKBP CKBN T24P T24N VBN VCAS comparator
XC25 VCC 0 A25 B7 CKBP CKBN T25P T25N VBN VCAS comparator
XC26 VCC 0 A26 B6 CKBP CKBN T26P T26N VBN VCAS comparator
XC27 VCC 0 A27 B5 CKBP CKBN T27P T27N VBN VCAS comparator
XC28 VCC 0 A28 B4 CKBP CKBN T28P T28N VBN VCAS comparator
XC29 VCC 0 A29 B3 CKBP CKBN T29P T29N VBN VCAS comparator
XC30 VCC 0 A30 B2 CKBP CKBN T30P T30N VBN VCAS comparator
XC31 VCC 0 A31 B1 CKBP CKBN T31P T31N VBN VCAS comparator

* ---- top-level wire on the latch clocks, encoder inputs on the outputs
XWCKAP CKAP 0 cparasitic c=60f
XWCKAN CKAN 0 cparasitic c=60f
XWCKBP CKBP 0 cparasitic c=60f
XWCKBN CKBN 0 cparasitic c=60f
CT1P T1P 0 15f
CT1N T1N 0 15f
CT2P T2P 0 15f
CT2N T2N 0 15f
CT3P T3P 0 15f
CT3N T3N 0 15f
CT4P T4P 0 15f
CT4N T4N 0 15f
CT5P T5P 0 15f
CT5N T5N 0 15f
CT6P T6P 0 15f
CT6N T6N 0 15f
CT7P T7P 0 15f
CT7N T7N 0 15f
CT8P T8P 0 15f
CT8N T8N 0 15f
CT9P T9P 0 15f
CT9N T9N 0 15f
CT10P T10P 0 15f
CT10N T10N 0 15f
CT11P T11P 0 15f
CT11N T11N 0 15f
CT12P T12P 0 15f
CT12N T12N 0 15f
CT13P T13P 0 15f
CT13N T13N 0 15f
CT14P T14P 0 15f
CT14N T14N 0 15f
CT15P T15P 0 15f
CT15N T15N 0 15f
CT16P T16P 0 15f
CT16N T16N 0 15f
CT17P T17P 0 15f
CT17N T17N 0 15f
CT18P T18P 0 15f
CT18N T18N 0 15f
CT19P T19P 0 15f
CT19N T19N 0 15f
CT20P T20P 0 15f
CT20N T20N 0 15f
CT21P T21P 0 15f
CT21N T21N 0 15f
CT22P T22P 0 15f
CT22N T22N 0 15f
CT23P T23P 0 15f
CT23N T23N 0 15f
CT24P T24P 0 15f
CT24N T24N 0 15f
CT25P T25P 0 15f
CT25N T25N 0 15f
CT26P T26P 0 15f
CT26N T26N 0 15f
CT27P T27P 0 15f
CT27N T27N 0 15f
CT28P T28P 0 15f
CT28N T28N 0 15f
CT29P T29P 0 15f
CT29N T29N 0 15f
CT30P T30P 0 15f
CT30N T30N 0 15f
CT31P T31P 0 15f
CT31N T31N 0 15f

* ---- analysis
* gear, reltol 1e-4 and KLU, as in the kickback bench
.options method=gear reltol=1e-4 klu
.save v(VINP) v(VINN) v(CKAP) v(CKAN) v(CKBP) v(CKBN) v(xc1.pp) v(xc1.pn) v(xc2.pp) v(xc2.pn)
+ v(xc3.pp) v(xc3.pn) v(xc4.pp) v(xc4.pn) v(xc5.pp) v(xc5.pn) v(xc6.pp) v(xc6.pn) v(xc7.pp) v(xc7.pn)
+ v(xc8.pp) v(xc8.pn) v(xc9.pp) v(xc9.pn) v(xc10.pp) v(xc10.pn) v(xc11.pp) v(xc11.pn) v(xc12.pp)
+ v(xc12.pn) v(xc13.pp) v(xc13.pn) v(xc14.pp) v(xc14.pn) v(xc15.pp) v(xc15.pn) v(xc16.pp) v(xc16.pn)
+ v(xc17.pp) v(xc17.pn) v(xc18.pp) v(xc18.pn) v(xc19.pp) v(xc19.pn) v(xc20.pp) v(xc20.pn) v(xc21.pp)
+ v(xc21.pn) v(xc22.pp) v(xc22.pn) v(xc23.pp) v(xc23.pn) v(xc24.pp) v(xc24.pn) v(xc25.pp) v(xc25.pn)
+ v(xc26.pp) v(xc26.pn) v(xc27.pp) v(xc27.pn) v(xc28.pp) v(xc28.pn) v(xc29.pp) v(xc29.pn) v(xc30.pp)
+ v(xc30.pn) v(xc31.pp) v(xc31.pn) v(A1) v(B31) v(A2) v(B30) v(A3) v(B29) v(A4) v(B28) v(A5) v(B27)
+ v(A6) v(B26) v(A7) v(B25) v(A8) v(B24) v(A9) v(B23) v(A10) v(B22) v(A11) v(B21) v(A12) v(B20)
+ v(A13) v(B19) v(A14) v(B18) v(A15) v(B17) v(A16) v(B16) v(A17) v(B15) v(A18) v(B14) v(A19) v(B13)
+ v(A20) v(B12) v(A21) v(B11) v(A22) v(B10) v(A23) v(B9) v(A24) v(B8) v(A25) v(B7) v(A26) v(B6)
+ v(A27) v(B5) v(A28) v(B4) v(A29) v(B3) v(A30) v(B2) v(A31) v(B1) v(xtha.ha) v(xtha.hb) v(LA) v(LB)
+ v(xlad.ca2) v(xlad.cb2) v(xlad.ca4) v(xlad.cb4) v(xlad.ca6) v(xlad.cb6) v(CBA) v(CBB) v(A0) v(B0)
+ v(A32) v(B32)
.csparam c_fclk = {fclk}
.csparam c_tfall0 = {tfall0}
.csparam c_tedge = {tedge}
.csparam c_tap = {tap}
.csparam c_nwarm = {nwarm}
.csparam c_ncount = {ncount}
.csparam c_vstep = {vstep}
.csparam c_vramp = {vramp}
.csparam c_tr0 = {tr0}
.csparam c_tr1 = {tr1}
.csparam c_tr2 = {tr2}
.csparam c_tr3 = {tr3}
.csparam c_tstop = {tstop}
.control
wrdata step_params.txt c_fclk c_tfall0 c_tedge c_tap c_nwarm c_ncount c_vstep c_vramp c_tr0 c_tr1 c_tr2 c_tr3
tran 10p $&c_tstop 0 1n uic
let vin = v(VINP) - v(VINN)
let cka = v(CKAP) - v(CKAN)
let ckb = v(CKBP) - v(CKBN)
let p1 = v(xc1.pp) - v(xc1.pn)
let p2 = v(xc2.pp) - v(xc2.pn)
let p3 = v(xc3.pp) - v(xc3.pn)
let p4 = v(xc4.pp) - v(xc4.pn)
let p5 = v(xc5.pp) - v(xc5.pn)
let p6 = v(xc6.pp) - v(xc6.pn)
let p7 = v(xc7.pp) - v(xc7.pn)
let p8 = v(xc8.pp) - v(xc8.pn)
let p9 = v(xc9.pp) - v(xc9.pn)
let p10 = v(xc10.pp) - v(xc10.pn)
let p11 = v(xc11.pp) - v(xc11.pn)
let p12 = v(xc12.pp) - v(xc12.pn)
let p13 = v(xc13.pp) - v(xc13.pn)
let p14 = v(xc14.pp) - v(xc14.pn)
let p15 = v(xc15.pp) - v(xc15.pn)
let p16 = v(xc16.pp) - v(xc16.pn)
let p17 = v(xc17.pp) - v(xc17.pn)
let p18 = v(xc18.pp) - v(xc18.pn)
let p19 = v(xc19.pp) - v(xc19.pn)
let p20 = v(xc20.pp) - v(xc20.pn)
let p21 = v(xc21.pp) - v(xc21.pn)
let p22 = v(xc22.pp) - v(xc22.pn)
let p23 = v(xc23.pp) - v(xc23.pn)
let p24 = v(xc24.pp) - v(xc24.pn)
let p25 = v(xc25.pp) - v(xc25.pn)
let p26 = v(xc26.pp) - v(xc26.pn)
let p27 = v(xc27.pp) - v(xc27.pn)
let p28 = v(xc28.pp) - v(xc28.pn)
let p29 = v(xc29.pp) - v(xc29.pn)
let p30 = v(xc30.pp) - v(xc30.pn)
let p31 = v(xc31.pp) - v(xc31.pn)
let k1 = v(A1) - v(B31)
let k2 = v(A2) - v(B30)
let k3 = v(A3) - v(B29)
let k4 = v(A4) - v(B28)
let k5 = v(A5) - v(B27)
let k6 = v(A6) - v(B26)
let k7 = v(A7) - v(B25)
let k8 = v(A8) - v(B24)
let k9 = v(A9) - v(B23)
let k10 = v(A10) - v(B22)
let k11 = v(A11) - v(B21)
let k12 = v(A12) - v(B20)
let k13 = v(A13) - v(B19)
let k14 = v(A14) - v(B18)
let k15 = v(A15) - v(B17)
let k16 = v(A16) - v(B16)
let k17 = v(A17) - v(B15)
let k18 = v(A18) - v(B14)
let k19 = v(A19) - v(B13)
let k20 = v(A20) - v(B12)
let k21 = v(A21) - v(B11)
let k22 = v(A22) - v(B10)
let k23 = v(A23) - v(B9)
let k24 = v(A24) - v(B8)
let k25 = v(A25) - v(B7)
let k26 = v(A26) - v(B6)
let k27 = v(A27) - v(B5)
let k28 = v(A28) - v(B4)
let k29 = v(A29) - v(B3)
let k30 = v(A30) - v(B2)
let k31 = v(A31) - v(B1)
wrdata step_tran.txt vin cka ckb p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 k16 k17 k18 k19 k20 k21 k22 k23 k24 k25 k26 k27 k28 k29 k30 k31
let h = v(xtha.ha) - v(xtha.hb)
let hcm = (v(xtha.ha) + v(xtha.hb))/2
let l = v(LA) - v(LB)
let lcm = (v(LA) + v(LB))/2
let c2 = v(xlad.ca2) - v(xlad.cb2)
let c4 = v(xlad.ca4) - v(xlad.cb4)
let c6 = v(xlad.ca6) - v(xlad.cb6)
let c8 = v(CBA) - v(CBB)
let f0 = v(A0) - v(B0)
let f32 = v(A32) - v(B32)
wrdata step_nodes.txt h hcm l lcm c2 c4 c6 c8 f0 f32
.endc
.end
