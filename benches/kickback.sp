SALFA kickback: ladder taps under a running clock, against the stopped clock
* ------------------------------------------------------------------------------
* kickback.sp  ladder taps under a running clock
* ------------------------------------------------------------------------------
* Input stage, T/H, buffered ladder and the 31 comparators on transistors
* (with bias, ladder_isrc and clkbuf), DC input, clock running at 2 GS/s.
* Figure tap_error_mv (scripts/kickback_post.py): the largest deviation, over
* every single tap A0..A32, B0..B32 and the counted latch edges, from its DC
* value, 100 ps after the latch edge (CLK pin rising, 50 %). The worst
* differential pair A_k - B_(32-k), which comparator k compares, is printed
* beside it as tap_error_pair_mv. For the record the post script also splits
* the error into clocked offset and transient, and reads LA and LB
* (kick_top.txt), which every tap follows, the same way.
* DC value: the taps 1 ns before the first clock edge, with the same input
* and the clock stopped (high): the macro powers up from 0 V (supplies and
* common modes ramp in 10 ns, benches/power_up.inc; transient from zero: uic)
* and its bias settles until tpu = 500 ns, when the clock starts. Comparator
* outputs carry 15 fF each, the encoder's three gate inputs.
.param fclk = 2e9
.param tedge = 30p
.param tpu = 500n
.param tfall0 = {tpu + 0.5/fclk}
.param nwarm = 3
.param ncount = 4
.param tafter = 100p
.param vdc = 0.04375
.param tstop = {tfall0 + (nwarm + ncount + 1)/fclk}

.include $ROOT/benches/power_up.inc
Vt3 T3S 0 pwl(0 0 {tsup} {vdd_logic})
Rt3 T3S TRIM3 200
Rt2 TRIM2 0 200
Rt1 TRIM1 0 200
Rt0 TRIM0 0 200
* DC input of 3.5 LSB, CM VCC-0.45 V, 50 ohm a side
Vip VIPS 0 pwl(0 0 {tsup} {vdd-0.45+vdc/2})
Vin VINS 0 pwl(0 0 {tsup} {vdd-0.45-vdc/2})
Rip VIPS VINP 50
Rin VINS VINN 50
Vckm CKM 0 pwl(0 0 {tsup} {vdd-0.3})
Vckp CKPS CKM dc 0.1 pulse(0.1 -0.1 {tfall0} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Vckn CKNS CKM dc -0.1 pulse(-0.1 0.1 {tfall0} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
* time-step limit of 10 ps while clocked (breakpoints on a dummy node, 2.5 ps
* off the clock's 5 ps grid of breakpoints, so that none nearly coincide)
Vtick TICK 0 pulse(0 1m {tfall0-2n+2.5p} 10p 10p 0 20p)
Rtick TICK 0 1k
Rckp CKPS CLKP 50
Rckn CKNS CLKN 50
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
* wire loads of the top level on the clock lines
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

* reltol 1e-4, as in the stress bench: at 1e-3 whole-macro runs stopped
* ("timestep too small"; doc/failures.md)
* KLU: the whole macro's matrix (about 24,000 equations) factors several times
* faster than with the default sparse solver
.options method=gear reltol=1e-4 klu
.save v(LA) v(LB) v(A0) v(B0) v(A1) v(B1) v(A2) v(B2) v(A3) v(B3) v(A4) v(B4) v(A5) v(B5) v(A6) v(B6) v(A7) v(B7) v(A8) v(B8) v(A9) v(B9) v(A10) v(B10) v(A11) v(B11) v(A12) v(B12) v(A13) v(B13) v(A14) v(B14) v(A15) v(B15) v(A16) v(B16) v(A17) v(B17) v(A18) v(B18) v(A19) v(B19) v(A20) v(B20) v(A21) v(B21) v(A22) v(B22) v(A23) v(B23) v(A24) v(B24) v(A25) v(B25) v(A26) v(B26) v(A27) v(B27) v(A28) v(B28) v(A29) v(B29) v(A30) v(B30) v(A31) v(B31) v(A32) v(B32)
.csparam c_fclk = {fclk}
.csparam c_tfall0 = {tfall0}
.csparam c_tedge = {tedge}
.csparam c_nwarm = {nwarm}
.csparam c_ncount = {ncount}
.csparam c_tafter = {tafter}
.csparam c_tstop = {tstop}
.control
* the run's parameters, written before any analysis (no scale vector)
wrdata kick_params.txt c_fclk c_tfall0 c_tedge c_nwarm c_ncount c_tafter
tran 10p $&c_tstop 0 1n uic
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
let sa0 = v(A0)
let sb0 = v(B0)
let sa1 = v(A1)
let sb1 = v(B1)
let sa2 = v(A2)
let sb2 = v(B2)
let sa3 = v(A3)
let sb3 = v(B3)
let sa4 = v(A4)
let sb4 = v(B4)
let sa5 = v(A5)
let sb5 = v(B5)
let sa6 = v(A6)
let sb6 = v(B6)
let sa7 = v(A7)
let sb7 = v(B7)
let sa8 = v(A8)
let sb8 = v(B8)
let sa9 = v(A9)
let sb9 = v(B9)
let sa10 = v(A10)
let sb10 = v(B10)
let sa11 = v(A11)
let sb11 = v(B11)
let sa12 = v(A12)
let sb12 = v(B12)
let sa13 = v(A13)
let sb13 = v(B13)
let sa14 = v(A14)
let sb14 = v(B14)
let sa15 = v(A15)
let sb15 = v(B15)
let sa16 = v(A16)
let sb16 = v(B16)
let sa17 = v(A17)
let sb17 = v(B17)
let sa18 = v(A18)
let sb18 = v(B18)
let sa19 = v(A19)
let sb19 = v(B19)
let sa20 = v(A20)
let sb20 = v(B20)
let sa21 = v(A21)
let sb21 = v(B21)
let sa22 = v(A22)
let sb22 = v(B22)
let sa23 = v(A23)
let sb23 = v(B23)
let sa24 = v(A24)
let sb24 = v(B24)
let sa25 = v(A25)
let sb25 = v(B25)
let sa26 = v(A26)
let sb26 = v(B26)
let sa27 = v(A27)
let sb27 = v(B27)
let sa28 = v(A28)
let sb28 = v(B28)
let sa29 = v(A29)
let sb29 = v(B29)
let sa30 = v(A30)
let sb30 = v(B30)
let sa31 = v(A31)
let sb31 = v(B31)
let sa32 = v(A32)
let sb32 = v(B32)
wrdata kick_tran.txt k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 k16 k17 k18 k19 k20 k21 k22 k23 k24 k25 k26 k27 k28 k29 k30 k31 sa0 sb0 sa1 sb1 sa2 sb2 sa3 sb3 sa4 sb4 sa5 sb5 sa6 sb6 sa7 sb7 sa8 sb8 sa9 sb9 sa10 sb10 sa11 sb11 sa12 sb12 sa13 sb13 sa14 sb14 sa15 sb15 sa16 sb16 sa17 sb17 sa18 sb18 sa19 sb19 sa20 sb20 sa21 sb21 sa22 sb22 sa23 sb23 sa24 sb24 sa25 sb25 sa26 sb26 sa27 sb27 sa28 sb28 sa29 sb29 sa30 sb30 sa31 sb31 sa32 sb32
wrdata kick_top.txt v(LA) v(LB)
.endc
.end
