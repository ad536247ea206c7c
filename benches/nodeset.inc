* Operating point guide for a bench around gauvra_biquad (instance XDUT). The values come from a
* working operating point at tt, and the nodes that hang from vdd follow it.
* Without them Newton's method fails and ngspice falls back on a transient
* operating point, which can stop short of the real one.
.nodeset v(outp)=1.1 v(outn)=1.1 v(xdut.out1p)=1.1 v(xdut.out1n)=1.1 v(xdut.vg1p)=1.1
+ v(xdut.vg1n)=1.1 v(xdut.vg2p)=1.1 v(xdut.vg2n)=1.1 v(xdut.xcore.ibn1)=0.64
+ v(xdut.xcore.ibn2)=0.64 v(xdut.xcore.ibp1)={vdd-1.19} v(xdut.xcore.ibp2)={vdd-1.19}
+ v(xdut.xcore.xbias.ngate)=0.63 v(xdut.xcore.xbias.pgate)={vdd-1.17}
+ v(xdut.xcore.xbias.degen)=0.056 v(xdut.xcore.xota1.firstn)=0.74
+ v(xdut.xcore.xota1.firstp)=0.74 v(xdut.xcore.xota1.foldn)=1.24
+ v(xdut.xcore.xota1.foldp)=1.24 v(xdut.xcore.xota1.nbias)=0.2
+ v(xdut.xcore.xota1.nfold)=0.2 v(xdut.xcore.xota1.pbias)=1.23
+ v(xdut.xcore.xota1.pfold)={vdd-1.27} v(xdut.xcore.xota1.pfx)=1.23
+ v(xdut.xcore.xota1.sinkn)=0.21 v(xdut.xcore.xota1.sinkp)=0.21
+ v(xdut.xcore.xota1.tail)=0.38 v(xdut.xcore.xota1.vbnc)=0.95
+ v(xdut.xcore.xota1.xcmfb.sa1)=0.41 v(xdut.xcore.xota1.xcmfb.sa2)=0.41
+ v(xdut.xcore.xota1.xcmfb.sb1)=0.41 v(xdut.xcore.xota1.xcmfb.sb2)=0.41
+ v(xdut.xcore.xota1.zn)=0.74 v(xdut.xcore.xota1.zp)=0.74 v(xdut.xcore.xota2.firstn)=0.74
+ v(xdut.xcore.xota2.firstp)=0.74 v(xdut.xcore.xota2.foldn)=1.24
+ v(xdut.xcore.xota2.foldp)=1.24 v(xdut.xcore.xota2.nbias)=0.2
+ v(xdut.xcore.xota2.nfold)=0.2 v(xdut.xcore.xota2.pbias)=1.23
+ v(xdut.xcore.xota2.pfold)={vdd-1.27} v(xdut.xcore.xota2.pfx)=1.23
+ v(xdut.xcore.xota2.sinkn)=0.21 v(xdut.xcore.xota2.sinkp)=0.21
+ v(xdut.xcore.xota2.tail)=0.38 v(xdut.xcore.xota2.vbnc)=0.95
+ v(xdut.xcore.xota2.xcmfb.sa1)=0.41 v(xdut.xcore.xota2.xcmfb.sa2)=0.41
+ v(xdut.xcore.xota2.xcmfb.sb1)=0.41 v(xdut.xcore.xota2.xcmfb.sb2)=0.41
+ v(xdut.xcore.xota2.zn)=0.74 v(xdut.xcore.xota2.zp)=0.74
