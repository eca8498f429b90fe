..
   ===========================================================================
   design_review.rst  SALFA design review findings and their coverage
   ===========================================================================

SALFA design review
===================

1. Findings
-----------

The plan was read before any circuit existed (findings DR-1 to DR-10), read a
second time against the specification (cases S-1 to S-3), and the first
landing was read with its clean-clone CI run and experiments on its decks
(R-1 to R-11, then R-12 to R-16 on the revised plan), and the corners and
the drawn ladder were read with a clean-clone run (R-17 to R-22, then R-23
to R-26 on the revised budgets). P-1 to P-4 are the project's own findings
while closing the corners, P-5 and P-6 while building the test path. The table below gives
every finding with its failing case, its severity, the fix or the reason for
none, and the test or run that covers it with its latest result. Severity is
high where a binding row of the specification fails, medium where a project
row or a budget fails, and low where only the documents or the project's
organisation are affected. Figures come from the whole signoff run of this
work unless a line says otherwise, and each names its bench and corner.
Benches that hold the ladder simulate its extraction (capacitance only);
every other block is its schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 27 32

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and result
   * - DR-1
     - Per-instance HBT mismatch (area sigma 10 % an instance, whatever Nx)
       breaks offset, INL, DNL and ENOB when a matched side is one device.
     - high
     - 16 separate Nx=1 preamp input instances a side, 16 a ladder follower,
       never m= on matched devices.
     - offset_sigma (comparator bench, 30 samples a corner): 1.07, 0.98 and
       1.29 mV at typ, slow_cold and fast_hot against 2.5 mV. Planted fault
       tests/faults/comparator_shared_mismatch.patch (one m=16 instance) is
       caught. inl, dnl and missing_codes (model bench, thresholds of the
       front end on transistors with mismatch, 8 samples a corner, sim of all 25 runs on 169f75f): INL 0.14-0.39,
       0.19-0.38 and 0.24-0.50 LSB, DNL at most 0.42 LSB, no missing code
       (met).
   * - DR-2
     - T/H stages at full switching distort (DC drop equal to the swing).
     - high
     - Every T/H stage's DC drop at least twice its per-side swing.
     - tha bench: THD -59.1, -60.1 and -58.6 dB at typ, slow_cold and
       fast_hot at 968.75 MHz, track gain 0.971, 0.989 and 0.939.
   * - DR-3
     - The 64-sample ENOB depends on the sampling phase (4.63 to 5.02 for an
       ideal quantiser).
     - medium
     - The input phase is stated once against the CLK pin with the typical
       aperture delay from the tha bench, never tuned.
     - tests/test_adc_post.py (ideal quantiser 4.632 at zero phase, 4.625 to
       5.017 over 16 ps). The model bench measures the sampling delay at its
       corner and the model applies it, with the hold droop measured at the
       corner too: enob_model_tt 4.65 bit against enob_tt 4.71 (goal
       within 0.3 bit, met; CI-ce66b7c).
   * - DR-4
     - No one-hot line for code 0: all ROM lines low below -187.5 mV.
     - high
     - 32 gates, H_0 = /T_1 driving every complement line.
     - encoder bench (0 wrong words at every corner), project row
       overrange_codes (stress bench, 0 wrong words at 2x overrange at every
       corner), tests/test_gen_encoder.py.
   * - DR-5
     - ROM lines into a data-over-clock flip-flop need three Vbe.
     - medium
     - A cascoded single-level re-level buffer a bit.
     - encoder bench at slow_cold: 0 wrong words.
   * - DR-6
     - The locked corners pair slow with cold and hide slow and hot.
     - medium
     - Tails from VREF over rppd, IL from VREF over rsil. Project rows repeat
       enob, code_errors and ladder_settle at slow_cold with 85 C.
     - enob_slow_hot 4.79 bit and code_errors_slow_hot 0 (met, adc bench,
       trimmed), ladder_settle_slow_hot 2.90 mV (pending, kickback bench).
       make crossed runs each block's shortest bench at six crossed corners
       (doc/crossed_corners.md, outside CI).
   * - DR-7
     - CI time: an unmeasured whole-converter run may not fit.
     - medium
     - Measure one whole-converter run first, size every bench from measured
       times.
     - README, section Run time (R-16).
   * - DR-8
     - The 3 GS/s hold budget does not fit (190 ps against 167 ps).
     - low
     - A 3 GS/s column in the timing budget. The row is a stretch row.
     - enob_3gs (adc bench at 3 GS/s, typ): 5.02 bit with 14 code errors,
       printed, gates nothing.
   * - DR-9
     - A static overrange input misses the Vce peak.
     - high
     - Stress bench: supply ramp, then a slow sweep through 2x full scale
       while clocked, Vce of every npn13G2.
     - vce_max (stress bench at 2.625 V, every corner): 1.437, 1.455 and 1.364 V at typ, slow_cold and fast_hot (met).
   * - DR-10
     - T/H input pair Vce reaches 1.52 V with the input CM at VCC-0.5 V.
     - high
     - Input common mode VCC-0.45 V.
     - vce_max. The input pair is not the worst device at any corner.
   * - S-1
     - A trim searched at each corner hides full-scale drift with
       temperature.
     - high
     - The trim code is found at 27 C and 2.5 V and kept, as the tester does.
     - fs_error (trim bench, 4 samples a corner): 0.03-0.25 LSB at typ,
       0.01-0.39 at slow_cold, 0.02-0.33 at fast_hot (met). The adc bench
       trims each part the same way before converting.
   * - S-2
     - Sampling the five Gray bits directly on TCK can read a missing code
       near a toggling pair of words.
     - high
     - A capture block loads one whole word into a CML holding register once
       a TCK period (R-8).
     - As R-8.
   * - S-3
     - The Vce stress covers one trim code; TRIM = 15 lowers the bottom fine
       tap further.
     - high
     - Stress bench at TRIM = 15 too. Follower collectors on a lower rail.
     - project row vce_max_trim15: the stress deck powers up at TRIM = 15
       and sweeps, then steps to TRIM = 8 and sweeps back (R-16): 1.437, 1.455 and 1.364 V (met).
   * - R-1
     - The hold-to-latch path is about twice too slow: gain 0.81 near Nyquist,
       44 of 64 samples more than 1 LSB off.
     - high
     - A single-pole equivalent of at most 50 ps from the hold node to the
       preamp outputs at slow_cold.
     - code_errors_tt 0 and code_errors 0 for every sample at every
       corner (met, adc bench, extracted ladder, trimmed). hold_to_latch
       4.45, 3.98 and 4.45 mV (step bench, pending with five recorded
       attempts). The misses with mismatch were the converter's offset
       (P-1), not full scale.
   * - R-2
     - The kickback bench printed the worst tap pair where the locked row
       names a single tap.
     - high
     - tap_error_mv is the worst single tap, the pair is printed beside it as
       tap_error_pair_mv.
     - tests/test_kickback_post.py (worst tap and worst pair, each picked in
       both orders). ladder_settle 1.55, 2.96 and 3.38 mV (pending, R-3).
   * - R-3
     - The T/H's return to track is a common-mode step at LA/LB that the
       coarse arrays turn differential near the ladder's ends.
     - high
     - At most 10 mV of common-mode step at LA/LB through the track and hold
       transitions.
     - ladder_settle, ladder_settle_slow_hot (kickback bench, extracted
       ladder): a common-mode replica in the T/H cut LA/LB's step from +44
       to +10 mV (slow_cold) and +14 mV (fast_hot); VBNO's 20 pF removed
       most of a clocked offset (P-4); taps 1.55, 2.96, 3.38 and 2.43 mV
       (pending with five recorded attempts, doc/failures.md).
   * - R-4
     - Whole-converter runs stop with "timestep too small" (5 of 8 adc runs,
       both trim runs at fast_hot, the tha run at fast_hot).
     - high
     - Find the cause at the circuit or the deck, easing nothing.
     - Cause found: a Newton divergence in a soft-saturated CML transistor
       drives its thermal node below 0 K and the NaN persists in every
       retry (doc/failures.md). Fixed in the decks: every adc, trim, stress,
       kickback and step run completes, with breakpoints every 0.25 ns
       through the first 100 ns of each power-up, where the comparator
       inputs sit saturated until the ladder current is up. The tha bench
       powers up by transient too and completes at every corner and
       crossing.
   * - R-5
     - Full scale drifts with temperature after a trim at 27 C (-1.3 LSB at
       slow_cold, +2.1 LSB at fast_hot).
     - high
     - A PTAT share in the T/H tails, or IL that tracks the T/H gain, after
       the drift's other cause is found.
     - fs_error (trim bench). The output amplifier drifts about twice its re
       share; IL now carries a supply and a temperature share that track
       the T/H gain (bias cell), re-sized on the split T/H from trim runs
       that separate supply and temperature: met at every corner, 0.39 LSB
       at worst (slow_cold).
   * - R-6
     - Vce over 1.5 V at slow_cold: the bias cell's VCAS follower XFA
       (1.5006 V) and the bottom ladder follower at TRIM = 15 (1.539 V).
     - high
     - Lower collector rails where an emitter can fall that far.
     - vce_max, vce_max_trim15 (stress bench): the VCAS loop now follows the
       supply ramp (faster OTA, larger pass device): 1.437, 1.455 and 1.364 V at typ, slow_cold and fast_hot (met).
   * - R-7
     - The comparator's clocked decision is not in CI.
     - medium
     - Register benches/comparator_tran.sp with a row on resolving 0.1 LSB
       within the half period at every corner.
     - project row comparator_decision (comparator_tran bench): +-1 mV
       inputs, each the opposite sign of the last, read 240 ps after the
       latch edge at half the full swing or more: 0 wrong at every corner
       (met) after the self-heating memory was found (P-3).
   * - R-8
     - The test path reads a word that changes under TCK.
     - high
     - A capture block with a holding register loaded once a TCK period.
     - capture bench (transistors, sim on d7531d5): 0 wrong held words over
       7 TCK phases at every corner, and at the six crossings of make
       crossed on 7598c46 (doc/crossed_corners.md). The block and
       cml2cmos are instanced in the top level since 7598c46, held off
       in every whole-converter run. logic_bench (the test
       logic around the model): thresholds 12 and 13 swapped, ramped
       slowly, give exactly one missing code (12), and 0 failures in every
       case. Planted fault tests/faults/logic_count_without_valid.patch.
   * - R-9
     - The review lines were split over two folders, with no severity.
     - low
     - One folder, doc/, and this one table.
     - This page.
   * - R-10
     - Files began with summaries of ports, levels and currents.
     - low
     - Each file is brought to the house style.
     - Reading of the cells, benches, scripts, tests, layout scripts and
       configuration files: ruled banners, ruled section titles, the
       opening summaries moved to the steps they explain. The generated
       encoder netlist and bench keep their generator's comments.
   * - R-11
     - Ladder contacts and rails must carry their current (rsil 0.3 mA a
       contact, Metal1 1 mA/um).
     - medium
     - At least 3 contacts a fine head, coarse heads sized at TRIM = 15 and
       0 C, the follower rail on Metal2 or above.
     - layout/ladder.tcl: 6 contacts on every fine and coarse rsil head
       (rated 1.8 mA against 0.61 and 1.22 mA at TRIM = 15 and 0 C), the VCF
       trunks on Metal2 at 5 um (6.75 mA each, rated 10 mA), the GND buses
       on Metal1 at 8 um (6.75 mA, rated 8 mA). signoff/ladder.toml: DRC 0
       errors, LVS match, SIGNOFF PASS. The planted fault (VCF trunks on
       Metal1) is caught by LVS.
   * - R-12
     - Stage time constants that each meet the budget can still leave the
       gain loss.
     - high
     - Budget the error at the latch edge, all causes together: at most 3 mV
       for the worst sample at slow_cold.
     - project row hold_to_latch (step bench, extracted ladder): 4.45, 3.98
       and 4.45 mV at typ, slow_cold and fast_hot (pending with five
       recorded attempts, doc/failures.md).
   * - R-13
     - The coarse budget and the rsil contacts do not fit the ladder as
       sized.
     - medium
     - Coarse Elmore at most 45 ps, coarse arrays with their own current if
       needed, 3 contacts a fine head.
     - ladder_settle (extracted ladder), and the layout's contacts as in
       R-11. The coarse arrays keep IL and 2R segments; their extracted
       taps carry 19.6 fF of wiring each. Coarse arrays at 4·IL and 12.5
       ohm were drawn and passed the ladder's configuration, but moved the
       worst tap by -0.4 to +0.2 mV and cost 2 mV of hold_to_latch at typ:
       dropped (doc/failures.md).
   * - R-14
     - Test-mode entry counts a word never loaded, and cml2cmos feeds
       mid-rail levels to the logic in mission mode.
     - high
     - A valid bit set by the first load, cml2cmos off and held low with
       TEST_EN low.
     - capture bench (sim on d7531d5): valid low at the first TCK edge after
       TEST_EN rises and set by the first load, outputs low with TEST_EN
       low, 0 errors at every corner. logic_bench: test-mode entry with the
       missing code's word left in the register still reports the code
       missing (0 failures).
   * - R-15
     - The full-scale budget leaves no room for the trim's own reading.
     - medium
     - 0.1 LSB for the tester's reading and step error, 0.13 LSB for drift.
       The datasheet states the ramp accuracy.
     - fs_error: the drift against the trim at 27 C and 2.5 V is -0.26 %
       (0.08 LSB) at fast_hot and -0.10 to -0.16 % at slow_cold (trim
       bench, samples 1 to 4), within the 0.13 LSB. doc/datasheet.md,
       section 10, gives the procedure and the ramp accuracy: the product of
       ramp slope and TCK period known within 0.1 %, 256 conversions a code.
   * - R-16
     - The simulation budget does not fit 30 minutes on 8 cores.
     - medium
     - At most 240 core-minutes: slow-and-hot repeats with one sample,
       TRIM = 15 in the stress deck, trim from the DC threshold sweep.
     - Slow and hot runs with one sample; TRIM = 15 and 8 in one stress run
       a corner. The DC threshold sweep cannot start: no operating point of
       the macro converges (doc/failures.md), so the trim stays a transient
       with a 350 ns power-up. The adc bench now trims every part too.
       Measured whole run: README, section Run time (over the budget).
   * - P-1
     - The converter's offset (all 31 thresholds shifted together) was not
       budgeted: 10.4 mV rms at A16-B16 over seeds 1 to 8 at typ, 18.6 mV
       for seed 2, which put its codes 1 to 2 LSB low (24 code errors).
     - high
     - T/H pairs as separate Nx=1 instances (input 4, followers 8, output
       pair 8 a side) and input tails at four times the area: 4.4 mV rms.
     - code_errors (adc bench): 0 for every sample at every corner. Cost:
       aperture delay 30.3 to 39.9 ps and about 1.5 mV of hold_to_latch.
   * - P-2
     - Issue 2: the locked corners pair slow with cold and fast with hot.
     - medium
     - make crossed: each block's shortest bench once at slow and hot, slow
       and cold at the high supply, fast and hot at the low supply, fast and
       cold at the high supply, and passives against transistors.
     - doc/crossed_corners.md: ladder_settle misses everywhere, isrc_match
       0.27 % at slow_hot, one comparator decision at fast_hot_low, 32
       cml2cmos words at slow_fast_rc (signoff/pending, crossed_*).
   * - P-3
     - A 1 mV decision after a large input of the other sign comes out
       wrong at fast_hot: the master data pair and the preamp input devices
       keep a self-heating difference for about 5 ns, and the latch pair's
       floating emitter lets the tracked signal decay at the latch edge.
     - high
     - Preamp loads of 684 ohm (gain 13) and a 70 kohm rhigh bleed that
       keeps the latch pair conducting while the master tracks.
     - comparator_decision (comparator_tran bench): 0 wrong at every corner
       and at fast_hot with 2.375 V. offset_sigma unchanged.
   * - P-4
     - The T/H output tails' gate line VBNO sat 0.26 to 0.45 mV low while
       clocked (the edges at E3 kick it through the tails' gate-drain
       capacitance), which lifted every tap 1.2 to 2.6 mV.
     - medium
     - VBNO's filter capacitor from 4 to 20 pF; later its resistor from
       1.9 kohm to 190 ohm (R-19), since the mean shift scales with R.
     - ladder_settle (kickback bench): the clocked offset fell to 0.9 to
       1.6 mV; the worst tap 1.55, 2.96 and 3.38 mV, and 1.60, 2.29 and
       3.70 mV after the resistor's change (CI-f134944, and the same in
       CI-ce66b7c; pending).
   * - P-5
     - With TEST_EN low, the capture's pairs whose bases CKF and DP/DN
       toggle had floating emitters, which doubled the encoder bench's run
       time (9.2 against 4.2 CPU-minutes at typ).
     - medium
     - A bleed of 2 to 5 uA from each such emitter node: under 0.1 mW in
       mission mode.
     - encoder bench at typ: 6.9 CPU-minutes. Project row
       capture_mission_current (at most 50 uA): 15.5, 10.6 and 34.6 uA at
       typ, slow_cold and fast_hot (sim on d7531d5).
   * - P-6
     - The capture's clock receiver took L2 levels into a pair with its
       collectors at VCC: two Vbe (1.74 V at 0 C) on the off side in test
       mode.
     - high
     - Common-base cascodes with their bases at VCC.
     - Reading of the netlist. vce_max covers mission mode only (stress
       bench); test mode has no Vce run.
   * - R-17
     - ladder_settle misses because of the T/H's output tails: their drain
       capacitance turns the hold nodes' common-mode steps into a
       common-mode current in RL.
     - high
     - A smaller common-mode step at the hold nodes, or a tail of much less
       capacitance with a new level plan; then the replica goes.
     - Open: the next issue ("The ladder's settling met"). ladder_settle
       and ladder_settle_slow_hot stay pending.
   * - R-18
     - CI does not fit its budget, and the model, the logic and the flow add
       to it.
     - high
     - Per-run cost first (power-up without forced steps, one stress sweep,
       cheap model runs), at most 350 CPU-minutes and 60 minutes on 8 cores.
     - Open: the issue after it ("Power-up without forced steps, CI inside
       its budget"). The circuit fault is aimed at a one-run row (inl_tt).
       Without the forced steps (R-19) the model's runs cost half and the
       trim's a third. The test path is back in the top level, held off in
       every whole-converter run. The clean-clone CI of ce66b7c took
       85 minutes of make test and 608 CPU-minutes in all (README, Run
       time, by bench).
       The project rows whose runs take longest now come first in
       signoff/salfa.toml, since signoff starts the runs in row order.
   * - R-19
     - The comparator inputs saturate at every power-up until the ladder
       current is up; every whole-macro deck forces 0.25 ns steps through
       its first 100 ns.
     - medium
     - Sequence or clamp so that the inputs stay out of saturation; then
       drop the forced steps.
     - In part (this work, doc/failures.md): the T/H's output tails lagged
       every other tail by 38 ns (VBNO through 1.9 kohm), which held LA/LB
       at VCC; VBNO now follows VBN within 3.8 ns (190 ohm), and the
       comparators' floating pair emitters have bleeds. The adc, kickback,
       step, model and trim decks have no forced steps (one include,
       benches/power_up.inc), and the command benches run a stopped deck
       again at a 0.5 then 0.25 ns step bound and say so. Open: the stress
       deck keeps its forced steps, and the inputs still saturate while the
       ladder current comes up.
   * - R-20
     - hold_to_latch stays 1.5 mV over its row; the end comparators' 2 mV
       is not isolated.
     - medium
     - Measure again after R-17, then isolate the end comparators' part.
     - Open (issue "The ladder's settling met"); hold_to_latch pending.
   * - R-21
     - The largest file is generated (benches/vce_probe.inc), the power-up
       source is written out in five decks, adc_bench repeats trim_bench's
       ngspice call, clkbuf and bias kept their opening summaries.
     - low
     - Generate the probe into build/, one shared include, one ngspice
       helper, the house style.
     - clkbuf.spice and bias.spice are in the house style. The whole-macro
       decks take their supplies from benches/power_up.inc, the adc, stress
       and trim decks hold the test pins low through benches/test_off.inc,
       and adc_bench, trim_bench and model_bench build their decks and call
       ngspice through salfa_meas (deck_with_header, run_ngspice,
       tests/test_run_ngspice.py). Open (issue
       "Power-up without forced steps"): the generated probe, the stress
       deck's own supplies, the isrc law.
   * - R-22
     - The kickback bench tries one DC input, which is not the worst.
     - high
     - Find the worst DC input by a sweep, run it and mid-scale, print the
       worst; speed up the array ends.
     - Open (issue "The ladder's settling met").
   * - R-23
     - The kickback bench reads the clocked offset before the bias settles.
     - high
     - Count edges after five time constants of the slowest bias node, or
       make those nodes settle within a short warm-up.
     - Open (issue "The ladder's settling met"). VBNO now settles with
       3.8 ns instead of 38 ns (R-19); the bench still counts from 1.5 ns.
   * - R-24
     - Two of the three fix directions for R-17 fail at the worst case.
     - medium
     - The main fix is a smaller common-mode step at the hold nodes (0.3 mV
       at LA/LB at 100 ps).
     - Open (issue "The ladder's settling met").
   * - R-25
     - The settling split used the whole limit.
     - medium
     - Transient <= 0.65 mV and clocked offset <= 0.35 mV, each at the
       worst corner and input.
     - Open (issue "The ladder's settling met").
   * - R-26
     - The simulation budget mixed two units.
     - low
     - One unit, the user CPU time of each run, recorded by bench.
     - .ci/run prints the user CPU time of the whole run (608 minutes in
       the clean-clone CI of ce66b7c); the adc, trim and model benches print
       ngspice's user time of each run into its log, and the README records
       CPU-minutes by bench from that run.
