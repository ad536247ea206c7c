.subckt gauvra_bias vdd vss ibias_n1 ibias_p1 ibias_n2 ibias_p2

* CORE
* ad, as, pd and ps are the drawn ones (python layout/gauvra_bias.py --junctions).
xn_diode ngate ngate vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 1 uA per square, near weak inversion
xn_wide pgate ngate degen vss sky130_fd_pr__nfet_01v8 W=80 L=2 nf=8 ad=11.6 as=23.2 pd=82.32 ps=164.64 $ 4 times xn_diode, in the 10 um fingers of the common-centroid array
xr_degen degen vss vss sky130_fd_pr__res_high_po w=2 l=33.55 $ 10 uA at tt 27 C, same width as the filter resistors
xp_mirror ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ matches xp_diode
xp_diode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=2 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ low vsg leaves 0.34 V on xn_wide at ss -40 C 1.62 V

* OUTPUTS
xp_out1 ibias_n1 pgate vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=2 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ copy of xp_diode
xp_out2 ibias_n2 pgate vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=2 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ copy of xp_diode
xn_out1 ibias_p1 ngate vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58 $ copy of xn_diode, vdsat 70 mV at ss -40 C
xn_out2 ibias_p2 ngate vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58 $ copy of xn_diode, vdsat 70 mV at ss -40 C

* START-UP
* W=0.42 at this length stops ss -40 C runs with a fatal Pclm model check, and
* below 0.6 um the drain and source contact strips break the li area rule, so
* the pull-up is 0.6 um wide.
xp_start start ngate vdd vdd sky130_fd_pr__pfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ under 0.3 uA at ff 85 C 1.98 V
xn_start_off start ngate vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ far stronger than xp_start once ngate is up
xn_start_inject pgate start ngate vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reverse biased by ngate once running

.ends gauvra_bias
