.subckt gauvra_cmfb vdd vss sensep sensen vcm ctrlp ctrln vbn

* SENSEP AGAINST VCM
XMA1 vdd sensep sa1 vss sky130_fd_pr__nfet_01v8 W=73.84 L=2.96 nf=4 ad=10.7068 as=21.4136 pd=75 ps=150 $ twice the vcm-side halves, same W/L
XMA2P ctrlp vcm sa2 vss sky130_fd_pr__nfet_01v8 W=36.92 L=2.96 nf=2 ad=5.3534 as=10.7068 pd=37.5 ps=75 $ input-referred noise
XMA2N ctrln vcm sa2 vss sky130_fd_pr__nfet_01v8 W=36.92 L=2.96 nf=2 ad=5.3534 as=10.7068 pd=37.5 ps=75 $ input-referred noise
XRA sa1 sa2 vss sky130_fd_pr__res_high_po W=20 L=0.51 $ joins the two tail halves, about 20 Ohm, shortest body that Magic's rules take
XMTA1 sa1 vbn vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.34 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ fold current balance
XMTA2 sa2 vbn vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.34 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ fold current balance

* SENSEN AGAINST VCM
XMB1 vdd sensen sb1 vss sky130_fd_pr__nfet_01v8 W=73.84 L=2.96 nf=4 ad=10.7068 as=21.4136 pd=75 ps=150 $ twice the vcm-side halves, same W/L
XMB2P ctrlp vcm sb2 vss sky130_fd_pr__nfet_01v8 W=36.92 L=2.96 nf=2 ad=5.3534 as=8.0301 pd=37.5 ps=56.25 $ input-referred noise
XMB2N ctrln vcm sb2 vss sky130_fd_pr__nfet_01v8 W=36.92 L=2.96 nf=2 ad=5.3534 as=8.0301 pd=37.5 ps=56.25 $ input-referred noise
XRB sb1 sb2 vss sky130_fd_pr__res_high_po W=20 L=0.51 $ joins the two tail halves, about 20 Ohm, shortest body that Magic's rules take
XMTB1 sb1 vbn vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.34 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ fold current balance
XMTB2 sb2 vbn vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.34 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ fold current balance

.ends gauvra_cmfb
