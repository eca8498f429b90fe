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

- **Code errors with mismatch came from the converter's offset, not from
  full scale** (adc bench, typ sample 2: 24 codes more than 1 LSB off, 1 to
  2 LSB low everywhere on the sine). The trimmed run of that part kept code
  8 (full scale 402.6 mV at 27 C) and still had 24 errors. Zero-input runs
  of the front end (bias, ladder_isrc, clkbuf, tha, ladder; power-up
  transient, typ, seeds 1 to 8) put A16-B16 at 10.4 mV rms: C1 9 mV, the
  hold followers 8 mV more and LA-LB -17.7 mV for seed 2. With one class of
  mismatch at a time, after splitting the pairs: the input pair's hv tails
  3.8 mV rms (at C1), the hold followers Q2 3.9 mV, the output pair Q3
  3.4 mV and the resistors 1.9 mV. Cause: each T/H pair device was one
  Nx=4 or Nx=8 instance, one mismatch draw a side, at high power (each
  hold follower dissipates about 3 mW, so self-heating spreads the area
  mismatch into Vbe), and the split-tail input stage turns tail mismatch
  into offset at C1. Fix: Q1 as 4, Q2 as 8 and Q3 as 8 separate Nx=1
  instances, the input tails at four times the area (400u/1u): 4.4 mV rms
  over seeds 1 to 8 (3.4 mV with 16 output-pair instances a side, which
  cost more hold-to-latch error). Cost: the aperture delay rose from
  30.3 to 39.9 ps (tha bench, typ), and hold_to_latch from 3.5 to 5.0 mV
  at typ (step bench, extracted ladder, before the common-mode replica).
- **The hold nodes' common mode sat 15 to 20 mV high in hold and dipped 30 to
  50 mV at the return to track** (kickback and tha benches). Cause: Q2 keeps
  charging Ch after QST turns off, until C1 has fallen; at the return to
  track QST draws on Ch before Q2 turns on. The output tails' drain
  capacitance (about 200 fF) turned the dip into a +40 mV spike at LA/LB,
  and VBN dipped 3.5 to 4.5 mV at each clock edge, which moved the output
  tails' 13 mA by about 2 %. Fix: two cascoded followers copy the hold
  nodes, and four 225 fF capacitors feed the matching current into the
  output cascode emitters in antiphase (common mode only); the output tails
  take VBN through a 1.9 kohm, 4 pF filter (VBNO); 20 fF from THP to each
  hold node halves the hold-phase offset. LA/LB's step fell to -4/+10 mV at
  slow_cold and -7/+14 mV at fast_hot; the worst tap to 1.75, 1.72 and
  3.86 mV at typ, slow_cold and fast_hot (schematic ladder, before the
  offset fix). Tried and dropped: 89 fF from THP (hold common mode -28 mV,
  taps 8 mV off), capacitors from C1 to the other hold node (dip -80 mV),
  the 225 fF capacitors straight from the hold nodes (taps 5.4 to 6.3 mV
  off), a follower at 900 fF and 3 mA (a +7 mV bump at LA 110 to 150 ps
  after the latch edge), 38 fF from THP (4.89 mV at fast_hot).
- **hold_to_latch rose from 2.88 to 3.62 mV at typ with the common-mode
  replica** (step bench). About 0.6 mV of it is the THP capacitors. Still
  open.
- **Every tap sat 1.2 to 2.6 mV high while clocked** (kickback bench, every
  corner, extracted ladder; the bench now prints the clocked offset and the
  transient apart, and reads LA/LB). Cause: the output tails' gate line
  VBNO sat 0.26 to 0.45 mV low under the clock, because the edges at E3
  kick it through the tails' gate-drain capacitance; holding VBNO at its
  stopped-clock value in a diagnostic run took LA's offset from 1.17 to
  0.37 mV at fast_hot. 5.4 pF more on VBN, or VBNO from a reference of its
  own, did not help. Fix: VBNO's capacitor from 4 to 20 pF. The worst tap
  went from 3.52, 1.81 and 5.15 mV to 1.55, 2.78 and 3.38 mV (typ,
  slow_cold, fast_hot), and hold_to_latch from 4.21 to 4.45 mV at typ.

