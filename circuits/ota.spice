.subckt gauvra_ota vdd vss inp inn outp outn sensep sensen vcm ibias_n ibias_p

* BIAS
XMNB nbias ibias_n vss vss sky130_fd_pr__nfet_01v8 W=16 L=3.51 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 um mirror minimum
XMNBC ibias_n vbnc nbias vss sky130_fd_pr__nfet_01v8 W=7.35 L=1.05 ad=2.1315 as=2.1315 pd=15.28 ps=15.28 $ shortest length in its BSIM4 bin
XMNF nfold ibias_n vss vss sky130_fd_pr__nfet_01v8 W=16 L=3.51 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold current balance
XMNFC pfold vbnc nfold vss sky130_fd_pr__nfet_01v8 W=7.35 L=1.05 ad=2.1315 as=2.1315 pd=15.28 ps=15.28 $ shortest length in its BSIM4 bin
XMPF pfx pfold vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1.76 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 um mirror minimum
XMPFC pfold vss pfx vdd sky130_fd_pr__pfet_01v8 W=7.35 L=0.53 ad=2.1315 as=2.1315 pd=15.28 ps=15.28 $ shortest length in its BSIM4 bin
XMPB pbias ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.76 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ reference cascode headroom at ff
XMPBC ibias_p vss pbias vdd sky130_fd_pr__pfet_01v8 W=7.35 L=0.53 ad=2.1315 as=2.1315 pd=15.28 ps=15.28 $ reference cascode headroom at ff
XMPC vbnc ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.76 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 um mirror minimum
XMNC vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 W=0.72 L=2.1 ad=0.2088 as=0.2088 pd=2.02 ps=2.02 $ area, with the cascode margins at ff

* INPUT PAIR
XM1 foldp inp tail vss sky130_fd_pr__nfet_01v8 W=950.36 L=0.54 nf=4 ad=275.604 as=275.604 pd=1901.3 ps=1901.3 $ OTA2 phase margin at tt
XM2 foldn inn tail vss sky130_fd_pr__nfet_01v8 W=950.36 L=0.54 nf=4 ad=275.604 as=275.604 pd=1901.3 ps=1901.3 $ OTA2 phase margin at tt
XM1H foldp vcm tail vss sky130_fd_pr__nfet_01v8 W=90 L=1.8 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ start-up helper, W/L 50 carries the tail when the inputs sit low
XM2H foldn vcm tail vss sky130_fd_pr__nfet_01v8 W=90 L=1.8 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ start-up helper, W/L 50 carries the tail when the inputs sit low
XMT tail ibias_n vss vss sky130_fd_pr__nfet_01v8 W=640 L=3.51 nf=80 ad=185.6 as=185.6 pd=1280.58 ps=1280.58 $ fold current balance

* FOLDED CASCODE
XMP3 foldp pfold vdd vdd sky130_fd_pr__pfet_01v8 W=512 L=1.77 nf=64 ad=148.48 as=148.48 pd=1024.58 ps=1024.58 $ fold current balance
XMP4 foldn pfold vdd vdd sky130_fd_pr__pfet_01v8 W=512 L=1.77 nf=64 ad=148.48 as=148.48 pd=1024.58 ps=1024.58 $ fold current balance
XMP5 firstn vss foldp vdd sky130_fd_pr__pfet_01v8 W=120.85 L=0.26 ad=35.0465 as=35.0465 pd=242.28 ps=242.28 $ OTA2 phase margin at tt
XMP6 firstp vss foldn vdd sky130_fd_pr__pfet_01v8 W=120.85 L=0.26 ad=35.0465 as=35.0465 pd=242.28 ps=242.28 $ OTA2 phase margin at tt
XMN7 firstn vbnc sinkp vss sky130_fd_pr__nfet_01v8 W=7.35 L=0.88 ad=2.1315 as=2.1315 pd=15.28 ps=15.28 $ OTA2 phase margin at tt
XMN8 firstp vbnc sinkn vss sky130_fd_pr__nfet_01v8 W=7.35 L=0.88 ad=2.1315 as=2.1315 pd=15.28 ps=15.28 $ OTA2 phase margin at tt
XMN9 sinkp ibias_n vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.51 nf=12 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ fold current balance
XMN10 sinkn ibias_n vss vss sky130_fd_pr__nfet_01v8 W=96 L=3.51 nf=12 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ fold current balance

* SECOND STAGE
XMN11 outp firstn vss vss sky130_fd_pr__nfet_01v8 W=108.63 L=0.26 ad=31.5027 as=31.5027 pd=217.84 ps=217.84 $ OTA2 phase margin at tt
XMN12 outn firstp vss vss sky130_fd_pr__nfet_01v8 W=108.63 L=0.26 ad=31.5027 as=31.5027 pd=217.84 ps=217.84 $ OTA2 phase margin at tt
XMP13 outp ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=392 L=0.76 nf=49 ad=113.68 as=113.68 pd=784.58 ps=784.58 $ OTA2 phase margin at tt
XMP14 outn ibias_p vdd vdd sky130_fd_pr__pfet_01v8 W=392 L=0.76 nf=49 ad=113.68 as=113.68 pd=784.58 ps=784.58 $ OTA2 phase margin at tt

* MILLER COMPENSATION
XRZP firstn zp vss sky130_fd_pr__res_high_po W=2 L=2.77 $ lead resistor, OTA2 phase margin at tt
XRZN firstp zn vss sky130_fd_pr__res_high_po W=2 L=2.77 $ lead resistor, OTA2 phase margin at tt
XCCP zp outp sky130_fd_pr__cap_mim_m3_1 W=65.13 L=65.13 $ Miller capacitor, OTA2 phase margin at tt
XCCN zn outn sky130_fd_pr__cap_mim_m3_1 W=65.13 L=65.13 $ Miller capacitor, OTA2 phase margin at tt

* COMMON-MODE FEEDBACK
XCMFB vdd vss sensep sensen vcm foldp foldn ibias_n gauvra_cmfb

* WIRE ESTIMATE
* Schematic only, until the OTA is drawn and extracted.
CWP firstn vss 30f
CWN firstp vss 30f

.ends gauvra_ota
