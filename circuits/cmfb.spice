.subckt gauvra_cmfb vdd vss sensep sensen vcm ctrlp ctrln vbn

* SENSEP AGAINST VCM
XMA1 vdd sensep sa1 vss sky130_fd_pr__nfet_01v8 W=144.32 L=2.39 nf=8 ad=20.9264 as=31.3896 pd=146.64 ps=219.96 $ twice the vcm-side halves, same W/L
XMA2P ctrlp vcm sa2 vss sky130_fd_pr__nfet_01v8 W=72.16 L=2.39 nf=4 ad=10.4632 as=15.6948 pd=73.32 ps=109.98 $ input-referred noise
XMA2N ctrln vcm sa2 vss sky130_fd_pr__nfet_01v8 W=72.16 L=2.39 nf=4 ad=10.4632 as=15.6948 pd=73.32 ps=109.98 $ input-referred noise
XRA sa1 sa2 vss sky130_fd_pr__res_high_po W=20 L=0.51 $ joins the two tail halves, about 20 Ohm, shortest body that Magic's rules take
XMTA1 sa1 vbn vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.64 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ CMFB transconductance
XMTA2 sa2 vbn vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.64 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ CMFB transconductance

* SENSEN AGAINST VCM
XMB1 vdd sensen sb1 vss sky130_fd_pr__nfet_01v8 W=144.32 L=2.39 nf=8 ad=20.9264 as=31.3896 pd=146.64 ps=219.96 $ twice the vcm-side halves, same W/L
XMB2P ctrlp vcm sb2 vss sky130_fd_pr__nfet_01v8 W=72.16 L=2.39 nf=4 ad=10.4632 as=15.6948 pd=73.32 ps=109.98 $ input-referred noise
XMB2N ctrln vcm sb2 vss sky130_fd_pr__nfet_01v8 W=72.16 L=2.39 nf=4 ad=10.4632 as=15.6948 pd=73.32 ps=109.98 $ input-referred noise
XRB sb1 sb2 vss sky130_fd_pr__res_high_po W=20 L=0.51 $ joins the two tail halves, about 20 Ohm, shortest body that Magic's rules take
XMTB1 sb1 vbn vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.64 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ CMFB transconductance
XMTB2 sb2 vbn vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.64 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ CMFB transconductance

.ends gauvra_cmfb
