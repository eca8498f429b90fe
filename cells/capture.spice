* ------------------------------------------------------------------------------
* capture.spice  TCK-to-CLK capture and holding register
* ------------------------------------------------------------------------------
.subckt capture VCC VDDL GND TEST_EN TCK CKP CKN
+ DP0 DN0 DP1 DN1 DP2 DN2 DP3 DN3 DP4 DN4
+ HP0 HN0 HP1 HN1 HP2 HN2 HP3 HN3 HP4 HN4 HVP HVN VBN

* ------------------------------------------------------------------------------
* test enable and tail line
* ------------------------------------------------------------------------------
* Every tail of this cell sits on VBC, which the pass gate joins to VBN only
* while TEST_EN is high. With TEST_EN low VBC is held at GND, so mission mode
* draws leakage alone. Joining VBC charges about 3 pF of tail gates from VBN.
XMEP  ENB TEST_EN VDDL VDDL sg13_lv_pmos w=1u   l=0.13u
XMEN  ENB TEST_EN GND  GND  sg13_lv_nmos w=0.5u l=0.13u
XMSN  VBN TEST_EN VBC  GND  sg13_lv_nmos w=4u   l=0.13u   ; pass gate, nMOS carries it at VBN ~0.45 V
XMSP  VBN ENB     VBC  VDDL sg13_lv_pmos w=4u   l=0.13u
XMSG  VBC ENB     GND  GND  sg13_lv_nmos w=1u   l=0.13u   ; tails off

* TCK gated by TEST_EN: TKP high while both are high, TKN its complement
XMG1P TKN TCK     VDDL VDDL sg13_lv_pmos w=2u   l=0.13u
XMG2P TKN TEST_EN VDDL VDDL sg13_lv_pmos w=2u   l=0.13u
XMG1N TKN TCK     XG   GND  sg13_lv_nmos w=2u   l=0.13u
XMG2N XG  TEST_EN GND  GND  sg13_lv_nmos w=2u   l=0.13u
XMG3P TKP TKN     VDDL VDDL sg13_lv_pmos w=2u   l=0.13u   ; drives one hv gate, ~60 fF
XMG3N TKP TKN     GND  GND  sg13_lv_nmos w=1u   l=0.13u

* ------------------------------------------------------------------------------
* TCK receiver, CMOS to CML: RX high (L1) while TCK is high
* ------------------------------------------------------------------------------
* hv devices because the drains sit at VCC. Driven rail to rail from both
* sides, so the off device has Vgs < 0 and no reference is needed.
XMRA  RXN TKP ER GND sg13_hv_nmos w=40u l=0.5u ng=8 as=6p ad=6p ps=48u pd=48u   ; Vgs ~0.8 V at 200 uA keeps ER >= 0.35 V
XMRB  RXP TKN ER GND sg13_hv_nmos w=40u l=0.5u ng=8 as=6p ad=6p ps=48u pd=48u
XRRA  VCC RXN GND rppd w=1u l=5.63u   ; 0.3 V at 200 uA
XRRB  VCC RXP GND rppd w=1u l=5.63u
XMRT  ER  VBC GND GND sg13_lv_nmos w=10u l=0.5u ng=2 m=2   ; 200 uA

