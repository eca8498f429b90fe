* ------------------------------------------------------------------------------
* bias.spice  bias lines, ladder reference and cascode base line
* ------------------------------------------------------------------------------
.subckt bias VCC GND VREF VBN VBNH VCAS ILREF mfb=1

* ---- loop IL: ladder reference -----------------------------------------------
* Each loop closes through a short rppd stub into its OTA gate with m = mfb.
* The loop bench sets mfb = 1e-12 to open the loop and bridges the stub with a
* Tian probe, so the DC circuit is the same. The OTA tails come from plain
* resistors, never from the loops' outputs, so no loop needs a start-up circuit.
XA1a    d1a fb1g t1 GND sg13_hv_nmos w=20u l=2u ng=4 as=6.8p ad=6.8p ps=41u pd=41u   ; 10 uA a side at Vgs 0.72-0.79 V, tail node >= 0.4 V
XWR1    fb1 fb1g GND rppd w=1u l=0.5u m={mfb}                                        ; 0.2 kohm feedback stub
XA1b    o1 VREF t1 GND sg13_hv_nmos w=20u l=2u ng=4 as=6.8p ad=6.8p ps=41u pd=41u    ; FB1 on the diode side: MP1 inverts
XA1c    d1a d1a VCC VCC sg13_hv_pmos w=4u l=2u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u  ; 2.5 uA/um, near MP1's density
XA1d    o1 d1a VCC VCC sg13_hv_pmos w=4u l=2u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XRT1    t1 GND GND rppd w=1u l=88u                                                   ; 23 kohm: 18-24 uA over corners
XMP1    fb1 o1 VCC VCC sg13_hv_pmos w=50u l=2u ng=10 as=17p ad=17p ps=101u pd=101u   ; V-to-I, 151 uA: VREF/Rb less RS
XRB     fb1 GND GND rsil w=1u l=1078.8u                                              ; Rb 7.42 kohm rsil, the ladder's type: 162 uA

* Full scale drifts because the gain from the input to LA/LB falls about
* 900 ppm/K and 6 %/V of VCC while IL*R from VREF/Rb holds still. Two rppd
* currents are therefore taken off IL: RS, (VCC - VREF)/RS = 10.6 uA into FB1,
* and MTI, 0.26*IT out of ILREF. Against the rsil ladder they rise 2930 ppm/K,
* so IL*R falls 870 ppm/K, and RS takes 6.5 %/V off it with VCC. The shares
* were sized on the split T/H from trim runs at 27 C and the corner's supply,
* and at 2.5 V and the corner's temperature.
XRS     VCC fb1 GND rppd w=1u l=476u   ; 123 kohm
XCC1    o1 zc1 cap_cmim w=33u l=33u    ; Miller Cc 1.6 pF
XRZ1    zc1 fb1 GND rppd w=1u l=11.5u  ; Rz 3 kohm nulling resistor

* ILREF copy
* MP2 copies MP1 into ND, a wide-swing cascoded hv nMOS diode, and its twin NS
* sinks 151 uA from ILREF. Both mains sit at Vds about 0.4 V whatever ILREF is
* (1.1-1.7 V over corners), because an uncascoded NS ran 1.5 % high at fast_hot.
XMP2    nd1 o1 VCC VCC sg13_hv_pmos w=50u l=2u ng=10 as=17p ad=17p ps=101u pd=101u      ; MP1's twin
XND1    xnd nd1 GND GND sg13_hv_nmos w=40u l=2u ng=8 as=13.6p ad=13.6p ps=81u pd=81u
XNC1    nd1 vcb xnd GND sg13_hv_nmos w=40u l=1u ng=8 as=13.6p ad=13.6p ps=81u pd=81u
XNS1    xns nd1 GND GND sg13_hv_nmos w=40u l=2u ng=8 as=13.6p ad=13.6p ps=81u pd=81u
XNC2    ILREF vcb xns GND sg13_hv_nmos w=40u l=1u ng=8 as=13.6p ad=13.6p ps=81u pd=81u
XMP3    vcb o1 VCC VCC sg13_hv_pmos w=10u l=2u ng=4 as=3.4p ad=3.4p ps=21u pd=21u       ; MP1/5 for the cascode bias VCB
XNB1    vcb vcb nvb GND sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21u pd=21u      ; VCB = Vgs + 31 uA * 12.8 k
XRB1    nvb GND GND rppd w=1u l=49.7u                                                   ; 12.8 kohm
XW1     ILREF GND cparasitic c=20f

* ---- loop IT: tail reference -------------------------------------------------
XA2a    d2a fb2g t2 GND sg13_hv_nmos w=20u l=2u ng=4 as=6.8p ad=6.8p ps=41u pd=41u
XWR2    fb2 fb2g GND rppd w=1u l=0.5u m={mfb}                                        ; 0.2 kohm feedback stub
XA2b    o2 VREF t2 GND sg13_hv_nmos w=20u l=2u ng=4 as=6.8p ad=6.8p ps=41u pd=41u
XA2c    d2a d2a VCC VCC sg13_hv_pmos w=4u l=2u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XA2d    o2 d2a VCC VCC sg13_hv_pmos w=4u l=2u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XRT2    t2 GND GND rppd w=1u l=88u
XMT1    fb2 o2 VCC VCC sg13_hv_pmos w=40u l=2u ng=8 as=13.6p ad=13.6p ps=81u pd=81u  ; IT = VREF/Rt = 100 uA, 10x a load device
XRTT    fb2 GND GND rppd w=2u l=92.6u                                                ; Rt 12 kohm rppd, 170 ppm/K
XCC2    o2 zc2 cap_cmim w=33u l=33u
XRZ2    zc2 fb2 GND rppd w=1u l=11.5u

