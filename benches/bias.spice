Gauvra bias: output settling of the bias block alone after a supply ramp, loaded by both OTAs' bias branches
* Gear integration, as in the bias block's own deck, where 20 ns trapezoidal
* steps left a slow 3% error in ibias_p at sf and -40 C.
.option method=gear

* SUPPLY RAMP FROM 1 US
Vdd vdd 0 DC {vdd} PWL(0 0 1u 0 {1u + ramp} {vdd})

XDUT vdd 0 ibias_n1 ibias_p1 ibias_n2 ibias_p2 gauvra_bias

* OTA1 BIAS BRANCHES
* Sizes as in gauvra_ota. The cascode gate vbnc comes from ibias_p through
* the OTA's own XMPC and XMNC.
xmnb1 nbias1 ibias_n1 0 0 sky130_fd_pr__nfet_01v8 W=16 L=3.64 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnbc1 ibias_n1 vbnc1 nbias1 0 sky130_fd_pr__nfet_01v8 W=7.35 L=1.05 ad=2.1315 as=2.1315 pd=15.28 ps=15.28
xmpb1 pbias1 ibias_p1 vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.76 nf=2 ad=2.32 as=3.48 pd=16.58 ps=24.87
xmpbc1 ibias_p1 0 pbias1 vdd sky130_fd_pr__pfet_01v8 W=7.35 L=0.53 ad=2.1315 as=2.1315 pd=15.28 ps=15.28
xmpc1 vbnc1 ibias_p1 vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.76 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnc1 vbnc1 vbnc1 0 0 sky130_fd_pr__nfet_01v8 W=0.93 L=2.1 ad=0.2697 as=0.2697 pd=2.44 ps=2.44

* OTA1 MIRROR GATES
* Every other device on the two diode gates, with its drain on the far rail,
* so that the outputs charge the gate capacitance that they see in the filter.
xmnf1 vdd ibias_n1 0 0 sky130_fd_pr__nfet_01v8 W=16 L=3.64 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt1 vdd ibias_n1 0 0 sky130_fd_pr__nfet_01v8 W=688 L=3.64 nf=86 ad=99.76 as=109.04 pd=712.94 ps=779.26
xmn9_1 vdd ibias_n1 0 0 sky130_fd_pr__nfet_01v8 W=112 L=3.64 nf=14 ad=16.24 as=16.24 pd=116.06 ps=116.06
xmn10_1 vdd ibias_n1 0 0 sky130_fd_pr__nfet_01v8 W=112 L=3.64 nf=14 ad=16.24 as=16.24 pd=116.06 ps=116.06
xmta1_1 vdd ibias_n1 0 0 sky130_fd_pr__nfet_01v8 W=96 L=3.64 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48
xmta2_1 vdd ibias_n1 0 0 sky130_fd_pr__nfet_01v8 W=96 L=3.64 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48
xmtb1_1 vdd ibias_n1 0 0 sky130_fd_pr__nfet_01v8 W=96 L=3.64 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48
xmtb2_1 vdd ibias_n1 0 0 sky130_fd_pr__nfet_01v8 W=96 L=3.64 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48
xmp13_1 0 ibias_p1 vdd vdd sky130_fd_pr__pfet_01v8 W=424 L=0.76 nf=53 ad=62.64 as=63.8 pd=447.66 ps=455.95
xmp14_1 0 ibias_p1 vdd vdd sky130_fd_pr__pfet_01v8 W=424 L=0.76 nf=53 ad=64.96 as=62.64 pd=464.24 ps=447.66

* OTA2 BIAS BRANCHES
xmnb2 nbias2 ibias_n2 0 0 sky130_fd_pr__nfet_01v8 W=16 L=3.64 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnbc2 ibias_n2 vbnc2 nbias2 0 sky130_fd_pr__nfet_01v8 W=7.35 L=1.05 ad=2.1315 as=2.1315 pd=15.28 ps=15.28
xmpb2 pbias2 ibias_p2 vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.76 nf=2 ad=2.32 as=3.48 pd=16.58 ps=24.87
xmpbc2 ibias_p2 0 pbias2 vdd sky130_fd_pr__pfet_01v8 W=7.35 L=0.53 ad=2.1315 as=2.1315 pd=15.28 ps=15.28
xmpc2 vbnc2 ibias_p2 vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.76 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnc2 vbnc2 vbnc2 0 0 sky130_fd_pr__nfet_01v8 W=0.93 L=2.1 ad=0.2697 as=0.2697 pd=2.44 ps=2.44

* OTA2 MIRROR GATES
xmnf2 vdd ibias_n2 0 0 sky130_fd_pr__nfet_01v8 W=16 L=3.64 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt2 vdd ibias_n2 0 0 sky130_fd_pr__nfet_01v8 W=688 L=3.64 nf=86 ad=99.76 as=109.04 pd=712.94 ps=779.26
xmn9_2 vdd ibias_n2 0 0 sky130_fd_pr__nfet_01v8 W=112 L=3.64 nf=14 ad=16.24 as=16.24 pd=116.06 ps=116.06
xmn10_2 vdd ibias_n2 0 0 sky130_fd_pr__nfet_01v8 W=112 L=3.64 nf=14 ad=16.24 as=16.24 pd=116.06 ps=116.06
xmta1_2 vdd ibias_n2 0 0 sky130_fd_pr__nfet_01v8 W=96 L=3.64 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48
xmta2_2 vdd ibias_n2 0 0 sky130_fd_pr__nfet_01v8 W=96 L=3.64 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48
xmtb1_2 vdd ibias_n2 0 0 sky130_fd_pr__nfet_01v8 W=96 L=3.64 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48
xmtb2_2 vdd ibias_n2 0 0 sky130_fd_pr__nfet_01v8 W=96 L=3.64 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48
xmp13_2 0 ibias_p2 vdd vdd sky130_fd_pr__pfet_01v8 W=424 L=0.76 nf=53 ad=62.64 as=63.8 pd=447.66 ps=455.95
xmp14_2 0 ibias_p2 vdd vdd sky130_fd_pr__pfet_01v8 W=424 L=0.76 nf=53 ad=64.96 as=62.64 pd=464.24 ps=447.66

* The ramp time reaches the control block through this source.
Vramp ramp_value 0 DC {ramp}
Rramp ramp_value 0 1meg

* Each output current is read in the cascode that takes it. A 20 ns maximum
* step keeps the 1 ms ramp to seconds.
.control
set num_threads=1
let ramp_end = 1u + @vramp[dc]
let stop = ramp_end + 25u
set stop_time = "$&stop"
save @m.xmnbc1.msky130_fd_pr__nfet_01v8[id] @m.xmnbc2.msky130_fd_pr__nfet_01v8[id]
save @m.xmpbc1.msky130_fd_pr__pfet_01v8[id] @m.xmpbc2.msky130_fd_pr__pfet_01v8[id]
tran 20n $stop_time 0 20n
let ibias_n1 = abs(@m.xmnbc1.msky130_fd_pr__nfet_01v8[id])
let ibias_n2 = abs(@m.xmnbc2.msky130_fd_pr__nfet_01v8[id])
let ibias_p1 = abs(@m.xmpbc1.msky130_fd_pr__pfet_01v8[id])
let ibias_p2 = abs(@m.xmpbc2.msky130_fd_pr__pfet_01v8[id])
set wr_singlescale
set wr_vecnames
wrdata bias.dat ibias_n1 ibias_n2 ibias_p1 ibias_p2
.endc
.end
