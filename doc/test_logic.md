# SALFA test logic

The test logic (rtl/salfa_test.sv) measures the converter's code density in
test mode. It reads the capture's held word once a TCK period, counts each of
the 32 codes in a saturating 16-bit register, and shifts the 32 counts and the
map of codes counted zero out on TDO. It runs on TCK alone, in
sg13g2_stdcell on VDDL (1.2 V), and takes the held word and the valid bit
from cml2cmos.

## 1. Ports

The ports are 1.2 V CMOS and are listed below.

| Port | Dir | Function |
|---|---|---|
| TCK | in | tester clock, at most 125 MHz; every register is clocked on its rising edge |
| TRST_N | in | asynchronous reset, active low: clears the counts, the map and TDO |
| TEST_EN | in | test mode; no code is counted while it is low |
| TDUMP | in | a rising level stops counting and starts one dump |
| Q[4:0] | in | the capture's held word (Gray code, bit 0 the LSB), from cml2cmos |
| VALID | in | the capture's valid bit, from cml2cmos |
| TDO | out | the dump, one bit a TCK period; low outside a dump |

## 2. Counting

On every TCK rising edge the held word is registered and converted from Gray
to binary. On the next rising edge the count of that code is incremented, if
VALID and TEST_EN were high and TDUMP low when the word was read and no dump
is running. One incrementer serves all 32 counts, because one code is counted
a TCK period. A count stops at 65535.

The first TCK edge after TEST_EN rises finds VALID low, because the capture
has loaded no word yet, so the word left in the holding register from an
earlier test is never counted.

## 3. Dump

E0 denotes the first TCK rising edge that finds TDUMP high after an edge that
found it low. The word read at E0 and every later word up to the end of the
dump are not counted. The dump then runs as the following table gives.

| Edge | Event |
|---|---|
| E0 | TDUMP seen high; the word read at the edge before is still counted |
| E1 | the map of codes counted zero is taken |
| E(i+2), i = 0 to 543 | TDO changes to dump bit i, shortly after the edge |
| E546 | TDO low; counting resumes at the first edge that finds TDUMP low |

Bit i holds for one TCK period, so the tester reads it on the falling edge
after E(i+2). The 544 bits are ordered as listed below.

| Bit i | Content |
|---|---|
| 0 to 511 | count of code i div 16, most significant bit first (count bit 15 - i mod 16) |
| 512 to 543 | map bit of code i - 512: 1 when the code was counted zero |

The counts rotate through their registers during the dump and are in place
again after bit 511, so a second dump reads the same counts plus any codes
counted between the two. The dump runs to its end once started, whatever
TDUMP does. TRST_N stops a dump at once. A reset with TDUMP held high starts
no dump, because TDUMP must be seen low first.

## 4. Timing

The flow (flow/, scripts/flow_bench.py) constrains the ports as follows,
against TCK rising at 125 MHz with 0.2 ns of clock uncertainty and a timing
derate of 0.95 early and 1.05 late.

| Port | Constraint | Reason |
|---|---|---|
| Q[4:0], VALID | input delay 3.0 ns max, 0.5 ns min | the capture loads two to three CLK periods after TCK rises, and cml2cmos adds up to 0.7 ns |
| TEST_EN, TDUMP, TRST_N | input delay 1.6 ns | tester drive, 20 % of the period |
| TDO | output delay 1.6 ns, 20 fF | tester strobe, 20 % of the period |

The held word passes only the Gray conversion before its register, and the
other inputs one gate at most, so the inputs leave most of the period to the
capture.

The flow takes the logic through synthesis, placement, clock tree, routing
and fill at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners. The run below used two threads and gave the following results.

| Result | Slow | Fast |
|---|---|---|
| worst setup slack, extracted | 1.218 ns | 3.929 ns |
| worst hold slack, extracted | 0.083 ns | 0.078 ns |
| routing violations | 0 | |
| cells (no fill), of them flip-flops | 4121, 564 | |
| standard-cell area, core area | 68 330 um2, 200 397 um2 | |
| run time, the flow alone (make) | 15 min 57 s wall, 1653 s user CPU | |
| run time, the flow bench in `signoff sim` | 20 min 31 s wall, 2074 s user CPU | |

Detailed routing takes 656 s of the run. The clock tree adds 192 buffers and
timing repair 571. A placement density of 0.35 gave the shortest run of the
two tried: at 0.50 the cells crowd the middle of the core, and detailed
routing took 858 s.

![The test logic as routed, 485 x 485 um (scripts/plot_layout.py on the flow's 6_final.gds)](test_logic_layout.png)

## 5. Verification

The logic bench (scripts/rtl_bench.py) runs rtl/tb_salfa_test.sv around the
converter model twice and rtl/tb_reset.sv once, in Icarus. Every count and
map bit of every dump is compared with the bench's own count of the words it
reads from the model on the same TCK edges. The cases are listed below.

| Case | Model | Checks besides the comparison |
|---|---|---|
| slow ramp, 2560 TCK periods over -250 to +250 mV | ideal | codes 1 to 30 counted 64 +- 2, the map empty, a second dump the same |
| distinct counts in scrambled order | ideal | codes 1, 16 and 31 counted 4, 49 and 94 (field and bit order) |
| TRST_N between TCK edges while counting, and during a dump | ideal | nothing counted before the reset survives, TDO low in reset |
| saturation | ideal | code 20 stops at 65535 |
| thresholds 12 and 13 swapped, the word of code 12 left in the holding register at test-mode entry | tests/cases/swapped_12_13.txt | the map holds code 12 alone; codes 11 and 13 counted 128 and 64 +- 2 |
| reset with every other input unknown, then a whole dump | none | TDO never unknown; 64 TDO edges high (the 32 map bits) |

The saturation case presets the count of code 20 to 65523 through the
hierarchy, because the model takes about 0.2 ms of CPU a CLK period in
Icarus and 65536 TCK periods would take minutes.
