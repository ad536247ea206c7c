Gauvra stability: loop gain of each OTA, differential and common mode, inside the loaded biquad
.include circuits/biquad.spice
.include benches/trim_search.inc
.include benches/nodeset_open.inc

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

* INPUT, 100 OHM SOURCE
Vinp inp_src vcmsrc DC 0 AC 0.5
Vinn inn_src vcmsrc DC 0 AC 0.5 180
Rsp inp_src inp 100
Rsn inn_src inn 100

* NEXT STAGE
Rlp outp vcm 10k
Rln outn vcm 10k
Clp outp 0 2p
Cln outn 0 2p


XDUT vdd 0 inp inn outp outn vcm trim2 trim1 trim0
+ vg1p vg1n pin1p pin1n out1p out1n sense1p sense1n vg2p vg2n pin2p pin2n sense2p sense2n gauvra_biquad_open

* DIFFERENTIAL BREAKS AT THE OTA INPUTS, DOUBLE INJECTION
Vb1p pin1p vg1p DC 0 AC 0
Vb1n pin1n vg1n DC 0 AC 0 180
Ib1p 0 vg1p DC 0 AC 0
Ib1n 0 vg1n DC 0 AC 0 180
Vb2p pin2p vg2p DC 0 AC 0
Vb2n pin2n vg2n DC 0 AC 0 180
Ib2p 0 vg2p DC 0 AC 0
Ib2n 0 vg2n DC 0 AC 0 180

* COMMON-MODE BREAKS AT THE SENSE GATES, DC CLOSED
Vc1p sense1p out1p DC 0 AC 0
Vc1n sense1n out1n DC 0 AC 0
Vc2p sense2p outp DC 0 AC 0
Vc2n sense2n outn DC 0 AC 0

* With the sense pins open at DC the common-mode margin would be taken at a
* dead point, so the run stops when either output common mode is off by 10 mV.
.control
op
let cm1 = (v(out1p) + v(out1n)) / 2 - 1.1
let cm2 = (v(outp) + v(outn)) / 2 - 1.1
let cm1_mv = cm1 * 1e3
let cm2_mv = cm2 * 1e3
echo "cm_error_ota1_mv = $&cm1_mv"
echo "cm_error_ota2_mv = $&cm2_mv"
if abs(cm1) > 10m
  echo "first OTA output common mode is more than 10 mV from vcm"
  quit 1
end
if abs(cm2) > 10m
  echo "second OTA output common mode is more than 10 mV from vcm"
  quit 1
end
alter vinp acmag=0
alter vinn acmag=0
set wr_singlescale
set wr_vecnames

* OTA1 VOLTAGE, THEN CURRENT
alter vb1p acmag=0.5
alter vb1n acmag=0.5
ac dec 40 1m 2g
let tv1 = -(v(vg1p) - v(vg1n)) / (v(pin1p) - v(pin1n))
let tv1_re = real(tv1)
let tv1_im = imag(tv1)
wrdata stability_tv1.dat tv1_re tv1_im
alter vb1p acmag=0
alter vb1n acmag=0
alter ib1p acmag=0.5
alter ib1n acmag=0.5
ac dec 40 1m 2g
let iy1 = i(vb1n) - i(vb1p)
let ti1 = (1 - iy1) / iy1
let ti1_re = real(ti1)
let ti1_im = imag(ti1)
wrdata stability_ti1.dat ti1_re ti1_im
alter ib1p acmag=0
alter ib1n acmag=0

* OTA2 VOLTAGE, THEN CURRENT
alter vb2p acmag=0.5
alter vb2n acmag=0.5
ac dec 40 1m 2g
let tv2 = -(v(vg2p) - v(vg2n)) / (v(pin2p) - v(pin2n))
let tv2_re = real(tv2)
let tv2_im = imag(tv2)
wrdata stability_tv2.dat tv2_re tv2_im
alter vb2p acmag=0
alter vb2n acmag=0
alter ib2p acmag=0.5
alter ib2n acmag=0.5
ac dec 40 1m 2g
let iy2 = i(vb2n) - i(vb2p)
let ti2 = (1 - iy2) / iy2
let ti2_re = real(ti2)
let ti2_im = imag(ti2)
wrdata stability_ti2.dat ti2_re ti2_im
alter ib2p acmag=0
alter ib2n acmag=0

* COMMON MODE, EACH OTA
alter vc1p acmag=1
alter vc1n acmag=1
ac dec 40 1m 2g
let tc1 = -(v(out1p) + v(out1n)) / (v(sense1p) + v(sense1n))
let tc1_re = real(tc1)
let tc1_im = imag(tc1)
wrdata stability_tc1.dat tc1_re tc1_im
alter vc1p acmag=0
alter vc1n acmag=0
alter vc2p acmag=1
alter vc2n acmag=1
ac dec 40 1m 2g
let tc2 = -(v(outp) + v(outn)) / (v(sense2p) + v(sense2n))
let tc2_re = real(tc2)
let tc2_im = imag(tc2)
wrdata stability_tc2.dat tc2_re tc2_im
.endc
.end
