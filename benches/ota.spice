Gauvra ota: differential loop of the OTA alone in the second integrator's network

* SUPPLY AND COMMON MODE
Vdd vdd 0 DC {vdd}
Vcm vcmsrc 0 DC 1.1
Rcm vcmsrc vcm 1k

* TRIM PINS AT THE SS CODE
* The slow corner's search picks code 7 (bandwidth bench at ss_cold), the
* smallest C2, which gives the integrator its largest feedback factor.
Rt2 vdd trim2 1k
Rt1 vdd trim1 1k
Rt0 vdd trim0 1k

* BIAS
* The second pair of bias outputs sinks into resistors that hold them near the
* voltage of an OTA's bias diodes.
XBIAS vdd 0 ibn ibp ibn_spare ibp_spare gauvra_bias
Rspare_n ibn_spare 0 64k
Rspare_p vdd ibp_spare 119k

* SECOND INTEGRATOR NETWORK
* The first OTA's outputs and virtual grounds, and the filter input, are held at
* vcm, so the OTA sees R2, the C2 bank, R3 and the next stage as in the biquad.
XRC vdd 0 vcmsrc vcmsrc vcmsrc vcmsrc vcmsrc vcmsrc vg2p vg2n outp outn trim2 trim1 trim0 gauvra_rc
* wires between the blocks, as in the biquad
CW2P vg2p 0 25f
CW2N vg2n 0 25f
CWOP outp 0 25f
CWON outn 0 25f

* NEXT STAGE
Rlp outp vcm 10k
Rln outn vcm 10k
Clp outp 0 2p
Cln outn 0 2p

XDUT vdd 0 pinp pinn outp outn outp outn vcm ibn ibp gauvra_ota

* DC SERVO
* With the first OTA held at vcm the integrator has no DC feedback, so the
* offset of a drawn OTA would rail its outputs. An inductor of 1 GH closes the
* loop at DC alone and is an open above 1 kHz.
Lservo_p outp vg2n 1g
Lservo_n outn vg2p 1g

* DIFFERENTIAL BREAK AT THE INPUTS, DOUBLE INJECTION
Vbp pinp vg2p DC 0 AC 0
Vbn pinn vg2n DC 0 AC 0 180
Ibp 0 vg2p DC 0 AC 0
Ibn 0 vg2n DC 0 AC 0 180

* OPERATING POINT GUIDE
* From the working point at tt, as in the filter benches' guide. Without it
* Newton's method, gmin and source stepping all fail at ff_hot on the drawn
* network. Code 7 holds every switched plate at vss.
.nodeset v(outp)=1.1 v(outn)=1.1 v(vg2p)=1.1 v(vg2n)=1.1 v(pinp)=1.1 v(pinn)=1.1
+ v(ibn)=0.67 v(ibp)={vdd-1.1} v(xbias.ngate)=0.63 v(xbias.pgate)={vdd-1.13} v(xbias.degen)=0.056
.nodeset v(xdut.tail)=0.44 v(xdut.foldp)=1.10 v(xdut.foldn)=1.10
+ v(xdut.firstn)=0.71 v(xdut.firstp)=0.71 v(xdut.zn)=0.71 v(xdut.zp)=0.71
+ v(xdut.sinkn)=0.22 v(xdut.sinkp)=0.22 v(xdut.nbias)=0.29 v(xdut.nfold)=0.29 v(xdut.vbnc)=1.02
+ v(xdut.pbias)=1.24 v(xdut.pfx)=1.23 v(xdut.pfold)={vdd-1.12}
.nodeset v(xrc.trim2_b)=0 v(xrc.gate2)={vdd} v(xrc.trim1_b)=0 v(xrc.gate1)={vdd} v(xrc.trim0_b)=0 v(xrc.gate0)={vdd}
+ v(xrc.c2p_x4)=0 v(xrc.c2n_x4)=0 v(xrc.c2p_x2)=0 v(xrc.c2n_x2)=0 v(xrc.c2p_x1)=0 v(xrc.c2n_x1)=0

* The sweep starts at 100 kHz, above the OTA's dominant pole and the servo,
* where the integrator's loop gain is already flat.
.control
set num_threads=1
op
let cm = (v(outp) + v(outn)) / 2 - 1.1
let cm_mv = cm * 1e3
echo "cm_error_mv = $&cm_mv"
if abs(cm) > 10m
  echo "output common mode is more than 10 mV from vcm"
  quit 1
end
set wr_singlescale
set wr_vecnames

* VOLTAGE, THEN CURRENT
alter vbp acmag=0.5
alter vbn acmag=0.5
ac dec 40 100k 2g
let tv = -(v(vg2p) - v(vg2n)) / (v(pinp) - v(pinn))
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata ota_tv.dat tv_re tv_im
alter vbp acmag=0
alter vbn acmag=0
alter ibp acmag=0.5
alter ibn acmag=0.5
ac dec 40 100k 2g
let iy = i(vbn) - i(vbp)
let ti = (1 - iy) / iy
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata ota_ti.dat ti_re ti_im
.endc
.end
