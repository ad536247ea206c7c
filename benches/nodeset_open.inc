* Operating point guide for a bench around gauvra_biquad_open (instance XDUT), from
* the working point at tt, 27 C and 1.8 V. Nodes that hang from vdd follow it.
* The DDA nets inside the OTA are left out, because the extracted OTA renames
* them (xcmfb_sa1). ngspice only warns about a guide on a missing net.
.nodeset v(outp)=1.1 v(outn)=1.1 v(out1p)=1.1 v(out1n)=1.1
+ v(vg1p)=1.1 v(vg1n)=1.1 v(vg2p)=1.1 v(vg2n)=1.1

* BIAS
.nodeset v(xdut.ibn1)=0.67 v(xdut.ibn2)=0.67
+ v(xdut.ibp1)={vdd-1.1} v(xdut.ibp2)={vdd-1.1}
+ v(xdut.xbias.ngate)=0.63 v(xdut.xbias.pgate)={vdd-1.13}
+ v(xdut.xbias.degen)=0.056

* OTA1
.nodeset v(xdut.xota1.tail)=0.44 v(xdut.xota1.foldp)=1.10 v(xdut.xota1.foldn)=1.10
+ v(xdut.xota1.firstn)=0.71 v(xdut.xota1.firstp)=0.71
+ v(xdut.xota1.zn)=0.71 v(xdut.xota1.zp)=0.71
+ v(xdut.xota1.sinkn)=0.22 v(xdut.xota1.sinkp)=0.22
+ v(xdut.xota1.nbias)=0.29 v(xdut.xota1.nfold)=0.29 v(xdut.xota1.vbnc)=1.02
+ v(xdut.xota1.pbias)=1.24 v(xdut.xota1.pfx)=1.23 v(xdut.xota1.pfold)={vdd-1.12}

* OTA2
.nodeset v(xdut.xota2.tail)=0.44 v(xdut.xota2.foldp)=1.10 v(xdut.xota2.foldn)=1.10
+ v(xdut.xota2.firstn)=0.71 v(xdut.xota2.firstp)=0.71
+ v(xdut.xota2.zn)=0.71 v(xdut.xota2.zp)=0.71
+ v(xdut.xota2.sinkn)=0.22 v(xdut.xota2.sinkp)=0.22
+ v(xdut.xota2.nbias)=0.29 v(xdut.xota2.nfold)=0.29 v(xdut.xota2.vbnc)=1.02
+ v(xdut.xota2.pbias)=1.24 v(xdut.xota2.pfx)=1.23 v(xdut.xota2.pfold)={vdd-1.12}

* TRIM NETWORK
* Without these, Newton's method fails at -40 C on the fast process. The guide
* must hold the code that the pins carry, so a control block that changes the
* code sets guide_trim2..0 with alterparam before its reset.
.param guide_trim2=0 guide_trim1=0 guide_trim0=0
.nodeset v(xdut.xrc.trim2_b)={vdd*(1-guide_trim2)} v(xdut.xrc.gate2)={vdd*guide_trim2}
+ v(xdut.xrc.trim1_b)={vdd*(1-guide_trim1)} v(xdut.xrc.gate1)={vdd*guide_trim1}
+ v(xdut.xrc.trim0_b)={vdd*(1-guide_trim0)} v(xdut.xrc.gate0)={vdd*guide_trim0}
+ v(xdut.xrc.c1p_x4)={1.1*(1-guide_trim2)} v(xdut.xrc.c1n_x4)={1.1*(1-guide_trim2)}
+ v(xdut.xrc.c2p_x4)={1.1*(1-guide_trim2)} v(xdut.xrc.c2n_x4)={1.1*(1-guide_trim2)}
+ v(xdut.xrc.c1p_x2)={1.1*(1-guide_trim1)} v(xdut.xrc.c1n_x2)={1.1*(1-guide_trim1)}
+ v(xdut.xrc.c2p_x2)={1.1*(1-guide_trim1)} v(xdut.xrc.c2n_x2)={1.1*(1-guide_trim1)}
+ v(xdut.xrc.c1p_x1)={1.1*(1-guide_trim0)} v(xdut.xrc.c1n_x1)={1.1*(1-guide_trim0)}
+ v(xdut.xrc.c2p_x1)={1.1*(1-guide_trim0)} v(xdut.xrc.c2n_x1)={1.1*(1-guide_trim0)}
