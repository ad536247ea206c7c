.subckt gauvra_ota vdd vss inp inn outp outn sensep sensen vcm ibias_n ibias_p

* BIAS
XMNB nbias ibias_n vss vss sky130_fd_pr__nfet_01v8 W=16 L=3.51 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNBC ibias_n vbnc nbias vss sky130_fd_pr__nfet_01v8 W=7.35 L=1.05 ad=2.1315 as=2.1315 pd=15.28 ps=15.28
XMNF nfold ibias_n vss vss sky130_fd_pr__nfet_01v8 W=16 L=3.51 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNFC pfold vbnc nfold vss sky130_fd_pr__nfet_01v8 W=7.35 L=1.05 ad=2.1315 as=2.1315 pd=15.28 ps=15.28
XMPF pfx pfold vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1.76 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPFC pfold vss pfx vdd sky130_fd_pr__pfet_01v8 W=7.35 L=0.53 ad=2.1315 as=2.1315 pd=15.28 ps=15.28
XMPB pbias ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.76 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPBC ibias_p vss pbias vdd sky130_fd_pr__pfet_01v8 W=7.35 L=0.53 ad=2.1315 as=2.1315 pd=15.28 ps=15.28
XMPC vbnc ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.76 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNC vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 W=0.72 L=2.1 ad=0.2088 as=0.2088 pd=2.02 ps=2.02

* INPUT PAIR
XM1 foldp inp tail vss sky130_fd_pr__nfet_01v8 W=950.36 L=0.54 nf=4 ad=275.604 as=275.604 pd=1901.3 ps=1901.3
XM2 foldn inn tail vss sky130_fd_pr__nfet_01v8 W=950.36 L=0.54 nf=4 ad=275.604 as=275.604 pd=1901.3 ps=1901.3
XM1H foldp vcm tail vss sky130_fd_pr__nfet_01v8 W=90 L=1.8 ad=26.1 as=26.1 pd=180.58 ps=180.58
XM2H foldn vcm tail vss sky130_fd_pr__nfet_01v8 W=90 L=1.8 ad=26.1 as=26.1 pd=180.58 ps=180.58
XMT tail ibias_n vss vss sky130_fd_pr__nfet_01v8 W=640 L=3.51 nf=80 ad=185.6 as=185.6 pd=1280.58 ps=1280.58

* FOLDED CASCODE
XMP3 foldp pfold vdd vdd sky130_fd_pr__pfet_01v8 W=512 L=1.77 nf=64 ad=148.48 as=148.48 pd=1024.58 ps=1024.58
XMP4 foldn pfold vdd vdd sky130_fd_pr__pfet_01v8 W=512 L=1.77 nf=64 ad=148.48 as=148.48 pd=1024.58 ps=1024.58
XMP5 firstn vss foldp vdd sky130_fd_pr__pfet_01v8 W=120.85 L=0.26 ad=35.0465 as=35.0465 pd=242.28 ps=242.28
XMP6 firstp vss foldn vdd sky130_fd_pr__pfet_01v8 W=120.85 L=0.26 ad=35.0465 as=35.0465 pd=242.28 ps=242.28
XMN7 firstn vbnc sinkp vss sky130_fd_pr__nfet_01v8 W=7.35 L=0.88 ad=2.1315 as=2.1315 pd=15.28 ps=15.28
XMN8 firstp vbnc sinkn vss sky130_fd_pr__nfet_01v8 W=7.35 L=0.88 ad=2.1315 as=2.1315 pd=15.28 ps=15.28
XMN9 sinkp ibias_n vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.51 nf=12 ad=27.84 as=27.84 pd=192.58 ps=192.58
XMN10 sinkn ibias_n vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.51 nf=12 ad=27.84 as=27.84 pd=192.58 ps=192.58

* SECOND STAGE
XMN11 outp firstn vss vss sky130_fd_pr__nfet_01v8 W=108.63 L=0.26 ad=31.5027 as=31.5027 pd=217.84 ps=217.84
XMN12 outn firstp vss vss sky130_fd_pr__nfet_01v8 W=108.63 L=0.26 ad=31.5027 as=31.5027 pd=217.84 ps=217.84
XMP13 outp ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=392 L=0.76 nf=49 ad=113.68 as=113.68 pd=784.58 ps=784.58
XMP14 outn ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=392 L=0.76 nf=49 ad=113.68 as=113.68 pd=784.58 ps=784.58

* MILLER COMPENSATION
XRZP firstn zp vss sky130_fd_pr__res_high_po W=2 L=2.77
XRZN firstp zn vss sky130_fd_pr__res_high_po W=2 L=2.77
XCCP zp outp sky130_fd_pr__cap_mim_m3_1 W=65.13 L=65.13
XCCN zn outn sky130_fd_pr__cap_mim_m3_1 W=65.13 L=65.13

* COMMON-MODE FEEDBACK
XCMFB vdd vss sensep sensen vcm foldp foldn ibias_n gauvra_cmfb

* WIRE ESTIMATE
CWP firstn vss 30f
CWN firstp vss 30f

.ends gauvra_ota
