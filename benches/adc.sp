SALFA adc: whole converter, 64-sample coherent sine at 31/64 fs, -1 dBFS
* ------------------------------------------------------------------------------
* adc.sp  whole converter, coherent sine, trimmed
* ------------------------------------------------------------------------------
* The input phase is stated once: the sine crosses zero rising at the 50 %
* point of the first counted falling CLK edge plus tap, the typical aperture
* delay from the tha run at typ. It is the same at every corner and is never
* tuned for a figure. scripts/adc_bench.py runs this deck with {trim} set to
* the code the tester's trim finds for the same part at 27 C and 2.5 V.
* Sample n is on DP/DN from the rising edge 1.5 periods after its falling
* edge; scripts/adc_post.py strobes 2 periods plus tstrobe after that edge.
.param fclk = 2e9
.param trim = 8
.param tap = 39.93p
.param tstrobe = 100p
.param nwarm = 6
.param nsamp = 64
.param tper = {1/fclk}
.param tedge = 30p
.param tpu = 500n
.param tfall0 = {tpu + 0.5/fclk}
.param tfirst = {tfall0 + nwarm/fclk + tedge/2}
.param fin = {31/64*fclk}
.param amp = 0.17825
.param ttick = {tfall0 - 2n + 2.5p}
.param tsin = {ttick}
.param phdeg = {-360*fin*(tfirst + tap - tsin)}
.param tstop = {tfirst + (nsamp + 3)/fclk}
.include $ROOT/cells/salfa_adc.spice

.include $ROOT/benches/power_up.inc
* TRIM pins from 1.2 V CMOS drivers (about 200 ohm), bit b of {trim}
Vt3 T3S 0 pwl(0 0 {tsup} {vdd_logic*(floor(trim/8) - 2*floor(trim/16))})
Vt2 T2S 0 pwl(0 0 {tsup} {vdd_logic*(floor(trim/4) - 2*floor(trim/8))})
Vt1 T1S 0 pwl(0 0 {tsup} {vdd_logic*(floor(trim/2) - 2*floor(trim/4))})
Vt0 T0S 0 pwl(0 0 {tsup} {vdd_logic*(trim - 2*floor(trim/2))})
Rt3 T3S TRIM3 200
Rt2 T2S TRIM2 200
Rt1 T1S TRIM1 200
Rt0 T0S TRIM0 200
* input: CM VCC-0.45 V (ramping with VCC), 50 ohm a side, sine at the source
* from tsin, 2 ns before the clock starts. A sine source sets no breakpoint at
* its delay, so it starts on Vtick's: begun inside a 1 ns step, it moved the
* input 0.25 V in one step and the run stopped (doc/failures.md).
Vicm ICM 0 pwl(0 0 {tsup} {vdd-0.45})
Vip VIPS ICM dc 0 sin(0 {amp/2} {fin} {tsin} 0 {phdeg})
Vin VINS ICM dc 0 sin(0 {-amp/2} {fin} {tsin} 0 {phdeg})
Rip VIPS VINP 50
Rin VINS VINN 50
* clock: CM ramping with VCC, high until its first falling edge at tfall0
Vckm CKM 0 pwl(0 0 {tsup} {vdd-0.3})
Vckp CKPS CKM dc 0.1 pulse(0.1 -0.1 {tfall0} {tedge} {tedge} {tper/2-tedge} {tper})
Vckn CKNS CKM dc -0.1 pulse(-0.1 0.1 {tfall0} {tedge} {tedge} {tper/2-tedge} {tper})
* breakpoint at the input's start, 2.5 ps off the clock's 5 ps grid so that no
* two breakpoints nearly coincide. A pulse of zero width sets breakpoints for its
* first period only: the steps while clocked follow the clock edges and the
* truncation error.
Vtick TICK 0 pulse(0 1m {ttick} 10p 10p 0 20p)
Rtick TICK 0 1k
Rckp CKPS CLKP 50
Rckn CKNS CLKN 50
.include $ROOT/benches/test_off.inc
XADC VCC VDDL 0 VINP VINN CLKP CLKN VREF TRIM0 TRIM1 TRIM2 TRIM3
+ DP0 DN0 DP1 DN1 DP2 DN2 DP3 DN3 DP4 DN4 TEST_EN TCK Q0 Q1 Q2 Q3 Q4 QV salfa_adc
* host receiver load on each output
Cdp0 DP0 0 50f
Cdn0 DN0 0 50f
Cdp1 DP1 0 50f
Cdn1 DN1 0 50f
Cdp2 DP2 0 50f
Cdn2 DN2 0 50f
Cdp3 DP3 0 50f
Cdn3 DN3 0 50f
Cdp4 DP4 0 50f
Cdn4 DN4 0 50f

* reltol 1e-4: a run stops when the Newton iterates of one step diverge,
* because an npn13G2 thermal node driven below 0 K returns NaN and ngspice
* retries from that iterate. The tighter tolerance keeps the steps short while
* the latches regenerate; with 2e-4 the slow_cold run and fast_hot sample 1
* still stopped in the clocked stretch (doc/failures.md).
* KLU: the whole macro's matrix (about 24,000 equations) factors several times
* faster than with the default sparse solver
.options method=gear reltol=1e-4 klu
.save v(DP0) v(DN0) v(DP1) v(DN1) v(DP2) v(DN2) v(DP3) v(DN3) v(DP4) v(DN4) i(Vcc) i(Vdl)
.csparam c_fclk = {fclk}
.csparam c_tfirst = {tfirst}
.csparam c_tap = {tap}
.csparam c_tstrobe = {tstrobe}
.csparam c_nsamp = {nsamp}
.csparam c_amp = {amp}
.csparam c_tstop = {tstop}
.csparam c_vdd = {vdd}
.csparam c_vddl = {vdd_logic}
.control
* the run's parameters, written before any analysis (no scale vector)
wrdata adc_params.txt c_fclk c_tfirst c_tap c_tstrobe c_nsamp c_amp
tran 10p $&c_tstop 0 1n uic
let d0 = v(DP0) - v(DN0)
let d1 = v(DP1) - v(DN1)
let d2 = v(DP2) - v(DN2)
let d3 = v(DP3) - v(DN3)
let d4 = v(DP4) - v(DN4)
wrdata adc_out.txt d0 d1 d2 d3 d4
meas tran icc avg i(Vcc) from=$&c_tfirst to=$&c_tstop
meas tran idl avg i(Vdl) from=$&c_tfirst to=$&c_tstop
let power_mw = -(icc*c_vdd + idl*c_vddl)*1000
print power_mw
.endc
.end
