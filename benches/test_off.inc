* ------------------------------------------------------------------------------
* test_off.inc  test path held off, as in mission mode
* ------------------------------------------------------------------------------
* TEST_EN and TCK held low by 1.2 V CMOS drivers (about 200 ohm)
Vten TENS 0 0
Vtck TCKS 0 0
Rten TENS TEST_EN 200
Rtck TCKS TCK 200
