# Design failures

Each failure met while building SALFA: what failed, its cause, its fix. All
runs are schematic simulations with `signoff sim` unless a line says it was
found by hand analysis of the levels before simulation.

## Track-and-hold and ladder

- **Held output settled with a tau near 100 ps** (dev run of tha, ladder and
  clkbuf, typ). Cause: the coarse array of 8 x 4R (50 ohm) at IL, with about
  50 fF of follower bases and wire on each tap, is itself a plain ladder
  (Elmore delay 36 x 50 ohm x 50 fF = 90 ps), and RL = 150 ohm drove its
  0.5 pF. Fix: coarse segments of 2R at 2·IL (the same 25 mV a segment) and
  RL = 75 ohm at 4 mA a side; the held output now flattens within the hold
  phase.
- **A pMOS source of the coarse current at LA had no headroom** (hand
  analysis): LA sits 0.3 V below VCC and rises to VCC-0.1 V at 2x overrange.
  Fix: RL carries the coarse current too (LA at VCC-0.375 V), and the coarse
  current is 2·IL rather than 4·IL, so that the comparators' common mode
  stays at 1.1 V or more at 2.375 V and 0 C.
- **Hold switch Vce 1.8 V** (hand analysis): QSH's collector, the input pair
  load, reaches VCC-0.1 V at 2x overrange while its emitter sits near
  VCC-1.9 V. Fix: common-base cascode QC with its base at VCC-0.6 V.
- **Bottom ladder followers' Vce about 1.58 V** (hand analysis, the second
  review's case 3): the lowest fine tap falls to about VCC-1.6 V at 2x
  overrange. Fix: follower collectors on VCF = VCC-0.22 V through a 16.7 ohm
  rppd shared by the 18 followers.

- **Converter gain 0.82 near Nyquist, 44 code errors at typ** (adc bench,
  typ; step bench, typ and slow_cold, hold_error_mv 31.4 and 37.1 mV).
  Stage by stage on the step bench (fraction of the input at the latch
  edge, typ): hold nodes 0.989, LA-LB 0.917, coarse tap 4 0.842, coarse
  bottom CBA 0.775, fine ends A0 and A32 0.897 and 0.760. Cause, from an ac
  analysis at typ with the clock stopped in track: the coarse taps CA1 to
  CA7 carry 41 to 43 fF each, as estimated, but the coarse bottom CBA
  carried 528 fF, mostly the drain of the 960u/2u hv cascode in
  ladder_isrc that sinks the coarse current. The whole 0.78 pF below LA was
  charged through RL = 75 ohm (LA 49 ps, CA4 124 ps and CBA 184 ps behind
  the hold node), which looked like a 145 ps pole with 220 fF a tap. The
  hold capacitor of 150 fF drooped 3 % in 215 ps under the output pair's
  signal base current. Fix: short output cascodes in ladder_isrc (l=0.5u,
  same W/L, CBA now 180-190 fF), Ch 600 fF, output pair at 6.5 mA a side
  with RL = 50 ohm and RE2 = 90.6 ohm (static path gain 1.00 at typ).
  Result: hold_error_mv 2.84 (typ), 2.91 (slow_cold), 1.59 mV (fast_hot),
  and 0 code errors at typ (adc bench).
- **isrc output match 0.29 %** (isrc bench, typ) with the short cascodes on
  the old gate line VCN2. Cause: the short cascodes' Vgs moved the mains'
  Vds away from the diode's. Fix: a gate line VCN3 of its own from a short
  18u diode, match 0.12 to 0.16 %. IL at code 8 stays 0.3 to 1 % high, a
  full-scale offset that the trim removes.
- **Two common-mode fixes for the return to track made the taps worse**
  (kickback bench, typ). Cross-coupled capacitors E3A to LB and E3B to LA
  cut LA's common-mode swing from 64 to 52 mV but raised the tap error from
  6.19 to 6.69 mV. Capacitors from THP to HA and HB cut it to 36 mV but
  raised the tap error to 7.54 mV. Neither was kept.

## Operating point and start

- **The whole macro's operating point failed** (tha bench, typ: "Transient op
  failed, timestep too small", every node NaN). Cause: Newton, gmin and
  source stepping, and ngspice's pseudo-transient operating point (optran),
  start every node at 0 V with the supplies at full value; bases hanging on
  resistors to VCC (emitter-follower bases, the bias cell's level-shift
  followers XFR and XFA, the cascode bases, which a 5 pF capacitor tied to
  VCC) then see up to 2.5 V of Vbe at once, and the npn13G2 self-heating
  node went to NaN ("temperature limiting function received NaN"). Nodesets,
  gmin, rshunt and supply ramping inside optran did not help for every
  bench; optran alone passed on some decks and failed on others. Fix: the
  clocked benches (adc, kickback, stress, trim) power the macro up from 0 V
  (supplies and common modes ramp in 10 ns, transient from zero with uic)
  and let the bias settle 0.5 us with the clock stopped, as the startup
  bench shows it does (about 0.25 us); the tha bench, which needs an
  operating point for its ac analysis, keeps optran with a nodeset on the
  bias lines. The encoder's reference capacitor now goes to GND. (The VCAS
  decoupling capacitor went to GND for a while too; that made VCAS lag the
  supply ramp, and the VCAS follower in the bias cell saw 2.04 V of Vce in
  the stress bench at slow_cold, so it is back on VCC.)
