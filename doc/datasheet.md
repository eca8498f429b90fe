# SALFA: 5-bit 2 GS/s flash ADC macro, IHP SG13G2

## 1. Description

SALFA is a 5-bit flash analog-to-digital converter hard macro for the receive
equalizer of an optical-link chip. It converts a 400 mVppd differential input
at 2 GS/s and delivers the code in Gray on CML outputs. It is built from
npn13G2 current-mode logic on a 2.5 V supply in IHP SG13G2, with a 1.2 V
supply for the trim inputs and the production test logic.

The reference ladder is a buffered differential ladder. The T/H's output pair
drives two coarse arrays of eight segments, and nine HBT emitter followers a
side copy every fourth coarse tap onto a fine array of 32 segments. A fine
tap is never more than two segments from a follower, so comparator kickback
settles with the time constant of a few segments instead of the N^2 RC of a
plain ladder ("Design of Power/Analog/Digital Systems through Mixed-Level
Simulations", PhD thesis, University of Naples Federico II, 2011, section
2.5.3). Thirty-one comparators, each a cascoded HBT preamplifier and a
master-slave CML latch, compare the two fine arrays. An ECL encoder with
three-input bubble correction and a Gray emitter-follower wired-OR ROM drives
five output flip-flops. A 4-bit trim of the ladder current centres full scale.

## 2. Block diagram

The signal path and the test path are shown below.

```
VINP/N --> T/H (switched emitter follower) --> cascoded output pair
                                                 | loads = coarse ladder tops LA, LB
           buffered ladder: coarse A,B 8 x 2R at 2*IL
                            9 npn followers a side at taps 0, 4, .., 32
                            fine A,B 32 x R, IL in every segment
                                                 | A1..A31, B31..B1
           comparator x31: cascoded preamp, master-slave CML latch
                                                 | T1..T31
           encoder: one-hot gates (H0 = /T1), Gray ROM, re-level buffers,
                    5 CML flip-flops --> DP/DN[4:0]
                                     \--> capture: holding register, loaded
                                          once a TCK period --> cml2cmos
                                          --> test logic --> TDO
CLKP/N --> clkbuf --> T/H clock, 62 latch clock pairs, output flip-flops
VREF   --> bias --> IL = VREF/Rb (rsil), IT = VREF/Rt (rppd)
           --> ladder_isrc (TRIM[3:0]) and every tail
```

## 3. Pin description

The pins of the macro are listed in the following table. Analog levels are
given at 2.5 V and 27 C.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VCC | supply | 2.5 V | analog supply |
| VDDL | supply | 1.2 V | trim inputs, cml2cmos outputs, test logic |
| GND | supply | 0 V | common ground |
| VINP, VINN | input | common mode VCC-0.45 V | 400 mVppd differential full scale, 50 ohm source a side |
| CLKP, CLKN | input | CML, 300-600 mVppd | sample clock; falling edge samples, rising edge latches |
| VREF | input | 1.2 V, < 10 uA | reference from the host's bandgap |
| TRIM[3:0] | input | 1.2 V CMOS, static | full-scale trim code, reset code 8 |
| DP[4:0], DN[4:0] | output | CML, 0.3 V a side | Gray code, registered on CLK rising |
| TEST_EN | input | 1.2 V CMOS | test mode; low in mission mode |
| TCK | input | 1.2 V CMOS, at most 125 MHz | tester clock |
| TRST_N | input | 1.2 V CMOS | test logic reset, active low |
| TDUMP | input | 1.2 V CMOS | stops counting and starts the shift-out |
| TDO | output | 1.2 V CMOS | counts and missing-code map |

## 4. Operating conditions

The macro is specified over the conditions in the following table. The
corners of the results in section 5 combine them as stated there.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Analog supply VCC | 2.375 | 2.5 | 2.625 | V |
| Logic supply VDDL | 1.14 | 1.2 | 1.26 | V |
| Junction temperature | 0 | 27 | 85 | C |
| Sample rate | | 2 | 3 (stretch) | GS/s |
| Input, differential | -0.2 | | 0.2 | V |
| Input, absolute maximum | -0.4 | | 0.4 | V |
| Tester clock TCK | | | 125 | MHz |

## 5. Results

The following table gives the specified figures at each corner. Every
figure comes from CI-ce66b7c, the clean-clone CI run of commit ce66b7c.
Whole-converter figures are transistor-level with the extracted ladder
(capacitance only) and every other block schematic; the linearity figures
come from the real-number model with thresholds measured on transistors with
mismatch. Corners: typ = tt, 2.5 V, 27 C; slow_cold = ss, 2.375 V, 0 C;
fast_hot = ff, 2.625 V, 85 C.