## Ladder layout

- **Every follower tap shorted to GND** (LVS, first cut). Cause: Magic's hv
  nMOS generator puts Via1 and Metal2 on every source and drain stripe by
  default, so the drain strap touched the sources. Fix: generate with
  `viasrc 0 viadrn 0 viagate 0` and strap the drains through the layout's
  own pads. The same cause gave 270 V1.a/V1.b and 162 M2.b DRC errors.
- **hold_to_latch 4.58 mV at typ with the first extracted ladder** (step
  bench; 2.88 mV on the schematic). Cause: the coarse taps carried 27 fF of
  wiring against the 10 fF estimate, 8 fF of it coupling from the base rail
  to the parallel collector rail, and LA/LB 26 fF. Fix, partial: coarse
  rows beside the follower blocks, base rails 0.4 um, collector rails at the
  block edge: coarse taps 19.6 fF, LA/LB 18.8 fF, hold_to_latch 3.53 mV.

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
- **The tha bench's operating point failed at fast_hot** (optran from every
  node at 0 V): the same NaN, in the clock buffer's XQT1 in the first
  steps; optran with a 10 ns and with a 1 us supply ramp, and an ac
  analysis after a power-up transient, failed too. Fix: the deck powers up
  from 0 V with uic like the clocked benches, and track gain and bandwidth
  come from a 10 mV step in that transient. Breakpoints every 1 ps for
  0.5 ns after the step are needed: with 23 ps steps the bandwidth read
  17.7 GHz instead of 19.6 GHz at typ.
- **No DC operating point of the macro or its front end** (trim bench,
  review R-16). The self-heating NaN appears at the first Newton step, and
  gmin stepping, source stepping and optran, with or without a supply ramp,
  all fail, so `.dc` cannot start. The trim stays a transient: the power-up
  is 350 ns instead of 500 ns (full scale at 310 ns within 0.002 LSB of its
  value at 1 us, typ), about 20 % faster.
- **The trim's tester run stopped again at fast_hot, sample 3** (26.8 ns,
  "timestep too small", the self-heating NaN; after the bias change for
  full scale), and the kickback and step runs at typ stopped at 37.0 and
  36.8 ns after VBNO got 20 pF. From the raw file up to the first stop: the
  ladder current was just coming up, and until it is up every tap sits one
  Vbe below LA/LB, so the comparators' input devices sit saturated
  (internal base-collector +0.23 to +0.32 V). Fix: every deck that powers
  the macro up from 0 V (adc, trim, stress, kickback, step) puts
  breakpoints every 0.25 ns through its first 100 ns (the adc and trim
  decks had them every 0.5 ns, the others none); the runs complete, and
  the trim runs that completed before give the same figures. This costs
  run time, and the saturated inputs at power-up remain: a circuit that
  keeps the comparator inputs out of saturation until the ladder current
  is up is the follow-up.
