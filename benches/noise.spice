Gauvra noise: input-referred noise from 1 kHz to 2 MHz
.include circuits/biquad.spice
.include benches/trim_search.inc
.include benches/nodeset.inc
.option sparse

* SUPPLY, COMMON MODE AND TRIM PINS
Vdd vdd 0 DC {vdd}
Vcm vcmsrc 0 DC 1.1
Rcm vcmsrc vcm 1k
Et2 t2src 0 vdd 0 0
Et1 t1src 0 vdd 0 0
Et0 t0src 0 vdd 0 0
Rt2 t2src trim2 1k
Rt1 t1src trim1 1k
Rt0 t0src trim0 1k

* DIFFERENTIAL INPUT, 100 OHM SOURCE
Vinp inp_src vcmsrc DC 0 AC 0.5
Vinn inn_src vcmsrc DC 0 AC 0.5 180
Rsp inp_src inp 100
Rsn inn_src inn 100

* NEXT STAGE
Rlp outp vcm 10k
Rln outn vcm 10k
Clp outp 0 2p
Cln outn 0 2p


XDUT vdd 0 inp inn outp outn vcm trim2 trim1 trim0 gauvra_biquad

* The noise source is the differential input. Vinp carries the whole
* differential input for .noise, so its AC amplitude is doubled there. The
* common-mode check only catches a dead operating point; the stability bench
* holds the common mode to 10 mV. cm_error_mv is the larger error of the two
* OTAs, which row cm_error_mismatch judges over the mismatch samples.
.control
op
let cm_error1 = abs((v(xdut.out1p) + v(xdut.out1n)) / 2 - 1.1)
let cm_error2 = abs((v(outp) + v(outn)) / 2 - 1.1)
let cm_error = (cm_error1 + cm_error2 + abs(cm_error1 - cm_error2)) / 2
let cm_error_mv = cm_error * 1e3
echo "cm_error_mv = $&cm_error_mv"
if cm_error > 50m
  echo "output common mode is more than 50 mV from vcm, so the operating point is not the working one"
  quit 1
end
alter vinp acmag=1
alter vinn acmag=0
noise v(outp,outn) vinp dec 50 1k 2meg
let vn = inoise_total * 1e6
let vo = onoise_total * 1e6
echo "vn_in_uvrms = $&vn"
echo "vn_out_uvrms = $&vo"
.endc
.end