| Parameter | Limit | typ | slow_cold | fast_hot | Bench, source |
|---|---|---|---|---|---|
| ENOB at 968.75 MHz, -1 dBFS, 2 GS/s | >= 4.4 (typ) | 4.71 | | | adc, schematic, extracted ladder |
| ENOB, 2 mismatch samples | >= 4.1 | 5.08, 4.97 | 4.90, 4.92 | 5.00, 4.77 | adc, schematic, extracted ladder |
| Output samples more than 1 LSB off | 0 | 0 | 0 | 0 | adc, schematic, extracted ladder |
| ENOB at 3 GS/s (stretch) | >= 4.2 | 5.02 (14 samples off) | | | adc, schematic, extracted ladder |
| Power, both supplies | <= 450 mW (typ) | 403 mW | 328-330 mW | 484-487 mW | adc, schematic |
| Ladder tap error 100 ps after the latch edge | <= 1.25 mV | 1.60 mV | 2.29 mV | 3.70 mV | kickback, extracted ladder (not met) |
| Comparator offset sigma, 30 samples | <= 2.5 mV | 1.05 mV | 0.96 mV | 1.26 mV | comparator, schematic |
| Full-scale error after trim, 4 samples | <= 0.5 LSB | 0.05-0.28 | 0.02-0.20 | 0.03-0.36 | trim, schematic, extracted ladder |
| Full-scale error at the reset code | reported | +0.30 to +1.41 | -0.53 to +0.54 | +1.35 to +2.48 | trim |
| Endpoint INL, 8 samples | <= 0.6 LSB | 0.21-0.31 | 0.19-0.30 | 0.24-0.38 | model |
| DNL, 8 samples | <= 0.8 LSB | 0.21-0.30 | 0.20-0.28 | 0.25-0.36 | model |
| Missing codes, 8 samples | 0 | 0 | 0 | 0 | model |
| Model ENOB, nominal part | within 0.3 bit of 4.71 | 4.65 | | | model |
| Largest npn13G2 Vce at 2.625 V | <= 1.5 V | 1.436 V | 1.458 V | 1.365 V | stress, schematic, extracted ladder |
| Bias loop phase margin | >= 45 deg | 59.7 | 64.2 | 54.7 | loop, schematic |
| Bias start-up after VCC reaches 95 % | <= 1000 ns | 189 ns | 201 ns | 200 ns | startup, schematic |
| Test logic bench failures, reset test unknown outputs | 0, 0 | 0, 0 | | | rtl, logic |
| Test logic routing violations, worst setup and hold slack | 0, >= 0 ns | 0, 1.218 ns, 0.078 ns | | | flow, OpenROAD, slow and fast corners with a 5 % derate |

The ladder tap error misses its limit at every corner. The cause and five
recorded attempts are in doc/failures.md, and the next issue of the project
takes it.

## 6. Typical performance curves

The spectrum of the 64-sample record at typical (adc bench, CI-ce66b7c,
schematic with the extracted ladder, trim code 6) is shown below.

![Spectrum and codes at typical](spectrum_typ.png)

INL and DNL of the first mismatch sample at typical are shown below, from
the model with the thresholds that the model bench measured on the front end
on transistors (CI-ce66b7c, model bench, typ sample 1; `make model-plots`
draws the nominal part).

![INL and DNL from the model](model_linearity.png)

ENOB against input frequency from the same model run is shown below. Each
point is a 64-sample coherent record at -1 dBFS with the adc bench's phase
rule; the spread of about 0.1 bit between neighbouring points comes from the
sampling phase of so short a record, not from the circuit.

![ENOB against input frequency from the model](model_enob.png)

The buffered ladder as drawn in Magic from the kit's cells is shown below
(`make layout`; the picture is doc/ladder_layout.png).

![The buffered ladder as drawn](ladder_layout.png)

## 7. Noise

ngspice has no periodic noise analysis, so the converter's noise is an
estimate. The noise bench (benches/noise.sp) holds the T/H in track with its
bias lines, clock levels and ladder current from bench sources, runs .noise
at comparator 16's preamplifier output from 1 MHz to 200 GHz, and refers the
integrated output noise to the input through the path's low-frequency gain.

The following table gives the estimate at each corner (noise bench,
CI-ce66b7c, schematic with the extracted ladder). It is about 0.04 LSB rms,
well below the 3.6 mV rms of quantisation.

| Corner | Input-referred noise, estimate |
|---|---|
| typ | 466 uV rms |
| slow_cold | 434 uV rms |
| fast_hot | 526 uV rms |

## 8. Timing

The clock phases are as follows. While CLK is high the T/H tracks and the
comparator masters hold. The falling edge of CLK samples the input, and the
T/H holds while CLK is low with the masters transparent. The rising edge of
CLK latches the comparators and clocks the output flip-flops. The T/H clock
is one buffer later than the latch clocks, so the T/H returns to track after
the latch edge.

