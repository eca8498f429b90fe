*==============================================================================
* bias.spice: SALFA bias lines, ladder reference and cascode base line
*==============================================================================
* Each loop's feedback link into its OTA gate is a short rppd stub (about
* 0.2 kohm at a MOS gate) with m = mfb. The loop bench sets mfb = 1e-12 to
* open it and bridges the stub with a Tian probe, so the loop gain is exact
* and the circuit is unchanged at DC.
* The OTA tails come from plain resistors, never from the loops' own outputs,
* so no loop needs a start-up circuit.

.subckt bias VCC GND VREF VBN VBNH VCAS ILREF mfb=1

*------------------------------------------------------------------ loop IL
* OTA A1: FB1 on the mirror-diode side (non-inverting, because MP1 inverts).
* Pair w=20u l=2u: ~10 uA a side at Vgs 0.72-0.79 V, tail node >= 0.4 V.
XA1a d1a fb1g t1 GND sg13_hv_nmos w=20u l=2u ng=4 as=6.8p ad=6.8p ps=41u pd=41u
* feedback link: a 0.2 kohm rppd stub into the gate (mfb: the loop bench's break point)
XWR1 fb1 fb1g GND rppd w=1u l=0.5u m={mfb}
XA1b o1  VREF t1 GND sg13_hv_nmos w=20u l=2u ng=4 as=6.8p ad=6.8p ps=41u pd=41u
* mirror load, 2.5 uA/um at l=2u: near the density of MP1/MP2 (3.1 uA/um)
XA1c d1a d1a VCC VCC sg13_hv_pmos w=4u l=2u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XA1d o1  d1a VCC VCC sg13_hv_pmos w=4u l=2u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
* tail resistor: (1.2 V - Vgs)/R = 0.41..0.56 V / 23 k = 18..24 uA over corners
XRT1 t1 GND GND rppd w=1u l=88u
* V-to-I: MP1 carries VREF/Rb less the supply share RS, about 151 uA
XMP1 fb1 o1 VCC VCC sg13_hv_pmos w=50u l=2u ng=10 as=17p ad=17p ps=101u pd=101u
* Rb = 7.42 kohm rsil (7 ohm/sq): VREF/Rb = 162 uA, of which 37 uA (RS and
* MTI) is taken off again before ILREF, so ILREF = IL0/4
XRB fb1 GND GND rsil w=1u l=1078.8u
* Full-scale drift: the gain from the input to LA/LB falls about 900 ppm/K
* (its stages' re = Vt/I, and the output amplifier twice as fast as its re
* explains) and 6 %/V of VCC, while IL*R from VREF/Rb alone holds still.
* Two rppd-based currents are therefore taken off IL: RS, (VCC - VREF)/RS =
* 10.6 uA into FB1, and MTI, 0.26*IT out of ILREF. Against the rsil ladder
* they rise 2930 ppm/K, so IL*R falls 0.297*2930 = 870 ppm/K, and RS takes
* 6.5 %/V off it with VCC. Sized on the split T/H from trim runs at 27 C and
* the corner's supply, and at 2.5 V and the corner's temperature: the larger
* shares (13 uA, 0.3*IT) left full scale 1.3 % low at fast_hot
XRS VCC fb1 GND rppd w=1u l=476u
* Miller compensation, Cc 1.6 pF (cmim 33x33 um) with Rz = 3 k nulling resistor
XCC1 o1 zc1 cap_cmim w=33u l=33u
XRZ1 zc1 fb1 GND rppd w=1u l=11.5u
* copy: MP2 = MP1 into ND, a wide-swing cascoded hv nMOS diode; NS, ND's twin
* under the same cascode bias, sinks 151 uA from ILREF. Both mains sit at
* Vds ~0.4 V whatever ILREF is (1.1..1.7 V over corners): no output-conductance
* error (an uncascoded NS ran 1.5 % high at fast_hot)
XMP2 nd1 o1 VCC VCC sg13_hv_pmos w=50u l=2u ng=10 as=17p ad=17p ps=101u pd=101u
XND1 xnd nd1 GND GND sg13_hv_nmos w=40u l=2u ng=8 as=13.6p ad=13.6p ps=81u pd=81u
XNC1 nd1 vcb xnd GND sg13_hv_nmos w=40u l=1u ng=8 as=13.6p ad=13.6p ps=81u pd=81u
XNS1 xns nd1 GND GND sg13_hv_nmos w=40u l=2u ng=8 as=13.6p ad=13.6p ps=81u pd=81u
XNC2 ILREF vcb xns GND sg13_hv_nmos w=40u l=1u ng=8 as=13.6p ad=13.6p ps=81u pd=81u
* VCB = Vgs(cascode density) + 31 uA * 12.8 k: MP3 = MP1/5 into a 10u/1u hv diode
XMP3 vcb o1 VCC VCC sg13_hv_pmos w=10u l=2u ng=4 as=3.4p ad=3.4p ps=21u pd=21u
XNB1 vcb vcb nvb GND sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21u pd=21u
XRB1 nvb GND GND rppd w=1u l=49.7u
XW1 ILREF GND cparasitic c=20f

*------------------------------------------------------------------ loop IT
XA2a d2a fb2g t2 GND sg13_hv_nmos w=20u l=2u ng=4 as=6.8p ad=6.8p ps=41u pd=41u
XWR2 fb2 fb2g GND rppd w=1u l=0.5u m={mfb}
XA2b o2  VREF t2 GND sg13_hv_nmos w=20u l=2u ng=4 as=6.8p ad=6.8p ps=41u pd=41u
XA2c d2a d2a VCC VCC sg13_hv_pmos w=4u l=2u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XA2d o2  d2a VCC VCC sg13_hv_pmos w=4u l=2u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XRT2 t2 GND GND rppd w=1u l=88u
* IT = VREF/Rt = 100 uA, MPT1 10x the load device
XMT1 fb2 o2 VCC VCC sg13_hv_pmos w=40u l=2u ng=8 as=13.6p ad=13.6p ps=81u pd=81u
* Rt = 12 kohm rppd (260 ohm/sq, 170 ppm/K)
XRTT fb2 GND GND rppd w=2u l=92.6u
XCC2 o2 zc2 cap_cmim w=33u l=33u
XRZ2 zc2 fb2 GND rppd w=1u l=11.5u
* 2 x IT into two lv units (separate instances), wide-swing cascoded so the
* units sit at Vds ~0.27 V, where the tails on VBN sit (~0.3 V at balance);
* a plain diode (Vds = Vgs ~0.44 V) left a unit tail at 0.3 V 7 % short of
* 100 uA (lv l=0.5u output conductance). VBN = gate of the units.
XMT2 VBN o2 VCC VCC sg13_hv_pmos w=80u l=2u ng=16 as=27p ad=27p ps=161u pd=161u
XDN1 xbn VBN GND GND sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=21u pd=21u
XDN2 xbn VBN GND GND sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=21u pd=21u
XDNC VBN vcbn xbn GND sg13_lv_nmos w=40u l=0.5u ng=8 as=13.6p ad=13.6p ps=81u pd=81u
* VCBN = Vgs(cascode density, 5 uA/um) + 50 uA * 5.4 k: MT4 = IT/2
* MTI: 26.4 uA into ILREF (0.26 of MT1, same Vsd within 0.2 V), so the
* ladder_isrc diode takes 151 - 26.4 = 125 uA
XMTI ILREF o2 VCC VCC sg13_hv_pmos w=10.55u l=2u ng=4 as=3.6p ad=3.6p ps=22u pd=22u
XMT4 vcbn o2 VCC VCC sg13_hv_pmos w=20u l=2u ng=4 as=6.8p ad=6.8p ps=41u pd=41u
XDNB vcbn vcbn nvn GND sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=21u pd=21u
XRNB nvn GND GND rppd w=1u l=21u
* 2 x IT into two diode-connected hv units: VBNH
XMT3 VBNH o2 VCC VCC sg13_hv_pmos w=80u l=2u ng=16 as=27p ad=27p ps=161u pd=161u
XDH1 VBNH VBNH GND GND sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=21u pd=21u
XDH2 VBNH VBNH GND GND sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=21u pd=21u
XW2 VBN GND cparasitic c=20f
XW3 VBNH GND cparasitic c=20f

*------------------------------------------------------------------ loop CAS
* reference VCR = VCC - Rc*Ic: one hv unit on VBNH at Vds ~2.1 V carries
* 117.5 uA (l=0.5u output conductance, measured), Rc = 2.98 k rppd -> 0.35 V
XNR vcr VBNH GND GND sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=21u pd=21u
XRC VCC vcr GND rppd w=2u l=22.7u
* matched npn followers shift VCR and VCAS down one Vbe (~0.8 V) into the OTA's
* range (hv nMOS followers, with body effect, shifted ~1.1 V and left the OTA
* tail only 9 uA at slow_cold: VCAS slewed for 700 ns at start-up);
* base current ~40 nA; sinks 56 k rppd, ~23 uA each
XFR VCC vcr sr GND npn13G2 Nx=1
XRFR sr GND GND rppd w=1u l=215u
XFA VCC fsag sa GND npn13G2 Nx=1
XWR3 VCAS fsag GND rppd w=1u l=0.5u m={mfb}
XRFA sa GND GND rppd w=1u l=215u
* OTA A3: sa (VCAS side) on the diode side, sr on the output side
XA3a d3a sa t3 GND sg13_hv_nmos w=60u l=2u ng=12 as=20.4p ad=20.4p ps=121u pd=121u
XA3b o3  sr t3 GND sg13_hv_nmos w=60u l=2u ng=12 as=20.4p ad=20.4p ps=121u pd=121u
XA3c d3a d3a VCC VCC sg13_hv_pmos w=12u l=2u ng=3 as=4.1p ad=4.1p ps=25u pd=25u
XA3d o3  d3a VCC VCC sg13_hv_pmos w=12u l=2u ng=3 as=4.1p ad=4.1p ps=25u pd=25u
* tail: inputs at VCC-0.35-Vbe (~1.35 V typ): 8.4 k gives ~60 uA typ. The
* pass gate slews at tail/Cc after the supply ramp: at 20 uA VCAS sagged
* 0.72 V below VCC while the tails came up (T/H cascode Q4B at 1.502 V,
* stress bench, slow_cold)
XRT3 t3 GND GND rppd w=3u l=97u
* pass device: 1.4 mA at Vsd 0.35 V; twice the steady load, so it carries the
* tails' base currents as they come up with little more gate drive
XMPP VCAS o3 VCC VCC sg13_hv_pmos w=400u l=0.5u ng=40 as=136p ad=136p ps=804u pd=804u
* Miller compensation from VCAS to the pass gate, Cc 6.9 pF: with the 200 uA
* bleed it keeps >= 45 deg with 10..100 pF on the VCAS line (1.6 pF and 100 uA
* gave 34 deg with 50 pF at fast_hot; 5 pF with the 60 uA tail gave 45.7 deg)
XCC3 o3 zc3 cap_cmim w=68u l=68u
XRZ3 zc3 VCAS GND rppd w=1u l=11.5u
* bleed 200 uA (10.8 k) keeps the pass device's gm up with no base current
XRBL VCAS GND GND rppd w=1u l=41.4u
* decoupling to VCC: VCAS follows VCC at high frequency and through a supply
* ramp, holds the bases against kickback. (Tied to GND, VCAS lagged a 10 ns
* supply ramp and the VCAS follower XFA saw 2.04 V of Vce: stress bench,
* slow_cold; doc/failures.md)
XCD3 VCC VCAS cap_cmim w=58u l=58u
XW4 VCAS GND cparasitic c=20f
.ends bias
