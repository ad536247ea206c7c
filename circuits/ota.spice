.subckt gauvra_ota vdd vss inp inn outp outn sensep sensen vcm ibias_n ibias_p

* BIAS
XMNB nbias ibias_n vss vss sky130_fd_pr__nfet_01v8 W=16 L=3.37 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um mirror minimum
XMNBC ibias_n vbnc nbias vss sky130_fd_pr__nfet_01v8 W=7.35 L=1.05 ad=2.1315 as=2.1315 pd=15.28 ps=15.28 $ shortest length in its BSIM4 bin
XMNF nfold ibias_n vss vss sky130_fd_pr__nfet_01v8 W=16 L=3.37 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold current balance
XMNFC pfold vbnc nfold vss sky130_fd_pr__nfet_01v8 W=7.35 L=1.05 ad=2.1315 as=2.1315 pd=15.28 ps=15.28 $ shortest length in its BSIM4 bin
XMPF pfx pfold vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1.69 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um mirror minimum
XMPFC pfold vss pfx vdd sky130_fd_pr__pfet_01v8 W=7.35 L=0.53 ad=2.1315 as=2.1315 pd=15.28 ps=15.28 $ shortest length in its BSIM4 bin
XMPB pbias ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.76 nf=2 ad=2.32 as=3.48 pd=16.58 ps=24.87 $ reference cascode headroom at ff
XMPBC ibias_p vss pbias vdd sky130_fd_pr__pfet_01v8 W=7.35 L=0.53 ad=2.1315 as=2.1315 pd=15.28 ps=15.28 $ reference cascode headroom at ff
XMPC vbnc ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.76 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um mirror minimum
XMNC vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 W=0.72 L=2.1 ad=0.2088 as=0.2088 pd=2.02 ps=2.02 $ area, with the cascode margins at ff

* INPUT PAIR
XM1 foldp inp tail vss sky130_fd_pr__nfet_01v8 W=952 L=0.55 nf=40 ad=138.04 as=144.942 pd=963.6 ps=1011.78 $ OTA2 phase margin at tt
XM2 foldn inn tail vss sky130_fd_pr__nfet_01v8 W=952 L=0.55 nf=40 ad=138.04 as=144.942 pd=963.6 ps=1011.78 $ OTA2 phase margin at tt
XM1H foldp vcm tail vss sky130_fd_pr__nfet_01v8 W=90 L=1.8 nf=4 ad=13.05 as=19.575 pd=91.16 ps=136.74 $ start-up helper, W/L 50 carries the tail when the inputs sit low
XM2H foldn vcm tail vss sky130_fd_pr__nfet_01v8 W=90 L=1.8 nf=4 ad=13.05 as=13.05 pd=91.16 ps=91.16 $ start-up helper, W/L 50 carries the tail when the inputs sit low
XMT tail ibias_n vss vss sky130_fd_pr__nfet_01v8 W=640 L=3.37 nf=80 ad=92.8 as=102.08 pd=663.2 ps=729.52 $ fold current balance

* FOLDED CASCODE
XMP3 foldp pfold vdd vdd sky130_fd_pr__pfet_01v8 W=512 L=1.7 nf=64 ad=74.24 as=76.56 pd=530.56 ps=547.14 $ fold current balance
XMP4 foldn pfold vdd vdd sky130_fd_pr__pfet_01v8 W=512 L=1.7 nf=64 ad=74.24 as=76.56 pd=530.56 ps=547.14 $ fold current balance
XMP5 firstn vss foldp vdd sky130_fd_pr__pfet_01v8 W=118.68 L=0.26 nf=6 ad=17.2086 as=28.681 pd=120.42 ps=200.7 $ OTA2 phase margin at tt
XMP6 firstp vss foldn vdd sky130_fd_pr__pfet_01v8 W=118.68 L=0.26 nf=6 ad=17.2086 as=28.681 pd=120.42 ps=200.7 $ OTA2 phase margin at tt
XMN7 firstn vbnc sinkp vss sky130_fd_pr__nfet_01v8 W=7.35 L=0.84 ad=2.1315 as=2.1315 pd=15.28 ps=15.28 $ OTA2 phase margin at tt
XMN8 firstp vbnc sinkn vss sky130_fd_pr__nfet_01v8 W=7.35 L=0.84 ad=2.1315 as=2.1315 pd=15.28 ps=15.28 $ OTA2 phase margin at tt
XMN9 sinkp ibias_n vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.37 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ fold current balance
XMN10 sinkn ibias_n vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.37 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ fold current balance

* SECOND STAGE
XMN11 outp firstn vss vss sky130_fd_pr__nfet_01v8 W=109.45 L=0.26 nf=5 ad=19.0443 as=19.0443 pd=133.08 ps=133.08 $ OTA2 phase margin at tt
XMN12 outn firstp vss vss sky130_fd_pr__nfet_01v8 W=109.45 L=0.26 nf=5 ad=19.0443 as=19.0443 pd=133.08 ps=133.08 $ OTA2 phase margin at tt
XMP13 outp ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=392 L=0.76 nf=49 ad=60.32 as=58 pd=431.08 ps=414.5 $ OTA2 phase margin at tt
XMP14 outn ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=392 L=0.76 nf=49 ad=58 as=59.16 pd=414.5 ps=422.79 $ OTA2 phase margin at tt

* MILLER COMPENSATION
XRZP firstn zp vss sky130_fd_pr__res_high_po W=2 L=2.76 $ lead resistor, OTA2 phase margin at tt
XRZN firstp zn vss sky130_fd_pr__res_high_po W=2 L=2.76 $ lead resistor, OTA2 phase margin at tt
XCCP zp outp sky130_fd_pr__cap_mim_m3_1 W=65.14 L=65.14 $ Miller capacitor, OTA2 phase margin at tt
XCCN zn outn sky130_fd_pr__cap_mim_m3_1 W=65.14 L=65.14 $ Miller capacitor, OTA2 phase margin at tt

* COMMON-MODE FEEDBACK
XCMFB vdd vss sensep sensen vcm foldp foldn ibias_n gauvra_cmfb

.ends gauvra_ota
