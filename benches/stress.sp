SALFA stress: supply ramp, then slow sweeps through 2x full scale at TRIM 15 and 8, clocked
* ------------------------------------------------------------------------------
* stress.sp  supply ramp, then slow sweeps through 2x full scale
* ------------------------------------------------------------------------------
* VCC ramps from 0 to {vdd} in 10 ns (VDDL with it) with TRIM = 15, the input
* at -2x full scale (-400 mV differential, the absolute maximum) and the
* clock stopped high. The bias loops settle in about 0.25 us (startup bench),
* so the clock starts at tlo - 2.75 ns. The input sits at -2x full scale
* until tlo + 4 ns, sweeps slowly to +2x over tsweep and sits there for thi,
* while clocked (design review DR-9: the Vce peak is in the slow passage, not
* at a static overrange). At trim15_end the TRIM pins step to code 8; after
* tset the input sweeps back to -2x and sits there for thi.
*
* TRIM = 15 comes first because its larger ladder current puts the bottom
* followers lowest, also through the power-up. vce_max_v covers the whole
* run, vce_max_trim15_v the part before trim15_end (benches/vce_probe.inc).
* scripts/stress_post.py reads the codes on the four plateaus.
.param fclk    = 2e9
.param tedge   = 30p
.param tramp   = 10n
.param tlo     = 300n
.param tsweep  = 28n
.param thi     = 4n
.param tset    = 6n
.param vmax    = 0.4
.param tup     = {tlo + 4n}
.param ttop    = {tup + tsweep}
.param tswitch = {ttop + thi}
.param tdown   = {tswitch + tset}
.param tstop   = {tdown + tsweep + thi}
.include $ROOT/cells/salfa_adc.spice

Vcc VCC 0 pwl(0 0 {tramp} {vdd})
Vdl VDDL 0 pwl(0 0 {tramp} {vdd_logic})
Vref VREFS 0 1.2
Rref VREFS VREF 1k
* TRIM pins from 1.2 V CMOS drivers: code 15, then code 8 from tswitch
Vt3 T3S 0 pwl(0 0 {tramp} {vdd_logic})
Vt2 T2S 0 pwl(0 0 {tramp} {vdd_logic} {tswitch} {vdd_logic} {tswitch+100p} 0)
Vt1 T1S 0 pwl(0 0 {tramp} {vdd_logic} {tswitch} {vdd_logic} {tswitch+100p} 0)
Vt0 T0S 0 pwl(0 0 {tramp} {vdd_logic} {tswitch} {vdd_logic} {tswitch+100p} 0)
Rt3 T3S TRIM3 200
Rt2 T2S TRIM2 200
Rt1 T1S TRIM1 200
Rt0 T0S TRIM0 200
* input: CM follows the supply at VCC-0.45 V; differential -vmax, +vmax, -vmax
Vip VIPS 0 pwl(0 0 {tramp} {vdd-0.45-vmax/2} {tup} {vdd-0.45-vmax/2} {ttop} {vdd-0.45+vmax/2}
+ {tdown} {vdd-0.45+vmax/2} {tdown+tsweep} {vdd-0.45-vmax/2} {tstop} {vdd-0.45-vmax/2})
Vin VINS 0 pwl(0 0 {tramp} {vdd-0.45+vmax/2} {tup} {vdd-0.45+vmax/2} {ttop} {vdd-0.45-vmax/2}
+ {tdown} {vdd-0.45-vmax/2} {tdown+tsweep} {vdd-0.45+vmax/2} {tstop} {vdd-0.45+vmax/2})
Rip VIPS VINP 50
Rin VINS VINN 50
* clock: CML around VCC-0.3 V following the ramp, stopped high until tlo - 2.75 ns (rising edges then fall on tlo + k/fclk)
Vckp CKPS CKM pulse(0.1 -0.1 {tlo-2.75n} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Vckn CKNS CKM pulse(-0.1 0.1 {tlo-2.75n} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Vckm CKM 0 pwl(0 0 {tramp} {vdd-0.3})
* breakpoints every 0.25 ns for the first 100 ns: until the ladder current is
* up every tap sits one Vbe below LA/LB and the comparator input devices
* saturate; the kickback and step decks stopped there with 1 ns steps
* (doc/failures.md)
Vpu PU 0 pulse(0 1m 50p 0.25n 0.25n 0.25n 1n 100)
Rpu PU 0 1k
Rckp CKPS CLKP 50
Rckn CKNS CLKN 50
.include $ROOT/benches/test_off.inc
XADC VCC VDDL 0 VINP VINN CLKP CLKN VREF TRIM0 TRIM1 TRIM2 TRIM3
+ DP0 DN0 DP1 DN1 DP2 DN2 DP3 DN3 DP4 DN4 TEST_EN TCK Q0 Q1 Q2 Q3 Q4 QV salfa_adc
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
.csparam c_tswitch = {tswitch}
.csparam c_tset = {tset}
.csparam c_tstop = {tstop}
.control
* the run's parameters, written before any analysis (no scale vector)
wrdata stress_params.txt c_fclk c_tlo c_tsweep c_thi c_tswitch c_tset
tran 10p $&c_tstop 0 1n uic
let d0 = v(DP0) - v(DN0)
let d1 = v(DP1) - v(DN1)
let d2 = v(DP2) - v(DN2)
let d3 = v(DP3) - v(DN3)
let d4 = v(DP4) - v(DN4)
wrdata stress_out.txt d0 d1 d2 d3 d4
let trim15_end = c_tswitch
.endc
.include $ROOT/benches/vce_probe.inc
.end
