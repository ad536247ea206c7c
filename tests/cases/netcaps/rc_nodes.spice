* the RC network's loop nodes, in the form of Magic's flat extraction
.subckt cell vdd vss vg1p vg1n out1p out1n vg2p vg2n outp outn
C0 vg1p vss 100f
C1 vg1n vss 110f
C2 vg1p out1n 600f
C3 out1p vss 400f
C4 out1n gate2 0.4p
C5 vg2p trim1_b 50f
C6 vg2n vdd 50f
C7 outp vss 500f
C8 outn vss 500f
C9 vg1n out1p 600f
.ends
