* ------------------------------------------------------------------------------
* tha.spice  SALFA track-and-hold, switched emitter follower
* ------------------------------------------------------------------------------
.subckt tha VCC GND VINP VINN THP THN LA LB VBN VBNH VCAS

*------------------------------------------------------------------ input pair
* 2 mA a side, Rc*I = 0.3 V, gain 2Rc/(RE1+2re) = 1; C1A falls with VINP.
* C1 sits at VCC-0.30 V in track, three times the 0.1 V swing a side (DR-2).
XQ1A1 C1A VINP E1A GND npn13G2 Nx=1
XQ1A2 C1A VINP E1A GND npn13G2 Nx=1
XQ1A3 C1A VINP E1A GND npn13G2 Nx=1
XQ1A4 C1A VINP E1A GND npn13G2 Nx=1
* 4 separate Nx=1: 0.5 mA an emitter, low rb for the 50 ohm source; one
* Nx=4 instance is one mismatch draw a side
XQ1B1 C1B VINN E1B GND npn13G2 Nx=1
XQ1B2 C1B VINN E1B GND npn13G2 Nx=1
XQ1B3 C1B VINN E1B GND npn13G2 Nx=1
XQ1B4 C1B VINN E1B GND npn13G2 Nx=1
XRE1 E1A E1B GND rppd w=2u l=1.84u
* RE1 = 274 ohm: 2*Rc less 2re (26 ohm at 2 mA) for unity gain
XRC1A VCC C1A GND rppd w=4u l=2.04u
* Rc = 150 ohm: 0.3 V drop at 2 mA, twice and more the 0.1 V swing (DR-2)
XRC1B VCC C1B GND rppd w=4u l=2.04u
XMT1A E1A VBNH GND GND sg13_hv_nmos w=400u l=1u ng=80 as=60p ad=60p ps=480u pd=480u
* 2 mA; hv: E1 sits at 1.2-1.5 V over corners. Four times the unit's area:
* a split-tail mismatch lands on C1 as Rc*dI, 3.8 mV rms at 200u/0.5u
XMT1B E1B VBNH GND GND sg13_hv_nmos w=400u l=1u ng=80 as=60p ad=60p ps=480u pd=480u

*------------------------------------------------------------------ followers and hold capacitors
* Q2 copies C1 onto the hold node H (VCC-1.14 V) while QST sinks its current.
XQ2A1 VCC C1A HA GND npn13G2 Nx=1
XQ2A2 VCC C1A HA GND npn13G2 Nx=1
XQ2A3 VCC C1A HA GND npn13G2 Nx=1
XQ2A4 VCC C1A HA GND npn13G2 Nx=1
XQ2A5 VCC C1A HA GND npn13G2 Nx=1
XQ2A6 VCC C1A HA GND npn13G2 Nx=1
XQ2A7 VCC C1A HA GND npn13G2 Nx=1
XQ2A8 VCC C1A HA GND npn13G2 Nx=1
* 8 separate Nx=1 at 2.5 mA: each follower dissipates about 3 mW, and its
* self-heating spreads the area mismatch into Vbe (3.9 mV rms for 4 a side);
* tau with Ch about 5 ps in track
XQ2B1 VCC C1B HB GND npn13G2 Nx=1
XQ2B2 VCC C1B HB GND npn13G2 Nx=1
XQ2B3 VCC C1B HB GND npn13G2 Nx=1
XQ2B4 VCC C1B HB GND npn13G2 Nx=1
XQ2B5 VCC C1B HB GND npn13G2 Nx=1
XQ2B6 VCC C1B HB GND npn13G2 Nx=1
XQ2B7 VCC C1B HB GND npn13G2 Nx=1
XQ2B8 VCC C1B HB GND npn13G2 Nx=1
XCHA HA GND cap_cmim w=20u l=20u
* Ch about 600 fF: the output pair's signal base current droops the held
* difference by about 1 % over the 215 ps from sampling to latch
* (3 % with 150 fF, step bench); track bandwidth stays far above 4 GHz
XCHB HB GND cap_cmim w=20u l=20u
XCTA HA THP cap_cmim w=3.6u l=3.6u
* 20 fF from THP: after QST turns off, Q2 dumps its current into Ch until C1
* has fallen (held common mode 15-20 mV above track); this charge, taken at
* the falling THP edge, halves that and is given back at the return to
* track, where QST draws on Ch before Q2 turns on again (38 fF overdid it
* at fast_hot)
XCTB HB THP cap_cmim w=3.6u l=3.6u

*------------------------------------------------------------------ switch pairs
* Isw = 2.5 mA: QST (track) sinks the follower's current while TH is high;
* QSH (hold) pulls C1 down by Rc*Isw = 0.375 V through QC while TH is low,
* at least the swing plus 0.1 V (thesis 2.47), so that Q2 turns off.
XQSTA HA THP ESA GND npn13G2 Nx=4
XQSHA XCA THN ESA GND npn13G2 Nx=4
XQCA C1A VBC XCA GND npn13G2 Nx=4
* QC: cascode so that QSH never sees more than 1.5 V (C1 reaches VCC-0.1 at 2x overrange)
XMSA ESA VBN GND GND sg13_lv_nmos w=250u l=0.5u ng=50 as=37p ad=37p ps=300u pd=300u
* 25 lv units = 2.5 mA; ES sits near 0.45-0.7 V
XQSTB HB THP ESB GND npn13G2 Nx=4
XQSHB XCB THN ESB GND npn13G2 Nx=4
XQCB C1B VBC XCB GND npn13G2 Nx=4
XMSB ESB VBN GND GND sg13_lv_nmos w=250u l=0.5u ng=50 as=37p ad=37p ps=300u pd=300u

