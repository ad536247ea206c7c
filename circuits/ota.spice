.subckt gauvra_ota vdd vss inp inn outp outn sensep sensen vcm ibias_n ibias_p

* BIAS
XMNB nbias ibias_n vss vss sky130_fd_pr__nfet_01v8 W=16.08 L=3.41 nf=2 ad=2.3316 as=2.3316 pd=16.66 ps=16.66 $ 16 um mirror minimum
XMNBC ibias_n vbnc nbias vss sky130_fd_pr__nfet_01v8 W=7.35 L=1.05 ad=2.1315 as=2.1315 pd=15.28 ps=15.28 $ shortest length in its BSIM4 bin
XMNF nfold ibias_n vss vss sky130_fd_pr__nfet_01v8 W=257.28 L=3.41 nf=32 ad=37.3056 as=37.3056 pd=266.56 ps=266.56 $ 16 reference currents, output common mode under mismatch
XMNFC pfold vbnc nfold vss sky130_fd_pr__nfet_01v8 W=117.6 L=1.05 nf=16 ad=17.052 as=19.1835 pd=122.24 ps=137.52 $ fold reference cascode headroom at ff and 1.62 V, a finger a reference current
XMPF pfx pfold vdd vdd sky130_fd_pr__pfet_01v8 W=386.24 L=1.165 nf=32 ad=56.0048 as=56.0048 pd=395.52 ps=395.52 $ 16 reference currents, output common mode under mismatch
XMPFC pfold vss pfx vdd sky130_fd_pr__pfet_01v8 W=117.6 L=0.53 nf=16 ad=17.052 as=19.1835 pd=122.24 ps=137.52 $ shortest length in its BSIM4 bin, a finger a reference current
XMPB pbias ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.76 nf=2 ad=2.32 as=3.48 pd=16.58 ps=24.87 $ reference cascode headroom at ff
XMPBC ibias_p vss pbias vdd sky130_fd_pr__pfet_01v8 W=7.35 L=0.53 ad=2.1315 as=2.1315 pd=15.28 ps=15.28 $ reference cascode headroom at ff
XMPC vbnc ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.76 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um mirror minimum
XMNC vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 W=0.91 L=2.1 ad=0.2639 as=0.2639 pd=2.4 ps=2.4 $ fold reference cascode headroom at ff and 1.62 V

* INPUT PAIR
XM1 foldp inp tail vss sky130_fd_pr__nfet_01v8 W=881.2 L=0.53 nf=40 ad=127.774 as=134.163 pd=892.8 ps=937.44 $ input-referred noise
XM2 foldn inn tail vss sky130_fd_pr__nfet_01v8 W=881.2 L=0.53 nf=40 ad=127.774 as=134.163 pd=892.8 ps=937.44 $ input-referred noise
XM1H foldp vcm tail vss sky130_fd_pr__nfet_01v8 W=90 L=1.8 nf=4 ad=13.05 as=19.575 pd=91.16 ps=136.74 $ start-up helper, W/L 50 carries the tail when the inputs sit low
XM2H foldn vcm tail vss sky130_fd_pr__nfet_01v8 W=90 L=1.8 nf=4 ad=13.05 as=13.05 pd=91.16 ps=91.16 $ start-up helper, W/L 50 carries the tail when the inputs sit low
XMT tail ibias_n vss vss sky130_fd_pr__nfet_01v8 W=771.84 L=3.41 nf=96 ad=111.917 as=121.243 pd=799.68 ps=866.32 $ fold current balance

* FOLDED CASCODE
XMP3 foldp pfold vdd vdd sky130_fd_pr__pfet_01v8 W=917.32 L=1.17 nf=76 ad=133.011 as=136.512 pd=939.36 ps=964.08 $ input-referred noise, fingers for the OTA2 phase margin at ff_hot
XMP4 foldn pfold vdd vdd sky130_fd_pr__pfet_01v8 W=917.32 L=1.17 nf=76 ad=133.011 as=136.512 pd=939.36 ps=964.08 $ input-referred noise, fingers for the OTA2 phase margin at ff_hot
XMP5 firstn vss foldp vdd sky130_fd_pr__pfet_01v8 W=100.56 L=0.27 nf=6 ad=14.5812 as=24.302 pd=102.3 ps=170.5 $ shortest length in its BSIM4 bin
XMP6 firstp vss foldn vdd sky130_fd_pr__pfet_01v8 W=100.56 L=0.27 nf=6 ad=14.5812 as=24.302 pd=102.3 ps=170.5 $ shortest length in its BSIM4 bin
XMN7 firstn vbnc sinkp vss sky130_fd_pr__nfet_01v8 W=9.78 L=0.53 ad=2.8362 as=2.8362 pd=20.14 ps=20.14 $ sink headroom
XMN8 firstp vbnc sinkn vss sky130_fd_pr__nfet_01v8 W=9.78 L=0.53 ad=2.8362 as=2.8362 pd=20.14 ps=20.14 $ sink headroom
XMN9 sinkp ibias_n vss vss sky130_fd_pr__nfet_01v8 W=96.48 L=3.41 nf=12 ad=13.9896 as=13.9896 pd=99.96 ps=99.96 $ input-referred noise
XMN10 sinkn ibias_n vss vss sky130_fd_pr__nfet_01v8 W=96.48 L=3.41 nf=12 ad=13.9896 as=13.9896 pd=99.96 ps=99.96 $ input-referred noise

* SECOND STAGE
XMN11 outp firstn vss vss sky130_fd_pr__nfet_01v8 W=67.8 L=0.27 nf=5 ad=11.7972 as=11.7972 pd=83.1 ps=83.1 $ shortest length in its BSIM4 bin
XMN12 outn firstp vss vss sky130_fd_pr__nfet_01v8 W=67.8 L=0.27 nf=5 ad=11.7972 as=11.7972 pd=83.1 ps=83.1 $ shortest length in its BSIM4 bin
XMP13 outp ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=408 L=0.76 nf=51 ad=62.64 as=60.32 pd=447.66 ps=431.08 $ fingers for the OTA2 phase margin at ff_hot
XMP14 outn ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=408 L=0.76 nf=51 ad=60.32 as=61.48 pd=431.08 ps=439.37 $ fingers for the OTA2 phase margin at ff_hot

* MILLER COMPENSATION
XRZP firstn zp vss sky130_fd_pr__res_high_po W=2 L=2.82 $ lead resistor, sized with the Miller capacitor
XRZN firstp zn vss sky130_fd_pr__res_high_po W=2 L=2.82 $ lead resistor, sized with the Miller capacitor
XCCP zp outp sky130_fd_pr__cap_mim_m3_1 W=62.22 L=62.22 $ Miller capacitor, the smallest that the loop budgets leave
XCCN zn outn sky130_fd_pr__cap_mim_m3_1 W=62.22 L=62.22 $ Miller capacitor, the smallest that the loop budgets leave

* COMMON-MODE FEEDBACK
XCMFB vdd vss sensep sensen vcm foldp foldn ibias_n gauvra_cmfb

.ends gauvra_ota
