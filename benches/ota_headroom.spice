Gauvra ota_headroom: vds minus vdsat of every device of both OTAs in the biquad
.include circuits/biquad.spice
.include benches/nodeset.inc

* SUPPLY, COMMON MODE AND TRIM PINS
Vdd vdd 0 DC {vdd}
Vcm vcmsrc 0 DC 1.1
Rcm vcmsrc vcm 1k
Rt2 vdd trim2 1k
Rt1 0 trim1 1k
Rt0 0 trim0 1k

* INPUTS AT VCM, 100 OHM SOURCE
Rsp vcmsrc inp 100
Rsn vcmsrc inn 100

* NEXT STAGE
Rlp outp vcm 10k
Rln outn vcm 10k
Clp outp 0 2p
Cln outn 0 2p

XDUT vdd 0 inp inn outp outn vcm trim2 trim1 trim0 gauvra_biquad

* The trim code does not move the operating point, so the pins hold code 4,
* and the trim guides are set to it. Every device should keep vds above vdsat
* at rest. The listing prints the margin of each device of both OTAs and the
* smallest of them.
.control
alterparam guide_trim2=1
reset
op
set n_vds = ".msky130_fd_pr__nfet_01v8[vds]"
set n_vdsat = ".msky130_fd_pr__nfet_01v8[vdsat]"
set p_vds = ".msky130_fd_pr__pfet_01v8[vds]"
set p_vdsat = ".msky130_fd_pr__pfet_01v8[vdsat]"
set smallest = 1e6
foreach ota xdut.xcore.xota1. xdut.xcore.xota2.
  foreach dev xmnb xmnbc xmnf xmnfc xmnc xm1 xm2 xm1h xm2h xmt xmn7 xmn8 xmn9 xmn10 xmn11 xmn12 xcmfb.xma1 xcmfb.xma2p xcmfb.xma2n xcmfb.xmta1 xcmfb.xmta2 xcmfb.xmb1 xcmfb.xmb2p xcmfb.xmb2n xcmfb.xmtb1 xcmfb.xmtb2
    let margin = (abs(@m.$ota$dev$n_vds) - abs(@m.$ota$dev$n_vdsat)) * 1e3
    echo "$ota$dev vds - vdsat: $&margin mV"
    if margin < $smallest
      set smallest = "$&margin"
    end
  end
  foreach dev xmpf xmpfc xmpb xmpbc xmpc xmp3 xmp4 xmp5 xmp6 xmp13 xmp14
    let margin = (abs(@m.$ota$dev$p_vds) - abs(@m.$ota$dev$p_vdsat)) * 1e3
    echo "$ota$dev vds - vdsat: $&margin mV"
    if margin < $smallest
      set smallest = "$&margin"
    end
  end
end
echo "min_headroom_mv = $smallest"
.endc
.end
