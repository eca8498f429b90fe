SALFA noise: input-referred noise estimate of the T/H in track, ladder and preamp
* ------------------------------------------------------------------------------
* noise.sp  input-referred noise estimate from .noise
* ------------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the clocked circuit's noise is
* estimated with the T/H held in track. The noise at comparator 16's preamp
* output, integrated from 1 MHz to 200 GHz, is referred to the differential
* input through the path's gain at 1 MHz (the input-referred density of
* .noise is not used, because it divides by a gain that falls to zero). The held sample carries the track-mode noise
* of the input pair and followers, and the output amplifier, ladder and preamp
* add theirs, so this is an estimate of the noise at the latch edge.
* The bias lines, the T/H clock and the ladder current come from bench sources
* at their levels, because the whole front end has no operating point that
* converges. The other taps carry 40 fF each, as in the tha bench. Sparse
* solver, because KLU breaks .noise.

* ---- supplies and bias lines -------------------------------------------------
VCC    VCC    0      {vdd}
IBN    VCC    VBN    100u
XMBN   VBN    VBN    0 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=21u pd=21u
IBH    VCC    VBNH   100u
XMBH   VBNH   VBNH   0 0 sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=21u pd=21u
VCS    VCC    VCASS  0.35
RCS    VCASS  VCAS   20

* ---- input: mid-scale, 50 ohm a side, one differential source ----------------
VCM    VCC    ICM    0.45
Vd     VIPS   ICM    dc 0 ac 1
Rip    VIPS   VINP   50
Rin    ICM    VINN   50

* ---- T/H clock held in track, L3 levels --------------------------------------
VTHP   VCC    THPS   1.05
VTHN   VCC    THNS   1.35
RTHP   THPS   THP    100
RTHN   THNS   THN    100

* ---- latch clock held high, L2 levels ----------------------------------------
VCKP   VCC    CKPS   0
VCKN   VCC    CKNS   0.3
RCKP   CKPS   CKPB   50
RCKN   CKNS   CKNB   50
XQFP   VCC    CKPB   CKAP 0 npn13G2 Nx=2
XQFN   VCC    CKNB   CKAN 0 npn13G2 Nx=2
IFP    CKAP   0      1m
IFN    CKAN   0      1m

* ---- ladder current at the reset code ----------------------------------------
ICBA   CBA    0      1m
ICBB   CBB    0      1m
IA0    VCC    A0     0.5m
IB0    VCC    B0     0.5m
IA32   A32    0      0.5m
IB32   B32    0      0.5m

* ---- front end ---------------------------------------------------------------
XTHA VCC 0 VINP VINN THP THN LA LB VBN VBNH VCAS tha
XLAD VCC 0 LA LB CBA CBB
+ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 A16
+ A17 A18 A19 A20 A21 A22 A23 A24 A25 A26 A27 A28 A29 A30 A31 A32
+ B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B16
+ B17 B18 B19 B20 B21 B22 B23 B24 B25 B26 B27 B28 B29 B30 B31 B32 VBNH ladder
XC16 VCC 0 A16 B16 CKAP CKAN T16P T16N VBN VCAS comparator
CT16P  T16P   0      15f
CT16N  T16N   0      15f

* ---- tap loads ---------------------------------------------------------------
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

.options reltol=1e-4
.control
op
let vth_mv = 1000 * (v(THP) - v(THN))
let hold_cm_v = (v(xtha.ha) + v(xtha.hb)) / 2
print vth_mv hold_cm_v
ac dec 10 1e6 1e9
let gain_path = abs(v(xc16.pp, xc16.pn))
let path_gain = gain_path[0]
print path_gain
noise v(xc16.pp, xc16.pn) vd dec 20 1e6 200e9
setplot noise2
let noise_out_uv = onoise_total * 1e6
let noise_in_uv = noise_out_uv / ac1.path_gain
print noise_out_uv noise_in_uv
.endc
.end
