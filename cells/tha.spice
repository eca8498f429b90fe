* SALFA track-and-hold: switched emitter follower (thesis 2.3) with a
* cascoded, degenerated output amplifier whose loads drive the coarse ladder.
*
* Per side (A shown, B mirrored):
*   input pair Q1 (split tails, RE1 between emitters, Rc loads) -> C1
*   switched emitter follower Q2: C1 -> hold node H on Ch
*   switch pair: QST (track) takes the follower's current from H while TH is
*   high; QSH (hold) takes the same current from C1 through the cascode QC
*   while TH is low, pulling C1 down by Rc*Isw so that Q2 turns off.
*   output pair Q3 (split tails, RE2), common-base cascode Q4 on VCAS, load RL
*   to VCC at LA; LA is the top of the coarse array, whose DC current 2*IL
*   (sunk at the coarse bottom by ladder_isrc) RL carries as well.
* Polarity: C1A falls with VINP, HA follows C1A, LA rises with VINP.
*
* Levels at typical (per side, DC): VIN VCC-0.45; C1 VCC-0.30 (track),
* VCC-0.675 (hold); H VCC-1.14; LA/LB VCC-0.375. Every stage's DC drop
* (0.30 V) is three times its per-side swing at full scale (+-0.1 V): DR-2.
.subckt tha VCC GND VINP VINN THP THN LA LB VBN VBNH VCAS
* ---- input pair: 2 mA a side; Rc*I = 0.3 V; gain 2Rc/(RE1+2re) = 1
XQ1A C1A VINP E1A GND npn13G2 Nx=4
* Nx=4: 0.5 mA an emitter, well below the peak-fT density, low rb for the 50 ohm source
XQ1B C1B VINN E1B GND npn13G2 Nx=4
XRE1 E1A E1B GND rppd w=2u l=1.84u
* RE1 = 274 ohm: 2*Rc less 2re (26 ohm at 2 mA) for unity gain
XRC1A VCC C1A GND rppd w=4u l=2.04u
* Rc = 150 ohm: 0.3 V drop at 2 mA, twice and more the 0.1 V swing (DR-2)
XRC1B VCC C1B GND rppd w=4u l=2.04u
XMT1A E1A VBNH GND GND sg13_hv_nmos w=200u l=0.5u ng=40 as=30p ad=30p ps=240u pd=240u
* 20 hv units = 2 mA; hv: E1 sits at 1.2-1.5 V over corners
XMT1B E1B VBNH GND GND sg13_hv_nmos w=200u l=0.5u ng=40 as=30p ad=30p ps=240u pd=240u
* ---- switched emitter followers and hold capacitors
XQ2A VCC C1A HA GND npn13G2 Nx=4
* Nx=4 at 2.5 mA: re about 10 ohm, tau with Ch about 6 ps in track
XQ2B VCC C1B HB GND npn13G2 Nx=4
XCHA HA GND cap_cmim w=20u l=20u
* Ch about 600 fF (cmim): the output pair's signal base current droops the
* held difference by about 1 % over the 215 ps from sampling to latch
* (3 % with 150 fF, step bench); track bandwidth stays far above 4 GHz
XCHB HB GND cap_cmim w=20u l=20u
* ---- switch pairs: Isw = 2.5 mA; Rc*Isw = 0.375 V >= swing + 0.1 V (thesis 2.47)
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
* ---- VBC = VCC - 0.6 V for the hold cascodes: 500 uA through 1.2 kohm
XRVBC VCC VBC GND rppd w=1u l=4.35u
XMVBC VBC VBNH GND GND sg13_hv_nmos w=50u l=0.5u ng=10 as=7.5p ad=7.5p ps=60u pd=60u
* 5 hv units: node at 1.9 V
XCVBC VBC GND cap_cmim w=20u l=20u
* 0.6 pF holds VBC against the switched base current
* ---- output amplifier: 6.5 mA a side, RL*I = 0.325 V, gain 2RL/(RE2+2re) = 1;
* RL = 50 ohm drives the coarse array's 0.45 pF with tau about 23 ps
XQ3A K3A HA E3A GND npn13G2 Nx=8
* Nx=8 at 6.5 mA: 0.8 mA an emitter
XQ3B K3B HB E3B GND npn13G2 Nx=8
XRE2 E3A E3B GND rppd w=6.05u l=1.84u
* RE2 = 90.6 ohm: 2*RL less 2re (8 ohm at 6.5 mA), less 1.4 % for the
* ladder and preamp path, whose static gain at typ is then 1.00
XMT3A E3A VBN GND GND sg13_lv_nmos w=650u l=0.5u ng=130 as=97.5p ad=97.5p ps=780u pd=780u
* 65 lv units = 6.5 mA; E3 sits near 0.3-0.6 V
XMT3B E3B VBN GND GND sg13_lv_nmos w=650u l=0.5u ng=130 as=97.5p ad=97.5p ps=780u pd=780u
XQ4A LA VCAS K3A GND npn13G2 Nx=8
* common-base cascode: keeps Q3's Vce near 1 V and isolates H from the ladder
XQ4B LB VCAS K3B GND npn13G2 Nx=8
XRLA VCC LA GND rppd w=12u l=2.04u
* RL = 50 ohm: 0.325 V at the pair's 6.5 mA, 0.05 V more at the coarse 2*IL
XRLB VCC LB GND rppd w=12u l=2.04u
* ---- estimated wire loads
XWHA HA GND cparasitic c=10f
XWHB HB GND cparasitic c=10f
XWLA LA GND cparasitic c=30f
XWLB LB GND cparasitic c=30f
.ends tha
