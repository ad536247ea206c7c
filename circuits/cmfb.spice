.subckt gauvra_cmfb vdd vss sensep sensen vcm ctrlp ctrln vbn

* SENSEP AGAINST VCM
XMA1 vdd sensep sa1 vss sky130_fd_pr__nfet_01v8 W=250.64 L=1.38 nf=8 ad=36.3428 as=54.5142 pd=252.96 ps=379.44 $ twice the vcm-side halves, same W/L
XMA2P ctrlp vcm sa2 vss sky130_fd_pr__nfet_01v8 W=125.32 L=1.38 nf=4 ad=18.1714 as=27.2571 pd=126.48 ps=189.72 $ output common mode under mismatch
XMA2N ctrln vcm sa2 vss sky130_fd_pr__nfet_01v8 W=125.32 L=1.38 nf=4 ad=18.1714 as=27.2571 pd=126.48 ps=189.72 $ output common mode under mismatch
XRA sa1 sa2 vss sky130_fd_pr__res_high_po W=20 L=0.51 $ joins the two tail halves, about 20 Ohm, shortest body that Magic's rules take
XMTA1 sa1 vbn vss vss sky130_fd_pr__nfet_01v8 W=128.16 L=3.66 nf=16 ad=18.5832 as=18.5832 pd=132.8 ps=132.8 $ 80 uA, output common mode under mismatch
XMTA2 sa2 vbn vss vss sky130_fd_pr__nfet_01v8 W=128.16 L=3.66 nf=16 ad=18.5832 as=18.5832 pd=132.8 ps=132.8 $ 80 uA, output common mode under mismatch

* SENSEN AGAINST VCM
XMB1 vdd sensen sb1 vss sky130_fd_pr__nfet_01v8 W=250.64 L=1.38 nf=8 ad=36.3428 as=54.5142 pd=252.96 ps=379.44 $ twice the vcm-side halves, same W/L
XMB2P ctrlp vcm sb2 vss sky130_fd_pr__nfet_01v8 W=125.32 L=1.38 nf=4 ad=18.1714 as=22.7143 pd=126.48 ps=158.1 $ output common mode under mismatch
XMB2N ctrln vcm sb2 vss sky130_fd_pr__nfet_01v8 W=125.32 L=1.38 nf=4 ad=18.1714 as=22.7143 pd=126.48 ps=158.1 $ output common mode under mismatch
XRB sb1 sb2 vss sky130_fd_pr__res_high_po W=20 L=0.51 $ joins the two tail halves, about 20 Ohm, shortest body that Magic's rules take
XMTB1 sb1 vbn vss vss sky130_fd_pr__nfet_01v8 W=128.16 L=3.66 nf=16 ad=18.5832 as=18.5832 pd=132.8 ps=132.8 $ 80 uA, output common mode under mismatch
XMTB2 sb2 vbn vss vss sky130_fd_pr__nfet_01v8 W=128.16 L=3.66 nf=16 ad=18.5832 as=18.5832 pd=132.8 ps=132.8 $ 80 uA, output common mode under mismatch

.ends gauvra_cmfb
