.subckt gauvra_bias vdd vss ibias_n1 ibias_p1 ibias_n2 ibias_p2

* CORE
xn_diode ngate ngate vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1 uA per square, near weak inversion
xn_wide pgate ngate degen vss sky130_fd_pr__nfet_01v8 W=80 L=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 4 times xn_diode
xr_degen degen vss vss sky130_fd_pr__res_high_po w=2 l=33.55 $ 10 uA at tt 27 C, same width as the filter resistors
xp_mirror ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xp_diode
xp_diode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low vsg leaves 0.34 V on xn_wide at ss -40 C 1.62 V

* OUTPUTS
xp_out1 ibias_n1 pgate vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ copy of xp_diode
xp_out2 ibias_n2 pgate vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ copy of xp_diode
xn_out1 ibias_p1 ngate vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of xn_diode, vdsat 70 mV at ss -40 C
xn_out2 ibias_p2 ngate vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of xn_diode, vdsat 70 mV at ss -40 C

* START-UP
* W=0.42 at this length stops ss -40 C runs with a fatal Pclm model check, so the
* pull-up is 0.55 um wide.
xp_start start ngate vdd vdd sky130_fd_pr__pfet_01v8 W=0.55 L=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ under 0.3 uA at ff 85 C 1.98 V
xn_start_off start ngate vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ far stronger than xp_start once ngate is up
xn_start_inject pgate start ngate vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reverse biased by ngate once running

.ends gauvra_bias