- **A trim run stopped with the forced steps in place** (CI of 98e1660: trim,
  fast_hot sample 4, corner run at 85 C, 22.44 ns, the self-heating NaN,
  ngspice naming the encoder's XQS4_CN). Without the forced steps the same
  run stopped at 10.40 ns, and 6 of the model bench's 25 runs stopped
  between 10.2 and 37.1 ns (five at fast_hot, and typ). The device that
  ngspice names is the first of its instance list that fails the test, the
  last in the netlist, so it says nothing of the cause: with the encoder's
  self-heating off the name moved to comparator 31's XQSC2, with that off
  to XQSL2 and XQML2, at the same time to the picosecond. What did not help:
  steps bounded at 0.1 ns, gmin 1e-10, trtol 1 (10.29, 10.35, 22.0 ns);
  XNR's gate (loop CAS) through 19 kohm and 2 pF so that VCAS would come
  down later (the largest input Vbc stayed +0.62 V); supply ramps of 50 to
  200 ns without forced steps (stops at 45, 79, 137 and 143 ns, each at
  VCC 1.8 to 2.1 V). Cause, from the run stopped at 137 ns (model deck,
  fast_hot, 200 ns ramp): every tail was coming up except the T/H's output
  tails, whose gate VBNO followed VBN through 1.9 kohm and 20 pF (38 ns) and
  sat at 0.135 V against VBN's 0.255 V, so LA/LB sat at VCC, every tap one
  Vbe below, and the comparator inputs were saturated (Vbc +0.46 V) while
  the ladder current came up. Fix: VBNO through 190 ohm (3.8 ns; cells/
  tha.spice gives the reasons), and the forced steps are gone from the adc,
  kickback, step, model and trim decks, which take their supplies from one
  include (benches/power_up.inc). Of ten runs that stopped without the
  forced steps, eight then completed (model fast_hot samples 2, 4, 5, 7, 8,
  trim fast_hot samples 2, 3, 4). Two still stopped: the model deck at typ at
  402.03 ns, 27 ps into its 10 mV input step, and trim fast_hot sample 1 at
  29.8 ns. With every npn13G2 of the comparators, and only of them, run
  without self-heating, both completed. With it off only in the cascodes,
  only in the master data pairs or only in the master latch pairs, the typ
  run still stopped at the same picosecond, while the trim run completed
  with the first two: the stops are not one device's. Both had comparator
  pair emitters floating at zero current: with the clock stopped high the
  master data pair's emitter MDE and the slave latch pair's SLE had no path
  but their off clock device (the kit's model notes that npn13G2 can stall
  at zero current; the encoder's flip-flops have keep-alives on every such
  node, the comparator had one on MLE only). With the MLE bleed on MDE, SDE
  and SLE too, both runs completed. The comparator keeps those bleeds. The
  command benches (adc, trim, model) also run a deck that stops so again
  with its step bounded at 0.5 ns and then 0.25 ns (scripts/salfa_meas.py,
  run_ngspice), and say so in the run's log: trim fast_hot sample 1 without
  the bleeds stopped at 29.79 ns and completed at 0.5 ns with the figures of
  the other runs of that sample. In the clean-clone CI of f134944 one of the
  68 decks of the adc, trim and model runs needed a retry (the model at
  typ, 402.06 ns, 27 ps into its step; it completed at 0.5 ns). What the
  change did to the rows there: power at typ 403.3 mW (398.0 before; the
  bleeds take about 5 mW), enob_tt 4.71 and offset_sigma 1.05 mV
  unchanged, ladder_settle 1.60, 2.29 and 3.70 mV (1.55, 2.96 and 3.38
  before: the slow corner better, the fast one worse), hold_to_latch 4.38,
  3.81 and 4.43 mV. The stress deck keeps its forced steps (its 10 ns ramp
  at 2.625 V is its case, and a deck bench has no retry).
- **A front-end-only trim deck stopped** (trim, slow_cold at 85 C, sample 3,
  36.3 ns, naming comparator 31's XQSC2). The bench stays on the whole
  macro, which ran the same case through. It was no faster.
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

- **The comparator_tran deck wrote files named vdm and vds, and its
  tail_vds_max_v was wrong**. Cause: `let a = b > c ? b : c` in ngspice
  control code is read as an output redirection. Fix: `gt` and `lt`, and if
  blocks.
- **A 1 mV decision after a 1 mV decision of the other sign came out wrong
  at fast_hot** (comparator_tran, cycle 3: -1 mV read as +0.29 V 240 ps
  after the latch edge; also at fast_hot with 2.375 V). Cause: self-heating.
  After the long +-50 mV inputs the master data pair keeps a 2.9 K
  difference and the preamp input devices 0.3 K, which fade with a thermal
  time constant of about 5 ns (11.35 kK/W and 0.43 pF an Nx=1 device). With
  self-heating off on the comparator's devices the outputs were symmetric
  and cycle 3 was right, and with it off on the data pair or on the input
  devices alone the offset about halved. While the master tracks, its
  latch pair's emitter floats about 0.3 V high, so at the latch edge
  neither pair conducts for a moment and the tracked difference shrinks to
  0.5 to 0.74 of itself while the thermal offset does not. Ruled out by
  runs: the master's reset (its old state is gone 150 ps into track), the
  preamp's recovery, kickback and the clock amplitude. Tried and dropped:
  a master data pair of Nx=2 (preamp time constant 21.7 ps), more preamp
  current, a master tail of 3 units, Nx=2 cascodes, an lv nMOS bleed (Vds
  1.8 V). Fix: preamp loads of 684 ohm (gain 13 at typ, time constant
  12.6 to 17.7 ps) and a 70 kohm rhigh bleed that keeps 14 to 36 uA in the
  latch pair while the master tracks. The decision now holds down to
  +-0.8 mV at fast_hot; offset_sigma is unchanged (1.05, 0.96 and 1.26 mV).
- **A 0.40 V preamp drop put XQMD2 at 1.52 V Vce** (comparator_tran,
  slow_cold, 2.625 V). Cause: the off data device sees the preamp drop plus
  Vbe plus the master's overshoot at the return to track. Fix: the drop
  stays at 0.34 V (1.44 V).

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

- **vce_max 1.5023 V at slow_cold** (stress, 2.625 V, TRIM 8 and 15; the T/H
  output cascode Q4B 28 ns into the power-up). Cause: VCR equals VCC until
  VBNH is up, so the VCAS loop keeps its pass device off through the supply
  ramp; when the tails come up VCAS sags 0.72 V below VCC and the pass gate
  slews at 20 uA into 5 pF. Fix: a 60 uA OTA tail, a 400 um pass device and
  Cc 6.9 pF: 1.441 and 1.444 V. The faster OTA first left bias_pm at 45.7
  deg at fast_hot; Cc 6.9 pF gives 54.7 deg.
- **Full scale drifted 1.1 to 1.4 LSB at slow_cold and 2.2 to 2.5 LSB at
  fast_hot after a trim at 27 C** (trim bench). Split at typ with the old
  bias: from 27 to 85 C full scale rose 6.05 %, of which the input stage
  2.2 %, the output amplifier 3.1 %, IL*R 0.42 % and the followers and
  fine arrays 0.1 %; re = Vt/I explains -1.65 % and -1.56 % of gain, so the
  output amplifier loses about twice its re share (cause not found; with
  l=2u tails it fell 4.1 %). The comparators add 0.14 mV, the same at both
  ends. Over supply it is almost all the output amplifier (-0.99 % at
  2.375 V, +0.66 % at 2.625 V). Fix: two rppd-based currents taken off
  VREF/Rb in the bias cell, (VCC-VREF)/RS and 0.3*IT, so IL*R falls about
  1010 ppm/K and 7.3 %/V: fs_error 0.04 to 0.27 LSB at the locked corners.
  Both currents are rppd-based and shrink at wcs, so slow and hot is under
  corrected (up to 0.42 LSB at slow_cold and 85 C, not a row).
- **Full scale 1.3 % low at fast_hot after the T/H's pairs were split**
  (trim bench, fast_hot: 0.67 and 0.54 LSB for samples 1 and 4). Split
  with trim runs at the corner's supply and 27 C, and at 2.5 V and the
  corner's temperature (samples 1 and 2): the supply share gave -2.7 %/V at
  fast_hot and -1.0 %/V at slow_cold, the temperature share -118 and
  -186 ppm/K, so both were over corrected for the split T/H, whose drift is
  smaller than the one they were sized on. Fix: RS from 100 to 123 kohm
  (13 to 10.6 uA), MTI from 0.3 to 0.26 of IT, and Rb 3.9 % longer so that
  ILREF stays at 125 uA. Full scale now moves -0.26 % at fast_hot and -0.10
  to -0.16 % at slow_cold against the trim at 27 C and 2.5 V. fs_error in
  the whole run of this work, with the new comparator too: 0.02 to 0.33 LSB
  (fast_hot), 0.01 to 0.39 (slow_cold) and 0.03 to 0.25 (typ).

## Benches

- **The trimmed adc bench ran every part at TRIM = 8 and the 3 GS/s row at
  2 GS/s** (first whole run of this work, adc bench). Cause: the command
  bench put the code and the row's clock rate ahead of the deck's own
  `.param` defaults, and ngspice keeps the last definition of a parameter.
  Fix: they follow the deck's defaults, as signoff writes a deck bench; a
  test reads the value ngspice uses.

## Model and its bench

- **The model bench's sine source came out empty** (model bench, typ).
  Cause: the deck named a parameter `asin`, which ngspice reads as the
  arcsine function. Fix: the parameter is named `vsine`.
- **Most of a model run went into forced steps** (model bench, typ, 8.5
  CPU-minutes). Cause: the breakpoint pulse with four corners a period gave
  7014 time points in 0.5 ns. Fix: a triangular pulse over 100 ps; a run now
  takes 3.9 CPU-minutes, of which the power-up's forced 0.25 ns steps are
  1818 of 2494 time points.
- **The model sampled 2·tau early** (model bench, typ: ENOB 4.80 instead of
  4.75). Cause: the aperture delay took the pole's time constant off the
  measured sampling delay instead of adding it, while the model's pole
  delays the input by tau itself. Fix: aperture_ps is the measured delay
  plus tau, and a test ties the measurement to the model.
- **The deck's stop time missed the last counted clock edge, and the deck
  and the model wrote the same parameter file** (model bench, typ). Fix: the
  stop time follows the last edge, and the files have their own names.
- **The droop read from the first 50 ps of the hold came out a third low**
  (model bench, typ, on a first cut of 52f83d3, schematic with the
  extracted ladder: 0.038/ns instead of 0.054/ns). Cause: the clock edge
  leaves LA-LB ringing for up to 140 ps (slow_cold), and a line fitted
  across it takes the ringing for part of the decay. Fix: the droop is read
  150 to 450 ps after each edge, where the decay is straight at all three
  corners; moving either end of the window by 10 to 50 ps changes it by
  2 % or less.

## Capture and cml2cmos

- **The capture's parameter file had one row a time point** (capture bench,
  typ). Cause: `wrdata` of `meas` results after the transient wrote one row
  for every time point, and the post script refused the file. Fix: the
  scalars are copied into the const plot first.
- **A 2 mV excursion of the load line at the balanced start counted as a
  load** (capture bench, typ). Fix: a load window counts only after it rises
  past 0.1 V.
- **The synchroniser's decision point was 30 ps earlier than estimated**
  (capture bench, typ: between 235 and 239 ps after a CLK falling edge,
  estimated 265 ps). Cause: S1's master needs its data about 30 ps before
  the clock edge. Fix: the bench's TCK phases straddle the measured point.
- **The switched-off capture doubled the encoder bench's run time** (encoder
  bench, typ: 9.2 CPU-minutes against 4.2 before the capture). Cause: with
  TEST_EN low, the pairs whose bases CKF and DP/DN toggle had floating
  emitters on junctions at near-zero current. Fix: a bleed of a few uA
  from each such emitter node (6.9 CPU-minutes; 25 uA gave no more). The
  mission-mode current of the capture row is bounded at 50 uA instead of the
  first cut's 5 uA. A 136 kohm bleed drew 58 uA in all at fast_hot (capture
  bench), so the bleeds are 0.27 Mohm.