* ------------------------------------------------------------------------------
* local clock: CKF (L2) to L1 and back to L2, inverted
* ------------------------------------------------------------------------------
* LK rises at the CLK falling edge, so the synchroniser moves half a period
* after DP/DN change, and the load window that it opens holds one whole
* DP/DN word at its close. One pair of bases on CKF keeps the encoder's timing.
* The pair takes L2 levels, so uncascoded its off side would see two Vbe
* (1.74 V at 0 C) from a collector at VCC. Cascodes with their bases at VCC
* hold its collectors one Vbe down.
XQKA  KXN CKP EK  GND npn13G2 Nx=1
XQKB  KXP CKN EK  GND npn13G2 Nx=1
XQKCA KN  VCC KXN GND npn13G2 Nx=1   ; cascode: pair Vce about 0.85 V
XQKCB KP  VCC KXP GND npn13G2 Nx=1
XRKA  VCC KN  GND rppd w=1u l=5.63u   ; 0.3 V at 200 uA
XRKB  VCC KP  GND rppd w=1u l=5.63u
XMKT  EK  VBC GND GND sg13_lv_nmos w=10u l=0.5u ng=2 m=2   ; 200 uA
XRBK  EK  GND GND rhigh w=0.5u l=200u  ; bleed, see below
XQLP  VCC KN  LKP GND npn13G2 Nx=1   ; LK = /CLK at L2
XQLN  VCC KP  LKN GND npn13G2 Nx=1
XMLP  LKP VBC GND GND sg13_lv_nmos w=10u l=0.5u ng=2 m=2   ; 200 uA, six clock pairs
XMLN  LKN VBC GND GND sg13_lv_nmos w=10u l=0.5u ng=2 m=2

* ------------------------------------------------------------------------------
* synchroniser S1, S2 and previous state S3: CML master-slave flip-flops on LK
* ------------------------------------------------------------------------------
* Masters track while LK is low, slaves while LK is high; 200 uA each into
* 1.5 kohm. S2 has its true-side loads 1.5 kohm and its complement 1.2 kohm,
* S3 the reverse: a balanced latch then resolves S2 = 0 and S3 = 1, so the
* latches that power up when TEST_EN rises open no load window before the
* first TCK edge (R-14). The swing of the short side is 0.24 V. Every npn
* in this cell is Nx=1: none carries more than 300 uA, and the least
* capacitance loads CKF, DP/DN and the local lines.

* S1: RX -> A1
XRM1P VCC M1P GND rppd w=1u l=5.63u
XRM1N VCC M1N GND rppd w=1u l=5.63u
XQM1DP M1N RXP EM1D GND npn13G2 Nx=1
XQM1DN M1P RXN EM1D GND npn13G2 Nx=1
XQM1LP M1N M1P EM1L GND npn13G2 Nx=1   ; latch pair
XQM1LN M1P M1N EM1L GND npn13G2 Nx=1
XQM1CN EM1D LKN EM1C GND npn13G2 Nx=1   ; LK low: track
XQM1CP EM1L LKP EM1C GND npn13G2 Nx=1
XMM1  EM1C VBC GND GND sg13_lv_nmos w=10u l=0.5u ng=2 m=2   ; 200 uA
XRS1P VCC A1P GND rppd w=1u l=5.63u
XRS1N VCC A1N GND rppd w=1u l=5.63u
XQS1DP A1N M1P ES1D GND npn13G2 Nx=1
XQS1DN A1P M1N ES1D GND npn13G2 Nx=1
XQS1LP A1N A1P ES1L GND npn13G2 Nx=1   ; latch pair
XQS1LN A1P A1N ES1L GND npn13G2 Nx=1
XQS1CP ES1D LKP ES1C GND npn13G2 Nx=1   ; LK high: track
XQS1CN ES1L LKN ES1C GND npn13G2 Nx=1
XMS1  ES1C VBC GND GND sg13_lv_nmos w=10u l=0.5u ng=2 m=2   ; 200 uA

