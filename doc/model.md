# SALFA real-number model

## 1. Design

The model (model/salfa_model.sv) is real-number SystemVerilog for Icarus
(`iverilog -g2012`). It follows the converter stage by stage:

1. The T/H holds a capacitor voltage v. While CLK is high it tracks
   H(vin) = gain * vin * (1 - compression * (vin / 200 mV)^2) through one
   pole, tau = 1 / (2 pi bw). The input is constant between its events, so
   v is advanced exactly at every event: v = H + (v - H) exp(-dt / tau).
2. The hold switch opens aperture_ps after each CLK falling edge. While
   held, v decays as exp(-droop_per_ns * t).
3. At the CLK rising edge comparator k latches v > H(th_k). The thresholds
   are referred to the converter input, so a static input is converted
   against th_k exactly, whatever gain and compression are.
4. The encoder forms the 32 one-hot lines H_0 = /T_1,
   H_k = T_(k-1) T_k /T_(k+1) (T_0 = 1, T_32 = 0), and ORs the Gray codes of
   every line that is on, as the wired-OR ROM of cells/encoder.spice does.
5. Five output flip-flops load the word on the next CLK rising edge, so the
   sample taken at falling edge n is on dout 1.5 periods later.
6. The capture path carries TCK into the CLK domain with two flip-flops and
   loads `held` from dout on the edge pulse, once a TCK period, while
   test_en is high.

The ports are fixed by the model's interface and are listed below.

| Port | Direction | Meaning |
|---|---|---|
| vin | input, real | VINP - VINN at the pins (V) |
| clk | input | CLK > 0; falling edge samples, rising edge latches |
| test_en | input | test mode; clears valid while low |
| tck | input | tester clock, at most 125 MHz |
| dout[4:0] | output | Gray code, registered on clk rising |
| q[4:0] | output | the capture's held word, 0 while test_en is low |
| valid | output | set by the first load after test_en rises, 0 while test_en is low |

## 2. Parameters

Parameters are read from the file named by `+salfa_params=PATH`, one
`name value` pair a line, with `#` comments. An unknown name, a missing or
garbled value, a file that cannot be opened, a gain that is not positive or
a negative bandwidth, aperture delay or droop stops the simulation with
$fatal. Without the plusarg the model is ideal. The names and defaults are
given in the following table.

| Name | Unit | Default | Meaning |
|---|---|---|---|
| th1 .. th31 | V | (k - 16) * 12.5 mV | comparator thresholds referred to the input |
| gain | | 1 | small-signal static gain of the T/H |
| compression | | 0 | shortfall of H below gain * vin at 200 mV, as a fraction |
| bw_ghz | GHz | 0 (unlimited) | one-pole track bandwidth |
| aperture_ps | ps | 0 | hold switch opening after the CLK falling edge |
| droop_per_ns | 1/ns | 0 | fractional decay rate of the held value |

## 3. Model bench

The model bench (`[[bench]] model`, scripts/model_bench.py) runs
benches/model_front.sp at the corner and mismatch sample through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST. The deck contains the front end on
transistors (bias, ladder_isrc, clkbuf, tha, the drawn ladder and all 31
comparators, each output loaded with 15 fF) and no encoder. The macro's
operating point does not converge, so the run is a transient from 0 V with
the clock stopped high (the T/H tracks). Its parts follow a 215 ns
power-up in the order of the following table.

| Part | Input | Figures (scripts/model_front.py) |
|---|---|---|
| droop holds | +150 mV, then -150 mV, each held 600 ps (CLK low at 190 and 194 ns) | droop_per_ns (LA-LB read 150 to 450 ps after each edge) |
| ramps | -230 to +230 mV and back, 5 mV/ns each way | th1 .. th31 (preamp zero crossings, mean of both ramps), gain and compression (cubic fit of LA-LB) |
| step | 10 mV at mid-scale, 1 ps rise | bw_ghz (-3 dB, as scripts/tha_post.py) |
| clocked end | 1 GHz sine of 100 mV peak, three CLK falling edges | sampling delay, aperture_ps |

Each threshold is the mean of its crossings on the up and the down ramp, so
that a lag common to both directions, and a linear drift of the bias,
shift every threshold alike and drop out of INL and DNL. The sampling delay
is read at the second and third falling edges, where the sine crosses zero with
opposite slopes: the delay d makes H(vin at edge + d) less the held output
equal at both edges, which removes the hold pedestal. The model's
capacitor follows a ramp tau late, so aperture_ps is that delay plus tau.

