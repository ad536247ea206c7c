Gauvra function: passband gain at 200 kHz beside an 8 MHz tone, from power-up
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

* TWO TONES, 100 OHM SOURCE
Vinp1 inpa vcmsrc DC 0 AC 0.5 SIN(0 50m 200k)
Vinp2 inp_src inpa DC 0 SIN(0 50m 8meg)
Vinn1 inna vcmsrc DC 0 AC 0.5 180 SIN(0 -50m 200k)
Vinn2 inn_src inna DC 0 SIN(0 -50m 8meg)
Rsp inp_src inp 100
Rsn inn_src inn 100

* NEXT STAGE
Rlp outp vcm 10k
Rln outn vcm 10k
Clp outp 0 2p
Cln outn 0 2p


XDUT vdd 0 inp inn outp outn vcm trim2 trim1 trim0 gauvra_biquad

.control
save v(inp_src) v(inn_src) v(outp) v(outn)
tran 5n 30u 18u 5n
let vin = v(inp_src) - v(inn_src)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata function.dat vin vout
.endc
.end