* S2: A1 -> A2, resolves 0 from balance
XRM2P VCC M2P GND rppd w=1u l=5.63u   ; 1.5 kohm
XRM2N VCC M2N GND rppd w=1u l=4.48u   ; 1.2 kohm: balance reads 0
XQM2DP M2N A1P EM2D GND npn13G2 Nx=1
XQM2DN M2P A1N EM2D GND npn13G2 Nx=1
XQM2LP M2N M2P EM2L GND npn13G2 Nx=1   ; latch pair
XQM2LN M2P M2N EM2L GND npn13G2 Nx=1
XQM2CN EM2D LKN EM2C GND npn13G2 Nx=1   ; LK low: track
XQM2CP EM2L LKP EM2C GND npn13G2 Nx=1
XMM2  EM2C VBC GND GND sg13_lv_nmos w=10u l=0.5u ng=2 m=2   ; 200 uA
XRS2P VCC A2P GND rppd w=1u l=5.63u   ; 1.5 kohm
XRS2N VCC A2N GND rppd w=1u l=4.48u   ; 1.2 kohm: balance reads 0
XQS2DP A2N M2P ES2D GND npn13G2 Nx=1
XQS2DN A2P M2N ES2D GND npn13G2 Nx=1
XQS2LP A2N A2P ES2L GND npn13G2 Nx=1   ; latch pair
XQS2LN A2P A2N ES2L GND npn13G2 Nx=1
XQS2CP ES2D LKP ES2C GND npn13G2 Nx=1   ; LK high: track
XQS2CN ES2L LKN ES2C GND npn13G2 Nx=1
XMS2  ES2C VBC GND GND sg13_lv_nmos w=10u l=0.5u ng=2 m=2   ; 200 uA

* S3: A2 -> A3, resolves 1 from balance
XRM3P VCC M3P GND rppd w=1u l=4.48u   ; 1.2 kohm: balance reads 1
XRM3N VCC M3N GND rppd w=1u l=5.63u   ; 1.5 kohm
XQM3DP M3N A2P EM3D GND npn13G2 Nx=1
XQM3DN M3P A2N EM3D GND npn13G2 Nx=1
XQM3LP M3N M3P EM3L GND npn13G2 Nx=1   ; latch pair
XQM3LN M3P M3N EM3L GND npn13G2 Nx=1
XQM3CN EM3D LKN EM3C GND npn13G2 Nx=1   ; LK low: track
XQM3CP EM3L LKP EM3C GND npn13G2 Nx=1
XMM3  EM3C VBC GND GND sg13_lv_nmos w=10u l=0.5u ng=2 m=2   ; 200 uA
XRS3P VCC A3P GND rppd w=1u l=4.48u   ; 1.2 kohm: balance reads 1
XRS3N VCC A3N GND rppd w=1u l=5.63u   ; 1.5 kohm
XQS3DP A3N M3P ES3D GND npn13G2 Nx=1
XQS3DN A3P M3N ES3D GND npn13G2 Nx=1
XQS3LP A3N A3P ES3L GND npn13G2 Nx=1   ; latch pair
XQS3LN A3P A3N ES3L GND npn13G2 Nx=1
XQS3CP ES3D LKP ES3C GND npn13G2 Nx=1   ; LK high: track
XQS3CN ES3L LKN ES3C GND npn13G2 Nx=1
XMS3  ES3C VBC GND GND sg13_lv_nmos w=10u l=0.5u ng=2 m=2   ; 200 uA

* S3 to L2 for the lower pair of the edge gate
XQF3P VCC A3P B3P GND npn13G2 Nx=1
XQF3N VCC A3N B3N GND npn13G2 Nx=1
XMF3P B3P VBC GND GND sg13_lv_nmos w=10u l=0.5u ng=2 m=1   ; 100 uA, one base
XMF3N B3N VBC GND GND sg13_lv_nmos w=10u l=0.5u ng=2 m=1

* ------------------------------------------------------------------------------
* edge gate: PL = S2 and not S3, high for one CLK period after each TCK rise
* ------------------------------------------------------------------------------
* S2 and S3 never change at the same LK edge while TCK is slower than CLK,
* so PL has no glitch.
XRPLP VCC PLP GND rppd w=1u l=5.63u   ; 0.3 V at 200 uA
XRPLN VCC PLN GND rppd w=1u l=5.63u
XQAB1 PLP B3P EA  GND npn13G2 Nx=1   ; S3 high: PL low
XQAB2 EAT B3N EA  GND npn13G2 Nx=1   ; S3 low: S2 decides
XQAT1 PLN A2P EAT GND npn13G2 Nx=1   ; S2 high: PL high
XQAT2 PLP A2N EAT GND npn13G2 Nx=1
XMAT  EA  VBC GND GND sg13_lv_nmos w=10u l=0.5u ng=2 m=2   ; 200 uA

