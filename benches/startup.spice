Gauvra startup: bias settling after a supply ramp, with vcm arriving last
.include circuits/biquad.spice

* SUPPLY RAMP FROM 1 US, VCM AND INPUTS 2 US AFTER IT
.param vcm_start = {1u + ramp + 2u}
Vdd vdd 0 DC {vdd} PWL(0 0 1u 0 {1u + ramp} {vdd})
Vcm vcmsrc 0 DC 1.1 PWL(0 0 {vcm_start} 0 {vcm_start + 1u} 1.1)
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

* The ramp time reaches the control block through this source.
Vramp ramp_value 0 DC {ramp}
Rramp ramp_value 0 1meg

* The trim code does not move the bias, so the pins hold code 4. A 20 ns
* maximum step keeps the 1 ms ramp to seconds.
.control
let ramp_end = 1u + @vramp[dc]
let stop = ramp_end + 25u
let window = ramp_end + 20u
set stop_time = "$&stop"
set window_start = "$&window"
save v(outp) v(outn) @m.xdut.xcore.xbias.xp_out1.msky130_fd_pr__pfet_01v8[id]
tran 20n $stop_time 0 20n
let ibias = abs(@m.xdut.xcore.xbias.xp_out1.msky130_fd_pr__pfet_01v8[id])
let vcmout = (v(outp) + v(outn)) / 2
let vdiff = v(outp) - v(outn)
meas tran cm_end avg vcmout from=$window_start to=$stop_time
meas tran diff_end avg vdiff from=$window_start to=$stop_time
echo "out_cm_v = $&cm_end"
set wr_singlescale
set wr_vecnames
wrdata startup.dat ibias
.endc
.end
