.subckt gauvra_rc vdd vss inp inn vg1p vg1n out1p out1n vg2p vg2n outp outn trim2 trim1 trim0

* RESISTORS
xr1_p inp vg1n vss sky130_fd_pr__res_high_po w=2 l=22.79 $ 3.9 kOhm, 4.0 kOhm with the 100 Ohm source
xr1_n inn vg1p vss sky130_fd_pr__res_high_po w=2 l=22.79 $ 3.9 kOhm, 4.0 kOhm with the 100 Ohm source
xrq_p out1p vg1n vss sky130_fd_pr__res_high_po w=2 l=16.2 $ 2.83 kOhm, Q = 0.7075
xrq_n out1n vg1p vss sky130_fd_pr__res_high_po w=2 l=16.2 $ 2.83 kOhm, Q = 0.7075
xr2_p out1p vg2n vss sky130_fd_pr__res_high_po w=2 l=23.405 $ 4.0 kOhm
xr2_n out1n vg2p vss sky130_fd_pr__res_high_po w=2 l=23.405 $ 4.0 kOhm
xr3_p outp vg1p vss sky130_fd_pr__res_high_po w=2 l=23.405 $ 4.0 kOhm
xr3_n outn vg1n vss sky130_fd_pr__res_high_po w=2 l=23.405 $ 4.0 kOhm

* TRIM BUFFERS
xbuf0_p1 trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static pin, small device
xbuf0_n1 trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static pin, small device
xbuf0_p2 gate0 trim0_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static switch gates, small device
xbuf0_n2 gate0 trim0_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static switch gates, small device
xbuf1_p1 trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static pin, small device
xbuf1_n1 trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static pin, small device
xbuf1_p2 gate1 trim1_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static switch gates, small device
xbuf1_n2 gate1 trim1_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static switch gates, small device
xbuf2_p1 trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static pin, small device
xbuf2_n1 trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static pin, small device
xbuf2_p2 gate2 trim2_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static switch gates, small device
xbuf2_n2 gate2 trim2_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static switch gates, small device

* C1 BANK, OUT1P SIDE
* The bottom plate (c1) of every MIM part sits on the OTA output, away from the
* virtual ground and the switched plates. A set trim bit opens the PMOS switch and
* grounds the free plate, so code 7 gives the smallest C. Each PMOS switch has its
* n-well on its virtual-ground terminal, which cuts its on-resistance at 1.1 V to
* 0.4 of the value with the n-well on vdd.
xc1p_fixed vg1n out1p sky130_fd_pr__cap_mim_m3_1 w=86 l=86 $ 14.84 pF, 0.746 of 19.9 pF at code 7
xc1p_1 c1p_x1 out1p sky130_fd_pr__cap_mim_m3_1 w=28.89 l=28.89 $ 1.687 pF unit, 8.5% of 19.9 pF
xc1p_2 c1p_x2 out1p sky130_fd_pr__cap_mim_m3_1 w=28.89 l=57.93 $ two units
xc1p_4 c1p_x4 out1p sky130_fd_pr__cap_mim_m3_1 w=57.93 l=57.93 $ four units
xswitch_c1p_1 c1p_x1 gate0 vg1n vg1n sky130_fd_pr__pfet_01v8 W=84 L=0.15 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ W/L 560, about 0.4 ns with its unit at ss -40 C 1.62 V
xswitch_c1p_2 c1p_x2 gate1 vg1n vg1n sky130_fd_pr__pfet_01v8 W=168 L=0.15 ad=48.72 as=48.72 pd=336.58 ps=336.58 $ scaled with its unit
xswitch_c1p_4 c1p_x4 gate2 vg1n vg1n sky130_fd_pr__pfet_01v8 W=336 L=0.15 ad=97.44 as=97.44 pd=672.58 ps=672.58 $ scaled with its unit
xhold_c1p_1 c1p_x1 gate0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds an open plate at vss, leakage only
xhold_c1p_2 c1p_x2 gate1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds an open plate at vss, leakage only
xhold_c1p_4 c1p_x4 gate2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds an open plate at vss, leakage only