- **The capture bench had no operating point at slow_cold and fast_hot**
  (capture bench: "timestep too small" in clkbuf's receiver at the initial
  point, after gmin and source stepping and the transient operating point
  failed). Fix: the bench powers up from 0 V (uic) with the clock stopped
  high. With 20 ns of settling it missed one word and the valid bit at
  slow_cold, because the bench's VBN (13 pF from 200 uA) had not settled
  when TEST_EN rose; the power-up is 60 ns.
- **The capture's clock receiver took L2 levels into a pair with its
  collectors at VCC** (reading of the netlist): its off side would see two
  Vbe, 1.74 V at 0 C, in test mode. Fix: common-base cascodes with their
  bases at VCC.

- **The switched-off test path made the clocked whole-converter runs about
  60 % slower** (clean-clone CI of 1dd254f: adc runs 31 to 33 minutes each
  against 20 in the last landing's whole run; the trim bench, whose clock
  is stopped, only 6.6 % slower: 10.9 against 10.2 CPU-minutes). The bleeds
  did not cure it in the whole converter, and the CI run was heading past
  110 minutes of its 120. The cause is not isolated. For now the top level
  does not instance the capture and cml2cmos (signoff/pending,
  capture_top_level); they are run in their own bench.
  Measured again after the power-up change (d3340ee, adc deck at typ, the
  same part and trim code, two runs side by side on an idle machine): the
  conversion took 1326 s of ngspice user time with the test path
  instanced and held off (TEST_EN and TCK low inside the top level) and
  1190 s without it, 11 % more, with the same codes (ENOB 4.7079, 0 code
  errors) and 0.04 mW more power. So the 60 % came mostly from the run
  conditions it was read in, or went with the floating emitters that the
  power-up change removed; the top level can take the test path back at
  about 20 CPU-minutes more in CI. It did so in 7598c46, with TEST_EN and
  TCK brought out to the decks and held low there through 200 ohm. The
  adc bench at typ (`signoff sim` on 7598c46, nominal part, schematic with
  the extracted ladder) then gave the same codes
  as the CI of f134944 in all three runs (enob_tt 4.7079, 85 C 4.7824,
  3 GS/s 5.0232) and 403.32 mW, at 1256, 1248 and 1172 s of ngspice user
  time for the conversions.
