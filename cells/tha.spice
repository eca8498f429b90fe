* ------------------------------------------------------------------------------
* tha.spice  switched-emitter-follower track-and-hold
* ------------------------------------------------------------------------------
.subckt tha VCC GND VINP VINN THP THN LA LB VBN VBNH VCAS

* ---- input pair --------------------------------------------------------------
* 2 mA a side, Rc*I = 0.3 V, gain 2Rc/(RE1 + 2re) = 1; C1A falls with VINP.
* C1 sits at VCC-0.30 V in track, three times the 0.1 V swing a side (DR-2).
* Each side is 4 separate Nx=1 instances at 0.5 mA an emitter, low rb for the
* 50 ohm source, because one Nx=4 instance is one mismatch draw a side.
XQ1A1   C1A VINP E1A GND npn13G2 Nx=1
XQ1A2   C1A VINP E1A GND npn13G2 Nx=1
XQ1A3   C1A VINP E1A GND npn13G2 Nx=1
XQ1A4   C1A VINP E1A GND npn13G2 Nx=1
XQ1B1   C1B VINN E1B GND npn13G2 Nx=1
XQ1B2   C1B VINN E1B GND npn13G2 Nx=1
XQ1B3   C1B VINN E1B GND npn13G2 Nx=1
XQ1B4   C1B VINN E1B GND npn13G2 Nx=1
XRE1    E1A E1B GND rppd w=2u l=1.84u  ; 274 ohm: 2Rc less 2re (26 ohm at 2 mA)
XRC1A   VCC C1A GND rppd w=4u l=2.04u  ; Rc 150 ohm: 0.3 V at 2 mA
XRC1B   VCC C1B GND rppd w=4u l=2.04u

* A split-tail mismatch lands on C1 as Rc*dI (3.8 mV rms at 200u/0.5u), so the
* tails have four times the unit's area.
XMT1A   E1A VBNH GND GND sg13_hv_nmos w=400u l=1u ng=80 as=60p ad=60p ps=480u pd=480u  ; 2 mA; hv: E1 at 1.2-1.5 V
XMT1B   E1B VBNH GND GND sg13_hv_nmos w=400u l=1u ng=80 as=60p ad=60p ps=480u pd=480u

* ---- followers and hold capacitors -------------------------------------------
* Q2 copies C1 onto the hold node H (VCC-1.14 V) while QST sinks its current.
* Each follower dissipates about 3 mW, and its self-heating spreads the area
* mismatch into Vbe (3.9 mV rms for 4 a side), so each side is 8 separate
* instances at 2.5 mA.
XQ2A1   VCC C1A HA GND npn13G2 Nx=1
XQ2A2   VCC C1A HA GND npn13G2 Nx=1
XQ2A3   VCC C1A HA GND npn13G2 Nx=1
XQ2A4   VCC C1A HA GND npn13G2 Nx=1
XQ2A5   VCC C1A HA GND npn13G2 Nx=1
XQ2A6   VCC C1A HA GND npn13G2 Nx=1
XQ2A7   VCC C1A HA GND npn13G2 Nx=1
XQ2A8   VCC C1A HA GND npn13G2 Nx=1
XQ2B1   VCC C1B HB GND npn13G2 Nx=1
XQ2B2   VCC C1B HB GND npn13G2 Nx=1
XQ2B3   VCC C1B HB GND npn13G2 Nx=1
XQ2B4   VCC C1B HB GND npn13G2 Nx=1
XQ2B5   VCC C1B HB GND npn13G2 Nx=1
XQ2B6   VCC C1B HB GND npn13G2 Nx=1
XQ2B7   VCC C1B HB GND npn13G2 Nx=1
XQ2B8   VCC C1B HB GND npn13G2 Nx=1
XCHA    HA GND cap_cmim w=20u l=20u  ; Ch 600 fF: 1 % droop from sampling to latch (3 % at 150 fF)
XCHB    HB GND cap_cmim w=20u l=20u

* After QST turns off, Q2 dumps its current into Ch until C1 has fallen, which
* lifts the held common mode 15-20 mV. The charge taken from THP at its
* falling edge halves that and is given back at the return to track (38 fF
* overdid it at fast_hot).
XCTA    HA THP cap_cmim w=3.6u l=3.6u  ; 20 fF
XCTB    HB THP cap_cmim w=3.6u l=3.6u

* ---- switch pairs ------------------------------------------------------------
* QST (track) sinks the follower's current while TH is high. QSH (hold) pulls
* C1 down by Rc*Isw = 0.375 V through QC while TH is low, at least the swing
* plus 0.1 V, so that Q2 turns off (thesis, section 2.3).
XQSTA   HA THP ESA GND npn13G2 Nx=4
XQSHA   XCA THN ESA GND npn13G2 Nx=4
XQCA    C1A VBC XCA GND npn13G2 Nx=4                                                    ; cascode: QSH stays under 1.5 V Vce at 2x overrange
XMSA    ESA VBN GND GND sg13_lv_nmos w=250u l=0.5u ng=50 as=37p ad=37p ps=300u pd=300u  ; Isw 2.5 mA, 25 lv units; ES at 0.45-0.7 V
XQSTB   HB THP ESB GND npn13G2 Nx=4
XQSHB   XCB THN ESB GND npn13G2 Nx=4
XQCB    C1B VBC XCB GND npn13G2 Nx=4
XMSB    ESB VBN GND GND sg13_lv_nmos w=250u l=0.5u ng=50 as=37p ad=37p ps=300u pd=300u

