.subckt gauvra_cmfb vdd vss sensep sensen vcm ctrlp ctrln vbn

* SENSEP AGAINST VCM
XMA1 vdd sensep sa1 vss sky130_fd_pr__nfet_01v8 W=58.16 L=2.32 ad=16.8664 as=16.8664 pd=116.9 ps=116.9 $ OTA2 phase margin at tt
XMA2P ctrlp vcm sa2 vss sky130_fd_pr__nfet_01v8 W=29.08 L=2.32 ad=8.4332 as=8.4332 pd=58.74 ps=58.74 $ OTA2 phase margin at tt
XMA2N ctrln vcm sa2 vss sky130_fd_pr__nfet_01v8 W=29.08 L=2.32 ad=8.4332 as=8.4332 pd=58.74 ps=58.74 $ OTA2 phase margin at tt
XRA sa1 sa2 vss sky130_fd_pr__res_high_po W=20 L=0.5 $ joins the two tail halves, about 20 Ohm
XMTA1 sa1 vbn vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.51 nf=12 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ fold current balance
XMTA2 sa2 vbn vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.51 nf=12 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ fold current balance

* SENSEN AGAINST VCM
XMB1 vdd sensen sb1 vss sky130_fd_pr__nfet_01v8 W=58.16 L=2.32 ad=16.8664 as=16.8664 pd=116.9 ps=116.9 $ OTA2 phase margin at tt
XMB2P ctrlp vcm sb2 vss sky130_fd_pr__nfet_01v8 W=29.08 L=2.32 ad=8.4332 as=8.4332 pd=58.74 ps=58.74 $ OTA2 phase margin at tt
XMB2N ctrln vcm sb2 vss sky130_fd_pr__nfet_01v8 W=29.08 L=2.32 ad=8.4332 as=8.4332 pd=58.74 ps=58.74 $ OTA2 phase margin at tt
XRB sb1 sb2 vss sky130_fd_pr__res_high_po W=20 L=0.5 $ joins the two tail halves, about 20 Ohm
XMTB1 sb1 vbn vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.51 nf=12 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ fold current balance
XMTB2 sb2 vbn vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.51 nf=12 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ fold current balance

.ends gauvra_cmfb
