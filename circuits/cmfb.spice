.subckt gauvra_cmfb vdd vss sensep sensen vcm ctrlp ctrln vbn

* SENSEP AGAINST VCM
XMA1 vdd sensep sa1 vss sky130_fd_pr__nfet_01v8 W=68 L=2.71 nf=4 ad=9.86 as=19.72 pd=69.16 ps=138.32 $ OTA2 phase margin at tt
XMA2P ctrlp vcm sa2 vss sky130_fd_pr__nfet_01v8 W=34 L=2.71 nf=2 ad=4.93 as=9.86 pd=34.58 ps=69.16 $ OTA2 phase margin at tt
XMA2N ctrln vcm sa2 vss sky130_fd_pr__nfet_01v8 W=34 L=2.71 nf=2 ad=4.93 as=9.86 pd=34.58 ps=69.16 $ OTA2 phase margin at tt
XRA sa1 sa2 vss sky130_fd_pr__res_high_po W=20 L=0.51 $ joins the two tail halves, about 20 Ohm, shortest body that Magic's rules take
XMTA1 sa1 vbn vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.48 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ fold current balance
XMTA2 sa2 vbn vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.48 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ fold current balance

* SENSEN AGAINST VCM
XMB1 vdd sensen sb1 vss sky130_fd_pr__nfet_01v8 W=68 L=2.71 nf=4 ad=9.86 as=19.72 pd=69.16 ps=138.32 $ OTA2 phase margin at tt
XMB2P ctrlp vcm sb2 vss sky130_fd_pr__nfet_01v8 W=34 L=2.71 nf=2 ad=4.93 as=7.395 pd=34.58 ps=51.87 $ OTA2 phase margin at tt
XMB2N ctrln vcm sb2 vss sky130_fd_pr__nfet_01v8 W=34 L=2.71 nf=2 ad=4.93 as=7.395 pd=34.58 ps=51.87 $ OTA2 phase margin at tt
XRB sb1 sb2 vss sky130_fd_pr__res_high_po W=20 L=0.51 $ joins the two tail halves, about 20 Ohm, shortest body that Magic's rules take
XMTB1 sb1 vbn vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.48 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ fold current balance
XMTB2 sb2 vbn vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.48 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ fold current balance

.ends gauvra_cmfb
