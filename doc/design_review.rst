Second reading of the plan: cases that held
===========================================

The second reading of the plan and the specification raised three cases. The
project's review table, docs/review.md, gives each its run and result (rows
S-1 to S-3); this page keeps, in brief, the cases that held for the plan.

Case 1: a trim searched at each corner hides the drift of full scale
--------------------------------------------------------------------

Held. The trim bench (scripts/trim_bench.py) now searches the trim code at
the tester's conditions (27 C, 2.5 V), keeps it, and measures full scale at
the corner's own temperature and supply. Measured that way, on the
schematic, full scale after trim is off by about 1 LSB at 0 C and 2 LSB at
85 C against the 0.5 LSB limit: the drift is real, and it is on the pending
list. The T/H's gain falls with temperature (re = Vt/I grows at constant
tails); a PTAT share in the T/H tails is the planned fix.

Case 3: the Vce stress covers one trim code
-------------------------------------------

Held for the plan: the lowest fine tap falls further at TRIM = 15. The
stress bench takes a trim code ({trim}), and the project row vce_max_trim15
runs it at TRIM = 15 and 2.625 V at every corner. The ladder's followers
have their collectors on a rail 0.22 V below VCC.

Case 2: asynchronous Gray sampling can count a missing code
------------------------------------------------------------

Not checked yet: the test logic is not built. Its description in
signoff/pending carries the rule that a tester-clock edge must capture one
whole, stable output word.
