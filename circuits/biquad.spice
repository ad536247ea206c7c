.subckt gauvra_biquad_open vdd vss inp inn outp outn vcm trim2 trim1 trim0
+ vg1p vg1n pin1p pin1n out1p out1n sense1p sense1n vg2p vg2n pin2p pin2n sense2p sense2n
XBIAS vdd vss ibn1 ibp1 ibn2 ibp2 gauvra_bias
XOTA1 vdd vss pin1p pin1n out1p out1n sense1p sense1n vcm ibn1 ibp1 gauvra_ota
XOTA2 vdd vss pin2p pin2n outp outn sense2p sense2n vcm ibn2 ibp2 gauvra_ota
XRC vdd vss inp inn vg1p vg1n out1p out1n vg2p vg2n outp outn trim2 trim1 trim0 gauvra_rc

* WIRES BETWEEN BLOCKS
* Each drawn block brings its own wiring from its extraction. These are the
* wires that join the blocks, until the pair is drawn: an OTA stands mirrored
* beside the RC network with its trunk channel facing the network's, and the
* bias block beside the OTAs, so each wire is taken as 250 um of 1 um met3,
* 94 aF/um with Magic's sky130A coefficients (12.37 aF/um2 and 40.99 aF/um
* an edge).
CW1P vg1p vss 25f $ RC network to OTA1 input
CW1N vg1n vss 25f $ RC network to OTA1 input
CW2P vg2p vss 25f $ RC network to OTA2 input
CW2N vg2n vss 25f $ RC network to OTA2 input
CWO1P out1p vss 25f $ OTA1 output to the RC network
CWO1N out1n vss 25f $ OTA1 output to the RC network
CWOP outp vss 25f $ OTA2 output to the RC network
CWON outn vss 25f $ OTA2 output to the RC network
CWBN1 ibn1 vss 25f $ bias block to OTA1
CWBP1 ibp1 vss 25f $ bias block to OTA1
CWBN2 ibn2 vss 25f $ bias block to OTA2
CWBP2 ibp2 vss 25f $ bias block to OTA2
.ends gauvra_biquad_open

* Every loop closed. The stability bench opens them through gauvra_biquad_open.
.subckt gauvra_biquad vdd vss inp inn outp outn vcm trim2 trim1 trim0
XCORE vdd vss inp inn outp outn vcm trim2 trim1 trim0
+ vg1p vg1n vg1p vg1n out1p out1n out1p out1n vg2p vg2n vg2p vg2n outp outn gauvra_biquad_open
.ends gauvra_biquad