- **The circuit fault's patch no longer applied** (reading of the patches
  with `patch --dry-run` before the whole run). Cause: the patch was made
  against ladder_isrc.spice before that file's columns were aligned. Fix:
  the patch follows the aligned file.
- **The encoder and capture benches ran at their print step** (encoder
  bench, 6.9 CPU-minutes at typ). Cause: ngspice bounds the time step by the
  print step when no maximum is given, 2 ps in the encoder bench. Fix: the
  encoder bench bounds it at 10 ps (0 wrong words at every corner, clock to
  DP 56 to 66 ps). The capture bench kept its 5 ps bound, because with 20 ps
  its run at typ stopped with "timestep too small" in the valid latch at
  92.8 ns.

## Rows not met, with their attempts

Each row below is listed in signoff/pending with its best figure. The
attempts are numbered in the order they were made; the figures name their
bench and corner, and come from the schematic with the extracted ladder
unless a line says otherwise.

### ladder_settle and ladder_settle_slow_hot (kickback bench, <= 1.25 mV)

Best figure: 1.55 mV at typ, 2.96 mV at slow_cold, 3.38 mV at fast_hot and
2.43 mV at slow_cold and 85 C (whole signoff run of this work). Cause:
every tap follows LA/LB, the T/H output; the ladder's own share is under
0.05 mV (the tap means equal LA/LB's within it, and the coarse-bottom and
follower changes below did not move it). Two parts of the T/H output made
it. With the clock running, VBNO sat 0.26 to 0.45 mV low, because the edges
at E3 kick it through the output tails' gate-drain capacitance, so LA/LB
and every tap sat 1.2 to 2.6 mV high; attempt 5 removed most of this, and
0.9 to 1.6 mV of clocked offset remains. At the return to track LA/LB's
common-mode step peaks at +10 to +18 mV 40 to 60 ps after the latch edge
and swings back with a late lobe, still +6.5 mV at 100 ps at typ and
fast_hot; at the slow corners the peak comes about 60 ps after the edge,
too late for the coarse array (Elmore 40 to 60 ps) to carry it before the
reading.

