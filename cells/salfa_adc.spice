* ------------------------------------------------------------------------------
* salfa_adc.spice  SALFA top level, 5-bit 2 GS/s flash ADC
* ------------------------------------------------------------------------------
* Not a listed cell: benches include it with .include $ROOT/cells/salfa_adc.spice.
* Q0..Q4 and QV go to the test logic (rtl/, synthesised apart on
* sg13g2_stdcell) and end here on its estimated input load.
.subckt salfa_adc VCC VDDL GND VINP VINN CLKP CLKN VREF TRIM0 TRIM1 TRIM2 TRIM3
+ DP0 DN0 DP1 DN1 DP2 DN2 DP3 DN3 DP4 DN4 TEST_EN TCK Q0 Q1 Q2 Q3 Q4 QV
* ---- bias and ladder current
XBIAS VCC GND VREF VBN VBNH VCAS ILREF bias
XISRC VCC VDDL GND ILREF TRIM0 TRIM1 TRIM2 TRIM3 CBA CBB A0 B0 A32 B32 ladder_isrc
* ---- clock
XCLK VCC GND CLKP CLKN THP THN CKAP CKAN CKBP CKBN CKFP CKFN VBNH clkbuf
* ---- track-and-hold and buffered ladder
XTHA VCC GND VINP VINN THP THN LA LB VBN VBNH VCAS tha
XLAD VCC GND LA LB CBA CBB
+ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 A16
+ A17 A18 A19 A20 A21 A22 A23 A24 A25 A26 A27 A28 A29 A30 A31 A32
+ B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B16
+ B17 B18 B19 B20 B21 B22 B23 B24 B25 B26 B27 B28 B29 B30 B31 B32 VBNH ladder
* ---- 31 comparators: comparator k compares A_k with B_(32-k) (doc/interfaces.md)
XC1 VCC GND A1 B31 CKAP CKAN T1P T1N VBN VCAS comparator
XC2 VCC GND A2 B30 CKAP CKAN T2P T2N VBN VCAS comparator
XC3 VCC GND A3 B29 CKAP CKAN T3P T3N VBN VCAS comparator
XC4 VCC GND A4 B28 CKAP CKAN T4P T4N VBN VCAS comparator
XC5 VCC GND A5 B27 CKAP CKAN T5P T5N VBN VCAS comparator
XC6 VCC GND A6 B26 CKAP CKAN T6P T6N VBN VCAS comparator
XC7 VCC GND A7 B25 CKAP CKAN T7P T7N VBN VCAS comparator
XC8 VCC GND A8 B24 CKAP CKAN T8P T8N VBN VCAS comparator
XC9 VCC GND A9 B23 CKAP CKAN T9P T9N VBN VCAS comparator
XC10 VCC GND A10 B22 CKAP CKAN T10P T10N VBN VCAS comparator
XC11 VCC GND A11 B21 CKAP CKAN T11P T11N VBN VCAS comparator
XC12 VCC GND A12 B20 CKAP CKAN T12P T12N VBN VCAS comparator
XC13 VCC GND A13 B19 CKAP CKAN T13P T13N VBN VCAS comparator
XC14 VCC GND A14 B18 CKAP CKAN T14P T14N VBN VCAS comparator
XC15 VCC GND A15 B17 CKAP CKAN T15P T15N VBN VCAS comparator
XC16 VCC GND A16 B16 CKAP CKAN T16P T16N VBN VCAS comparator
XC17 VCC GND A17 B15 CKBP CKBN T17P T17N VBN VCAS comparator
XC18 VCC GND A18 B14 CKBP CKBN T18P T18N VBN VCAS comparator
XC19 VCC GND A19 B13 CKBP CKBN T19P T19N VBN VCAS comparator
XC20 VCC GND A20 B12 CKBP CKBN T20P T20N VBN VCAS comparator
XC21 VCC GND A21 B11 CKBP CKBN T21P T21N VBN VCAS comparator
XC22 VCC GND A22 B10 CKBP CKBN T22P T22N VBN VCAS comparator
XC23 VCC GND A23 B9 CKBP CKBN T23P T23N VBN VCAS comparator
XC24 VCC GND A24 B8 CKBP CKBN T24P T24N VBN VCAS comparator
XC25 VCC GND A25 B7 CKBP CKBN T25P T25N VBN VCAS comparator
XC26 VCC GND A26 B6 CKBP CKBN T26P T26N VBN VCAS comparator
XC27 VCC GND A27 B5 CKBP CKBN T27P T27N VBN VCAS comparator
XC28 VCC GND A28 B4 CKBP CKBN T28P T28N VBN VCAS comparator
XC29 VCC GND A29 B3 CKBP CKBN T29P T29N VBN VCAS comparator
XC30 VCC GND A30 B2 CKBP CKBN T30P T30N VBN VCAS comparator
XC31 VCC GND A31 B1 CKBP CKBN T31P T31N VBN VCAS comparator
* ---- encoder
XENC VCC GND
+ T1P T1N T2P T2N T3P T3N T4P T4N T5P T5N T6P T6N T7P T7N T8P T8N
+ T9P T9N T10P T10N T11P T11N T12P T12N T13P T13N T14P T14N T15P T15N T16P T16N
+ T17P T17N T18P T18N T19P T19N T20P T20N T21P T21N T22P T22N T23P T23N T24P T24N
+ T25P T25N T26P T26N T27P T27N T28P T28N T29P T29N T30P T30N T31P T31N
+ CKFP CKFN DP0 DN0 DP1 DN1 DP2 DN2 DP3 DN3 DP4 DN4 VBN encoder
* ---- test path: capture and CML-to-CMOS converters, off while TEST_EN is low
XCAP VCC VDDL GND TEST_EN TCK CKFP CKFN DP0 DN0 DP1 DN1 DP2 DN2 DP3 DN3 DP4 DN4
+ HP0 HN0 HP1 HN1 HP2 HN2 HP3 HN3 HP4 HN4 HVP HVN VBN capture
XC2C VCC VDDL GND TEST_EN HP0 HN0 HP1 HN1 HP2 HN2 HP3 HN3 HP4 HN4 HVP HVN
+ Q0 Q1 Q2 Q3 Q4 QV VBN cml2cmos
* ---- estimated wire loads (kit cparasitic) on the long nets
* latch clock lines: 16 comparators each, about 0.5 mm
XWCKAP CKAP GND cparasitic c=60f
XWCKAN CKAN GND cparasitic c=60f
XWCKBP CKBP GND cparasitic c=60f
XWCKBN CKBN GND cparasitic c=60f
XWCKFP CKFP GND cparasitic c=20f
XWCKFN CKFN GND cparasitic c=20f
XWTHP THP GND cparasitic c=20f
XWTHN THN GND cparasitic c=20f
* bias lines along the macro
XWVBN VBN GND cparasitic c=100f
XWVBNH VBNH GND cparasitic c=100f
XWVCAS VCAS GND cparasitic c=100f
* comparator outputs to the encoder
XWT1P T1P GND cparasitic c=20f
XWT1N T1N GND cparasitic c=20f
XWT2P T2P GND cparasitic c=20f
XWT2N T2N GND cparasitic c=20f
XWT3P T3P GND cparasitic c=20f
XWT3N T3N GND cparasitic c=20f
XWT4P T4P GND cparasitic c=20f
XWT4N T4N GND cparasitic c=20f
XWT5P T5P GND cparasitic c=20f
XWT5N T5N GND cparasitic c=20f
XWT6P T6P GND cparasitic c=20f
XWT6N T6N GND cparasitic c=20f
XWT7P T7P GND cparasitic c=20f
XWT7N T7N GND cparasitic c=20f
XWT8P T8P GND cparasitic c=20f
XWT8N T8N GND cparasitic c=20f
XWT9P T9P GND cparasitic c=20f
XWT9N T9N GND cparasitic c=20f
XWT10P T10P GND cparasitic c=20f
XWT10N T10N GND cparasitic c=20f
XWT11P T11P GND cparasitic c=20f
XWT11N T11N GND cparasitic c=20f
XWT12P T12P GND cparasitic c=20f
XWT12N T12N GND cparasitic c=20f
XWT13P T13P GND cparasitic c=20f
XWT13N T13N GND cparasitic c=20f
XWT14P T14P GND cparasitic c=20f
XWT14N T14N GND cparasitic c=20f
XWT15P T15P GND cparasitic c=20f
XWT15N T15N GND cparasitic c=20f
XWT16P T16P GND cparasitic c=20f
XWT16N T16N GND cparasitic c=20f
XWT17P T17P GND cparasitic c=20f
XWT17N T17N GND cparasitic c=20f
XWT18P T18P GND cparasitic c=20f
XWT18N T18N GND cparasitic c=20f
XWT19P T19P GND cparasitic c=20f
XWT19N T19N GND cparasitic c=20f
XWT20P T20P GND cparasitic c=20f
XWT20N T20N GND cparasitic c=20f
XWT21P T21P GND cparasitic c=20f
XWT21N T21N GND cparasitic c=20f
XWT22P T22P GND cparasitic c=20f
XWT22N T22N GND cparasitic c=20f
XWT23P T23P GND cparasitic c=20f
XWT23N T23N GND cparasitic c=20f
XWT24P T24P GND cparasitic c=20f
XWT24N T24N GND cparasitic c=20f
XWT25P T25P GND cparasitic c=20f
XWT25N T25N GND cparasitic c=20f
XWT26P T26P GND cparasitic c=20f
XWT26N T26N GND cparasitic c=20f
XWT27P T27P GND cparasitic c=20f
XWT27N T27N GND cparasitic c=20f
XWT28P T28P GND cparasitic c=20f
XWT28N T28N GND cparasitic c=20f
XWT29P T29P GND cparasitic c=20f
XWT29N T29N GND cparasitic c=20f
XWT30P T30P GND cparasitic c=20f
XWT30N T30N GND cparasitic c=20f
XWT31P T31P GND cparasitic c=20f
XWT31N T31N GND cparasitic c=20f
* holding register to cml2cmos
XWHP0 HP0 GND cparasitic c=20f
XWHN0 HN0 GND cparasitic c=20f
XWHP1 HP1 GND cparasitic c=20f
XWHN1 HN1 GND cparasitic c=20f
XWHP2 HP2 GND cparasitic c=20f
XWHN2 HN2 GND cparasitic c=20f
XWHP3 HP3 GND cparasitic c=20f
XWHN3 HN3 GND cparasitic c=20f
XWHP4 HP4 GND cparasitic c=20f
XWHN4 HN4 GND cparasitic c=20f
XWHVP HVP GND cparasitic c=20f
XWHVN HVN GND cparasitic c=20f
* cml2cmos outputs: input of the test logic (one flip-flop D pin and wire)
XWQ0 Q0 GND cparasitic c=15f
XWQ1 Q1 GND cparasitic c=15f
XWQ2 Q2 GND cparasitic c=15f
XWQ3 Q3 GND cparasitic c=15f
XWQ4 Q4 GND cparasitic c=15f
XWQV QV GND cparasitic c=15f
.ends salfa_adc
