Gauvra offset: differential output offset after power-up, no trim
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

* The offset is a DC figure, which the capacitor trim code does not move.
.control
save v(outp) v(outn)
tran 10n 15u 0 20n
let vdiff = v(outp) - v(outn)
meas tran vos avg vdiff from=13u to=15u
let vos_mv = abs(vos) * 1e3
echo "vos_out_mv = $&vos_mv"
.endc
.end
