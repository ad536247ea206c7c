Gauvra cmfb_headroom: DDA headroom and sensed common mode over a full differential swing
* The DDA drains sit at the folding-node level that the OTA gives them at each
* corner, one PMOS cascode gate drop above ground, and the tail gate comes from
* a copy of the OTA's bias diode.

* SUPPLY AND BIAS
Vdd vdd 0 DC {vdd}
Vcm vcm 0 DC 1.1
Ibias vdd vbn DC 10u
XREF vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=24 L=3 nf=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
Ifold vdd fold DC 60u
XFOLD 0 0 fold vdd sky130_fd_pr__pfet_01v8 W=60 L=0.6 ad=17.4 as=17.4 pd=120.58 ps=120.58
Efoldp ctrlp 0 fold 0 1
Efoldn ctrln 0 fold 0 1

* DIFFERENTIAL SWING AT FIXED COMMON MODE
Vswing swing 0 DC 0
Vcmoff scm vcm DC 0
Esp sensep scm swing 0 1
Esn sensen scm swing 0 -1

XDUT vdd 0 sensep sensen vcm ctrlp ctrln vbn gauvra_cmfb

.control
save all @m.xdut.xma1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xma2p.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmb1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmb2p.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmta1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmta2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmtb1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmtb2.msky130_fd_pr__nfet_01v8[vdsat]

* COMMON-MODE TRANSCONDUCTANCE AT REST
dc vcmoff -5m 5m 5m
let ictrl = i(efoldp) + i(efoldn)
let gm_cm = (ictrl[0] - ictrl[2]) / 10m
let gm_cm_us = abs(gm_cm) * 1e6
echo "gm_cm_us = $&gm_cm_us"
set gm_value = "$&gm_cm"
destroy

* SWING OF EACH OUTPUT FROM -0.25 TO 0.25 V
dc vswing -0.25 0.25 0.01
let ictrl = i(efoldp) + i(efoldn)
let cm_error = (ictrl - ictrl[25]) / $gm_value
let cm_error_mv = vecmax(abs(cm_error)) * 1e3
echo "cm_error_mv = $&cm_error_mv"
let ma1 = v(vdd) - v(xdut.sa1) - @m.xdut.xma1.msky130_fd_pr__nfet_01v8[vdsat]
let ma2 = v(ctrlp) - v(xdut.sa2) - @m.xdut.xma2p.msky130_fd_pr__nfet_01v8[vdsat]
let mb1 = v(vdd) - v(xdut.sb1) - @m.xdut.xmb1.msky130_fd_pr__nfet_01v8[vdsat]
let mb2 = v(ctrlp) - v(xdut.sb2) - @m.xdut.xmb2p.msky130_fd_pr__nfet_01v8[vdsat]
let ta1 = v(xdut.sa1) - @m.xdut.xmta1.msky130_fd_pr__nfet_01v8[vdsat]
let ta2 = v(xdut.sa2) - @m.xdut.xmta2.msky130_fd_pr__nfet_01v8[vdsat]
let tb1 = v(xdut.sb1) - @m.xdut.xmtb1.msky130_fd_pr__nfet_01v8[vdsat]
let tb2 = v(xdut.sb2) - @m.xdut.xmtb2.msky130_fd_pr__nfet_01v8[vdsat]
set smallest = 1e6
foreach device ma1 ma2 mb1 mb2 ta1 ta2 tb1 tb2
  let margin = vecmin($device) * 1e3
  echo "headroom_mv_$device = $&margin"
  if margin < $smallest
    set smallest = "$&margin"
  end
end
echo "min_headroom_mv = $smallest"
let fold_v = v(ctrlp)[25]
echo "fold_v = $&fold_v"
.endc
.end
