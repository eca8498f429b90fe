* ------------------------------------------------------------------------------
* comparator.spice  cascoded npn preamp and master-slave CML latch
* ------------------------------------------------------------------------------
.subckt comparator VCC GND INP INN CKP CKN QP QN VBN VCAS

* ---- preamp input pair -------------------------------------------------------
* Each side is 16 separate instances, never m=, so that every instance draws
* its own area mismatch: 0.92 mV input offset for the pair.
XQIP1   CA INP TAIL GND npn13G2 Nx=1
XQIP2   CA INP TAIL GND npn13G2 Nx=1
XQIP3   CA INP TAIL GND npn13G2 Nx=1
XQIP4   CA INP TAIL GND npn13G2 Nx=1
XQIP5   CA INP TAIL GND npn13G2 Nx=1
XQIP6   CA INP TAIL GND npn13G2 Nx=1
XQIP7   CA INP TAIL GND npn13G2 Nx=1
XQIP8   CA INP TAIL GND npn13G2 Nx=1
XQIP9   CA INP TAIL GND npn13G2 Nx=1
XQIP10  CA INP TAIL GND npn13G2 Nx=1
XQIP11  CA INP TAIL GND npn13G2 Nx=1
XQIP12  CA INP TAIL GND npn13G2 Nx=1
XQIP13  CA INP TAIL GND npn13G2 Nx=1
XQIP14  CA INP TAIL GND npn13G2 Nx=1
XQIP15  CA INP TAIL GND npn13G2 Nx=1
XQIP16  CA INP TAIL GND npn13G2 Nx=1
XQIN1   CB INN TAIL GND npn13G2 Nx=1
XQIN2   CB INN TAIL GND npn13G2 Nx=1
XQIN3   CB INN TAIL GND npn13G2 Nx=1
XQIN4   CB INN TAIL GND npn13G2 Nx=1
XQIN5   CB INN TAIL GND npn13G2 Nx=1
XQIN6   CB INN TAIL GND npn13G2 Nx=1
XQIN7   CB INN TAIL GND npn13G2 Nx=1
XQIN8   CB INN TAIL GND npn13G2 Nx=1
XQIN9   CB INN TAIL GND npn13G2 Nx=1
XQIN10  CB INN TAIL GND npn13G2 Nx=1
XQIN11  CB INN TAIL GND npn13G2 Nx=1
XQIN12  CB INN TAIL GND npn13G2 Nx=1
XQIN13  CB INN TAIL GND npn13G2 Nx=1
XQIN14  CB INN TAIL GND npn13G2 Nx=1
XQIN15  CB INN TAIL GND npn13G2 Nx=1
XQIN16  CB INN TAIL GND npn13G2 Nx=1
XMTP    TAIL VBN GND GND sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=21u pd=21u m=10  ; 1.0 mA, drain 0.3 V at the lowest tap and 0 C

* ---- cascodes and loads ------------------------------------------------------
* The loads drop 0.34 V at balance, not the 0.26 V that the swing alone needs.
* The extra gain divides the master data pair's self-heating offset, which
* follows the input of the last few nanoseconds and can flip a 1 mV decision
* at fast_hot. A larger drop takes the master data pair above 1.5 V Vce at
* slow_cold and 2.625 V.
XQCA    PN VCAS CA GND npn13G2 Nx=1         ; input collectors at VCAS-Vbe: Vce and kickback
XQCB    PP VCAS CB GND npn13G2 Nx=1         ; Nx=1: least capacitance on the preamp output
XRPA    VCC PN GND rppd w=3u l=7.65u        ; 684 ohm, gain 13 at 27 C
XRPB    VCC PP GND rppd w=3u l=7.65u        ; 3 um wide for 0.6 % match
XWPA    PN GND cparasitic c=3f              ; wire to the master data pair
XWPB    PP GND cparasitic c=3f

* ---- master latch, transparent while CK is low -------------------------------
XQMD1   MN PP MDE GND npn13G2 Nx=1          ; one instance a side: 3.7 mV pair offset / preamp gain
XQMD2   MP PN MDE GND npn13G2 Nx=1          ; a second would double the preamp load
XQML1   MN MP MLE GND npn13G2 Nx=1
XQML2   MP MN MLE GND npn13G2 Nx=1
XQMC1   MDE CKN MT GND npn13G2 Nx=1
XQMC2   MLE CKP MT GND npn13G2 Nx=1
XMTM    MT VBN GND GND sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=21u pd=21u m=4   ; 0.45 mA at its 0.8 V drain
XRMP    VCC MP GND rppd w=1u l=2.3u         ; 660 ohm, 0.3 V swing (L1)
XRMN    VCC MN GND rppd w=1u l=2.3u

* latch pair bleed
* The bleed holds the latch pair at 15 to 35 uA while the master tracks. Without
* it the latch emitter floats 0.3 V up, and at the latch edge neither pair
* conducts until the clock pair has pulled it down, so the tracked difference
* decays while the self-heating offset stays. Its loop gain in track stays
* below 0.5, so the master keeps no state of its own.
XRBL    MLE GND GND rhigh w=0.5u l=24u      ; about 70 kohm

* data pair and slave bleeds
* The same bleed on the other three pair emitters, so that no pair of the
* latch sits at zero current with its emitter floating: with the clock
* stopped high (every power-up) MDE and SLE floated, and ngspice's Newton
* steps stopped there with the npn13G2 self-heating NaN (doc/failures.md).
* 15 to 35 uA against the 450 and 570 uA tails: a held latch moves 16 mV of
* its 0.3 V swing at most.
XRBD    MDE GND GND rhigh w=0.5u l=24u      ; about 70 kohm
XRBSD   SDE GND GND rhigh w=0.5u l=24u
XRBSL   SLE GND GND rhigh w=0.5u l=24u

* ---- slave latch, transparent while CK is high -------------------------------
XQSD1   QN MP SDE GND npn13G2 Nx=1
XQSD2   QP MN SDE GND npn13G2 Nx=1
XQSL1   QN QP SLE GND npn13G2 Nx=1
XQSL2   QP QN SLE GND npn13G2 Nx=1
XQSC1   SDE CKP ST GND npn13G2 Nx=1
XQSC2   SLE CKN ST GND npn13G2 Nx=1
XMTS    ST VBN GND GND sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=21u pd=21u m=5   ; 0.57 mA: three encoder bases and 20 fF a side
XRSP    VCC QP GND rppd w=1u l=1.78u        ; 525 ohm, 0.3 V swing (L1)
XRSN    VCC QN GND rppd w=1u l=1.78u
.ends comparator