* load line LD at L2, six latches' enable pairs
XQDP  VCC PLP LDP GND npn13G2 Nx=1
XQDN  VCC PLN LDN GND npn13G2 Nx=1
XMDP  LDP VBC GND GND sg13_lv_nmos w=10u l=0.5u ng=2 m=3   ; 300 uA: six bases and the line
XMDN  LDN VBC GND GND sg13_lv_nmos w=10u l=0.5u ng=2 m=3
XWLDP LDP GND cparasitic c=20f   ; line along the six latches
XWLDN LDN GND cparasitic c=20f

* ------------------------------------------------------------------------------
* holding register: six CML latches, transparent while LD is high
* ------------------------------------------------------------------------------
* The window closes at the CLK falling edge plus the synchroniser, gate and
* follower delays, half a period after DP/DN last changed. Keep-alive
* resistors of 50 kohm across each enable device (about 15 uA) hold the idle
* pair's emitter while LD rests for a TCK period (the encoder's stopped-clock
* stall). H is high when D was high at the close.
* With TEST_EN low every tail is off, and the pairs whose bases CKF and DP/DN
* toggle would leave their emitters floating on junctions at near-zero
* current, which doubled the encoder bench's run time. A bleed of 2 to 5 uA
* from each such emitter node (rhigh, 0.27 Mohm) keeps the junctions
* conducting, for less than 0.1 mW in mission mode.

* bit 0
XRH0P VCC HP0 GND rppd w=1u l=5.63u   ; 0.3 V at 200 uA
XRH0N VCC HN0 GND rppd w=1u l=5.63u
XQH0DP HN0 DP0 EH0D GND npn13G2 Nx=1
XQH0DN HP0 DN0 EH0D GND npn13G2 Nx=1
XQH0LP HN0 HP0 EH0L GND npn13G2 Nx=1   ; latch pair
XQH0LN HP0 HN0 EH0L GND npn13G2 Nx=1
XQH0EL EH0D LDP EH0C GND npn13G2 Nx=1   ; LD high: load
XQH0EH EH0L LDN EH0C GND npn13G2 Nx=1   ; LD low: hold
XMH0  EH0C VBC GND GND sg13_lv_nmos w=10u l=0.5u ng=2 m=2   ; 200 uA
XRB0  EH0C GND GND rhigh w=0.5u l=200u  ; bleed
XRK0D EH0D EH0C GND rppd w=1u l=192.17u   ; keep-alive
XRK0L EH0L EH0C GND rppd w=1u l=192.17u

* bit 1
XRH1P VCC HP1 GND rppd w=1u l=5.63u
XRH1N VCC HN1 GND rppd w=1u l=5.63u
XQH1DP HN1 DP1 EH1D GND npn13G2 Nx=1
XQH1DN HP1 DN1 EH1D GND npn13G2 Nx=1
XQH1LP HN1 HP1 EH1L GND npn13G2 Nx=1
XQH1LN HP1 HN1 EH1L GND npn13G2 Nx=1
XQH1EL EH1D LDP EH1C GND npn13G2 Nx=1
XQH1EH EH1L LDN EH1C GND npn13G2 Nx=1
XMH1  EH1C VBC GND GND sg13_lv_nmos w=10u l=0.5u ng=2 m=2
XRB1  EH1C GND GND rhigh w=0.5u l=200u  ; bleed
XRK1D EH1D EH1C GND rppd w=1u l=192.17u
XRK1L EH1L EH1C GND rppd w=1u l=192.17u

