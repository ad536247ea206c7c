Gauvra hd3: third harmonic of a 0.8 Vpp differential 500 kHz tone
.include circuits/biquad.spice
.include benches/trim_search.inc
.include benches/nodeset.inc

* SUPPLY, COMMON MODE AND TRIM PINS
Vdd vdd 0 DC {vdd} PWL(0 0 2u {vdd})
Vcm vcmsrc 0 DC 1.1 PWL(0 0 2u 1.1)
Rcm vcmsrc vcm 1k
Et2 t2src 0 vdd 0 0
Et1 t1src 0 vdd 0 0
Et0 t0src 0 vdd 0 0
Rt2 t2src trim2 1k
Rt1 t1src trim1 1k
Rt0 t0src trim0 1k

* FULL-SCALE TONE, 100 OHM SOURCE
Vinp inp_src vcmsrc DC 0 AC 0.5 SIN(0 0.2 500k)
Vinn inn_src vcmsrc DC 0 AC 0.5 180 SIN(0 -0.2 500k)
Rsp inp_src inp 100
Rsn inn_src inn 100

* NEXT STAGE
Rlp outp vcm 10k
Rln outn vcm 10k
Clp outp 0 2p
Cln outn 0 2p


XDUT vdd 0 inp inn outp outn vcm trim2 trim1 trim0 gauvra_biquad

.control
save v(outp) v(outn)
tran 2n 30u 21u 2n
let vout = v(outp) - v(outn)
let vcmout = (v(outp) + v(outn)) / 2
set wr_singlescale
set wr_vecnames
wrdata hd3.dat vout vcmout
.endc
.end