*------------------------------------------------------------------ cascode base VBC
XRVBC VCC VBC GND rppd w=1u l=4.35u
* VCC-0.6 V: 500 uA through 1.2 kohm
XMVBC VBC VBNH GND GND sg13_hv_nmos w=50u l=0.5u ng=10 as=7.5p ad=7.5p ps=60u pd=60u
* 5 hv units: node at 1.9 V
XCVBC VBC GND cap_cmim w=20u l=20u
* 0.6 pF holds VBC against the switched base current

*------------------------------------------------------------------ output amplifier
* 6.5 mA a side, RL*I = 0.325 V, gain 2RL/(RE2+2re) = 1; LA rises with VINP.
* LA is the top of the coarse array, whose 2*IL (sunk at the coarse bottom
* by ladder_isrc) RL carries as well.
XQ3A1 K3A HA E3A GND npn13G2 Nx=1
XQ3A2 K3A HA E3A GND npn13G2 Nx=1
XQ3A3 K3A HA E3A GND npn13G2 Nx=1
XQ3A4 K3A HA E3A GND npn13G2 Nx=1
XQ3A5 K3A HA E3A GND npn13G2 Nx=1
XQ3A6 K3A HA E3A GND npn13G2 Nx=1
XQ3A7 K3A HA E3A GND npn13G2 Nx=1
XQ3A8 K3A HA E3A GND npn13G2 Nx=1
* 8 separate Nx=1 at 6.5 mA: 0.8 mA an emitter
XQ3B1 K3B HB E3B GND npn13G2 Nx=1
XQ3B2 K3B HB E3B GND npn13G2 Nx=1
XQ3B3 K3B HB E3B GND npn13G2 Nx=1
XQ3B4 K3B HB E3B GND npn13G2 Nx=1
XQ3B5 K3B HB E3B GND npn13G2 Nx=1
XQ3B6 K3B HB E3B GND npn13G2 Nx=1
XQ3B7 K3B HB E3B GND npn13G2 Nx=1
XQ3B8 K3B HB E3B GND npn13G2 Nx=1
XRE2 E3A E3B GND rppd w=6.05u l=1.84u
* RE2 = 90.6 ohm: 2*RL less 2re (8 ohm at 6.5 mA), less 1.4 % for the
* ladder and preamp path, whose static gain at typ is then 1.00
XMT3A E3A VBNO GND GND sg13_lv_nmos w=650u l=0.5u ng=130 as=97.5p ad=97.5p ps=780u pd=780u
* 65 lv units = 6.5 mA; E3 sits near 0.3-0.6 V
XMT3B E3B VBNO GND GND sg13_lv_nmos w=650u l=0.5u ng=130 as=97.5p ad=97.5p ps=780u pd=780u
XRVBO VBN VBNO GND rppd w=1u l=7.4u
* the output tails on a filtered copy of VBN (1.9 kohm, 20 pF): VBN dips by
* up to 4 mV at each clock edge (kickback bench), which moved these 13 mA by
* about 2 %. The edges at E3 also kick VBNO through the tails' gate-drain
* capacitance, and with 4 pF VBNO sat 0.26 to 0.45 mV low while clocked,
* which lifted LA/LB and every tap 1.2 to 2.6 mV
XCVBO VBNO GND cap_cmim w=116u l=116u
XQ4A LA VCAS K3A GND npn13G2 Nx=8
* common-base cascode: keeps Q3's Vce near 1 V and isolates H from the ladder
XQ4B LB VCAS K3B GND npn13G2 Nx=8
XRLA VCC LA GND rppd w=12u l=2.04u
* RL = 50 ohm: 0.325 V at the pair's 6.5 mA, 0.05 V more at the coarse 2*IL
XRLB VCC LB GND rppd w=12u l=2.04u

*------------------------------------------------------------------ common-mode replica
* When the hold nodes' common mode moves (the track and hold edges), the
* output tails' drain capacitance draws its current through Q3 and LA/LB
* step together. QR copies each hold node onto ER; the four capacitors from
* ER into the cascode emitters K3 inject that current in antiphase, half of
* each into K3A and half into K3B, so that a differential signal cancels.
XQRA CRA HA ERA GND npn13G2 Nx=2
XQRB CRB HB ERB GND npn13G2 Nx=2
XQRCA VCC VCAS CRA GND npn13G2 Nx=2
* cascode on VCAS: QR's Vce stays near 0.8 V, QRC's at 1.2 V at most
XQRCB VCC VCAS CRB GND npn13G2 Nx=2
XMRA ERA VBN GND GND sg13_lv_nmos w=200u l=0.5u ng=40 as=30p ad=30p ps=240u pd=240u
* 20 lv units = 2 mA, about twice the peak current into the 0.45 pF on ER
XMRB ERB VBN GND GND sg13_lv_nmos w=200u l=0.5u ng=40 as=30p ad=30p ps=240u pd=240u
XCRAA ERA K3A cap_cmim w=12.2u l=12.2u
* 4 x 225 fF: 450 fF into each K3, sized on the kickback bench
XCRAB ERA K3B cap_cmim w=12.2u l=12.2u
XCRBA ERB K3A cap_cmim w=12.2u l=12.2u
XCRBB ERB K3B cap_cmim w=12.2u l=12.2u

*------------------------------------------------------------------ estimated wire loads
XWHA HA GND cparasitic c=10f
XWHB HB GND cparasitic c=10f
XWLA LA GND cparasitic c=30f
XWLB LB GND cparasitic c=30f
.ends tha
