Gauvra power: supply power from a transient after power-up
.include circuits/biquad.spice

* SUPPLY, COMMON MODE AND TRIM PINS
Vdd vdd 0 DC {vdd} PWL(0 0 2u {vdd})
Vcm vcmsrc 0 DC 1.1 PWL(0 0 2u 1.1)
Rcm vcmsrc vcm 1k
Rt2 vdd trim2 1k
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

* The trim code does not move the supply current, so the typical code 4 is tied here.
.control
save i(vdd) v(vdd)
tran 10n 20u 0 20n
let supply = -i(vdd) * v(vdd)
meas tran pavg avg supply from=15u to=20u
let total = pavg * 1e3
echo "total_mw = $&total"
.endc
.end