* C1 BANK, OUT1N SIDE
xc1n_fixed vg1p out1n sky130_fd_pr__cap_mim_m3_1 w=86 l=86 $ as xc1p_fixed
xc1n_1 c1n_x1 out1n sky130_fd_pr__cap_mim_m3_1 w=28.89 l=28.89 $ as xc1p_1
xc1n_2 c1n_x2 out1n sky130_fd_pr__cap_mim_m3_1 w=28.89 l=57.93 $ as xc1p_2
xc1n_4 c1n_x4 out1n sky130_fd_pr__cap_mim_m3_1 w=57.93 l=57.93 $ as xc1p_4
xswitch_c1n_1 c1n_x1 gate0 vg1p vg1p sky130_fd_pr__pfet_01v8 W=84 L=0.15 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ as xswitch_c1p_1
xswitch_c1n_2 c1n_x2 gate1 vg1p vg1p sky130_fd_pr__pfet_01v8 W=168 L=0.15 ad=48.72 as=48.72 pd=336.58 ps=336.58 $ as xswitch_c1p_2
xswitch_c1n_4 c1n_x4 gate2 vg1p vg1p sky130_fd_pr__pfet_01v8 W=336 L=0.15 ad=97.44 as=97.44 pd=672.58 ps=672.58 $ as xswitch_c1p_4
xhold_c1n_1 c1n_x1 gate0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds an open plate at vss, leakage only
xhold_c1n_2 c1n_x2 gate1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds an open plate at vss, leakage only
xhold_c1n_4 c1n_x4 gate2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds an open plate at vss, leakage only

* C2 BANK, OUTP SIDE
xc2p_fixed vg2n outp sky130_fd_pr__cap_mim_m3_1 w=86 l=86 $ as xc1p_fixed
xc2p_1 c2p_x1 outp sky130_fd_pr__cap_mim_m3_1 w=28.89 l=28.89 $ as xc1p_1
xc2p_2 c2p_x2 outp sky130_fd_pr__cap_mim_m3_1 w=28.89 l=57.93 $ as xc1p_2
xc2p_4 c2p_x4 outp sky130_fd_pr__cap_mim_m3_1 w=57.93 l=57.93 $ as xc1p_4
xswitch_c2p_1 c2p_x1 gate0 vg2n vg2n sky130_fd_pr__pfet_01v8 W=84 L=0.15 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ as xswitch_c1p_1
xswitch_c2p_2 c2p_x2 gate1 vg2n vg2n sky130_fd_pr__pfet_01v8 W=168 L=0.15 ad=48.72 as=48.72 pd=336.58 ps=336.58 $ as xswitch_c1p_2
xswitch_c2p_4 c2p_x4 gate2 vg2n vg2n sky130_fd_pr__pfet_01v8 W=336 L=0.15 ad=97.44 as=97.44 pd=672.58 ps=672.58 $ as xswitch_c1p_4
xhold_c2p_1 c2p_x1 gate0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds an open plate at vss, leakage only
xhold_c2p_2 c2p_x2 gate1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds an open plate at vss, leakage only
xhold_c2p_4 c2p_x4 gate2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds an open plate at vss, leakage only

* C2 BANK, OUTN SIDE
xc2n_fixed vg2p outn sky130_fd_pr__cap_mim_m3_1 w=86 l=86 $ as xc1p_fixed
xc2n_1 c2n_x1 outn sky130_fd_pr__cap_mim_m3_1 w=28.89 l=28.89 $ as xc1p_1
xc2n_2 c2n_x2 outn sky130_fd_pr__cap_mim_m3_1 w=28.89 l=57.93 $ as xc1p_2
xc2n_4 c2n_x4 outn sky130_fd_pr__cap_mim_m3_1 w=57.93 l=57.93 $ as xc1p_4
xswitch_c2n_1 c2n_x1 gate0 vg2p vg2p sky130_fd_pr__pfet_01v8 W=84 L=0.15 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ as xswitch_c1p_1
xswitch_c2n_2 c2n_x2 gate1 vg2p vg2p sky130_fd_pr__pfet_01v8 W=168 L=0.15 ad=48.72 as=48.72 pd=336.58 ps=336.58 $ as xswitch_c1p_2
xswitch_c2n_4 c2n_x4 gate2 vg2p vg2p sky130_fd_pr__pfet_01v8 W=336 L=0.15 ad=97.44 as=97.44 pd=672.58 ps=672.58 $ as xswitch_c1p_4
xhold_c2n_1 c2n_x1 gate0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds an open plate at vss, leakage only
xhold_c2n_2 c2n_x2 gate1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds an open plate at vss, leakage only
xhold_c2n_4 c2n_x4 gate2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds an open plate at vss, leakage only

.ends gauvra_rc