1. Common-mode replica in the T/H (four 225 fF capacitors into the output
   cascode emitters): LA/LB's step fell from +44 to +10 to +14 mV and the
   worst tap to 1.72 to 3.86 mV on the schematic ladder; with the extracted
   ladder and the T/H's separate instances 3.57, 1.81 and 5.15 mV (typ,
   slow_cold, fast_hot) and 2.90 mV at slow_cold and 85 C. Kept.
2. Coarse arrays at 4·IL and 12.5 ohm (R-13), drawn, with their own cascode
   gate line and VCF 50 mV lower; the ladder's configuration passed (DRC 0,
   LVS match, threshold_error 0.03 to 0.30 mV): 3.42, 2.00 and 4.78 mV,
   3.02 mV at slow_cold and 85 C, but hold_to_latch rose from 4.36 to 6.31
   mV at typ (cause not found; LA sits 50 mV lower). Dropped.
3. 150 fF more on LA and LB (4.57 mV at fast_hot, slows the signal path)
   and coarse-bottom cascodes of a quarter the width (5.15 mV, no change).
   Dropped.
4. Replica capacitors from 51 to 250 fF (fast_hot: 3.51 to 5.59 mV, best
   3.16 mV at 100 fF, which gave 3.53 mV at typ and 5.86 mV at slow_cold
   and 85 C). No value serves every corner. Dropped.
