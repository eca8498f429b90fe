SALFA tha: track-and-hold with its clock, bias and ladder load
* ------------------------------------------------------------------------------
* tha.sp  T/H with its clock, bias and ladder load
* ------------------------------------------------------------------------------
* The T/H (cells/tha.spice) driven from 50 ohm a side, clocked by clkbuf from
* the CLK pins, biased by bias and ladder_isrc, loaded by the ladder as in the
* converter (the fine taps carry 40 fF each, a fair equivalent of the 31
* comparators' inputs; the followers stand between them and the T/H).
* Figures (scripts/tha_post.py):
*   gain           small-signal gain in track, source EMF (VINP-VINN side) to
*                  LA-LB, clock stopped high: a 10 mV step, settled
*   bw_ghz         -3 dB bandwidth in track from the same step
*   aperture_ps    CLK-pin falling edge (50 %) to the effective sampling
*                  instant, from a 64-sample coherent sine (scripts/tha_post.py)
*   thd_db         harmonics 2-5 of the held samples at 968.75 MHz, 2 GS/s
*   gain_ac        held amplitude over input amplitude at 968.75 MHz
* Start: the macro powers up from 0 V (supplies and common modes ramp in
* 10 ns, transient from zero with uic) with the clock stopped high, and its
* bias settles for tpu before the clock starts. No analysis needs an
* operating point: at fast_hot every pseudo-transient operating point from
* 0 V stopped in the npn13G2 self-heating NaN (doc/failures.md), so the
* track bandwidth comes from a step in this transient, not from an ac run.
.param fclk = 2e9
.param tedge = 30p
.param tpu = 500n
.param tfall0 = {tpu + 0.5/fclk}
.param nwarm = 4
.param nsamp = 64
.param tfirst = {tfall0 + nwarm/fclk + tedge/2}
.param thold = 200p
.param fin = {31/64*fclk}
.param amp = 0.17825
.param ttick = {tfall0 - 2n + 2.5p}
.param tstep = {tpu - 7n}
.param vstep = 0.01
.param trise = 1p
.param tstop = {tfirst + nsamp/fclk + 0.3n}

Vcc VCC 0 pwl(0 0 10n {vdd})
Vdl VDDL 0 pwl(0 0 10n {vdd_logic})
Vref VREFS 0 1.2
Rref VREFS VREF 1k
Vt3 T3S 0 pwl(0 0 10n {vdd_logic})
Rt3 T3S TRIM3 200
Rt2 TRIM2 0 200
Rt1 TRIM1 0 200
Rt0 TRIM0 0 200
* input: CM VCC-0.45 V, 50 ohm a side; the small step (3 ns long, before the
* clock starts), then the sine from ttick
Vcm VCM 0 pwl(0 0 10n {vdd-0.45})
Vdp VCM NP1 pulse(0 {-vstep/2} {tstep} {trise} {trise} 3n 1)
Edn NN1 VCM VCM NP1 1
Vsp VIPS NP1 sin(0 {amp/2} {fin} {ttick} 0 0)
Vsn VINS NN1 sin(0 {-amp/2} {fin} {ttick} 0 0)
Rip VIPS VINP 50
Rin VINS VINN 50
* clock: CM ramping with VCC, high (track) until tfall0
Vckm CKM 0 pwl(0 0 10n {vdd-0.3})
Vckp CKPS CKM dc 0.1 pulse(0.1 -0.1 {tfall0} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Vckn CKNS CKM dc -0.1 pulse(-0.1 0.1 {tfall0} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
* breakpoint at the sine's start, 2.5 ps off the clock's 5 ps grid
Vtick TICK 0 pulse(0 1m {ttick} 10p 10p 0 20p)
Rtick TICK 0 1k
* time steps of 1 ps at most for 0.5 ns after the small step: left to the
* truncation error, the solver stepped up to 23 ps through the response
Vtstep TSTEPB 0 pulse(0 1m {tstep} 0.4p 0.4p 0.2p 1p 500)
Rtstep TSTEPB 0 1k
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
* comparator input load equivalent, 40 fF a fine tap
CA1 A1 0 40f
CA2 A2 0 40f
CA3 A3 0 40f
CA4 A4 0 40f
CA5 A5 0 40f
CA6 A6 0 40f
CA7 A7 0 40f
CA8 A8 0 40f
CA9 A9 0 40f
CA10 A10 0 40f
CA11 A11 0 40f
CA12 A12 0 40f
CA13 A13 0 40f
CA14 A14 0 40f
CA15 A15 0 40f
CA16 A16 0 40f
CA17 A17 0 40f
CA18 A18 0 40f
CA19 A19 0 40f
CA20 A20 0 40f
CA21 A21 0 40f
CA22 A22 0 40f
CA23 A23 0 40f
CA24 A24 0 40f
CA25 A25 0 40f
CA26 A26 0 40f
CA27 A27 0 40f
CA28 A28 0 40f
CA29 A29 0 40f
CA30 A30 0 40f
CA31 A31 0 40f
CB1 B1 0 40f
CB2 B2 0 40f
CB3 B3 0 40f
CB4 B4 0 40f
CB5 B5 0 40f
CB6 B6 0 40f
CB7 B7 0 40f
CB8 B8 0 40f
CB9 B9 0 40f
CB10 B10 0 40f
CB11 B11 0 40f
CB12 B12 0 40f
CB13 B13 0 40f
CB14 B14 0 40f
CB15 B15 0 40f
CB16 B16 0 40f
CB17 B17 0 40f
CB18 B18 0 40f
CB19 B19 0 40f
CB20 B20 0 40f
CB21 B21 0 40f
CB22 B22 0 40f
CB23 B23 0 40f
CB24 B24 0 40f
CB25 B25 0 40f
CB26 B26 0 40f
CB27 B27 0 40f
CB28 B28 0 40f
CB29 B29 0 40f
CB30 B30 0 40f
CB31 B31 0 40f

.options method=gear reltol=1e-4
.save v(LA) v(LB) v(VINP) v(VINN) v(A16) v(B16)
.csparam c_fclk = {fclk}
.csparam c_tfirst = {tfirst}
.csparam c_thold = {thold}
.csparam c_nsamp = {nsamp}
.csparam c_amp = {amp}
.csparam c_tstop = {tstop}
.csparam c_tstep = {tstep}
.csparam c_vstep = {vstep}
.csparam c_trise = {trise}
.control
* the run's parameters, written before any analysis (no scale vector)
wrdata tha_params.txt c_fclk c_tfirst c_thold c_nsamp c_amp c_tstep c_vstep c_trise
tran 10p $&c_tstop 0 1n uic
let dho = v(LA) - v(LB)
let dhi = v(VINP) - v(VINN)
wrdata tha_out.txt dho dhi
.endc
.end
