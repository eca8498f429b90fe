SALFA model front end: thresholds and T/H figures for the model
* ------------------------------------------------------------------------------
* model_front.sp  front-end thresholds and T/H figures, clock stopped
* ------------------------------------------------------------------------------
* scripts/model_bench.py runs this deck under the corner's header and reads
* front_params.txt and front_out.txt (scripts/model_front.py).
.param vspan = 0.46
.param tr0 = 215n
.param tramp = 92n
.param tstep = {tr0 + 2*tramp + 3n}
.param vstep = 0.01
.param trise = 1p
.param fclk = 2e9
.param tedge = 30p
.param tfall0 = {tstep + 5n}
.param thold = 200p
.param fsin = {fclk/2}
.param vsine = 0.1
.param tsin = {tfall0 + tedge/2 + 40p - 1/fsin}
.param tstop = {tfall0 + 2/fclk + thold + 50p}
* droop holds at +-vdroop, clear of the ramps (from tr0-10n)
.param vdroop = 0.15
.param tdroop1 = 190n
.param tdroop2 = {tdroop1 + 4n}
.param tlow = 600p

* ---- supplies, reference and trim (reset code 8)
.include $ROOT/benches/power_up.inc
Vt3 T3S 0 pwl(0 0 {tsup} {vdd_logic})
Rt3 T3S TRIM3 200
Rt2 TRIM2 0 200
Rt1 TRIM1 0 200
Rt0 TRIM0 0 200

* ---- input, CM VCC-0.45 V, 50 ohm a side
* The source is the sum of four parts: +vdroop and then -vdroop held through
* the two droop holds, one ramp up and one down through every threshold
* (5 mV/ns), a 10 mV step at mid-scale for the track bandwidth, and a 1 GHz
* sine that crosses zero 40 ps after each falling edge.
Vcm VCM 0 pwl(0 0 {tsup} {vdd-0.45})
Vdroop ND VCM pwl(0 0 {tdroop1-3n} 0 {tdroop1-2n} {vdroop/2} {tdroop1+1n} {vdroop/2}
+ {tdroop1+2n} {-vdroop/2} {tdroop2+1n} {-vdroop/2} {tdroop2+2n} 0)
Vramp NR ND pwl(0 0 {tr0-10n} 0 {tr0-5n} {-vspan/4} {tr0} {-vspan/4}
+ {tr0+tramp} {vspan/4} {tr0+2*tramp} {-vspan/4} {tr0+2*tramp+2n} 0)
Vstp NS NR pulse(0 {vstep/2} {tstep} {trise} {trise} 3n 1)
Vsin NP1 NS sin(0 {vsine/2} {fsin} {tsin} 0 0)
Edn NN1 VCM VCM NP1 1
Rip NP1 VINP 50
Rin NN1 VINN 50

