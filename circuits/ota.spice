.subckt gauvra_ota vdd vss inp inn outp outn sensep sensen vcm ibias_n ibias_p

* BIAS
XMNB nbias ibias_n vss vss sky130_fd_pr__nfet_01v8 W=24 L=3 nf=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNBC ibias_n vbnc nbias vss sky130_fd_pr__nfet_01v8 W=4 L=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNF nfold ibias_n vss vss sky130_fd_pr__nfet_01v8 W=24 L=3 nf=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNFC pfold vbnc nfold vss sky130_fd_pr__nfet_01v8 W=4 L=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPF pfx pfold vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1.8 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPFC pfold vss pfx vdd sky130_fd_pr__pfet_01v8 W=10 L=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPB pbias ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPBC ibias_p vss pbias vdd sky130_fd_pr__pfet_01v8 W=10 L=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPC vbnc ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNC vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=1.2 ad=0.232 as=0.232 pd=2.18 ps=2.18

* INPUT PAIR
XM1 foldp inp tail vss sky130_fd_pr__nfet_01v8 W=333 L=3 ad=96.57 as=96.57 pd=666.58 ps=666.58
XM2 foldn inn tail vss sky130_fd_pr__nfet_01v8 W=333 L=3 ad=96.57 as=96.57 pd=666.58 ps=666.58
XM1H foldp vcm tail vss sky130_fd_pr__nfet_01v8 W=60 L=3 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM2H foldn vcm tail vss sky130_fd_pr__nfet_01v8 W=60 L=3 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMT tail ibias_n vss vss sky130_fd_pr__nfet_01v8 W=816 L=3 nf=204 ad=236.64 as=236.64 pd=1632.58 ps=1632.58

* FOLDED CASCODE
XMP3 foldp pfold vdd vdd sky130_fd_pr__pfet_01v8 W=236 L=1.8 nf=59 ad=68.44 as=68.44 pd=472.58 ps=472.58
XMP4 foldn pfold vdd vdd sky130_fd_pr__pfet_01v8 W=236 L=1.8 nf=59 ad=68.44 as=68.44 pd=472.58 ps=472.58
XMP5 firstn vss foldp vdd sky130_fd_pr__pfet_01v8 W=60 L=0.6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMP6 firstp vss foldn vdd sky130_fd_pr__pfet_01v8 W=60 L=0.6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMN7 firstn vbnc sinkp vss sky130_fd_pr__nfet_01v8 W=24 L=0.6 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMN8 firstp vbnc sinkn vss sky130_fd_pr__nfet_01v8 W=24 L=0.6 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMN9 sinkp ibias_n vss vss sky130_fd_pr__nfet_01v8 W=144 L=3 nf=36 ad=41.76 as=41.76 pd=288.58 ps=288.58
XMN10 sinkn ibias_n vss vss sky130_fd_pr__nfet_01v8 W=144 L=3 nf=36 ad=41.76 as=41.76 pd=288.58 ps=288.58

* SECOND STAGE
XMN11 outp firstn vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMN12 outn firstp vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP13 outp ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=200 L=1 nf=50 ad=58 as=58 pd=400.58 ps=400.58
XMP14 outn ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=200 L=1 nf=50 ad=58 as=58 pd=400.58 ps=400.58

* MILLER COMPENSATION
XRZP firstn zp vss sky130_fd_pr__res_high_po W=2 L=5
XRZN firstp zn vss sky130_fd_pr__res_high_po W=2 L=5
XCCP zp outp sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCCN zn outn sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* COMMON-MODE FEEDBACK
XCMFB vdd vss sensep sensen vcm foldp foldn ibias_n gauvra_cmfb

* WIRE ESTIMATE
CWP firstn vss 30f
CWN firstp vss 30f

.ends gauvra_ota
