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