- **The ac analysis's operating point landed elsewhere** (tha bench, typ: gain
  0.54 in the ac analysis while the transient showed 0.90 at 968 MHz).
  Cause: the pseudo-transient operating point without a hint settled in
  another state. Fix: a nodeset on the four bias lines.
- **`alter` before `tran` switched optran off** (trim bench): ngspice then
  took the operating point by plain Newton, which failed. Fix: the trim
  bench steps the TRIM pins with pwl sources inside one powered-up
  transient instead.
- **Runs stopped with "timestep too small", ngspice naming the encoder's
  XQS4_CN** (adc typ samples 1-2, slow_cold sample 2, fast_hot samples 1-2,
  trim fast_hot samples 1-2). Earlier attempts (rshunt = 1 Gohm, gmin,
  tighter vntol and abstol, the sparse solver, 0.2 ns and 10 ps step
  limits, keep-alive resistors in the flip-flops) moved the stops but never
  removed them. Cause: the Newton iterates of one time step diverge in a
  CML transistor in soft saturation (base-collector +0.15 to +0.39 V), its
  thermal node moves about 100 K an iteration, the device temperature falls
  below 0 K within a few iterations, and the VBIC temperature function
  returns NaN (the kit's note "temperature limiting function received
  NaN"). ngspice retries a rejected step from the last iterate, not from the
  last good solution, so the NaN stays in every retry down to the smallest
  step. The device named is left over from an earlier failed check, and
  with the encoder and cml2cmos removed the 497 ns stop stayed. The
  triggers found: the input sine began inside a 1 ns step (a sine source
  sets no breakpoint at its start) and moved the input up to 0.25 V in one
  step, diverging in the comparator preamp cascodes; latches regenerating
  from their balanced start with 1 ns steps while the bias comes up (the
  encoder's bit-2 flip-flop at 12.9 ns in the trim run at fast_hot); and
  ordinary switching in the clocked stretch at reltol 2e-4 (a comparator
  master latch at 501.6 ns, the clock buffer's T/H path at 513.8 ns). Fix,
  the same in every run: the adc input starts on a breakpoint, the adc and
  trim decks put breakpoints every 0.5 ns on the first 100 ns, and the adc
  deck runs at reltol 1e-4. All nine adc runs and both trim runs at
  fast_hot then completed. The soft-saturated CML stages remain, so
  taking the preamp cascodes (1 mA in one Nx=1 emitter, internal Vbc
  0.36 V) out of saturation is the circuit follow-up.
- **The zero-width Vtick pulse never limited the steps while clocked**
  (adc, kickback and stress decks). A pulse of zero width sets no
  breakpoints after its first period (a small deck gave 52 time points
  with zero width against 7650 with 1 ps). The steps while clocked follow
  the clock's edges and the truncation error, and the deck comments say so.
  The step bench uses pulses of 10 ps width.
- **The tha bench's operating point fails at fast_hot** (optran from every
  node at 0 V). Cause: the same NaN, in the clock buffer's XQT1 in the
  first steps. 0.1 ns operating-point steps passed fast_hot but failed at
  typ, and a 20 ns supply ramp failed at typ. Still open: the operating
  point must come from a transient power-up.
- **The whole converter's transient stopped at 3.29 ns** ("timestep too
  small", ngspice naming cml2cmos's bit-4 follower, the busiest output at a
  near-Nyquist input), with the divider's speed-up capacitor and without it,
  and with a steady 100 uA sink in the follower too. Change: no followers in
  cml2cmos; the dividers (50 k) hang on DP/DN directly. Later stops named the
  encoder instead (below), so the follower may not have been the cause.

## Comparator

- **Operating point failure at slow_cold, sample 28** (comparator bench):
  self-heating NaN in the bench's clock follower at 0 C, and the deck printed
  offset_mv = 0 from the failed measure. Fix: .nodeset on the bias, clock and
  preamp nodes; offset_mv is printed only when the measure succeeds.
- **Preamp tau 26 ps**: with two master data-pair instances a side, their
  Miller and base-emitter capacitance put about 46 fF on each preamp output.
  Fix: one instance a side (22 fF, 13 ps at typ).
- **L1 swing 0.34 V instead of 0.30 V**: the tails carried about 14 % more
  than the unit current (drains at 0.6-0.8 V against the reference diode's
  0.5 V). Fix: loads sized to the measured current.
- **Transient deck error**: `meas ... find v(qp,qn)` fails in .control ("no
  such vector"). Fix: measure a `let` difference vector.

## Encoder and cml2cmos

- **Re-level buffer Vce about 1.74 V at 0 C** (hand analysis): the off device
  of a pair whose bases are on ROM lines sees 2·Vbe. Fix: npn cascodes with
  bases on the gate reference VR.
- **lv nMOS sinks above 1.2 V** (hand analysis): sinks near VCC-Vbe would see
  Vds of 1.6-1.9 V. Fix: an rppd headroom resistor in series with each gate,
  line and reference sink (Vds 0.5-1.2 V).
- **cml2cmos too slow for the first check**: 41 wrong Q words at slow_cold
  with Q read 400 ps after the edge (latency 380-440 ps). Fix: mirrors
  resized, a speed-up cmim on each divider; Q read at 650 ps (latency now
  290-460 ps).
- **Bench checks**: `compose ... values -1 -1` is read as subtractions, and a
  loop index named `i` read wrong values in ngspice control code. Fix: store
  0/1; rename the index.

## Bias and ladder current source

- **IL loop as an nMOS source follower on Rb could not sink ILREF** (1.12 V at
  slow_cold, below the 1.2 V across Rb). Fix: pMOS output stage into Rb and a
  cascoded copy that sinks ILREF.
- **An `.if` loop-break hook and an `Rparasitic` break element** did not pass
  signoff's netlist handling. Fix: a small rppd stub with m = mfb.
- **A0/B0 sources 4.5 % off the sinks**: one cascode in the A0/B0 reference had
  the wrong width (30 um instead of 180 um). Fixed.
- **Long pMOS cascodes at A0 had no headroom** (match 3 %). Fix: wide
  l=0.5u cascodes and l=1u main devices.
- **Trim steps compressed by 8 %**: the lv nMOS summing mirror ran at a fixed
  Vds while the diode's Vds moved with the code. Fix: the diode cascoded to
  the same Vds.
- **lv nMOS output mirrors in triode at Vds 0.22 V** (output resistance
  330 kohm, match 0.24 % at fast_hot, 3 % gain error). Fix: cascoded hv nMOS
  mirrors for the sum and every output.
- **Uncascoded ILREF sink ran 1.5 % high at fast_hot**. Fix: cascoded diode and
  sink.
- **Plain VBN diode**: a unit tail at Vds 0.3 V carried 93 uA (-7 %). Fix:
  cascoded diode at Vds 0.27 V.
- **VCAS loop phase margin 34 deg with 50 pF on VCAS**. Fix: 5 pF compensation
  and a 200 uA bleed: at least 53 deg from 10 to 100 pF.
- **VCAS start-up slewed for 700 ns at slow_cold** (hv nMOS level-shift
  followers with body effect left the op-amp tail 9 uA). Fix: npn followers
  (455 ns).
- **Ladder current settled in 614 ns at fast_hot**: the cascode gate line
  (about 10 pF) was charged at 31 uA. Fix: a 62.5 uA bias (about 230 ns).

## Figures not met yet (schematic, whole signoff run of this work)

- **code_errors with mismatch: 0 to 30 samples more than 1 LSB off** (adc
  bench, 2 samples a corner), while the nominal typical run has none and
  ENOB is met everywhere (4.61 to 5.01 bit). The adc bench runs at the
  reset trim code, and full scale before trim is off by -2.1 to +3.4 LSB
  over corners and samples (trim bench), so the peaks of the -1 dBFS sine
  land more than 1 LSB off. Next: the trim that the tester applies, and the
  drift below.
- **ladder_settle: 3.7 to 7.1 mV against 1.25 mV** (kickback bench, worst
  single tap, every corner; 9.4 mV slow and hot). Cause: when the T/H
  returns to track, QST sinks its 2.5 mA before Q2 turns back on, so the
  hold nodes' common mode dips about 52 mV, and the output pair turns it
  into a 36 mV spike at LA/LB about 50 ps after the latch edge. The coarse
  arrays carry it to both ends of the fine arrays with different delays,
  and the taps still ring by 6 mV at 100 ps. Next: a return to track that
  keeps the hold nodes' common mode within 10 mV.
- **hold_to_latch: 3.14 mV at fast_hot against 3 mV** (step bench). The
  tap pairs hold 1.6 mV of it. The end comparators add up to 2.5 mV whose
  sign follows the previous sample (input-device thermal memory or latch
  clock coupling, not isolated yet).
- **vce_max: 1.5023 V at slow_cold** (stress bench, 2.625 V, TRIM 8 and
  15): the T/H output cascode Q4B 28 ns into the power-up, while VCAS
  settles. Clocked, it stays at 1.03 V or less. Next: a small collector
  resistor on Q4, and the bias cell's follower XFA (1.5006 V in the first
  cut).
- **fs_error at slow_cold and fast_hot: 1.1 to 1.4 and 2.2 to 2.5 LSB**
  (trim bench, trimmed at 27 C and 2.5 V, measured at the corner's own
  temperature and supply): the second reading's case 1 holds. Cause: the
  T/H gain Rc/(RE + 2re) falls as re = Vt/I grows with temperature at
  constant tails, and the ladder followers' and comparators' levels move
  with Vbe. Next: find the part that re does not explain, then a PTAT share
  in the T/H tails.