5. VBNO's capacitor from 4 to 20 pF, which holds VBNO within 0.1 mV of its
   stopped-clock value: 1.55, 2.96 and 3.38 mV, and 2.43 mV at slow_cold
   and 85 C, against 3.52 mV at typ just before it and 1.81, 5.15 and 2.90
   mV in the previous whole run. slow_cold got worse and the worst corner
   better. Kept.

### hold_to_latch (step bench, <= 3 mV)

Best figure: 3.98 mV at slow_cold; 4.45 mV at typ and at fast_hot (whole
signoff run of this work). Cause, from the split at typ: in track the hold
nodes overshoot each step by 32 % and decay with a 40 to 50 ps tail (the
split input tails put about 220 fF of drain capacitance on E1, which
bypasses RE1), so at the sampling instant they are still 3.7 % high; over
the hold they droop 1.2 % under the output pair's signal base current; LA-
LB, the coarse arrays and the fine taps lag with a tail of about 60 ps at
the latch edge; and the end comparators' preamps add about 2 mV whose cause
is not isolated (turning off the input devices' self-heating changed it
little).

1. Short coarse-bottom cascodes, Ch 600 fF and the output pair at 6.5 mA
   (schematic ladder): 31.4 to 2.84 mV at typ. Kept.
2. Extracted ladder with the coarse rows beside the follower blocks: 4.58
   to 3.53 mV at typ. Kept.
3. The comparator's new preamp loads and latch bleed (above): 4.44 to 4.30
   mV at fast_hot; the end comparators' part did not change. Kept.
4. In the T/H, one shared input tail with RE1 split, 80 fF across E1, an RC
   lead across RE2 (2 x 50 ohm, 400 fF), a cross-coupled droop pair (5 uA a
   side, 35 kohm) and 228 kohm from VCC to each hold node: 2.33 mV at typ
   and 2.20 mV at slow_cold (hand runs of the step deck); fast_hot was not
   completed. Not taken: the zero-input front-end offset over seeds 1 to 8
   rose from 5.15 to 7.28 mV rms in the same deck, the T/H's gain fell 4.8
   % instead of 3.9 % from 27 to 85 C, which the full-scale shares just
   sized cannot follow, and the droop pair overcompensated by 1.7 % at
   fast_hot.
5. VBNO's 20 pF (ladder_settle, attempt 5): 4.21 to 4.45 mV at typ. Kept
   for the ladder.