* ---- cascode base VBC --------------------------------------------------------
XRVBC   VCC VBC GND rppd w=1u l=4.35u                                                   ; 1.2 kohm at 500 uA: VCC-0.6 V
XMVBC   VBC VBNH GND GND sg13_hv_nmos w=50u l=0.5u ng=10 as=7.5p ad=7.5p ps=60u pd=60u  ; 5 hv units; node at 1.9 V
XCVBC   VBC GND cap_cmim w=20u l=20u                                                    ; 0.6 pF against the switched base current

* ---- output amplifier --------------------------------------------------------
* 6.5 mA a side, RL*I = 0.325 V, gain 2RL/(RE2 + 2re) = 1; LA rises with VINP.
* LA is the top of the coarse array, so RL also carries its 2*IL.
XQ3A1   K3A HA E3A GND npn13G2 Nx=1                                                           ; 8 separate instances a side, 0.8 mA an emitter
XQ3A2   K3A HA E3A GND npn13G2 Nx=1
XQ3A3   K3A HA E3A GND npn13G2 Nx=1
XQ3A4   K3A HA E3A GND npn13G2 Nx=1
XQ3A5   K3A HA E3A GND npn13G2 Nx=1
XQ3A6   K3A HA E3A GND npn13G2 Nx=1
XQ3A7   K3A HA E3A GND npn13G2 Nx=1
XQ3A8   K3A HA E3A GND npn13G2 Nx=1
XQ3B1   K3B HB E3B GND npn13G2 Nx=1
XQ3B2   K3B HB E3B GND npn13G2 Nx=1
XQ3B3   K3B HB E3B GND npn13G2 Nx=1
XQ3B4   K3B HB E3B GND npn13G2 Nx=1
XQ3B5   K3B HB E3B GND npn13G2 Nx=1
XQ3B6   K3B HB E3B GND npn13G2 Nx=1
XQ3B7   K3B HB E3B GND npn13G2 Nx=1
XQ3B8   K3B HB E3B GND npn13G2 Nx=1
XRE2    E3A E3B GND rppd w=6.05u l=1.84u                                                      ; 90.6 ohm: 2RL less 2re, less 1.4 % for the ladder and preamp path
XMT3A   E3A VBNO GND GND sg13_lv_nmos w=650u l=0.5u ng=130 as=97.5p ad=97.5p ps=780u pd=780u  ; 65 lv units, 6.5 mA; E3 at 0.3-0.6 V
XMT3B   E3B VBNO GND GND sg13_lv_nmos w=650u l=0.5u ng=130 as=97.5p ad=97.5p ps=780u pd=780u

* The output tails take a filtered copy of VBN, because VBN dips up to 4 mV at
* each clock edge and moved these 13 mA by about 2 %. The edges at E3 also kick
* VBNO through the tails' gate-drain capacitance; with 4 pF VBNO sat 0.26 to
* 0.45 mV low while clocked and lifted every tap 1.2 to 2.6 mV. Through
* 1.9 kohm (38 ns) the tails came up 38 ns after every other tail at power-up,
* LA/LB sat at VCC meanwhile and the comparator inputs saturated, which
* stopped runs (review R-19); the mean shift that the kicks leave on VBNO
* scales with R, and the ripple left at 2 GHz is 1/48 of VBN's.
XRVBO   VBN VBNO GND rppd w=10u l=7.4u   ; 190 ohm
XCVBO   VBNO GND cap_cmim w=116u l=116u  ; 20 pF: 3.8 ns
XQ4A    LA VCAS K3A GND npn13G2 Nx=8     ; common base: Q3's Vce near 1 V, H isolated from the ladder
XQ4B    LB VCAS K3B GND npn13G2 Nx=8
XRLA    VCC LA GND rppd w=12u l=2.04u    ; RL 50 ohm: 0.325 V at 6.5 mA, 0.05 V more at 2*IL
XRLB    VCC LB GND rppd w=12u l=2.04u

* ---- common-mode replica -----------------------------------------------------
* When the hold nodes' common mode moves at the track and hold edges, the
* output tails' drain capacitance draws its current through Q3 and LA/LB step
* together. QR copies each hold node onto ER, and the four capacitors from ER
* into the cascode emitters K3 inject that current in antiphase, half into
* each side, so that a differential signal cancels.
XQRA    CRA HA ERA GND npn13G2 Nx=2
XQRB    CRB HB ERB GND npn13G2 Nx=2
XQRCA   VCC VCAS CRA GND npn13G2 Nx=2                                                   ; cascode: QR's Vce near 0.8 V, QRC's 1.2 V at most
XQRCB   VCC VCAS CRB GND npn13G2 Nx=2
XMRA    ERA VBN GND GND sg13_lv_nmos w=200u l=0.5u ng=40 as=30p ad=30p ps=240u pd=240u  ; 2 mA, twice the peak current into ER's 0.45 pF
XMRB    ERB VBN GND GND sg13_lv_nmos w=200u l=0.5u ng=40 as=30p ad=30p ps=240u pd=240u
XCRAA   ERA K3A cap_cmim w=12.2u l=12.2u                                                ; 225 fF each, sized on the kickback bench
XCRAB   ERA K3B cap_cmim w=12.2u l=12.2u
XCRBA   ERB K3A cap_cmim w=12.2u l=12.2u
XCRBB   ERB K3B cap_cmim w=12.2u l=12.2u

* ---- estimated wire loads ----------------------------------------------------
XWHA    HA GND cparasitic c=10f
XWHB    HB GND cparasitic c=10f
XWLA    LA GND cparasitic c=30f
XWLB    LB GND cparasitic c=30f
.ends tha