| Parameter | Value |
|---|---|
| Aperture delay, CLK pin falling edge to sampling instant | 39.9 ps at typ, 43.5 ps at slow_cold, 35.8 ps at fast_hot (tha bench, CI-ce66b7c) |
| Hold droop of the held input | 0.053 to 0.056 per ns at typ, 0.057 to 0.060 at slow_cold, 0.053 to 0.055 at fast_hot, about 1.1 % from sampling to the latch edge (model bench, CI-ce66b7c, schematic with the extracted ladder, 8 samples a corner) |
| Latency | the sample of falling edge n is on DP/DN after the rising edge 1.5 periods later |
| Output code | Gray, Gray(k) = k xor (k >> 1), bit 0 the least significant |

## 9. Test mode

The test mode measures the converter's code density for the tester. While
TEST_EN is high, the capture block carries each TCK rising edge into the CLK
domain and loads one whole output word into a CML holding register, with a
valid bit that the first load sets. cml2cmos converts the held word and the
valid bit to 1.2 V CMOS, and the test logic (rtl/salfa_test.sv, sg13g2_stdcell
on VDDL) reads them at the next TCK rising edge, converts Gray to binary and
increments a saturating 16-bit count of that code. A code is counted only
while the valid bit is set, so the word left in the register from an earlier
test is never counted. While TEST_EN is low the capture and cml2cmos draw
only their bleed currents and hold their outputs low.

The test path's timing is given in the following table (capture bench at
typical, schematic, and the flow's constraints).

| Parameter | Value |
|---|---|
| TCK frequency | at most 125 MHz, one conversion sampled a TCK period |
| TCK low when TEST_EN rises, first TCK rising edge after TEST_EN | at least 10 ns; wait 1 us before counting, so that VBN recovers from the capture's tail line joining it |
| TCK rising edge to the held word loaded | 1.35 to 1.85 ns at 2 GS/s |
| Held word settled at the test logic | 0.21 ns after the load, at least 5.78 ns before the next TCK edge |
| TDO valid | shortly after each TCK rising edge, read on the falling edge |

A rising level on TDUMP stops counting. One TCK edge later the map of codes
counted zero is taken, and the 544 bits of the dump follow on TDO, one a TCK
period, as the following table gives. The counts are restored by the time
the dump ends, so a second dump reads them again. TRST_N (active low)
clears the counts, the map and TDO at once.

| Bits | Content |
|---|---|
| 0 to 511 | the counts of codes 0 to 31, 16 bits each, most significant bit first |
| 512 to 543 | the missing-code map of codes 0 to 31: 1 where the code was counted zero |

The full description of the test logic, its ports and its constraints is in
doc/test_logic.md.

The capture block and cml2cmos are instanced in the macro's top-level
netlist (cells/salfa_adc.spice). Every whole-converter simulation of
section 5 runs them with TEST_EN and TCK held low through 200 ohm, as the
mission mode has them. Test mode itself is simulated on transistors in the
capture bench, where they sit behind the encoder.

## 10. Full-scale trim

Full scale is 64·IL·R divided by the T/H's gain. IL is derived from VREF
across a resistor of the ladder's own type, so sheet resistance cancels, and
shares of IL follow the T/H's gain with temperature and supply. What is left
(the reference, the op-amp offsets and the match of Rb to the ladder) is
removed once by the trim. The trim inputs scale the ladder current as
IL = IL0·(0.875 + n/60), so one step of TRIM moves full scale by 1.67 %
(0.53 LSB), and the code is found at 27 C and 2.5 V and then kept over
temperature and supply.

The tester trims each part as follows:

1. Power the part at 27 C, VCC = 2.5 V and VDDL = 1.2 V, with CLK at 2 GS/s
   and TRIM at the reset code 8.
2. Assert TRST_N low and then high, raise TEST_EN with TCK low, and wait
   1 us.
3. Ramp the differential input from -225 mV to +225 mV, so that every code
   from 0 to 31 is crossed, with at least 256 TCK periods a code.
4. Raise TDUMP and read the 32 counts and the missing-code map from TDO.
5. Estimate full scale from the code density of codes 1 to 30, which lie
   between the first and the last threshold: FS = (32/30)·S·T·(N1 + ... + N30),
   where S is the ramp's slope, T the TCK period and Nk the count of code k.
6. Step TRIM to the code that scales this full scale to 400 mV,
   n = round(60·(0.875 + 8/60)·400 mV/FS - 52.5), within 0 to 15.
7. Repeat steps 2 to 5 at that code and at its neighbour on the side of
   400 mV, and keep the code whose full scale is nearest 400 mV.

The trim leaves at most half a step, 0.27 LSB. Of the 0.5 LSB limit after
trim, 0.1 LSB is left for the tester's own reading of full scale and the step
error, and 0.13 LSB for drift over temperature and supply. The reading
therefore needs the product S·T known within 0.1 % (0.03 LSB) over the
ramp. With 256 conversions a code, one count is 0.004 LSB of full scale. The
ramp's local linearity does not enter, because only the sum of the counts
of codes 1 to 30 is used, but the ramp must be monotonic.
