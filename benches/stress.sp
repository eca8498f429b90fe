SALFA stress: supply ramp, then a slow sweep through 2x full scale, clocked
* Whole converter on transistors. VCC ramps from 0 to {vdd} in 10 ns (VDDL
* with it) with the input already at -2x full scale (-400 mV differential,
* the absolute maximum) and the clock stopped high; the bias loops settle in
* about 0.25 us (startup bench), so the clock starts at tlo - 2.75 ns, with
* tlo = 300 ns. The input sits at -2x full scale until tlo + 4 ns, sweeps
* slowly to +400 mV over 28 ns, and sits there for 4 ns, with the clock
* running at 2 GS/s (design review DR-9: the Vce peak is in the slow
* passage, not at a static overrange). Figures:
*   vce_max_v        largest Vce of any npn13G2 over the whole run
*                    (benches/vce_probe.inc, from scripts/gen_vce_probe.py)
*   overrange_errors output words at the two 2x-overrange plateaus other
*                    than code 0 and code 31 (DR-4), 6 strobes each
*                    (scripts/stress_post.py)
* {trim} sets the TRIM pins (review case: the stress runs at TRIM = 15 too).
.param trim = 8
.param fclk = 2e9
.param tedge = 30p
.param tramp = 10n
.param tlo = 300n
.param tsweep = 28n
.param thi = 4n
.param vmax = 0.4
.param tstop = {tlo + 4n + tsweep + thi}
.include $ROOT/cells/salfa_adc.spice

Vcc VCC 0 pwl(0 0 {tramp} {vdd})
Vdl VDDL 0 pwl(0 0 {tramp} {vdd_logic})
Vref VREFS 0 1.2
Rref VREFS VREF 1k
* TRIM pins from 1.2 V CMOS drivers, bit b of {trim}
Vt3 T3S 0 pwl(0 0 {tramp} {vdd_logic*(floor(trim/8) - 2*floor(trim/16))})
Vt2 T2S 0 pwl(0 0 {tramp} {vdd_logic*(floor(trim/4) - 2*floor(trim/8))})
Vt1 T1S 0 pwl(0 0 {tramp} {vdd_logic*(floor(trim/2) - 2*floor(trim/4))})
Vt0 T0S 0 pwl(0 0 {tramp} {vdd_logic*(trim - 2*floor(trim/2))})
Rt3 T3S TRIM3 200
Rt2 T2S TRIM2 200
Rt1 T1S TRIM1 200
Rt0 T0S TRIM0 200
* input: CM follows the supply at VCC-0.45 V; differential -vmax .. +vmax
Vip VIPS 0 pwl(0 0 {tramp} {vdd-0.45-vmax/2} {tlo+4n} {vdd-0.45-vmax/2} {tlo+4n+tsweep} {vdd-0.45+vmax/2} {tstop} {vdd-0.45+vmax/2})
Vin VINS 0 pwl(0 0 {tramp} {vdd-0.45+vmax/2} {tlo+4n} {vdd-0.45+vmax/2} {tlo+4n+tsweep} {vdd-0.45-vmax/2} {tstop} {vdd-0.45-vmax/2})
Rip VIPS VINP 50
Rin VINS VINN 50
* clock: CML around VCC-0.3 V following the ramp, stopped high until tlo - 2.75 ns (rising edges then fall on tlo + k/fclk)
Vckp CKPS CKM pulse(0.1 -0.1 {tlo-2.75n} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Vckn CKNS CKM pulse(-0.1 0.1 {tlo-2.75n} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Vckm CKM 0 pwl(0 0 {tramp} {vdd-0.3})
* time-step limit of 10 ps while clocked (breakpoints on a dummy node, 2.5 ps
* off the clock's 5 ps grid of breakpoints, so that none nearly coincide);
* the power-up before it runs with steps up to 1 ns
Vtick TICK 0 pulse(0 1m {tlo-5n+2.5p} 10p 10p 0 20p)
Rtick TICK 0 1k
Rckp CKPS CLKP 50
Rckn CKNS CLKN 50
XADC VCC VDDL 0 VINP VINN CLKP CLKN VREF TRIM0 TRIM1 TRIM2 TRIM3
+ DP0 DN0 DP1 DN1 DP2 DN2 DP3 DN3 DP4 DN4 salfa_adc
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

* reltol 1e-4: at 1e-3 the run stopped ("timestep too small") soon after the
* clock started (doc/failures.md)
* KLU: the whole macro's matrix (about 24,000 equations) factors several times
* faster than with the default sparse solver
.options method=gear reltol=1e-4 klu
.save v(DP0) v(DN0) v(DP1) v(DN1) v(DP2) v(DN2) v(DP3) v(DN3) v(DP4) v(DN4)
.csparam c_fclk = {fclk}
.csparam c_tlo = {tlo}
.csparam c_tsweep = {tsweep}
.csparam c_thi = {thi}
.csparam c_tstop = {tstop}
.control
* the run's parameters, written before any analysis (no scale vector)
wrdata stress_params.txt c_fclk c_tlo c_tsweep c_thi
tran 10p $&c_tstop 0 1n uic
let d0 = v(DP0) - v(DN0)
let d1 = v(DP1) - v(DN1)
let d2 = v(DP2) - v(DN2)
let d3 = v(DP3) - v(DN3)
let d4 = v(DP4) - v(DN4)
wrdata stress_out.txt d0 d1 d2 d3 d4
.endc
.include $ROOT/benches/vce_probe.inc
.end
