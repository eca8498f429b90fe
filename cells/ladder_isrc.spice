* ------------------------------------------------------------------------------
* ladder_isrc.spice  ladder current source with 4-bit trim
* ------------------------------------------------------------------------------
* IL = IL0*(0.875 + n/60), IL0 = 0.5 mA, n the TRIM code (reset 8). Every
* mirror is matched in Vds, so output conductance and DIBL cancel, and every
* output is one main and one cascode instance of its own for independent
* mismatch. The mains are hv at l=2u rather than lv, because the lv nMOS has
* about 20 %/V output conductance even at l=4u and would not hold 0.2 % match
* over the output nodes' +-0.1 V.
.subckt ladder_isrc VCC VDDL GND ILREF TRIM0 TRIM1 TRIM2 TRIM3 CBA CBB A0 B0 A32 B32

* ---- reference ---------------------------------------------------------------
* ILREF diode: 125 uA, 1 uA/um at l=2u (hv pMOS l=2u: 0.4 %/V output conductance)
XMR     ILREF ILREF VCC VCC sg13_hv_pmos w=120u l=2u ng=120 as=40.8p ad=40.8p ps=480u pd=480u
* x1 copy into NREF; x1/4 copy for the cascode bias VCG
XMC     nref ILREF VCC VCC sg13_hv_pmos w=120u l=2u ng=120 as=40.8p ad=40.8p ps=480u pd=480u
XMV     vcg ILREF VCC VCC sg13_hv_pmos w=30u l=2u ng=30 as=10.2p ad=10.2p ps=120u pd=120u
* VCG = Vgs(hv, 1.04 uA/um) + 31 uA * 14.4 k: holds NREF's main, the sum node Y
* and the dump node D at ~0.45 V (above the cells' ~0.15 V saturation voltage)
XNV     vcg vcg nvx GND sg13_hv_nmos w=30u l=1u ng=6 as=10.2p ad=10.2p ps=61u pd=61u
XRV     nvx GND GND rppd w=1u l=56u
* NREF diode (wide-swing): hv nMOS main 120u/2u (1 um fingers, the trim
* cells' unit) under a cascode 120u/1u, so the main sits at Vds ~= Y
XNRM    xr nref GND GND sg13_hv_nmos w=120u l=2u ng=120 as=40.8p ad=40.8p ps=480u pd=480u
XNRC    nref vcg xr GND sg13_hv_nmos w=120u l=1u ng=24 as=40.8p ad=40.8p ps=241u pd=241u
XW0     nref GND cparasitic c=20f

* ---- sum at quarter scale ----------------------------------------------------
* base sink 105/120 = 0.875 of NREF, straight into the sum node Y
XNB     y nref GND GND sg13_hv_nmos w=105u l=2u ng=105 as=35.7p ad=35.7p ps=420u pd=420u
* trim sinks 2,4,8,16 um = 1,2,4,8 /60 of NREF (same 1 um fingers)
XNT0    tc0 nref GND GND sg13_hv_nmos w=2u l=2u ng=2 as=0.68p ad=0.68p ps=8u pd=8u
XNT1    tc1 nref GND GND sg13_hv_nmos w=4u l=2u ng=4 as=1.36p ad=1.36p ps=16u pd=16u
XNT2    tc2 nref GND GND sg13_hv_nmos w=8u l=2u ng=8 as=2.72p ad=2.72p ps=32u pd=32u
XNT3    tc3 nref GND GND sg13_hv_nmos w=16u l=2u ng=16 as=5.44p ad=5.44p ps=64u pd=64u
* steering switches (lv nMOS at ~0.45 V, <= 17 uA: w=2u drops < 10 mV):
* TRIMk high takes the cell's current from Y (into the sum), low from the dump D
XS0on   tc0 TRIM0 y GND sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XS0of   tc0 trb0 d GND sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XS1on   tc1 TRIM1 y GND sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XS1of   tc1 trb1 d GND sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XS2on   tc2 TRIM2 y GND sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XS2of   tc2 trb2 d GND sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XS3on   tc3 TRIM3 y GND sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XS3of   tc3 trb3 d GND sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* TRIM complements, minimum inverters on VDDL
XI0p    trb0 TRIM0 VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XI0n    trb0 TRIM0 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XI1p    trb1 TRIM1 VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XI1n    trb1 TRIM1 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XI2p    trb2 TRIM2 VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XI2n    trb2 TRIM2 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XI3p    trb3 TRIM3 VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XI3n    trb3 TRIM3 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* common-gate hv nMOS hold Y and D low for the switches: Y passes the sum
* (IL/4) up from the PG diode, D the unused trim current up from VCC
XCGY    pg vcg y GND sg13_hv_nmos w=120u l=1u ng=24 as=40.8p ad=40.8p ps=241u pd=241u
XCGD    VCC vcg d GND sg13_hv_nmos w=30u l=1u ng=6 as=10.2p ad=10.2p ps=61u pd=61u
XW8     y GND cparasitic c=20f

* ---- sources, x4 (IL each) ---------------------------------------------------
* VCP: VCC - VCP = Rp*Ip + Vsg(cascode density): about 0.6 V across every pMOS
* main; Ip ~20 uA (VCP/Rg), bias diode 28.8u = 720u*20/500 at l=0.5u
XRP     VCC vpp GND rppd w=1u l=97u
XPV     vpp vcp vcp VCC sg13_hv_pmos w=28.8u l=0.5u ng=6 as=9.8p ad=9.8p ps=58u pd=58u
XRG     vcp GND GND rppd w=1u l=163u
* PG diode (wide-swing): main 60u/1u (2.1 uA/um) under cascode 180u/0.5u
XPGM    xg pg VCC VCC sg13_hv_pmos w=60u l=1u ng=12 as=20.4p ad=20.4p ps=121u pd=121u
XPGC    pg vcp xg VCC sg13_hv_pmos w=180u l=0.5u ng=36 as=61p ad=61p ps=361u pd=361u
* outputs (x4 of PG): main 240u/1u, cascode 720u/0.5u, one instance each per output
XPMa    xpa pg VCC VCC sg13_hv_pmos w=240u l=1u ng=48 as=81.6p ad=81.6p ps=482u pd=482u
XPCa    A0 vcp xpa VCC sg13_hv_pmos w=720u l=0.5u ng=144 as=245p ad=245p ps=1442u pd=1442u
XPMb    xpb pg VCC VCC sg13_hv_pmos w=240u l=1u ng=48 as=81.6p ad=81.6p ps=482u pd=482u
XPCb    B0 vcp xpb VCC sg13_hv_pmos w=720u l=0.5u ng=144 as=245p ad=245p ps=1442u pd=1442u

* x1/2 copy of PG (IL/8) into NG: main 30u/1u, cascode 90u/0.5u (densities of the outputs)
XPNM    xpn pg VCC VCC sg13_hv_pmos w=30u l=1u ng=6 as=10.2p ad=10.2p ps=61u pd=61u
XPNC    ng vcp xpn VCC sg13_hv_pmos w=90u l=0.5u ng=18 as=30.6p ad=30.6p ps=181u pd=181u

* ---- sinks, x8 of NG (IL each) -----------------------------------------------
* VCN2: 62.5 uA (60u/120u of ILREF) into an hv diode at the sink cascodes'
* density (1.04 uA/um at l=2u) over 6.4 k rppd: every hv main sits at
* Vds ~0.4 V (saturated: Vdsat ~0.2 V at 2.1 uA/um) and the NG cascode has
* Vgs(main) - 0.4 ~0.5 V of Vds. 62.5 uA charges VCN2's ~9 pF in ~150 ns.
XMV2    vcn2 ILREF VCC VCC sg13_hv_pmos w=60u l=2u ng=60 as=20.4p ad=20.4p ps=240u pd=240u
XNV2    vcn2 vcn2 nvy GND sg13_hv_nmos w=60u l=2u ng=12 as=20.4p ad=20.4p ps=121u pd=121u
XRV2    nvy GND GND rppd w=1u l=24.9u
* NG diode (wide-swing): hv main 30u/2u at IL/8 (2.1 uA/um) under cascode 60u/2u
XNGM    xn ng GND GND sg13_hv_nmos w=30u l=2u ng=6 as=10.2p ad=10.2p ps=61u pd=61u
XNGC    ng vcn2 xn GND sg13_hv_nmos w=60u l=2u ng=12 as=20.4p ad=20.4p ps=121u pd=121u
* each sink: an hv main at l=2u under a short hv cascode, its own instances
* CBA and CBB carry 2*IL (x16 of NG): the coarse arrays are 8 x 2R at 2*IL
* The output cascodes are short (l=0.5u) because their drains are ladder
* nodes: 960u/2u put 0.47 pF on each coarse bottom and slowed the whole
* coarse array (tau about 145 ps, the bottom tap 180 ps). They take their
* gates from VCN3, a copy of VCN2 made with a short diode, so every main
* still sits near NG's Vds. The diode is 18u rather than the 15u of equal
* density: the cascodes see more Vds than the diode (DIBL), and 18u gives the
* best match of the six outputs over the corners (isrc bench, 0.12-0.16 %).
XMV3    vcn3 ILREF VCC VCC sg13_hv_pmos w=60u l=2u ng=60 as=20.4p ad=20.4p ps=240u pd=240u
XNV3    vcn3 vcn3 nvz GND sg13_hv_nmos w=18u l=0.5u ng=3 as=6.1p ad=6.1p ps=37u pd=37u
XRV3    nvz GND GND rppd w=1u l=24.9u
XNMa    xa ng GND GND sg13_hv_nmos w=480u l=2u ng=96 as=163p ad=163p ps=962u pd=962u
XNCa    CBA vcn3 xa GND sg13_hv_nmos w=240u l=0.5u ng=48 as=82p ad=82p ps=482u pd=482u
XNMb    xb ng GND GND sg13_hv_nmos w=480u l=2u ng=96 as=163p ad=163p ps=962u pd=962u
XNCb    CBB vcn3 xb GND sg13_hv_nmos w=240u l=0.5u ng=48 as=82p ad=82p ps=482u pd=482u
XNMc    xc ng GND GND sg13_hv_nmos w=240u l=2u ng=48 as=82p ad=82p ps=482u pd=482u
XNCc    A32 vcn3 xc GND sg13_hv_nmos w=120u l=0.5u ng=24 as=41p ad=41p ps=241u pd=241u
XNMd    xd ng GND GND sg13_hv_nmos w=240u l=2u ng=48 as=82p ad=82p ps=482u pd=482u
XNCd    B32 vcn3 xd GND sg13_hv_nmos w=120u l=0.5u ng=24 as=41p ad=41p ps=241u pd=241u

* estimated wire loads on the long output nets
XW1     CBA GND cparasitic c=20f
XW2     CBB GND cparasitic c=20f
XW3     A0 GND cparasitic c=20f
XW4     B0 GND cparasitic c=20f
XW5     A32 GND cparasitic c=20f
XW6     B32 GND cparasitic c=20f
XW7     ILREF GND cparasitic c=20f
.ends ladder_isrc
