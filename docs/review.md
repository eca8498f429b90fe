# SALFA review table

One line for each finding of the plan's design review (DR-1 to DR-10) and
for each case of the second reading of the plan (S-1 to S-3): the test or
run that answers it and what it showed, or the later part it waits for.
Figures are from the schematic, run with `signoff sim` (or the whole
`signoff run` in CI) unless the line says otherwise.

| Id | Finding (short) | Answered by | What it showed |
|---|---|---|---|
| DR-1 | Per-instance HBT mismatch breaks offset, INL, DNL | cells/comparator.spice (16 separate Nx=1 inputs a side, one latch device, preamp gain 8.4-11), cells/ladder.spice (16 separate instances a follower, scripts/gen_ladder.py); offset_sigma row, 30 samples a corner | offset sigma 1.07 mV (typ), 0.98 mV (slow_cold), 1.29 mV (fast_hot), comparator bench; limit 2.5 mV. INL, DNL and missing codes wait for the model (pending). |
| DR-2 | T/H stages at full switching distort | cells/tha.spice: every stage's DC drop 0.3 V against a 0.1 V swing a side; tha bench (gain, THD at 968.75 MHz, bandwidth) | see the tha rows in README's table (tha bench, typ) |
| DR-3 | 64-sample ENOB depends on the sampling phase | tests/test_adc_post.py: ideal quantiser 4.632 at zero phase, 4.625-5.017 over 16 ps; benches/adc.sp states the input phase once from the tha bench's typical aperture delay | the known-answer tests pass; the model's own aperture delay waits for the model (pending) |
| DR-4 | No one-hot line for code 0 | cells/encoder.spice: H_0 = /T_1 drives all five complement lines (tests/test_gen_encoder.py checks the wiring); encoder bench (all 32 codes); project row overrange_codes (stress bench, codes 0 and 31 at 2x overrange) | encoder bench: 0 wrong words at typ, slow_cold, fast_hot and slow_cold at 85 C; overrange_codes: see README |
| DR-5 | ROM to flip-flop needs three Vbe | cells/encoder.spice: a single-level re-level buffer a bit, cascoded (its off device would see 2 Vbe) | encoder bench at slow_cold: 0 wrong words, setup slack 330 ps |
| DR-6 | Locked corners hide slow and hot | tails from VREF over rppd and IL from VREF over rsil (cells/bias.spice); project rows enob_slow_hot, code_errors_slow_hot, ladder_settle_slow_hot | see README |
| DR-7 | CI time | whole-converter run time measured on the first netlist (README, Run time); each bench's minutes set from measured times | see README |
| DR-8 | 3 GS/s hold budget does not fit | enob_3gs (stretch row, adc bench at fclk = 3 GHz) | see README |
| DR-9 | Stress input misses the Vce peak | benches/stress.sp: supply ramp, then a slow sweep from -2x to +2x full scale while clocked; Vce from every npn13G2's terminals (benches/vce_probe.inc, scripts/gen_vce_probe.py) | see README |
| DR-10 | T/H input pair Vce with the larger drop | input CM VCC-0.45 V (benches); vce_max row | see README |
| S-1 | Trim searched at each corner hides full-scale drift with temperature | scripts/trim_bench.py: the code is searched at the tester's conditions (27 C, 2.5 V), kept, and full scale measured at the corner's own temperature and supply | see README (fs_error rows) |
| S-2 | Asynchronous Gray sampling can count a missing code as present | the test logic is not built yet: its description in signoff/pending carries the rule (capture one whole word, synchronised to CLK, in a holding register; read it only while stable) | not built yet |
| S-3 | Vce stress covers one trim code; TRIM = 15 raises Vce | project row vce_max_trim15 (stress bench at TRIM = 15, 2.625 V); follower collectors on VCF = VCC-0.22 V (cells/ladder.spice) | see README |
