.subckt gauvra_ota vdd vss inp inn outp outn sensep sensen vcm ibias_n ibias_p

* BIAS
XMNB nbias ibias_n vss vss sky130_fd_pr__nfet_01v8 W=16 L=3.48 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um mirror minimum
XMNBC ibias_n vbnc nbias vss sky130_fd_pr__nfet_01v8 W=7.36 L=1.05 ad=2.1344 as=2.1344 pd=15.3 ps=15.3 $ shortest length in its BSIM4 bin
XMNF nfold ibias_n vss vss sky130_fd_pr__nfet_01v8 W=16 L=3.48 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold current balance
XMNFC pfold vbnc nfold vss sky130_fd_pr__nfet_01v8 W=7.36 L=1.05 ad=2.1344 as=2.1344 pd=15.3 ps=15.3 $ shortest length in its BSIM4 bin
XMPF pfx pfold vdd vdd sky130_fd_pr__pfet_01v8 W=22.76 L=1.185 nf=2 ad=3.3002 as=4.9503 pd=23.34 ps=35.01 $ fold reference cascode headroom at ff and 1.62 V
XMPFC pfold vss pfx vdd sky130_fd_pr__pfet_01v8 W=7.36 L=0.53 ad=2.1344 as=2.1344 pd=15.3 ps=15.3 $ shortest length in its BSIM4 bin
XMPB pbias ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.76 nf=2 ad=2.32 as=3.48 pd=16.58 ps=24.87 $ reference cascode headroom at ff
XMPBC ibias_p vss pbias vdd sky130_fd_pr__pfet_01v8 W=7.36 L=0.53 ad=2.1344 as=2.1344 pd=15.3 ps=15.3 $ reference cascode headroom at ff
XMPC vbnc ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.76 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um mirror minimum
XMNC vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 W=0.94 L=2.1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 $ fold reference cascode headroom at ff and 1.62 V

* INPUT PAIR
XM1 foldp inp tail vss sky130_fd_pr__nfet_01v8 W=958 L=0.63 nf=40 ad=138.91 as=145.856 pd=969.6 ps=1018.08 $ OTA2 phase margin at tt
XM2 foldn inn tail vss sky130_fd_pr__nfet_01v8 W=958 L=0.63 nf=40 ad=138.91 as=145.856 pd=969.6 ps=1018.08 $ OTA2 phase margin at tt
XM1H foldp vcm tail vss sky130_fd_pr__nfet_01v8 W=90 L=1.8 nf=4 ad=13.05 as=19.575 pd=91.16 ps=136.74 $ start-up helper, W/L 50 carries the tail when the inputs sit low
XM2H foldn vcm tail vss sky130_fd_pr__nfet_01v8 W=90 L=1.8 nf=4 ad=13.05 as=13.05 pd=91.16 ps=91.16 $ start-up helper, W/L 50 carries the tail when the inputs sit low
XMT tail ibias_n vss vss sky130_fd_pr__nfet_01v8 W=624 L=3.48 nf=78 ad=90.48 as=99.76 pd=646.62 ps=712.94 $ fold current balance

* FOLDED CASCODE
XMP3 foldp pfold vdd vdd sky130_fd_pr__pfet_01v8 W=751.08 L=1.2 nf=66 ad=112.207 as=113.857 pd=793.56 ps=805.23 $ fold current balance
XMP4 foldn pfold vdd vdd sky130_fd_pr__pfet_01v8 W=751.08 L=1.2 nf=66 ad=115.507 as=112.207 pd=816.9 ps=793.56 $ fold current balance
XMP5 firstn vss foldp vdd sky130_fd_pr__pfet_01v8 W=177.66 L=0.26 nf=6 ad=25.7607 as=42.9345 pd=179.4 ps=299 $ OTA2 phase margin at tt
XMP6 firstp vss foldn vdd sky130_fd_pr__pfet_01v8 W=177.66 L=0.26 nf=6 ad=25.7607 as=42.9345 pd=179.4 ps=299 $ OTA2 phase margin at tt
XMN7 firstn vbnc sinkp vss sky130_fd_pr__nfet_01v8 W=12.87 L=0.53 ad=3.7323 as=3.7323 pd=26.32 ps=26.32 $ OTA2 phase margin at tt
XMN8 firstp vbnc sinkn vss sky130_fd_pr__nfet_01v8 W=12.87 L=0.53 ad=3.7323 as=3.7323 pd=26.32 ps=26.32 $ OTA2 phase margin at tt
XMN9 sinkp ibias_n vss vss sky130_fd_pr__nfet_01v8 W=112 L=3.48 nf=14 ad=16.24 as=16.24 pd=116.06 ps=116.06 $ fold current balance
XMN10 sinkn ibias_n vss vss sky130_fd_pr__nfet_01v8 W=112 L=3.48 nf=14 ad=16.24 as=16.24 pd=116.06 ps=116.06 $ fold current balance

* SECOND STAGE
XMN11 outp firstn vss vss sky130_fd_pr__nfet_01v8 W=119.1 L=0.26 nf=5 ad=20.7234 as=20.7234 pd=144.66 ps=144.66 $ OTA2 phase margin at tt
XMN12 outn firstp vss vss sky130_fd_pr__nfet_01v8 W=119.1 L=0.26 nf=5 ad=20.7234 as=20.7234 pd=144.66 ps=144.66 $ OTA2 phase margin at tt
XMP13 outp ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=376 L=0.76 nf=47 ad=55.68 as=56.84 pd=397.92 ps=406.21 $ OTA2 phase margin at tt
XMP14 outn ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=376 L=0.76 nf=47 ad=58 as=55.68 pd=414.5 ps=397.92 $ OTA2 phase margin at tt

* MILLER COMPENSATION
XRZP firstn zp vss sky130_fd_pr__res_high_po W=2 L=2.71 $ lead resistor, OTA2 phase margin at tt
XRZN firstp zn vss sky130_fd_pr__res_high_po W=2 L=2.71 $ lead resistor, OTA2 phase margin at tt
XCCP zp outp sky130_fd_pr__cap_mim_m3_1 W=64.29 L=64.29 $ Miller capacitor, OTA2 phase margin at tt
XCCN zn outn sky130_fd_pr__cap_mim_m3_1 W=64.29 L=64.29 $ Miller capacitor, OTA2 phase margin at tt

* COMMON-MODE FEEDBACK
XCMFB vdd vss sensep sensen vcm foldp foldn ibias_n gauvra_cmfb

.ends gauvra_ota
