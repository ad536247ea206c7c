.subckt gauvra_cmfb vdd vss sensep sensen vcm ctrlp ctrln vbn

* SENSEP AGAINST VCM
XMA1 vdd sensep sa1 vss sky130_fd_pr__nfet_01v8 W=56.8 L=2.28 ad=16.472 as=16.472 pd=114.18 ps=114.18
XMA2P ctrlp vcm sa2 vss sky130_fd_pr__nfet_01v8 W=28.4 L=2.28 ad=8.236 as=8.236 pd=57.38 ps=57.38
XMA2N ctrln vcm sa2 vss sky130_fd_pr__nfet_01v8 W=28.4 L=2.28 ad=8.236 as=8.236 pd=57.38 ps=57.38
XRA sa1 sa2 vss sky130_fd_pr__res_high_po W=20 L=0.5
XMTA1 sa1 vbn vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.15 nf=12 ad=27.84 as=27.84 pd=192.58 ps=192.58
XMTA2 sa2 vbn vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.15 nf=12 ad=27.84 as=27.84 pd=192.58 ps=192.58

* SENSEN AGAINST VCM
XMB1 vdd sensen sb1 vss sky130_fd_pr__nfet_01v8 W=56.8 L=2.28 ad=16.472 as=16.472 pd=114.18 ps=114.18
XMB2P ctrlp vcm sb2 vss sky130_fd_pr__nfet_01v8 W=28.4 L=2.28 ad=8.236 as=8.236 pd=57.38 ps=57.38
XMB2N ctrln vcm sb2 vss sky130_fd_pr__nfet_01v8 W=28.4 L=2.28 ad=8.236 as=8.236 pd=57.38 ps=57.38
XRB sb1 sb2 vss sky130_fd_pr__res_high_po W=20 L=0.5
XMTB1 sb1 vbn vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.15 nf=12 ad=27.84 as=27.84 pd=192.58 ps=192.58
XMTB2 sb2 vbn vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.15 nf=12 ad=27.84 as=27.84 pd=192.58 ps=192.58

.ends gauvra_cmfb
