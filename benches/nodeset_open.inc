* Operating point guide for a bench around gauvra_biquad_open (instance XDUT). The values come from a
* working operating point at tt, and the nodes that hang from vdd follow it.
* Without them Newton's method fails and ngspice falls back on a transient
* operating point, which can stop short of the real one.
.nodeset v(outp)=1.1 v(outn)=1.1 v(out1p)=1.1 v(out1n)=1.1 v(vg1p)=1.1 v(vg1n)=1.1
+ v(vg2p)=1.1 v(vg2n)=1.1 v(xdut.ibn1)=0.64 v(xdut.ibn2)=0.64 v(xdut.ibp1)={vdd-1.19}
+ v(xdut.ibp2)={vdd-1.19} v(xdut.xbias.ngate)=0.63 v(xdut.xbias.pgate)={vdd-1.17}
+ v(xdut.xbias.degen)=0.056 v(xdut.xota1.firstn)=0.74 v(xdut.xota1.firstp)=0.74
+ v(xdut.xota1.foldn)=1.24 v(xdut.xota1.foldp)=1.24 v(xdut.xota1.nbias)=0.2
+ v(xdut.xota1.nfold)=0.2 v(xdut.xota1.pbias)=1.23 v(xdut.xota1.pfold)={vdd-1.27}
+ v(xdut.xota1.pfx)=1.23 v(xdut.xota1.sinkn)=0.21 v(xdut.xota1.sinkp)=0.21
+ v(xdut.xota1.tail)=0.38 v(xdut.xota1.vbnc)=0.95 v(xdut.xota1.xcmfb.sa1)=0.41
+ v(xdut.xota1.xcmfb.sa2)=0.41 v(xdut.xota1.xcmfb.sb1)=0.41 v(xdut.xota1.xcmfb.sb2)=0.41
+ v(xdut.xota1.zn)=0.74 v(xdut.xota1.zp)=0.74 v(xdut.xota2.firstn)=0.74
+ v(xdut.xota2.firstp)=0.74 v(xdut.xota2.foldn)=1.24 v(xdut.xota2.foldp)=1.24
+ v(xdut.xota2.nbias)=0.2 v(xdut.xota2.nfold)=0.2 v(xdut.xota2.pbias)=1.23
+ v(xdut.xota2.pfold)={vdd-1.27} v(xdut.xota2.pfx)=1.23 v(xdut.xota2.sinkn)=0.21
+ v(xdut.xota2.sinkp)=0.21 v(xdut.xota2.tail)=0.38 v(xdut.xota2.vbnc)=0.95
+ v(xdut.xota2.xcmfb.sa1)=0.41 v(xdut.xota2.xcmfb.sa2)=0.41 v(xdut.xota2.xcmfb.sb1)=0.41
+ v(xdut.xota2.xcmfb.sb2)=0.41 v(xdut.xota2.zn)=0.74 v(xdut.xota2.zp)=0.74
