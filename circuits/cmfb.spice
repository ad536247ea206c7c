.subckt gauvra_cmfb vdd vss sensep sensen vcm ctrlp ctrln vbn

* SENSEP AGAINST VCM
XMA1 vdd sensep sa1 vss sky130_fd_pr__nfet_01v8 W=151.36 L=2.57 nf=4 ad=21.9472 as=43.8944 pd=152.52 ps=305.04 $ twice the vcm-side halves, same W/L
XMA2P ctrlp vcm sa2 vss sky130_fd_pr__nfet_01v8 W=75.68 L=2.57 nf=2 ad=10.9736 as=21.9472 pd=76.26 ps=152.52 $ input-referred noise
XMA2N ctrln vcm sa2 vss sky130_fd_pr__nfet_01v8 W=75.68 L=2.57 nf=2 ad=10.9736 as=21.9472 pd=76.26 ps=152.52 $ input-referred noise
XRA sa1 sa2 vss sky130_fd_pr__res_high_po W=20 L=0.51 $ joins the two tail halves, about 20 Ohm, shortest body that Magic's rules take
XMTA1 sa1 vbn vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.52 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ CMFB transconductance
XMTA2 sa2 vbn vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.52 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ CMFB transconductance

* SENSEN AGAINST VCM
XMB1 vdd sensen sb1 vss sky130_fd_pr__nfet_01v8 W=151.36 L=2.57 nf=4 ad=21.9472 as=43.8944 pd=152.52 ps=305.04 $ twice the vcm-side halves, same W/L
XMB2P ctrlp vcm sb2 vss sky130_fd_pr__nfet_01v8 W=75.68 L=2.57 nf=2 ad=10.9736 as=21.9472 pd=76.26 ps=152.52 $ input-referred noise
XMB2N ctrln vcm sb2 vss sky130_fd_pr__nfet_01v8 W=75.68 L=2.57 nf=2 ad=10.9736 as=21.9472 pd=76.26 ps=152.52 $ input-referred noise
XRB sb1 sb2 vss sky130_fd_pr__res_high_po W=20 L=0.51 $ joins the two tail halves, about 20 Ohm, shortest body that Magic's rules take
XMTB1 sb1 vbn vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.52 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ CMFB transconductance
XMTB2 sb2 vbn vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.52 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ CMFB transconductance

.ends gauvra_cmfb
