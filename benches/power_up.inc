* ------------------------------------------------------------------------------
* power_up.inc  supplies and reference, ramped from 0 V
* ------------------------------------------------------------------------------
* Included by every deck that powers the whole macro or its front end up from
* 0 V with uic: adc, kickback, step, model_front and the trim bench's decks.
* The stress deck ramps on its own, as its case needs.
*
* No forced time steps: the decks took a breakpoint every 0.25 ns through the
* first 100 ns while the T/H's output tails lagged the rest of the bias by
* 38 ns (VBNO), which left LA/LB at VCC and the comparator inputs saturated
* (review R-19, doc/failures.md). VBNO now follows VBN within 3.8 ns.
.param tsup = 10n
Vcc  VCC   0 pwl(0 0 {tsup} {vdd})
Vdl  VDDL  0 pwl(0 0 {tsup} {vdd_logic})
* VREF: the host's 1.2 V bandgap through 1 kohm
Vref VREFS 0 1.2
Rref VREFS VREF 1k
