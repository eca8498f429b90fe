* comparator: cascoded npn preamp + master-slave CML latch (one of 31 in SALFA)
* Ports as doc/interfaces.md:
*   VCC GND supplies; INP INN fine ladder taps (CM about 1.1-1.7 V over corners)
*   CKP CKN latch clock at L2 (high = VCC-Vbe); master transparent while CK low,
*   latches on CK rising; slave transparent while CK high.
*   QP QN slave outputs at L1 (VCC / VCC-0.3 V), QP high when INP > INN at the latch edge.
*   VBN lv nMOS unit bias (w=10u l=0.5u ng=2 = 100 uA); VCAS = VCC-0.35 V cascode base line.
* Current: 19 VBN units, preamp 10 + master 4 + slave 5 = 1.9 mA nominal;
* 2.1 mA at typ in benches/comparator_tran.sp (the tails sit at a higher Vds
* than the VBN reference diode).
.subckt comparator VCC GND INP INN CKP CKN QP QN VBN VCAS
*
* ---- Preamp input pair: 16 separate Nx=1 instances a side (never m=): each
* instance draws its own 10 % area sigma (2.6 mV Vbe), so a side averages to
* 0.65 mV and the pair to 0.92 mV input offset. 31 uA each at balance.
XQIP1 CA INP TAIL GND npn13G2 Nx=1
XQIP2 CA INP TAIL GND npn13G2 Nx=1
XQIP3 CA INP TAIL GND npn13G2 Nx=1
XQIP4 CA INP TAIL GND npn13G2 Nx=1
XQIP5 CA INP TAIL GND npn13G2 Nx=1
XQIP6 CA INP TAIL GND npn13G2 Nx=1
XQIP7 CA INP TAIL GND npn13G2 Nx=1
XQIP8 CA INP TAIL GND npn13G2 Nx=1
XQIP9 CA INP TAIL GND npn13G2 Nx=1
XQIP10 CA INP TAIL GND npn13G2 Nx=1
XQIP11 CA INP TAIL GND npn13G2 Nx=1
XQIP12 CA INP TAIL GND npn13G2 Nx=1
XQIP13 CA INP TAIL GND npn13G2 Nx=1
XQIP14 CA INP TAIL GND npn13G2 Nx=1
XQIP15 CA INP TAIL GND npn13G2 Nx=1
XQIP16 CA INP TAIL GND npn13G2 Nx=1
XQIN1 CB INN TAIL GND npn13G2 Nx=1
XQIN2 CB INN TAIL GND npn13G2 Nx=1
XQIN3 CB INN TAIL GND npn13G2 Nx=1
XQIN4 CB INN TAIL GND npn13G2 Nx=1
XQIN5 CB INN TAIL GND npn13G2 Nx=1
XQIN6 CB INN TAIL GND npn13G2 Nx=1
XQIN7 CB INN TAIL GND npn13G2 Nx=1
XQIN8 CB INN TAIL GND npn13G2 Nx=1
XQIN9 CB INN TAIL GND npn13G2 Nx=1
XQIN10 CB INN TAIL GND npn13G2 Nx=1
XQIN11 CB INN TAIL GND npn13G2 Nx=1
XQIN12 CB INN TAIL GND npn13G2 Nx=1
XQIN13 CB INN TAIL GND npn13G2 Nx=1
XQIN14 CB INN TAIL GND npn13G2 Nx=1
XQIN15 CB INN TAIL GND npn13G2 Nx=1
XQIN16 CB INN TAIL GND npn13G2 Nx=1
* Preamp tail 1.0 mA = 10 VBN units (m= allowed: a tail moves no threshold).
* Tail node = input CM - Vbe(31 uA) = about 0.3 V at the lowest CM (1.1 V, 0 C).
XMTP TAIL VBN GND GND sg13_lv_nmos w=10u l=0.5u ng=2 m=10
*
* Common-base cascodes, bases on VCAS = VCC-0.35 V: the input collectors sit at
* VCAS-Vbe (about VCC-1.2 V), which stops kickback from the load swing and
* holds every input-device Vce below 1.5 V at 2.625 V with overrange inputs.
* Nx=1: 0.5 mA at balance, least collector capacitance on the preamp output.
XQCA PN VCAS CA GND npn13G2 Nx=1
XQCB PP VCAS CB GND npn13G2 Nx=1
*
* Preamp loads, rppd 3u x 5.8u (about 525 ohm): 0.26 V drop a side at balance,
* gain gm*R = (0.5 mA/Vt)*R ~ 10 at 27 C. The large body keeps the pair's
* mismatch near 0.6 % (0.9 % at 2u x 3.8u), i.e. Vt*dR/R = 0.16 mV at the
* input. PN falls when INP rises.
XRPA VCC PN GND rppd w=3u l=5.8u
XRPB VCC PP GND rppd w=3u l=5.8u
* estimated wire from the preamp to the master data pair
XWPA PN GND cparasitic c=3f
XWPB PP GND cparasitic c=3f
*
* ---- Master latch (transparent while CK low, holds while CK high) ----------
* Data pair over clock pair, two levels. MP high when INP > INN.
* One Nx=1 instance a side: its Vbe mismatch (3.7 mV for the pair) divides
* by the preamp gain (~10): 0.37 mV at the input; a second instance a side
* would double the preamp load capacitance.
XQMD1 MN PP MDE GND npn13G2 Nx=1
XQMD2 MP PN MDE GND npn13G2 Nx=1
* cross-coupled latch pair
XQML1 MN MP MLE GND npn13G2 Nx=1
XQML2 MP MN MLE GND npn13G2 Nx=1
* clock pair: CKN high (CK low) steers the tail to the data pair
XQMC1 MDE CKN MT GND npn13G2 Nx=1
XQMC2 MLE CKP MT GND npn13G2 Nx=1
* master tail 4 units: 0.4 mA nominal, 0.45 mA at its Vds (0.8 V at typ;
* the VBN diode sits at 0.5 V). Loads about 660 ohm for a 0.3 V swing (L1).
XMTM MT VBN GND GND sg13_lv_nmos w=10u l=0.5u ng=2 m=4
XRMP VCC MP GND rppd w=1u l=2.3u
XRMN VCC MN GND rppd w=1u l=2.3u
*
* ---- Slave latch (transparent while CK high, holds while CK low) -----------
XQSD1 QN MP SDE GND npn13G2 Nx=1
XQSD2 QP MN SDE GND npn13G2 Nx=1
XQSL1 QN QP SLE GND npn13G2 Nx=1
XQSL2 QP QN SLE GND npn13G2 Nx=1
XQSC1 SDE CKP ST GND npn13G2 Nx=1
XQSC2 SLE CKN ST GND npn13G2 Nx=1
* slave tail 5 units: 0.5 mA nominal, 0.57 mA at its Vds (drives three
* encoder gate inputs + 20 fF wire a side). Loads about 525 ohm for the
* 0.3 V L1 swing (VCC / VCC-0.3 V).
XMTS ST VBN GND GND sg13_lv_nmos w=10u l=0.5u ng=2 m=5
XRSP VCC QP GND rppd w=1u l=1.78u
XRSN VCC QN GND rppd w=1u l=1.78u
.ends comparator
