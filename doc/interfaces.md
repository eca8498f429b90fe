# SALFA block interfaces

The contract between the cells: ports in order, signal levels, clock phases and
bias lines. Every cell in cells/ keeps to it; the top level
(cells/salfa_adc.spice) wires the cells by these names. Levels are given at
typical (2.5 V, 27 C) with the low-supply cold value (2.375 V, 0 C) in brackets
where it matters. Vbe of one npn13G2 (Nx=1) from a DC sweep run with
`signoff sim` at typical: 0.787 V at 0.1 mA, 0.835 V at 0.5 mA, 0.860 V at 1 mA.

## Conventions

- Supplies: VCC (2.5 V +-5 %), VDDL (1.2 V +-5 %), GND. Every cell's first
  ports are its supplies.
- CML data level L1: high = VCC, low = VCC - 0.3 V (0.3 V a side, 0.6 Vppd).
- CML clock level L2: one emitter follower below L1: high = VCC - Vbe,
  low = VCC - Vbe - 0.3 V. Clock pairs sit under data pairs (two levels at most).
- T/H clock level L3: L2 less 0.2 V (high = VCC - Vbe - 0.2 V), so that the
  T/H's track switch has its base at most about 0.2 V above its collector.
- A differential signal X is a pair XP/XN; "X high" means XP > XN.
- Clock phases (CLK = CLKP - CLKN at the macro's pins):
  - CLK high: the T/H tracks; comparator masters hold, slaves are transparent.
  - CLK falling edge: the T/H samples (enters hold).
  - CLK low: the T/H holds; comparator masters are transparent (the preamps
    drive them), slaves hold the last decision.
  - CLK rising edge: the latch edge. Comparator masters latch; the encoder's
    output flip-flops capture on this edge too. The T/H clock is later than the
    latch clock, so the T/H returns to track after the latch edge, never before.
- Latency: the sample taken at falling edge n is latched at the next rising
  edge, encoded, and captured by the output flip-flops one period later;
  DP/DN change shortly after that rising edge.

## Bias lines (from cells/bias.spice)

| Line | Meaning |
|---|---|
| VBN | gate of an lv nMOS unit sink: sg13_lv_nmos w=10u l=0.5u ng=2 carries 100 uA (Vds >= 0.25 V). From IT = VREF/Rt (rppd), so CML swings I*R(rppd) hold over process and temperature. Size a tail as k units (m=k is allowed for tails: their mismatch does not move a threshold). |
| VBNH | gate of an hv nMOS unit sink: sg13_hv_nmos w=10u l=0.5u ng=2 carries 100 uA (Vds >= 0.4 V), for sinks on nodes above about 1.1 V. Same current reference as VBN. |
| VCAS | VCC - 0.35 V, base line of the common-base cascodes (comparator preamps, T/H output pair); buffered, sources at least 0.5 mA. |
| ILREF | the ladder current reference: the bias cell's V-to-I transistor sinks IL0/4 = 125 uA (VREF over an rsil resistor) from this node; ladder_isrc holds the node with its pMOS diode to VCC. |

## Cells and ports

```
.subckt tha VCC GND VINP VINN THP THN LA LB VBN VBNH VCAS
*   VINP/VINN: input, CM VCC-0.45 V, 400 mVppd full scale
*   THP/THN: T/H clock at L3 (THP high = track)
*   LA, LB: output pair load nodes = coarse ladder tops; LA rises with VINP-VINN.
*           DC VCC-0.375 V (RL carries the pair's 4 mA and the coarse 2*IL).
.subckt ladder VCC GND LA LB CBA CBB A0 A1 ... A32 B0 B1 ... B32 VBNH
*   LA/LB coarse tops; CBA/CBB coarse bottoms (sunk with 2*IL by ladder_isrc)
*   A0..A32, B0..B32: fine taps, A0 the top (highest), A32 the bottom.
*   Fine taps sit about VCC-1.14 (A0) to VCC-1.34 V (A32) at typical.
.subckt ladder_isrc VCC VDDL GND ILREF TRIM0 TRIM1 TRIM2 TRIM3 CBA CBB A0 B0 A32 B32
*   IL = IL0*(1+(2n-15)/120), IL0 = 0.5 mA, n = TRIM code, reset code 8
*   sinks 2*IL from CBA and CBB (coarse bottoms, about VCC-0.575 V): the
*   coarse arrays are 8 x 2R at 2*IL (half the 4R-at-IL resistance, for speed)
*   sources IL into A0 and B0 (top fine taps: the top follower then carries IEF)
*   sinks IL from A32 and B32 (bottom fine taps: the bottom follower carries IEF)
.subckt bias VCC GND VREF VBN VBNH VCAS ILREF
.subckt clkbuf VCC GND CLKP CLKN THP THN CKAP CKAN CKBP CKBN CKFP CKFN VBNH
*   CKA: comparators 1-16, CKB: comparators 17-31, CKF: encoder flip-flops,
*   all at L2; TH for the T/H at L3, one stage later than CKA/CKB/CKF.
.subckt comparator VCC GND INP INN CKP CKN QP QN VBN VCAS
*   INP/INN: fine taps (about 1.1 to 1.7 V over corners); QP high when INP > INN
*   CKP/CKN at L2; QP/QN at L1, valid from shortly after the latch edge
*   until the next latch edge.
*   Comparator k: INP = A_k, INN = B_(32-k); T_k = Q_k.
.subckt encoder VCC GND T1P T1N ... T31P T31N CKP CKN DP0 DN0 ... DP4 DN4 VBN
*   T at L1; DP/DN Gray code at L1, bit 0 the least significant,
*   registered on CK rising.
.subckt capture VCC VDDL GND TEST_EN TCK CKP CKN DP0 DN0 ... DP4 DN4
+ HP0 HN0 ... HP4 HN4 HVP HVN VBN
*   TEST_EN, TCK: 1.2 V CMOS. CKP/CKN: CKF of clkbuf (L2), one pair of bases.
*   DP/DN: the encoder's outputs (L1). HP/HN, HVP/HVN: the held word and the
*   valid bit at L1, HP high when the loaded DP was high.
*   Every tail on a local line that TEST_EN joins to VBN; GND while it is low.
.subckt cml2cmos VCC VDDL GND TEST_EN HP0 HN0 ... HP4 HN4 HVP HVN
+ Q0 Q1 Q2 Q3 Q4 QV VBN
*   Q, QV at 1.2 V CMOS on VDDL, Q = 1 when HP > HN; all low while TEST_EN is low.
```

## Test path

The capture block and cml2cmos are instanced in cells/salfa_adc.spice
behind the encoder; the capture bench wires them to the encoder in the same
way.

The capture block carries each TCK rising edge into the CLK domain and loads
one whole output word into its holding register; cml2cmos converts the held
word and the valid bit to 1.2 V CMOS for the test logic. Both blocks draw
leakage alone while TEST_EN is low, and cml2cmos then holds Q0..Q4 and QV low.

The synchroniser's flip-flops S1 and S2 and the previous-state flip-flop S3
are clocked by a local copy of CKF inverted, so they move at the CLK falling
edge, half a period after DP/DN change. The load window LD = S2 and not S3
opens after the falling edge that first sees TCK high (two or three periods
after the TCK edge) and closes one period later, between two DP/DN changes.
The register is a set of CML latches, transparent while LD is high, so it
holds the word that the output flip-flops presented at the rising edge inside
the window. The valid latch loads S2 in the same window, which is 1. S2, S3
and the valid latch have unequal loads (1.5 and 1.2 kohm), so that from their
balanced start at test-mode entry they come up S2 = 0, S3 = 1 and valid = 0,
and no window opens before the first TCK edge.

The following table gives the timing that the test logic relies on, from
the capture bench at typical (schematic).

| Event | Time |
|---|---|
| TCK rising edge at the pin to load window close | 1.35 to 1.85 ns: 0.28 ns to RX, up to one CLK period to the next falling edge, two periods through S2 and S3 |
| Window close to Q and QV settled | under 0.21 ns |
| Held word read by the test logic | the next TCK rising edge, at least 5.78 ns after Q settles at 125 MHz |
| TEST_EN rising edge to the first TCK rising edge | at least 10 ns |
| TCK | at most 125 MHz, low when TEST_EN rises |

Joining the capture's tail line to VBN at test-mode entry shares about 3 pF
of uncharged gates with VBN, so the converter's tail currents dip after
TEST_EN rises. In the capture bench, where 13 pF stands for the gates of the
macro's other tails, VBN fell by 21 mV (about 5 % of the tail current) and
had recovered three quarters of it 20 ns later. The whole converter has not
been simulated through test-mode entry.

## Thresholds

Comparator k compares A_k with B_(32-k). With the taps numbered from the top,
A_k - B_(32-k) = (VLA - VLB) + (32 - 2k)·IL·R, so T_k = 1 when
VLA - VLB > (2k - 32)·IL·R: thresholds -187.5 mV (k = 1) to +187.5 mV
(k = 31) in 12.5 mV steps at IL·R = 6.25 mV. The output code is the number
of comparators at 1 (0 to 31), sent as Gray code.