* VBN
* Two lv units under a wide-swing cascode sit at Vds about 0.27 V, where the
* tails on VBN sit. A plain diode (Vds = Vgs, about 0.44 V) left a unit tail at
* 0.3 V 7 % short of 100 uA through the lv device's output conductance.
XMT2    VBN o2 VCC VCC sg13_hv_pmos w=80u l=2u ng=16 as=27p ad=27p ps=161u pd=161u       ; 2 x IT
XDN1    xbn VBN GND GND sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=21u pd=21u     ; separate instances
XDN2    xbn VBN GND GND sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=21u pd=21u
XDNC    VBN vcbn xbn GND sg13_lv_nmos w=40u l=0.5u ng=8 as=13.6p ad=13.6p ps=81u pd=81u
XMTI    ILREF o2 VCC VCC sg13_hv_pmos w=10.55u l=2u ng=4 as=3.6p ad=3.6p ps=22u pd=22u   ; MTI: 26.4 uA into ILREF, so the ladder_isrc diode takes 125 uA
XMT4    vcbn o2 VCC VCC sg13_hv_pmos w=20u l=2u ng=4 as=6.8p ad=6.8p ps=41u pd=41u       ; IT/2 for VCBN
XDNB    vcbn vcbn nvn GND sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=21u pd=21u   ; VCBN = Vgs + 50 uA * 5.4 k
XRNB    nvn GND GND rppd w=1u l=21u                                                      ; 5.4 kohm

* VBNH
XMT3    VBNH o2 VCC VCC sg13_hv_pmos w=80u l=2u ng=16 as=27p ad=27p ps=161u pd=161u     ; 2 x IT
XDH1    VBNH VBNH GND GND sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=21u pd=21u
XDH2    VBNH VBNH GND GND sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=21u pd=21u
XW2     VBN GND cparasitic c=20f
XW3     VBNH GND cparasitic c=20f

* ---- loop CAS: cascode base line VCAS ----------------------------------------
XNR     vcr VBNH GND GND sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=21u pd=21u  ; 117.5 uA at Vds 2.1 V (output conductance)
XRC     VCC vcr GND rppd w=2u l=22.7u                                                  ; 2.98 kohm: VCR = VCC - 0.35 V

* Matched npn followers shift VCR and VCAS down one Vbe into the OTA's range.
* hv nMOS followers, with body effect, shifted about 1.1 V and left the OTA
* tail 9 uA at slow_cold, and VCAS then slewed for 700 ns at start-up.
XFR     VCC vcr sr GND npn13G2 Nx=1                                                    ; base current about 40 nA
XRFR    sr GND GND rppd w=1u l=215u                                                    ; 56 kohm, 23 uA
XFA     VCC fsag sa GND npn13G2 Nx=1
XWR3    VCAS fsag GND rppd w=1u l=0.5u m={mfb}                                         ; 0.2 kohm feedback stub
XRFA    sa GND GND rppd w=1u l=215u
XA3a    d3a sa t3 GND sg13_hv_nmos w=60u l=2u ng=12 as=20.4p ad=20.4p ps=121u pd=121u  ; VCAS side on the diode side
XA3b    o3 sr t3 GND sg13_hv_nmos w=60u l=2u ng=12 as=20.4p ad=20.4p ps=121u pd=121u
XA3c    d3a d3a VCC VCC sg13_hv_pmos w=12u l=2u ng=3 as=4.1p ad=4.1p ps=25u pd=25u
XA3d    o3 d3a VCC VCC sg13_hv_pmos w=12u l=2u ng=3 as=4.1p ad=4.1p ps=25u pd=25u

* The pass gate slews at tail/Cc after the supply ramp. With a 20 uA tail
* VCAS sagged 0.72 V below VCC while the tails came up (T/H cascode at 1.502 V
* Vce, stress bench, slow_cold), so the tail is 60 uA.
XRT3    t3 GND GND rppd w=3u l=97u                                                        ; 8.4 kohm, 60 uA at typ
XMPP    VCAS o3 VCC VCC sg13_hv_pmos w=400u l=0.5u ng=40 as=136p ad=136p ps=804u pd=804u  ; 1.4 mA at Vsd 0.35 V, twice the steady load
XCC3    o3 zc3 cap_cmim w=68u l=68u                                                       ; Cc 6.9 pF: >= 45 deg with 10-100 pF on VCAS
XRZ3    zc3 VCAS GND rppd w=1u l=11.5u
XRBL    VCAS GND GND rppd w=1u l=41.4u                                                    ; 200 uA bleed keeps the pass device's gm up

* VCAS follows VCC at high frequency and through a supply ramp, and the cap
* holds the bases against kickback. Tied to GND, VCAS lagged a 10 ns supply
* ramp and the follower XFA saw 2.04 V of Vce (stress bench, slow_cold).
XCD3    VCC VCAS cap_cmim w=58u l=58u  ; 4.9 pF decoupling to VCC
XW4     VCAS GND cparasitic c=20f
.ends bias
