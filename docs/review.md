# SALFA review table

One line for each finding of the plan's design review (DR-1 to DR-10) and
for each case of the second reading of the plan (S-1 to S-3, and in brief in
doc/design_review.rst): the test or run that answers it and what it showed,
or the later part it waits for. Figures are from the schematic, from the run
of `.ci/run` at the end of this work unless the line says otherwise.

| Id | Finding (short) | Answered by | What it showed |
|---|---|---|---|
| DR-1 | Per-instance HBT mismatch breaks offset, INL, DNL | cells/comparator.spice (16 separate Nx=1 inputs a side, one latch device, preamp gain 8.4-11), cells/ladder.spice (16 separate instances a follower, scripts/gen_ladder.py); offset_sigma row, 30 samples a corner; planted fault tests/faults/comparator_shared_mismatch.patch (the 16 instances as one m=16 instance) | offset sigma 1.07 mV (typ), 0.98 mV (slow_cold), 1.29 mV (fast_hot), comparator bench in CI; limit 2.5 mV. INL, DNL and missing codes wait for the model (pending). |
| DR-2 | T/H stages at full switching distort | cells/tha.spice: every stage's DC drop 0.3 V against a 0.1 V swing a side; tha bench (gain, THD at 968.75 MHz, bandwidth) | tha bench in CI: gain 0.975 (typ), 0.982 (slow_cold); THD -58.5 dB (typ), -59.0 dB (slow_cold); bandwidth 37 and 28 GHz; at fast_hot its operating point failed (pending) |
| DR-3 | The 64-sample ENOB depends on the sampling phase | tests/test_adc_post.py: ideal quantiser 4.632 at zero phase, 4.625-5.017 over 16 ps; benches/adc.sp states the input phase once from the tha bench's typical aperture delay (34.37 ps) | the known-answer tests pass; the model's own aperture delay waits for the model (pending) |
| DR-4 | No one-hot line for code 0 | cells/encoder.spice: H_0 = /T_1 drives all five complement lines (tests/test_gen_encoder.py checks the wiring); encoder bench (all 32 codes); project row overrange_codes (stress bench, codes 0 and 31 at 2x overrange) | encoder bench: 0 wrong words at typ, slow_cold and fast_hot; overrange_codes: 0 wrong words at -2x and +2x full scale at every corner (stress bench, 2.625 V) |
| DR-5 | ROM to flip-flop needs three Vbe | cells/encoder.spice: a single-level re-level buffer a bit, cascoded (its off device would see 2 Vbe) | encoder bench at slow_cold: 0 wrong words |
| DR-6 | Locked corners hide slow and hot | tails from VREF over rppd and IL from VREF over rsil (cells/bias.spice); project rows enob_slow_hot, code_errors_slow_hot, ladder_settle_slow_hot (slow_cold at 85 C) | CI: ENOB 4.50 (met), code errors 48 and tap error 4.05 mV (not met, as at the locked corners; pending) |
| DR-7 | CI time | whole-converter run time measured on the first netlist (README, Run time); each bench's minutes set from measured times | one adc run at typical: 15 minutes of one core; the whole CI about 25 minutes on 8 cores |
| DR-8 | 3 GS/s hold budget does not fit | enob_3gs (stretch row, adc bench at fclk = 3 GHz) | the CI run stopped in its power-up (docs/failures.md); an earlier CI run of the same circuit (adc bench at reltol 1e-4) gave ENOB 4.35 and 51 code errors (stretch: gates nothing) |
| DR-9 | Stress input misses the Vce peak | benches/stress.sp: supply ramp, then a slow sweep from -2x to +2x full scale while clocked; Vce from every npn13G2's terminals (benches/vce_probe.inc, scripts/gen_vce_probe.py) | vce_max 1.471 V (typ), 1.501 V (slow_cold, the bias cell's VCAS follower: not met, pending), 1.431 V (fast_hot) |
| DR-10 | T/H input pair Vce with the larger drop | input CM VCC-0.45 V (benches); vce_max row | the T/H input pair is not the worst device at any corner; the T/H's emitter follower reaches 1.471 V at typ |
| S-1 | Trim searched at each corner hides full-scale drift with temperature | scripts/trim_bench.py: the code is searched at the tester's conditions (27 C, 2.5 V), kept, and full scale measured at the corner's own temperature and supply | held: fs_error 0.03-0.22 LSB (typ), 0.85-1.29 LSB (slow_cold), 2.09 LSB (fast_hot); pending, next a PTAT share in the T/H tails (doc/design_review.rst) |
| S-2 | Asynchronous Gray sampling can count a missing code as present | the test logic is not built yet: its description in signoff/pending carries the rule (capture one whole word, synchronised to CLK, in a holding register; read it only while stable) | not built yet |
| S-3 | Vce stress covers one trim code; TRIM = 15 raises Vce | project row vce_max_trim15 (stress bench at TRIM = 15, 2.625 V); follower collectors on VCF = VCC-0.22 V (cells/ladder.spice) | held: 1.539 V at slow_cold (bottom follower), 1.496 V (typ), 1.432 V (fast_hot); pending, next a lower VCF |
