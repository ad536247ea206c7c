.subckt gauvra_rc vdd vss inp inn vg1p vg1n out1p out1n vg2p vg2n outp outn trim2 trim1 trim0

* RESISTORS
* Each resistor is two series segments, drawn interleaved with its partner. The
* segments are 1.27 um shorter in total than one body, because the second pair of
* heads adds the 103 Ohm that one resistor's heads carry. At 4 um wide the kit's
* poly width bias (+11 nm at ss, -11 nm at ff) shifts R half as much as at 2 um,
* which brings the ss and ff codes 0.3 % nearer tt's, and each segment's body
* mismatch is half that of a 2 um segment.
xr1_p_1 inp r1p_mid vss sky130_fd_pr__res_high_po w=4 l=22.755 $ 3.9 kOhm with xr1_p_2, 4.0 kOhm with the 100 Ohm source
xr1_p_2 vg1n r1p_mid vss sky130_fd_pr__res_high_po w=4 l=22.755
xr1_n_1 inn r1n_mid vss sky130_fd_pr__res_high_po w=4 l=22.755 $ as xr1_p_1
xr1_n_2 vg1p r1n_mid vss sky130_fd_pr__res_high_po w=4 l=22.755
xrq_p_1 out1p rqp_mid vss sky130_fd_pr__res_high_po w=4 l=16.245 $ 2.84 kOhm with xrq_p_2, Q = 0.707 with the lead branch
xrq_p_2 vg1n rqp_mid vss sky130_fd_pr__res_high_po w=4 l=16.245
xrq_n_1 out1n rqn_mid vss sky130_fd_pr__res_high_po w=4 l=16.245 $ as xrq_p_1
xrq_n_2 vg1p rqn_mid vss sky130_fd_pr__res_high_po w=4 l=16.245
xr2_p_1 out1p r2p_mid vss sky130_fd_pr__res_high_po w=4 l=23.375 $ 4.0 kOhm with xr2_p_2
xr2_p_2 vg2n r2p_mid vss sky130_fd_pr__res_high_po w=4 l=23.375
xr2_n_1 out1n r2n_mid vss sky130_fd_pr__res_high_po w=4 l=23.375 $ as xr2_p_1
xr2_n_2 vg2p r2n_mid vss sky130_fd_pr__res_high_po w=4 l=23.375
xr3_p_1 outp r3p_mid vss sky130_fd_pr__res_high_po w=4 l=23.375 $ 4.0 kOhm with xr3_p_2
xr3_p_2 vg1p r3p_mid vss sky130_fd_pr__res_high_po w=4 l=23.375
xr3_n_1 outn r3n_mid vss sky130_fd_pr__res_high_po w=4 l=23.375 $ as xr3_p_1
xr3_n_2 vg1n r3n_mid vss sky130_fd_pr__res_high_po w=4 l=23.375

* LEAD BRANCH ACROSS R3
* Its zero at 22 MHz adds about 5 deg of lead to the R3 feedback at 2 MHz, which
* cancels the OTAs' lag at every corner, so Q no longer follows their bandwidth.
xclead_p lead_p outp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
xrlead_p_1 lead_p rleadp_mid vss sky130_fd_pr__res_high_po w=4 l=23.375 $ 4.0 kOhm with xrlead_p_2, as R3
xrlead_p_2 vg1p rleadp_mid vss sky130_fd_pr__res_high_po w=4 l=23.375
xclead_n lead_n outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as xclead_p
xrlead_n_1 lead_n rleadn_mid vss sky130_fd_pr__res_high_po w=4 l=23.375 $ as xrlead_p_1
xrlead_n_2 vg1n rleadn_mid vss sky130_fd_pr__res_high_po w=4 l=23.375

* TRIM BUFFERS
xbuf0_p1 trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.2 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ static pin, small device
xbuf0_n1 trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.2 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ static pin, small device
xbuf0_p2 gate0 trim0_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.2 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ static switch gates, small device
xbuf0_n2 gate0 trim0_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.2 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ static switch gates, small device
xbuf1_p1 trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.2 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ static pin, small device
xbuf1_n1 trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.2 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ static pin, small device
xbuf1_p2 gate1 trim1_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.2 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ static switch gates, small device
xbuf1_n2 gate1 trim1_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.2 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ static switch gates, small device
xbuf2_p1 trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.2 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ static pin, small device
xbuf2_n1 trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.2 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ static pin, small device
xbuf2_p2 gate2 trim2_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.2 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ static switch gates, small device
xbuf2_n2 gate2 trim2_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.2 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ static switch gates, small device

