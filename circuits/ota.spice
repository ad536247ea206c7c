.subckt gauvra_ota vdd vss inp inn outp outn sensep sensen vcm ibias_n ibias_p

* BIAS
XMNB nbias ibias_n vss vss sky130_fd_pr__nfet_01v8 W=16 L=3.64 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um mirror minimum
XMNBC ibias_n vbnc nbias vss sky130_fd_pr__nfet_01v8 W=7.35 L=1.05 ad=2.1315 as=2.1315 pd=15.28 ps=15.28 $ shortest length in its BSIM4 bin
XMNF nfold ibias_n vss vss sky130_fd_pr__nfet_01v8 W=16 L=3.64 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um mirror minimum
XMNFC pfold vbnc nfold vss sky130_fd_pr__nfet_01v8 W=7.35 L=1.05 ad=2.1315 as=2.1315 pd=15.28 ps=15.28 $ fold reference cascode headroom at ff and 1.62 V
XMPF pfx pfold vdd vdd sky130_fd_pr__pfet_01v8 W=21.5 L=1.125 nf=2 ad=3.1175 as=4.67625 pd=22.08 ps=33.12 $ fold reference cascode headroom at ff and 1.62 V
XMPFC pfold vss pfx vdd sky130_fd_pr__pfet_01v8 W=7.35 L=0.53 ad=2.1315 as=2.1315 pd=15.28 ps=15.28 $ shortest length in its BSIM4 bin
XMPB pbias ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.76 nf=2 ad=2.32 as=3.48 pd=16.58 ps=24.87 $ reference cascode headroom at ff
XMPBC ibias_p vss pbias vdd sky130_fd_pr__pfet_01v8 W=7.35 L=0.53 ad=2.1315 as=2.1315 pd=15.28 ps=15.28 $ reference cascode headroom at ff
XMPC vbnc ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.76 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um mirror minimum
XMNC vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 W=0.93 L=2.1 ad=0.2697 as=0.2697 pd=2.44 ps=2.44 $ fold reference cascode headroom at ff and 1.62 V

* INPUT PAIR
XM1 foldp inp tail vss sky130_fd_pr__nfet_01v8 W=926.8 L=0.53 nf=40 ad=134.386 as=141.105 pd=938.4 ps=985.32 $ input-referred noise
XM2 foldn inn tail vss sky130_fd_pr__nfet_01v8 W=926.8 L=0.53 nf=40 ad=134.386 as=141.105 pd=938.4 ps=985.32 $ input-referred noise
XM1H foldp vcm tail vss sky130_fd_pr__nfet_01v8 W=90 L=1.8 nf=4 ad=13.05 as=19.575 pd=91.16 ps=136.74 $ start-up helper, W/L 50 carries the tail when the inputs sit low
XM2H foldn vcm tail vss sky130_fd_pr__nfet_01v8 W=90 L=1.8 nf=4 ad=13.05 as=13.05 pd=91.16 ps=91.16 $ start-up helper, W/L 50 carries the tail when the inputs sit low
XMT tail ibias_n vss vss sky130_fd_pr__nfet_01v8 W=688 L=3.64 nf=86 ad=99.76 as=109.04 pd=712.94 ps=779.26 $ fold current balance

* FOLDED CASCODE
XMP3 foldp pfold vdd vdd sky130_fd_pr__pfet_01v8 W=752.5 L=1.14 nf=70 ad=112.23 as=113.789 pd=794.88 ps=805.92 $ input-referred noise, fingers for the OTA2 phase margin at ff_hot
XMP4 foldn pfold vdd vdd sky130_fd_pr__pfet_01v8 W=752.5 L=1.14 nf=70 ad=115.348 as=112.23 pd=816.96 ps=794.88 $ input-referred noise, fingers for the OTA2 phase margin at ff_hot
XMP5 firstn vss foldp vdd sky130_fd_pr__pfet_01v8 W=113.58 L=0.27 nf=6 ad=16.4691 as=27.4485 pd=115.32 ps=192.2 $ shortest length in its BSIM4 bin
XMP6 firstp vss foldn vdd sky130_fd_pr__pfet_01v8 W=113.58 L=0.27 nf=6 ad=16.4691 as=27.4485 pd=115.32 ps=192.2 $ shortest length in its BSIM4 bin
XMN7 firstn vbnc sinkp vss sky130_fd_pr__nfet_01v8 W=12.78 L=0.53 ad=3.7062 as=3.7062 pd=26.14 ps=26.14 $ sink headroom
XMN8 firstp vbnc sinkn vss sky130_fd_pr__nfet_01v8 W=12.78 L=0.53 ad=3.7062 as=3.7062 pd=26.14 ps=26.14 $ sink headroom
XMN9 sinkp ibias_n vss vss sky130_fd_pr__nfet_01v8 W=112 L=3.64 nf=14 ad=16.24 as=16.24 pd=116.06 ps=116.06 $ input-referred noise
XMN10 sinkn ibias_n vss vss sky130_fd_pr__nfet_01v8 W=112 L=3.64 nf=14 ad=16.24 as=16.24 pd=116.06 ps=116.06 $ input-referred noise

* SECOND STAGE
XMN11 outp firstn vss vss sky130_fd_pr__nfet_01v8 W=57.3 L=0.27 nf=5 ad=9.9702 as=9.9702 pd=70.5 ps=70.5 $ shortest length in its BSIM4 bin
XMN12 outn firstp vss vss sky130_fd_pr__nfet_01v8 W=57.3 L=0.27 nf=5 ad=9.9702 as=9.9702 pd=70.5 ps=70.5 $ shortest length in its BSIM4 bin
XMP13 outp ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=424 L=0.76 nf=53 ad=62.64 as=63.8 pd=447.66 ps=455.95 $ fingers for the OTA2 phase margin at ff_hot
XMP14 outn ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=424 L=0.76 nf=53 ad=64.96 as=62.64 pd=464.24 ps=447.66 $ fingers for the OTA2 phase margin at ff_hot

* MILLER COMPENSATION
XRZP firstn zp vss sky130_fd_pr__res_high_po W=2 L=3.54 $ lead resistor, sized with the Miller capacitor
XRZN firstp zn vss sky130_fd_pr__res_high_po W=2 L=3.54 $ lead resistor, sized with the Miller capacitor
XCCP zp outp sky130_fd_pr__cap_mim_m3_1 W=68.2 L=68.2 $ Miller capacitor, the smallest that the loop budgets leave
XCCN zn outn sky130_fd_pr__cap_mim_m3_1 W=68.2 L=68.2 $ Miller capacitor, the smallest that the loop budgets leave

* COMMON-MODE FEEDBACK
XCMFB vdd vss sensep sensen vcm foldp foldn ibias_n gauvra_cmfb

.ends gauvra_ota
