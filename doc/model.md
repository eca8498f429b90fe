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
the clock stopped high (the T/H tracks). Its parts, after a 300 ns power-up,
are listed in the following table.

| Part | Input | Figures (scripts/model_front.py) |
|---|---|---|
| step | 10 mV at mid-scale, 1 ps rise | bw_ghz (-3 dB, as scripts/tha_post.py) |
| ramps | -230 to +230 mV and back, 5 mV/ns each way | th1 .. th31 (preamp zero crossings, mean of both ramps), gain and compression (cubic fit of LA-LB) |
| clocked end | 1 GHz sine of 100 mV peak, four CLK falling edges | sampling delay, aperture_ps |

Each threshold is the mean of its crossings on the up and the down ramp, so
that a lag common to both directions, and a linear drift of the bias,
shift every threshold alike and drop out of INL and DNL. The sampling delay
is read at the last two falling edges, where the sine crosses zero with
opposite slopes: the delay d makes H(vin at edge + d) less the held output
equal at both edges, which removes the hold pedestal. The model's
capacitor follows a ramp tau late, so aperture_ps is that delay plus tau. Droop is not
measured, and the model runs with droop_per_ns = 0.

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
