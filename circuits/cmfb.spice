.subckt gauvra_cmfb vdd vss sensep sensen vcm ctrlp ctrln vbn

* SENSEP AGAINST VCM
XMA1 vdd sensep sa1 vss sky130_fd_pr__nfet_01v8 W=250 L=2.5 ad=72.5 as=72.5 pd=500.58 ps=500.58
XMA2P ctrlp vcm sa2 vss sky130_fd_pr__nfet_01v8 W=125 L=2.5 ad=36.25 as=36.25 pd=250.58 ps=250.58
XMA2N ctrln vcm sa2 vss sky130_fd_pr__nfet_01v8 W=125 L=2.5 ad=36.25 as=36.25 pd=250.58 ps=250.58
XRA sa1 sa2 vss sky130_fd_pr__res_high_po W=20 L=0.5
XMTA1 sa1 vbn vss vss sky130_fd_pr__nfet_01v8 W=144 L=3 nf=36 ad=41.76 as=41.76 pd=288.58 ps=288.58
XMTA2 sa2 vbn vss vss sky130_fd_pr__nfet_01v8 W=144 L=3 nf=36 ad=41.76 as=41.76 pd=288.58 ps=288.58

* SENSEN AGAINST VCM
XMB1 vdd sensen sb1 vss sky130_fd_pr__nfet_01v8 W=250 L=2.5 ad=72.5 as=72.5 pd=500.58 ps=500.58
XMB2P ctrlp vcm sb2 vss sky130_fd_pr__nfet_01v8 W=125 L=2.5 ad=36.25 as=36.25 pd=250.58 ps=250.58
XMB2N ctrln vcm sb2 vss sky130_fd_pr__nfet_01v8 W=125 L=2.5 ad=36.25 as=36.25 pd=250.58 ps=250.58
XRB sb1 sb2 vss sky130_fd_pr__res_high_po W=20 L=0.5
XMTB1 sb1 vbn vss vss sky130_fd_pr__nfet_01v8 W=144 L=3 nf=36 ad=41.76 as=41.76 pd=288.58 ps=288.58
XMTB2 sb2 vbn vss vss sky130_fd_pr__nfet_01v8 W=144 L=3 nf=36 ad=41.76 as=41.76 pd=288.58 ps=288.58

.ends gauvra_cmfb
