Gauvra noise: input-referred noise from 1 kHz to 2 MHz
.include circuits/biquad.spice
.include benches/trim_search.inc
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

* OPERATING POINT GUIDE
* Without these the operating point search fails and ngspice falls back on a
* transient operating point taken at the ramp's zero supply.
.nodeset v(outp)=1.1 v(outn)=1.1 v(xdut.out1p)=1.1 v(xdut.out1n)=1.1
+ v(xdut.vg1p)=1.1 v(xdut.vg1n)=1.1 v(xdut.vg2p)=1.1 v(xdut.vg2n)=1.1
+ v(xdut.xcore.ibn1)=0.63 v(xdut.xcore.ibp1)=0.62 v(xdut.xcore.ibn2)=0.63 v(xdut.xcore.ibp2)=0.62
+ v(xdut.xcore.xbias.ngate)=0.63 v(xdut.xcore.xbias.pgate)=0.67
+ v(xdut.xcore.xota1.foldp)=1.24 v(xdut.xcore.xota1.foldn)=1.24
+ v(xdut.xcore.xota1.firstn)=0.74 v(xdut.xcore.xota1.firstp)=0.74
+ v(xdut.xcore.xota2.foldp)=1.24 v(xdut.xcore.xota2.foldn)=1.24
+ v(xdut.xcore.xota2.firstn)=0.74 v(xdut.xcore.xota2.firstp)=0.74

XDUT vdd 0 inp inn outp outn vcm trim2 trim1 trim0 gauvra_biquad

* The noise source is the differential input. Vinp carries the whole
* differential input for .noise, so its AC amplitude is doubled there.
.control
op
let cm_error = abs((v(outp) + v(outn)) / 2 - 1.1)
let cm_error_mv = cm_error * 1e3
echo "cm_error_mv = $&cm_error_mv"
if cm_error > 10m
  echo "output common mode is more than 10 mV from vcm"
  quit 1
end
alter vinp acmag=1
alter vinn acmag=0
noise v(outp,outn) vinp dec 50 1k 2meg
setplot noise2
let vn = inoise_total * 1e6
let vo = onoise_total * 1e6
echo "vn_in_uvrms = $&vn"
echo "vn_out_uvrms = $&vo"
.endc
.end