The droop is read from two holds of opposite sign before the ramps. A line
fitted to LA-LB in each hold gives its slope, and droop_per_ns is the
difference of the two slopes over the difference of the two held values, so
that the output offset and any common drift drop out. The window starts
150 ps after the edge because the edge leaves LA-LB ringing for up to
140 ps (slow_cold), and a window from 50 ps read 0.038/ns instead of
0.054/ns at typical. From 140 ps on the decay is straight at all three
corners, so the rate holds over the model's own hold, from the aperture
delay to the rising edge. At typical without mismatch it is 0.055/ns, a
1.1 % loss over that hold, and the model's enob moves from 4.68 to 4.65
(`signoff sim signoff/salfa.toml model --corner typ --samples 0` on
52f83d3, front end schematic with the extracted ladder).

At the tester's conditions (27 C, 2.5 V, which the typical corner is) the
thresholds are scaled to the code that the tester's trim keeps
(scripts/trim_bench.py predicted_code; full scale is proportional to IL).
At the other corners the thresholds stay at the reset code 8, because the
tester's trim needs a second run at 27 C. Scaling every threshold alike
leaves endpoint INL, DNL and missing codes unchanged.

The model then converts the adc bench's stimulus (model/salfa_model_tb.sv):
the 64-sample coherent sine at 31/64 fs and 178.25 mV peak, which crosses
zero rising 39.93 ps after the first counted falling edge. The model samples
at its own aperture delay, and enob is computed from its 64 codes.

## 4. Linearity

scripts/linearity.py computes the figures from the 31 thresholds. Between
consecutive sorted thresholds the thermometer word is fixed, and the
encoder's logic gives its code, so crossed thresholds count as the
converter shows them. The definitions are given in the following table.

| Figure | Definition |
|---|---|
| LSB | (highest - lowest threshold) / 30 |
| dnl_lsb | largest of width(code) / LSB - 1 over codes 1 .. 30 |
| inl_lsb | largest distance of the transition levels from the endpoint line, in LSB |
| missing_codes | codes 1 .. 30 of zero width |

Two swapped thresholds give exactly one missing code, a DNL of 1 LSB and an
INL of 1 LSB.

## 5. Results

The figures below come from CI-ce66b7c, the clean-clone CI run of commit
ce66b7c, in which signoff ran the bench at every corner with its 8 mismatch
samples and once at typical without mismatch. The front end is schematic,
the ladder its extraction (capacitance only). Each cell gives the range
over the samples.

| Figure | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| inl_lsb | <= 0.6 | 0.21 - 0.31 | 0.19 - 0.30 | 0.24 - 0.38 |
| dnl_lsb | <= 0.8 | 0.21 - 0.30 | 0.20 - 0.28 | 0.25 - 0.36 |
| missing_codes | 0 | 0 | 0 | 0 |
| enob (bit) | | 4.64 - 5.02 | 4.70 - 4.86 | 4.53 - 4.78 |
| gain | | 0.964 - 0.984 | 0.981 - 1.003 | 0.931 - 0.949 |
| compression | | 0.76 - 0.81 % | 0.72 - 0.77 % | 0.78 - 0.84 % |
| bw_ghz | | 17.6 - 18.2 | 12.9 - 13.2 | 20.8 - 21.3 |
| aperture_ps | | 49.1 - 52.1 | 55.8 - 59.4 | 43.5 - 46.4 |
| droop_per_ns (1/ns) | | 0.053 - 0.056 | 0.057 - 0.060 | 0.053 - 0.055 |
| hysteresis_mv | | 3.1 - 3.3 | 3.2 - 3.3 | 3.9 - 4.4 |

At typical without mismatch the model gives enob 4.65 at trim code 6,
0.05 bit below the transistors' enob_tt of 4.71, with inl 0.06 LSB and dnl
0.02 LSB. Its aperture_ps of 50.0 ps less the one-pole time constant of
8.9 ps (17.9 GHz) gives an effective sampling delay of 41.1 ps, against
the tha bench's aperture delay of 39.9 ps.

The 25 front-end runs took 119 to 157 s of ngspice user time each (3468 s
in all), none of them with the bounded retry. The power-up has no forced
steps since f134944 (doc/failures.md, review R-19); before, one run took
3.9 CPU-minutes, of which the forced 0.25 ns steps through the first
100 ns made 1818 of 2494 time points at typical. Each run's command.log
gives its own time, from scripts/salfa_meas.py.