* C1 BANK, OUT1P SIDE
* Every part is a whole number of one MIM unit, the fixed part ten and the trims
* 1, 2 and 4, so the kit's edge term keeps the binary ratios. The unit is a 79 by
* 8.845 um strip rather than a square, because the edge term (0.245 um at ss,
* 0.15 um at tt, 0.055 um at ff) then adds 1.2 % to C at ss and takes 1.2 % off at
* ff against tt, where a square of the same area moves them 0.7 %. That puts the
* codes of all three corners within 1 % of the trim target. The bottom
* plate (c1) of every unit sits on the OTA output, away from the virtual ground and
* the switched plates. A set trim bit opens the PMOS switch and grounds the free
* plate, so code 7 gives the smallest C. Each PMOS switch has its n-well on its
* virtual-ground terminal, which cuts its on-resistance at 1.1 V to 0.4 of the
* value with the n-well on vdd.
xc1p_fixed1 vg1n out1p sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845 $ unit, ten fixed put ss with res and cap high on code 7
xc1p_fixed2 vg1n out1p sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc1p_fixed3 vg1n out1p sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc1p_fixed4 vg1n out1p sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc1p_fixed5 vg1n out1p sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc1p_fixed6 vg1n out1p sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc1p_fixed7 vg1n out1p sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc1p_fixed8 vg1n out1p sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc1p_fixed9 vg1n out1p sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc1p_fixed10 vg1n out1p sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc1p_1 c1p_x1 out1p sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845 $ seven trim units put ff with res and cap low on code 0
xc1p_2_1 c1p_x2 out1p sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc1p_2_2 c1p_x2 out1p sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc1p_4_1 c1p_x4 out1p sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc1p_4_2 c1p_x4 out1p sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc1p_4_3 c1p_x4 out1p sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc1p_4_4 c1p_x4 out1p sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xswitch_c1p_1 c1p_x1 gate0 vg1n vg1n sky130_fd_pr__pfet_01v8 W=112 L=0.2 nf=28 ad=16.24 as=17.4 pd=120.12 ps=128.7 $ W/L 560 at the 0.2 um length that the drawn gate contacts need, 0.44 ns with its unit at ss -40 C 1.62 V
xswitch_c1p_2 c1p_x2 gate1 vg1n vg1n sky130_fd_pr__pfet_01v8 W=224 L=0.2 nf=56 ad=32.48 as=33.64 pd=240.24 ps=248.82 $ scaled with its units
xswitch_c1p_4 c1p_x4 gate2 vg1n vg1n sky130_fd_pr__pfet_01v8 W=448 L=0.2 nf=112 ad=64.96 as=66.12 pd=480.48 ps=489.06 $ scaled with its units
xhold_c1p_1 c1p_x1 gate0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.2 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ holds an open plate at vss, leakage only
xhold_c1p_2 c1p_x2 gate1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.2 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ holds an open plate at vss, leakage only
xhold_c1p_4 c1p_x4 gate2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.2 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ holds an open plate at vss, leakage only

* C1 BANK, OUT1N SIDE
xc1n_fixed1 vg1p out1n sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845 $ as xc1p_fixed1
xc1n_fixed2 vg1p out1n sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc1n_fixed3 vg1p out1n sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc1n_fixed4 vg1p out1n sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc1n_fixed5 vg1p out1n sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc1n_fixed6 vg1p out1n sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc1n_fixed7 vg1p out1n sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc1n_fixed8 vg1p out1n sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc1n_fixed9 vg1p out1n sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc1n_fixed10 vg1p out1n sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc1n_1 c1n_x1 out1n sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc1n_2_1 c1n_x2 out1n sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc1n_2_2 c1n_x2 out1n sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc1n_4_1 c1n_x4 out1n sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc1n_4_2 c1n_x4 out1n sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc1n_4_3 c1n_x4 out1n sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc1n_4_4 c1n_x4 out1n sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xswitch_c1n_1 c1n_x1 gate0 vg1p vg1p sky130_fd_pr__pfet_01v8 W=112 L=0.2 nf=28 ad=16.24 as=17.4 pd=120.12 ps=128.7 $ as xswitch_c1p_1
xswitch_c1n_2 c1n_x2 gate1 vg1p vg1p sky130_fd_pr__pfet_01v8 W=224 L=0.2 nf=56 ad=32.48 as=33.64 pd=240.24 ps=248.82 $ as xswitch_c1p_2
xswitch_c1n_4 c1n_x4 gate2 vg1p vg1p sky130_fd_pr__pfet_01v8 W=448 L=0.2 nf=112 ad=64.96 as=66.12 pd=480.48 ps=489.06 $ as xswitch_c1p_4
xhold_c1n_1 c1n_x1 gate0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.2 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ holds an open plate at vss, leakage only
xhold_c1n_2 c1n_x2 gate1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.2 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ holds an open plate at vss, leakage only
xhold_c1n_4 c1n_x4 gate2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.2 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ holds an open plate at vss, leakage only

