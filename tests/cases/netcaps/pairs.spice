* two pairs and a rail, in the form of Magic's flat extraction
.subckt cell vdd vss inp inn outp outn
X0 outp inp vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X1 outn inn vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
C0 inp vss 10.0f
C1 inn vss 9.9f
C2 inp inn 2.0f
C3 outp vss 20.0f
C4 outn vss 0.0215p
C5 outp vdd 1.5f
C6 outn vdd 1.5f
.ends
