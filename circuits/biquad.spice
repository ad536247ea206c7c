.subckt gauvra_biquad_open vdd vss inp inn outp outn vcm trim2 trim1 trim0
+ vg1p vg1n pin1p pin1n out1p out1n sense1p sense1n vg2p vg2n pin2p pin2n sense2p sense2n
XBIAS vdd vss ibn1 ibp1 ibn2 ibp2 gauvra_bias
XOTA1 vdd vss pin1p pin1n out1p out1n sense1p sense1n vcm ibn1 ibp1 gauvra_ota
XOTA2 vdd vss pin2p pin2n outp outn sense2p sense2n vcm ibn2 ibp2 gauvra_ota
XRC vdd vss inp inn vg1p vg1n out1p out1n vg2p vg2n outp outn trim2 trim1 trim0 gauvra_rc

* WIRE ESTIMATE
CW1P vg1p vss 50f
CW1N vg1n vss 50f
CW2P vg2p vss 50f
CW2N vg2n vss 50f
CWO1P out1p vss 100f
CWO1N out1n vss 100f
CWOP outp vss 100f
CWON outn vss 100f
.ends gauvra_biquad_open

* Every loop closed. The stability bench opens them through gauvra_biquad_open.
.subckt gauvra_biquad vdd vss inp inn outp outn vcm trim2 trim1 trim0
XCORE vdd vss inp inn outp outn vcm trim2 trim1 trim0
+ vg1p vg1n vg1p vg1n out1p out1n out1p out1n vg2p vg2n vg2p vg2n outp outn gauvra_biquad_open
.ends gauvra_biquad