* ---- clock: high (T/H tracks) but for the two droop holds, tlow long, and
* the three falling edges from tfall0
Vckm CKM 0 pwl(0 0 {tsup} {vdd-0.3})
Vckhp CKHP CKM pwl(0 0 {tdroop1} 0 {tdroop1+tedge} -0.2 {tdroop1+tlow} -0.2 {tdroop1+tlow+tedge} 0
+ {tdroop2} 0 {tdroop2+tedge} -0.2 {tdroop2+tlow} -0.2 {tdroop2+tlow+tedge} 0)
Eckhn CKHN CKM CKM CKHP 1
Vckp CKPS CKHP dc 0.1 pulse(0.1 -0.1 {tfall0} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Vckn CKNS CKHN dc -0.1 pulse(-0.1 0.1 {tfall0} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Rckp CKPS CLKP 50
Rckn CKNS CLKN 50

* ---- time-step limits
* 1 ps for 0.1 ns after the step (benches/tha.sp: left to the truncation
* error, the solver stepped up to 23 ps through the response). Every corner
* of a pulse is a breakpoint, and each costs about three time points: this
* one has no flat parts, one corner a picosecond.
Vtstep TSTEPB 0 pulse(0 1m {tstep} 1p 1p 0 2p 50)
Rtstep TSTEPB 0 1k
* a breakpoint at the sine's start, which sets none itself (benches/adc.sp);
* the clocked end is left to the truncation error and the clock's corners,
* and so are the droop holds: a 10 ps bound through their reading windows
* moved droop_per_ns by 0.3 % at typ and cost 1100 time points, against the
* 320 that the two holds take without it.
Vtick TICK 0 pulse(0 1m {tsin} 10p 10p 0 1)
Rtick TICK 0 1k

* ---- front end: bias, ladder current, clock buffer, T/H, ladder, comparators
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

* ---- loads: top-level clock wires, the encoder's three gate inputs a comparator output
XWCKAP CKAP 0 cparasitic c=60f
XWCKAN CKAN 0 cparasitic c=60f
XWCKBP CKBP 0 cparasitic c=60f
XWCKBN CKBN 0 cparasitic c=60f
XWCKFP CKFP 0 cparasitic c=20f
XWCKFN CKFN 0 cparasitic c=20f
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

.options method=gear reltol=1e-4 klu
.save v(VINP) v(VINN) v(NP1) v(NN1) v(LA) v(LB) v(xc1.pp) v(xc1.pn) v(xc2.pp) v(xc2.pn) v(xc3.pp) v(xc3.pn) v(xc4.pp) v(xc4.pn) v(xc5.pp) v(xc5.pn) v(xc6.pp) v(xc6.pn) v(xc7.pp) v(xc7.pn) v(xc8.pp) v(xc8.pn) v(xc9.pp) v(xc9.pn) v(xc10.pp) v(xc10.pn) v(xc11.pp) v(xc11.pn) v(xc12.pp) v(xc12.pn) v(xc13.pp) v(xc13.pn) v(xc14.pp) v(xc14.pn) v(xc15.pp) v(xc15.pn) v(xc16.pp) v(xc16.pn) v(xc17.pp) v(xc17.pn) v(xc18.pp) v(xc18.pn) v(xc19.pp) v(xc19.pn) v(xc20.pp) v(xc20.pn) v(xc21.pp) v(xc21.pn) v(xc22.pp) v(xc22.pn) v(xc23.pp) v(xc23.pn) v(xc24.pp) v(xc24.pn) v(xc25.pp) v(xc25.pn) v(xc26.pp) v(xc26.pn) v(xc27.pp) v(xc27.pn) v(xc28.pp) v(xc28.pn) v(xc29.pp) v(xc29.pn) v(xc30.pp) v(xc30.pn) v(xc31.pp) v(xc31.pn)
.csparam c_tstep = {tstep}
.csparam c_vstep = {vstep}
.csparam c_trise = {trise}
.csparam c_tr0 = {tr0}
.csparam c_tramp = {tramp}
.csparam c_tfall0 = {tfall0}
.csparam c_fclk = {fclk}
.csparam c_thold = {thold}
.csparam c_tedge = {tedge}
.csparam c_tstop = {tstop}
.csparam c_vdroop = {vdroop}
.csparam c_tdroop1 = {tdroop1}
.csparam c_tdroop2 = {tdroop2}
.csparam c_tlow = {tlow}
.control
* the run's parameters, written before any analysis (no scale vector)
wrdata front_params.txt c_tstep c_vstep c_trise c_tr0 c_tramp c_tfall0 c_fclk c_thold c_tedge c_vdroop c_tdroop1 c_tdroop2 c_tlow
tran 10p $&c_tstop 0 1n uic
let vpin = v(VINP) - v(VINN)
let vsrc = v(NP1) - v(NN1)
let dout = v(LA) - v(LB)
let d1 = v(xc1.pp) - v(xc1.pn)
let d2 = v(xc2.pp) - v(xc2.pn)
let d3 = v(xc3.pp) - v(xc3.pn)
let d4 = v(xc4.pp) - v(xc4.pn)
let d5 = v(xc5.pp) - v(xc5.pn)
let d6 = v(xc6.pp) - v(xc6.pn)
let d7 = v(xc7.pp) - v(xc7.pn)
let d8 = v(xc8.pp) - v(xc8.pn)
let d9 = v(xc9.pp) - v(xc9.pn)
let d10 = v(xc10.pp) - v(xc10.pn)
let d11 = v(xc11.pp) - v(xc11.pn)
let d12 = v(xc12.pp) - v(xc12.pn)
let d13 = v(xc13.pp) - v(xc13.pn)
let d14 = v(xc14.pp) - v(xc14.pn)
let d15 = v(xc15.pp) - v(xc15.pn)
let d16 = v(xc16.pp) - v(xc16.pn)
let d17 = v(xc17.pp) - v(xc17.pn)
let d18 = v(xc18.pp) - v(xc18.pn)
let d19 = v(xc19.pp) - v(xc19.pn)
let d20 = v(xc20.pp) - v(xc20.pn)
let d21 = v(xc21.pp) - v(xc21.pn)
let d22 = v(xc22.pp) - v(xc22.pn)
let d23 = v(xc23.pp) - v(xc23.pn)
let d24 = v(xc24.pp) - v(xc24.pn)
let d25 = v(xc25.pp) - v(xc25.pn)
let d26 = v(xc26.pp) - v(xc26.pn)
let d27 = v(xc27.pp) - v(xc27.pn)
let d28 = v(xc28.pp) - v(xc28.pn)
let d29 = v(xc29.pp) - v(xc29.pn)
let d30 = v(xc30.pp) - v(xc30.pn)
let d31 = v(xc31.pp) - v(xc31.pn)
wrdata front_out.txt vpin vsrc dout d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
.endc
.end
