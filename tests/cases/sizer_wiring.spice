* gauvra_ota, extracted by Magic, cut down to three capacitors and two dummies
.subckt gauvra_ota vdd vss inp inn outp outn sensep sensen vcm ibias_n ibias_p
XM1 foldp inp tail vss sky130_fd_pr__nfet_01v8 w=958 l=0.63 nf=40 ad=138.91 as=138.91 pd=969.6 ps=969.6
XD1 foldp foldp foldp vdd sky130_fd_pr__pfet_01v8 w=29.61 l=0.26 nf=1 ad=8.5869 as=167.028 pd=59.8 ps=1175.7
XD2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=64 l=3.48 nf=8 ad=13.92 as=259.747 pd=99.48 ps=1848.78
C0 foldp foldn 10f
C1 outp zp 368.7f
C2 vdd vss 1.2p
.ends gauvra_ota
