.subckt gauvra_ota vdd vss inp inn outp outn sensep sensen vcm ibias_n ibias_p

* BIAS
XMNB nbias ibias_n vss vss sky130_fd_pr__nfet_01v8 W=16 L=3.31 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um mirror minimum
XMNBC ibias_n vbnc nbias vss sky130_fd_pr__nfet_01v8 W=7.35 L=1.05 ad=2.1315 as=2.1315 pd=15.28 ps=15.28 $ shortest length in its BSIM4 bin
XMNF nfold ibias_n vss vss sky130_fd_pr__nfet_01v8 W=16 L=3.31 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um mirror minimum
XMNFC pfold vbnc nfold vss sky130_fd_pr__nfet_01v8 W=7.35 L=1.05 ad=2.1315 as=2.1315 pd=15.28 ps=15.28 $ fold reference cascode headroom at ff and 1.62 V
XMPF pfx pfold vdd vdd sky130_fd_pr__pfet_01v8 W=21.62 L=1.175 nf=2 ad=3.1349 as=4.70235 pd=22.2 ps=33.3 $ fold reference cascode headroom at ff and 1.62 V
XMPFC pfold vss pfx vdd sky130_fd_pr__pfet_01v8 W=7.35 L=0.53 ad=2.1315 as=2.1315 pd=15.28 ps=15.28 $ shortest length in its BSIM4 bin
XMPB pbias ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.76 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference cascode headroom at ff
XMPBC ibias_p vss pbias vdd sky130_fd_pr__pfet_01v8 W=7.35 L=0.53 ad=2.1315 as=2.1315 pd=15.28 ps=15.28 $ reference cascode headroom at ff
XMPC vbnc ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.76 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um mirror minimum
XMNC vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 W=0.95 L=2.1 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ fold reference cascode headroom at ff and 1.62 V

* INPUT PAIR
XM1 foldp inp tail vss sky130_fd_pr__nfet_01v8 W=953.6 L=0.53 nf=40 ad=138.272 as=145.186 pd=965.2 ps=1013.46 $ input-referred noise
XM2 foldn inn tail vss sky130_fd_pr__nfet_01v8 W=953.6 L=0.53 nf=40 ad=138.272 as=145.186 pd=965.2 ps=1013.46 $ input-referred noise
XM1H foldp vcm tail vss sky130_fd_pr__nfet_01v8 W=90 L=1.8 nf=4 ad=13.05 as=19.575 pd=91.16 ps=136.74 $ start-up helper, W/L 50 carries the tail when the inputs sit low
XM2H foldn vcm tail vss sky130_fd_pr__nfet_01v8 W=90 L=1.8 nf=4 ad=13.05 as=13.05 pd=91.16 ps=91.16 $ start-up helper, W/L 50 carries the tail when the inputs sit low
XMT tail ibias_n vss vss sky130_fd_pr__nfet_01v8 W=656 L=3.31 nf=82 ad=95.12 as=104.4 pd=679.78 ps=746.1 $ fold current balance

* FOLDED CASCODE
XMP3 foldp pfold vdd vdd sky130_fd_pr__pfet_01v8 W=713.46 L=1.19 nf=66 ad=106.587 as=108.154 pd=754.8 ps=765.9 $ input-referred noise, fingers for the OTA2 phase margin at ff_hot
XMP4 foldn pfold vdd vdd sky130_fd_pr__pfet_01v8 W=713.46 L=1.19 nf=66 ad=109.722 as=106.587 pd=777 ps=754.8 $ input-referred noise, fingers for the OTA2 phase margin at ff_hot
XMP5 firstn vss foldp vdd sky130_fd_pr__pfet_01v8 W=76.5 L=0.27 nf=6 ad=11.0925 as=18.4875 pd=78.24 ps=130.4 $ shortest length in its BSIM4 bin
XMP6 firstp vss foldn vdd sky130_fd_pr__pfet_01v8 W=76.5 L=0.27 nf=6 ad=11.0925 as=18.4875 pd=78.24 ps=130.4 $ shortest length in its BSIM4 bin
XMN7 firstn vbnc sinkp vss sky130_fd_pr__nfet_01v8 W=10.82 L=0.53 ad=3.1378 as=3.1378 pd=22.22 ps=22.22 $ sink headroom
XMN8 firstp vbnc sinkn vss sky130_fd_pr__nfet_01v8 W=10.82 L=0.53 ad=3.1378 as=3.1378 pd=22.22 ps=22.22 $ sink headroom
XMN9 sinkp ibias_n vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.31 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ input-referred noise
XMN10 sinkn ibias_n vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.31 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ input-referred noise

* SECOND STAGE
XMN11 outp firstn vss vss sky130_fd_pr__nfet_01v8 W=79.05 L=0.27 nf=5 ad=13.7547 as=13.7547 pd=96.6 ps=96.6 $ shortest length in its BSIM4 bin
XMN12 outn firstp vss vss sky130_fd_pr__nfet_01v8 W=79.05 L=0.27 nf=5 ad=13.7547 as=13.7547 pd=96.6 ps=96.6 $ shortest length in its BSIM4 bin
XMP13 outp ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=400 L=0.76 nf=50 ad=58 as=59.16 pd=414.5 ps=422.79 $ fingers for the OTA2 phase margin at ff_hot
XMP14 outn ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=400 L=0.76 nf=50 ad=58 as=59.16 pd=414.5 ps=422.79 $ fingers for the OTA2 phase margin at ff_hot

* MILLER COMPENSATION
XRZP firstn zp vss sky130_fd_pr__res_high_po W=2 L=3.13 $ lead resistor, sized with the Miller capacitor
XRZN firstp zn vss sky130_fd_pr__res_high_po W=2 L=3.13 $ lead resistor, sized with the Miller capacitor
XCCP zp outp sky130_fd_pr__cap_mim_m3_1 W=59.53 L=59.53 $ Miller capacitor, the smallest that the loop budgets leave
XCCN zn outn sky130_fd_pr__cap_mim_m3_1 W=59.53 L=59.53 $ Miller capacitor, the smallest that the loop budgets leave

* COMMON-MODE FEEDBACK
XCMFB vdd vss sensep sensen vcm foldp foldn ibias_n gauvra_cmfb

.ends gauvra_ota
