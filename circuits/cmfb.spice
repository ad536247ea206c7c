.subckt gauvra_cmfb vdd vss sensep sensen vcm ctrlp ctrln vbn

* SENSEP AGAINST VCM
XMA1 vdd sensep sa1 vss sky130_fd_pr__nfet_01v8 W=291.12 L=1.19 nf=12 ad=42.2124 as=56.2832 pd=294.6 ps=392.8 $ twice the vcm-side halves, same W/L
XMA2P ctrlp vcm sa2 vss sky130_fd_pr__nfet_01v8 W=145.56 L=1.19 nf=6 ad=21.1062 as=28.1416 pd=147.3 ps=196.4 $ output common mode under mismatch
XMA2N ctrln vcm sa2 vss sky130_fd_pr__nfet_01v8 W=145.56 L=1.19 nf=6 ad=21.1062 as=28.1416 pd=147.3 ps=196.4 $ output common mode under mismatch
XRA sa1 sa2 vss sky130_fd_pr__res_high_po W=20 L=0.51 $ joins the two tail halves, about 20 Ohm, shortest body that Magic's rules take
XMTA1 sa1 vbn vss vss sky130_fd_pr__nfet_01v8 W=128.64 L=3.41 nf=16 ad=18.6528 as=18.6528 pd=133.28 ps=133.28 $ 80 uA, output common mode under mismatch
XMTA2 sa2 vbn vss vss sky130_fd_pr__nfet_01v8 W=128.64 L=3.41 nf=16 ad=18.6528 as=18.6528 pd=133.28 ps=133.28 $ 80 uA, output common mode under mismatch

* SENSEN AGAINST VCM
XMB1 vdd sensen sb1 vss sky130_fd_pr__nfet_01v8 W=291.12 L=1.19 nf=12 ad=42.2124 as=56.2832 pd=294.6 ps=392.8 $ twice the vcm-side halves, same W/L
XMB2P ctrlp vcm sb2 vss sky130_fd_pr__nfet_01v8 W=145.56 L=1.19 nf=6 ad=21.1062 as=24.6239 pd=147.3 ps=171.85 $ output common mode under mismatch
XMB2N ctrln vcm sb2 vss sky130_fd_pr__nfet_01v8 W=145.56 L=1.19 nf=6 ad=21.1062 as=24.6239 pd=147.3 ps=171.85 $ output common mode under mismatch
XRB sb1 sb2 vss sky130_fd_pr__res_high_po W=20 L=0.51 $ joins the two tail halves, about 20 Ohm, shortest body that Magic's rules take
XMTB1 sb1 vbn vss vss sky130_fd_pr__nfet_01v8 W=128.64 L=3.41 nf=16 ad=18.6528 as=18.6528 pd=133.28 ps=133.28 $ 80 uA, output common mode under mismatch
XMTB2 sb2 vbn vss vss sky130_fd_pr__nfet_01v8 W=128.64 L=3.41 nf=16 ad=18.6528 as=18.6528 pd=133.28 ps=133.28 $ 80 uA, output common mode under mismatch

.ends gauvra_cmfb
