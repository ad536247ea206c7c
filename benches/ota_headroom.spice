Gauvra ota_headroom: vds minus vdsat of every device of both OTAs in the biquad
.include circuits/biquad.spice
.include benches/nodeset.inc

* SUPPLY, COMMON MODE AND TRIM PINS
Vdd vdd 0 DC {vdd}
Vcm vcmsrc 0 DC 1.1
Rcm vcmsrc vcm 1k
Rt2 0 trim2 1k
Rt1 0 trim1 1k
Rt0 0 trim0 1k

* INPUTS AT VCM, 100 OHM SOURCE
Rsp vcmsrc inp 100
Rsn vcmsrc inn 100

* NEXT STAGE
Rlp outp vcm 10k
Rln outn vcm 10k
Clp outp 0 2p
Cln outn 0 2p

XDUT vdd 0 inp inn outp outn vcm trim2 trim1 trim0 gauvra_biquad

* The trim code does not move the operating point, so the pins hold code 0,
* the code of the trim guides. gauvra.headroom runs this deck and lists vds
* minus vdsat of every device of both OTAs, whatever the netlist calls them,
* with the smallest margin.
.end
