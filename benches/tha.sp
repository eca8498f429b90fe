SALFA tha: track-and-hold with its clock, bias and ladder load
* The T/H (cells/tha.spice) driven from 50 ohm a side, clocked by clkbuf from
* the CLK pins, biased by bias and ladder_isrc, loaded by the ladder as in the
* converter (the fine taps carry 40 fF each, a fair equivalent of the 31
* comparators' inputs; the followers stand between them and the T/H).
* Figures:
*   gain           small-signal gain in track at 100 MHz, VINP-VINN to LA-LB,
*                  clock static high (this deck, ac analysis)
*   bw_ghz         -3 dB bandwidth in track, clock static high (this deck)
*   aperture_ps    CLK-pin falling edge (50 %) to the effective sampling
*                  instant, from a 64-sample coherent sine (scripts/tha_post.py)
*   thd_db         harmonics 2-5 of the held samples at 968.75 MHz, 2 GS/s
*   gain_ac        held amplitude over input amplitude at 968.75 MHz
* (ngspice's DC sweep of the whole bias and T/H fails to start: the
* operating point comes from the pseudo-transient, which .dc does not use.)
.param fclk = 2e9
.param tedge = 30p
.param tfall0 = {0.5/fclk}
.param nwarm = 4
.param nsamp = 64
.param tfirst = {tfall0 + nwarm/fclk + tedge/2}
.param thold = 200p
.param fin = {31/64*fclk}
.param amp = 0.17825
.param tstop = {tfirst + nsamp/fclk + 0.3n}

Vcc VCC 0 {vdd}
Vdl VDDL 0 {vdd_logic}
Vref VREFS 0 1.2
Rref VREFS VREF 1k
Vt3 T3S 0 {vdd_logic}
Rt3 T3S TRIM3 200
Rt2 TRIM2 0 200
Rt1 TRIM1 0 200
Rt0 TRIM0 0 200
* input: CM VCC-0.45 V; AC (ac analysis) and sine (transient), 50 ohm a side
Vcm VCM 0 {vdd-0.45}
Vdp VCM NP1 dc 0
Edn NN1 VCM VCM NP1 1
Vsp VIPS NP1 dc 0 ac 0.5 sin(0 {amp/2} {fin} 0 0 0)
Vsn VINS NN1 dc 0 ac -0.5 sin(0 {-amp/2} {fin} 0 0 0)
Rip VIPS VINP 50
Rin VINS VINN 50
* clock: starts high (track); static high for op, dc and ac
Vckp CKPS 0 dc {vdd-0.2} pulse({vdd-0.2} {vdd-0.4} {tfall0} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Vckn CKNS 0 dc {vdd-0.4} pulse({vdd-0.4} {vdd-0.2} {tfall0} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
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

* bias lines: a hint for the operating point (without it the ac analysis's
* operating point landed elsewhere: doc/failures.md)
.nodeset v(VBN)=0.45 v(VBNH)=0.9 v(VCAS)={vdd-0.35} v(ILREF)={vdd-1.0}
.options method=gear reltol=1e-3
.save v(LA) v(LB) v(VINP) v(VINN) v(A16) v(B16)
.csparam c_fclk = {fclk}
.csparam c_tfirst = {tfirst}
.csparam c_thold = {thold}
.csparam c_nsamp = {nsamp}
.csparam c_amp = {amp}
.csparam c_tstop = {tstop}
.control
* the operating point by ngspice's pseudo-transient alone: plain Newton, gmin
* and source stepping failed on the whole bias and T/H (doc/failures.md)
optran 0 0 0 2n 2u 0
* the run's parameters, written before any analysis (no scale vector)
wrdata tha_params.txt c_fclk c_tfirst c_thold c_nsamp c_amp
* ---- small-signal bandwidth in track
ac dec 40 1e8 1e11
let h = db(v(LA) - v(LB))
meas ac h0 find h at=1e8
let gain = 10^(h0/20)
print gain
let hn = h - h0
meas ac f3db when hn=-3 fall=1
let bw_ghz = f3db/1e9
print bw_ghz
* ---- coherent sine, clocked
tran 10p $&c_tstop
let dho = v(LA) - v(LB)
let dhi = v(VINP) - v(VINN)
wrdata tha_out.txt dho dhi
.endc
.end