* C2 BANK, OUTP SIDE
xc2p_fixed1 vg2n outp sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845 $ as xc1p_fixed1
xc2p_fixed2 vg2n outp sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc2p_fixed3 vg2n outp sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc2p_fixed4 vg2n outp sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc2p_fixed5 vg2n outp sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc2p_fixed6 vg2n outp sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc2p_fixed7 vg2n outp sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc2p_fixed8 vg2n outp sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc2p_fixed9 vg2n outp sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc2p_fixed10 vg2n outp sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc2p_1 c2p_x1 outp sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc2p_2_1 c2p_x2 outp sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc2p_2_2 c2p_x2 outp sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc2p_4_1 c2p_x4 outp sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc2p_4_2 c2p_x4 outp sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc2p_4_3 c2p_x4 outp sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc2p_4_4 c2p_x4 outp sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xswitch_c2p_1 c2p_x1 gate0 vg2n vg2n sky130_fd_pr__pfet_01v8 W=112 L=0.2 nf=28 ad=16.24 as=17.4 pd=120.12 ps=128.7 $ as xswitch_c1p_1
xswitch_c2p_2 c2p_x2 gate1 vg2n vg2n sky130_fd_pr__pfet_01v8 W=224 L=0.2 nf=56 ad=32.48 as=33.64 pd=240.24 ps=248.82 $ as xswitch_c1p_2
xswitch_c2p_4 c2p_x4 gate2 vg2n vg2n sky130_fd_pr__pfet_01v8 W=448 L=0.2 nf=112 ad=64.96 as=66.12 pd=480.48 ps=489.06 $ as xswitch_c1p_4
xhold_c2p_1 c2p_x1 gate0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.2 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ holds an open plate at vss, leakage only
xhold_c2p_2 c2p_x2 gate1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.2 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ holds an open plate at vss, leakage only
xhold_c2p_4 c2p_x4 gate2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.2 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ holds an open plate at vss, leakage only

* C2 BANK, OUTN SIDE
xc2n_fixed1 vg2p outn sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845 $ as xc1p_fixed1
xc2n_fixed2 vg2p outn sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc2n_fixed3 vg2p outn sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc2n_fixed4 vg2p outn sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc2n_fixed5 vg2p outn sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc2n_fixed6 vg2p outn sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc2n_fixed7 vg2p outn sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc2n_fixed8 vg2p outn sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc2n_fixed9 vg2p outn sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc2n_fixed10 vg2p outn sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc2n_1 c2n_x1 outn sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc2n_2_1 c2n_x2 outn sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc2n_2_2 c2n_x2 outn sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc2n_4_1 c2n_x4 outn sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc2n_4_2 c2n_x4 outn sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc2n_4_3 c2n_x4 outn sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xc2n_4_4 c2n_x4 outn sky130_fd_pr__cap_mim_m3_1 w=79 l=8.845
xswitch_c2n_1 c2n_x1 gate0 vg2p vg2p sky130_fd_pr__pfet_01v8 W=112 L=0.2 nf=28 ad=16.24 as=17.4 pd=120.12 ps=128.7 $ as xswitch_c1p_1
xswitch_c2n_2 c2n_x2 gate1 vg2p vg2p sky130_fd_pr__pfet_01v8 W=224 L=0.2 nf=56 ad=32.48 as=33.64 pd=240.24 ps=248.82 $ as xswitch_c1p_2
xswitch_c2n_4 c2n_x4 gate2 vg2p vg2p sky130_fd_pr__pfet_01v8 W=448 L=0.2 nf=112 ad=64.96 as=66.12 pd=480.48 ps=489.06 $ as xswitch_c1p_4
xhold_c2n_1 c2n_x1 gate0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.2 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ holds an open plate at vss, leakage only
xhold_c2n_2 c2n_x2 gate1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.2 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ holds an open plate at vss, leakage only
xhold_c2n_4 c2n_x4 gate2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.2 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ holds an open plate at vss, leakage only

.ends gauvra_rc