* bit 2
XRH2P VCC HP2 GND rppd w=1u l=5.63u
XRH2N VCC HN2 GND rppd w=1u l=5.63u
XQH2DP HN2 DP2 EH2D GND npn13G2 Nx=1
XQH2DN HP2 DN2 EH2D GND npn13G2 Nx=1
XQH2LP HN2 HP2 EH2L GND npn13G2 Nx=1
XQH2LN HP2 HN2 EH2L GND npn13G2 Nx=1
XQH2EL EH2D LDP EH2C GND npn13G2 Nx=1
XQH2EH EH2L LDN EH2C GND npn13G2 Nx=1
XMH2  EH2C VBC GND GND sg13_lv_nmos w=10u l=0.5u ng=2 m=2
XRB2  EH2C GND GND rhigh w=0.5u l=200u  ; bleed
XRK2D EH2D EH2C GND rppd w=1u l=192.17u
XRK2L EH2L EH2C GND rppd w=1u l=192.17u

* bit 3
XRH3P VCC HP3 GND rppd w=1u l=5.63u
XRH3N VCC HN3 GND rppd w=1u l=5.63u
XQH3DP HN3 DP3 EH3D GND npn13G2 Nx=1
XQH3DN HP3 DN3 EH3D GND npn13G2 Nx=1
XQH3LP HN3 HP3 EH3L GND npn13G2 Nx=1
XQH3LN HP3 HN3 EH3L GND npn13G2 Nx=1
XQH3EL EH3D LDP EH3C GND npn13G2 Nx=1
XQH3EH EH3L LDN EH3C GND npn13G2 Nx=1
XMH3  EH3C VBC GND GND sg13_lv_nmos w=10u l=0.5u ng=2 m=2
XRB3  EH3C GND GND rhigh w=0.5u l=200u  ; bleed
XRK3D EH3D EH3C GND rppd w=1u l=192.17u
XRK3L EH3L EH3C GND rppd w=1u l=192.17u

* bit 4
XRH4P VCC HP4 GND rppd w=1u l=5.63u
XRH4N VCC HN4 GND rppd w=1u l=5.63u
XQH4DP HN4 DP4 EH4D GND npn13G2 Nx=1
XQH4DN HP4 DN4 EH4D GND npn13G2 Nx=1
XQH4LP HN4 HP4 EH4L GND npn13G2 Nx=1
XQH4LN HP4 HN4 EH4L GND npn13G2 Nx=1
XQH4EL EH4D LDP EH4C GND npn13G2 Nx=1
XQH4EH EH4L LDN EH4C GND npn13G2 Nx=1
XMH4  EH4C VBC GND GND sg13_lv_nmos w=10u l=0.5u ng=2 m=2
XRB4  EH4C GND GND rhigh w=0.5u l=200u  ; bleed
XRK4D EH4D EH4C GND rppd w=1u l=192.17u
XRK4L EH4L EH4C GND rppd w=1u l=192.17u

* valid: loads S2, which is 1 throughout every window, and resolves 0 from
* balance when TEST_EN rises
XRHVP VCC HVP GND rppd w=1u l=5.63u   ; 1.5 kohm
XRHVN VCC HVN GND rppd w=1u l=4.48u   ; 1.2 kohm: balance reads 0
XQHVDP HVN A2P EHVD GND npn13G2 Nx=1
XQHVDN HVP A2N EHVD GND npn13G2 Nx=1
XQHVLP HVN HVP EHVL GND npn13G2 Nx=1
XQHVLN HVP HVN EHVL GND npn13G2 Nx=1
XQHVEL EHVD LDP EHVC GND npn13G2 Nx=1
XQHVEH EHVL LDN EHVC GND npn13G2 Nx=1
XMHV  EHVC VBC GND GND sg13_lv_nmos w=10u l=0.5u ng=2 m=2
XRKVD EHVD EHVC GND rppd w=1u l=192.17u
XRKVL EHVL EHVC GND rppd w=1u l=192.17u
.ends capture
