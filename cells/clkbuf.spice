* ------------------------------------------------------------------------------
* clkbuf.spice  CML clock receiver and fan-out
* ------------------------------------------------------------------------------
* Every stage is a plain pair with 150 ohm rppd loads at 2 mA, so 0.3 V a side
* (L1). The T/H path has one buffer more than the latch clocks, so the T/H
* returns to track after the latch edge, never before.
.subckt clkbuf VCC GND CLKP CLKN THP THN CKAP CKAN CKBP CKBN CKFP CKFN VBNH

* ---- receiver ----------------------------------------------------------------
XQR1    RN CLKP ER GND npn13G2 Nx=2                                                     ; Nx=2 at 1 mA an arm: fast, light on the 50 ohm line
XQR2    RP CLKN ER GND npn13G2 Nx=2
XRR1    VCC RN GND rppd w=4u l=2.04u                                                    ; 150 ohm
XRR2    VCC RP GND rppd w=4u l=2.04u
XMR     ER VBNH GND GND sg13_hv_nmos w=200u l=0.5u ng=40 as=30p ad=30p ps=240u pd=240u  ; 20 hv units, 2 mA; ER at 1.35-1.6 V
XWR1    RP GND cparasitic c=20f
XWR2    RN GND cparasitic c=20f

* ---- buffers A, B, F, T ------------------------------------------------------
* Inputs and outputs at L1, so an on device sees at most 0.3 V of Vbc.
XQA1    XAN RP EA GND npn13G2 Nx=2
XQA2    XAP RN EA GND npn13G2 Nx=2
XRA1    VCC XAN GND rppd w=4u l=2.04u
XRA2    VCC XAP GND rppd w=4u l=2.04u
XMA     EA VBNH GND GND sg13_hv_nmos w=200u l=0.5u ng=40 as=30p ad=30p ps=240u pd=240u  ; 2 mA
XQB1    XBN RP EB GND npn13G2 Nx=2
XQB2    XBP RN EB GND npn13G2 Nx=2
XRB1    VCC XBN GND rppd w=4u l=2.04u
XRB2    VCC XBP GND rppd w=4u l=2.04u
XMB     EB VBNH GND GND sg13_hv_nmos w=200u l=0.5u ng=40 as=30p ad=30p ps=240u pd=240u  ; 2 mA
XQF1    XFN RP EF GND npn13G2 Nx=2
XQF2    XFP RN EF GND npn13G2 Nx=2
XRF1    VCC XFN GND rppd w=4u l=2.04u
XRF2    VCC XFP GND rppd w=4u l=2.04u
XMF     EF VBNH GND GND sg13_hv_nmos w=200u l=0.5u ng=40 as=30p ad=30p ps=240u pd=240u  ; 2 mA
XQT1    XTN RP ET GND npn13G2 Nx=2
XQT2    XTP RN ET GND npn13G2 Nx=2
XRT1    VCC XTN GND rppd w=4u l=2.04u
XRT2    VCC XTP GND rppd w=4u l=2.04u
XMT     ET VBNH GND GND sg13_hv_nmos w=200u l=0.5u ng=40 as=30p ad=30p ps=240u pd=240u  ; 2 mA

* ---- latch clock followers (L2) ----------------------------------------------
XQEA1   VCC XAP CKAP GND npn13G2 Nx=2
XQEA2   VCC XAN CKAN GND npn13G2 Nx=2
XMEA1   CKAP VBNH GND GND sg13_hv_nmos w=150u l=0.5u ng=30 as=22p ad=22p ps=180u pd=180u  ; 1.5 mA, re 17 ohm: 32 clock pairs, 0.4 pF
XMEA2   CKAN VBNH GND GND sg13_hv_nmos w=150u l=0.5u ng=30 as=22p ad=22p ps=180u pd=180u
XQEB1   VCC XBP CKBP GND npn13G2 Nx=2
XQEB2   VCC XBN CKBN GND npn13G2 Nx=2
XMEB1   CKBP VBNH GND GND sg13_hv_nmos w=150u l=0.5u ng=30 as=22p ad=22p ps=180u pd=180u  ; 1.5 mA, as CKA
XMEB2   CKBN VBNH GND GND sg13_hv_nmos w=150u l=0.5u ng=30 as=22p ad=22p ps=180u pd=180u
XQEF1   VCC XFP CKFP GND npn13G2 Nx=1
XQEF2   VCC XFN CKFN GND npn13G2 Nx=1
XMEF1   CKFP VBNH GND GND sg13_hv_nmos w=75u l=0.5u ng=15 as=11p ad=11p ps=90u pd=90u     ; 0.75 mA: 5 flip-flops, 10 clock pairs
XMEF2   CKFN VBNH GND GND sg13_hv_nmos w=75u l=0.5u ng=15 as=11p ad=11p ps=90u pd=90u

* ---- T/H clock (L3) ----------------------------------------------------------
* L3 sits 0.2 V below L2, so the T/H's track device has its base at most
* about 0.2 V above its collector (the hold node).
XQT31   XT3N XTP ET3 GND npn13G2 Nx=2                                                    ; one buffer more: the T/H clock lags the latch clocks
XQT32   XT3P XTN ET3 GND npn13G2 Nx=2
XRT31   VCC XT3N GND rppd w=4u l=2.04u
XRT32   VCC XT3P GND rppd w=4u l=2.04u
XMT3    ET3 VBNH GND GND sg13_hv_nmos w=200u l=0.5u ng=40 as=30p ad=30p ps=240u pd=240u  ; 2 mA
XQET1   VCC XT3P YTP GND npn13G2 Nx=2
XQET2   VCC XT3N YTN GND npn13G2 Nx=2
XRET1   YTP THP GND rppd w=4u l=1.27u                                                    ; 100 ohm at 2 mA: the 0.2 V from L2 to L3
XRET2   YTN THN GND rppd w=4u l=1.27u
XMET1   THP VBNH GND GND sg13_hv_nmos w=200u l=0.5u ng=40 as=30p ad=30p ps=240u pd=240u  ; 2 mA; TH at 1.1-1.7 V over corners: hv
XMET2   THN VBNH GND GND sg13_hv_nmos w=200u l=0.5u ng=40 as=30p ad=30p ps=240u pd=240u
.ends clkbuf
