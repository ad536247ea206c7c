.subckt gauvra_ota vdd vss inp inn outp outn sensep sensen vcm ibias_n ibias_p

* BIAS
XMNB nbias ibias_n vss vss sky130_fd_pr__nfet_01v8 W=16 L=3.52 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um mirror minimum
XMNBC ibias_n vbnc nbias vss sky130_fd_pr__nfet_01v8 W=7.35 L=1.05 ad=2.1315 as=2.1315 pd=15.28 ps=15.28 $ shortest length in its BSIM4 bin
XMNF nfold ibias_n vss vss sky130_fd_pr__nfet_01v8 W=16 L=3.52 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um mirror minimum
XMNFC pfold vbnc nfold vss sky130_fd_pr__nfet_01v8 W=7.35 L=1.05 ad=2.1315 as=2.1315 pd=15.28 ps=15.28 $ fold reference cascode headroom at ff and 1.62 V
XMPF pfx pfold vdd vdd sky130_fd_pr__pfet_01v8 W=22.94 L=1.225 nf=2 ad=3.3263 as=4.98945 pd=23.52 ps=35.28 $ fold reference cascode headroom at ff and 1.62 V
XMPFC pfold vss pfx vdd sky130_fd_pr__pfet_01v8 W=7.35 L=0.53 ad=2.1315 as=2.1315 pd=15.28 ps=15.28 $ shortest length in its BSIM4 bin
XMPB pbias ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.76 nf=2 ad=2.32 as=3.48 pd=16.58 ps=24.87 $ reference cascode headroom at ff
XMPBC ibias_p vss pbias vdd sky130_fd_pr__pfet_01v8 W=7.35 L=0.53 ad=2.1315 as=2.1315 pd=15.28 ps=15.28 $ reference cascode headroom at ff
XMPC vbnc ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.76 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um mirror minimum
XMNC vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 W=0.95 L=2.1 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ fold reference cascode headroom at ff and 1.62 V

* INPUT PAIR
XM1 foldp inp tail vss sky130_fd_pr__nfet_01v8 W=915.6 L=0.53 nf=40 ad=132.762 as=139.4 pd=927.2 ps=973.56 $ input-referred noise
XM2 foldn inn tail vss sky130_fd_pr__nfet_01v8 W=915.6 L=0.53 nf=40 ad=132.762 as=139.4 pd=927.2 ps=973.56 $ input-referred noise
XM1H foldp vcm tail vss sky130_fd_pr__nfet_01v8 W=90 L=1.8 nf=4 ad=13.05 as=19.575 pd=91.16 ps=136.74 $ start-up helper, W/L 50 carries the tail when the inputs sit low
XM2H foldn vcm tail vss sky130_fd_pr__nfet_01v8 W=90 L=1.8 nf=4 ad=13.05 as=13.05 pd=91.16 ps=91.16 $ start-up helper, W/L 50 carries the tail when the inputs sit low
XMT tail ibias_n vss vss sky130_fd_pr__nfet_01v8 W=688 L=3.52 nf=86 ad=99.76 as=109.04 pd=712.94 ps=779.26 $ fold current balance

* FOLDED CASCODE
XMP3 foldp pfold vdd vdd sky130_fd_pr__pfet_01v8 W=802.9 L=1.24 nf=70 ad=119.747 as=121.41 pd=846.72 ps=858.48 $ input-referred noise, fingers for the OTA2 phase margin at ff_hot
XMP4 foldn pfold vdd vdd sky130_fd_pr__pfet_01v8 W=802.9 L=1.24 nf=70 ad=123.073 as=119.747 pd=870.24 ps=846.72 $ input-referred noise, fingers for the OTA2 phase margin at ff_hot
XMP5 firstn vss foldp vdd sky130_fd_pr__pfet_01v8 W=84.9 L=0.27 nf=6 ad=12.3105 as=20.5175 pd=86.64 ps=144.4 $ shortest length in its BSIM4 bin
XMP6 firstp vss foldn vdd sky130_fd_pr__pfet_01v8 W=84.9 L=0.27 nf=6 ad=12.3105 as=20.5175 pd=86.64 ps=144.4 $ shortest length in its BSIM4 bin
XMN7 firstn vbnc sinkp vss sky130_fd_pr__nfet_01v8 W=13.13 L=0.53 ad=3.8077 as=3.8077 pd=26.84 ps=26.84 $ sink headroom
XMN8 firstp vbnc sinkn vss sky130_fd_pr__nfet_01v8 W=13.13 L=0.53 ad=3.8077 as=3.8077 pd=26.84 ps=26.84 $ sink headroom
XMN9 sinkp ibias_n vss vss sky130_fd_pr__nfet_01v8 W=112 L=3.52 nf=14 ad=16.24 as=16.24 pd=116.06 ps=116.06 $ input-referred noise
XMN10 sinkn ibias_n vss vss sky130_fd_pr__nfet_01v8 W=112 L=3.52 nf=14 ad=16.24 as=16.24 pd=116.06 ps=116.06 $ input-referred noise

* SECOND STAGE
XMN11 outp firstn vss vss sky130_fd_pr__nfet_01v8 W=41.25 L=0.27 nf=5 ad=7.1775 as=7.1775 pd=51.24 ps=51.24 $ shortest length in its BSIM4 bin
XMN12 outn firstp vss vss sky130_fd_pr__nfet_01v8 W=41.25 L=0.27 nf=5 ad=7.1775 as=7.1775 pd=51.24 ps=51.24 $ shortest length in its BSIM4 bin
XMP13 outp ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=424 L=0.76 nf=53 ad=62.64 as=63.8 pd=447.66 ps=455.95 $ fingers for the OTA2 phase margin at ff_hot
XMP14 outn ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=424 L=0.76 nf=53 ad=64.96 as=62.64 pd=464.24 ps=447.66 $ fingers for the OTA2 phase margin at ff_hot

* MILLER COMPENSATION
XRZP firstn zp vss sky130_fd_pr__res_high_po W=2 L=3.76 $ lead resistor, sized with the Miller capacitor
XRZN firstp zn vss sky130_fd_pr__res_high_po W=2 L=3.76 $ lead resistor, sized with the Miller capacitor
XCCP zp outp sky130_fd_pr__cap_mim_m3_1 W=65.78 L=65.78 $ Miller capacitor, the smallest that the loop budgets leave
XCCN zn outn sky130_fd_pr__cap_mim_m3_1 W=65.78 L=65.78 $ Miller capacitor, the smallest that the loop budgets leave

* COMMON-MODE FEEDBACK
XCMFB vdd vss sensep sensen vcm foldp foldn ibias_n gauvra_cmfb

.ends gauvra_ota
