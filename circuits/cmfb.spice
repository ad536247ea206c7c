.subckt gauvra_cmfb vdd vss sensep sensen vcm ctrlp ctrln vbn

* SENSEP AGAINST VCM
XMA1 vdd sensep sa1 vss sky130_fd_pr__nfet_01v8 W=67.56 L=2.58 nf=4 ad=9.7962 as=19.5924 pd=68.72 ps=137.44 $ twice the vcm-side halves, same W/L
XMA2P ctrlp vcm sa2 vss sky130_fd_pr__nfet_01v8 W=33.78 L=2.58 nf=2 ad=4.8981 as=9.7962 pd=34.36 ps=68.72 $ input-referred noise
XMA2N ctrln vcm sa2 vss sky130_fd_pr__nfet_01v8 W=33.78 L=2.58 nf=2 ad=4.8981 as=9.7962 pd=34.36 ps=68.72 $ input-referred noise
XRA sa1 sa2 vss sky130_fd_pr__res_high_po W=20 L=0.51 $ joins the two tail halves, about 20 Ohm, shortest body that Magic's rules take
XMTA1 sa1 vbn vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.31 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ CMFB transconductance
XMTA2 sa2 vbn vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.31 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ CMFB transconductance

* SENSEN AGAINST VCM
XMB1 vdd sensen sb1 vss sky130_fd_pr__nfet_01v8 W=67.56 L=2.58 nf=4 ad=9.7962 as=19.5924 pd=68.72 ps=137.44 $ twice the vcm-side halves, same W/L
XMB2P ctrlp vcm sb2 vss sky130_fd_pr__nfet_01v8 W=33.78 L=2.58 nf=2 ad=4.8981 as=9.7962 pd=34.36 ps=68.72 $ input-referred noise
XMB2N ctrln vcm sb2 vss sky130_fd_pr__nfet_01v8 W=33.78 L=2.58 nf=2 ad=4.8981 as=9.7962 pd=34.36 ps=68.72 $ input-referred noise
XRB sb1 sb2 vss sky130_fd_pr__res_high_po W=20 L=0.51 $ joins the two tail halves, about 20 Ohm, shortest body that Magic's rules take
XMTB1 sb1 vbn vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.31 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ CMFB transconductance
XMTB2 sb2 vbn vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.31 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ CMFB transconductance

.ends gauvra_cmfb
