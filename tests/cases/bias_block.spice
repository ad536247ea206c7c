* gauvra_bias block deck

.control
set num_threads=1
setcs kitlib = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
setcs block = "$inputdir/../../circuits/bias.spice"
set corners = ( tt ss ff )
set temps = ( 27 -40 85 )
set supplies = ( 1.8 1.62 1.98 )
set ramps = ( 1e-6 30e-6 1e-3 )
set outputs = ( n1 n2 p1 p2 )
set failures = 0

foreach k 1 2 3
  set corner = $corners[$k]
  set temp = $temps[$k]
  set supply = $supplies[$k]

  * BENCH
  * The op run starts from the zero-current state (NMOS gates low, PMOS gates at
  * the supply). Note that ngspice's op leaves that state even with the start-up
  * branch removed, because leakage makes it no exact DC solution. The ramps from
  * all nodes at 0 (uic) are therefore the check that catches a dead start-up.
  * A failed analysis leaves the last plot in place, so each run is checked for
  * its own result and every plot is destroyed after use.
  * Gear integration is used because trapezoidal steps at 20 ns leave a slow 3%
  * error in ibias_p at sf -40 C that reads as a settling tail.
  circbyline * gauvra_bias $corner
  circbyline .lib $kitlib $corner
  circbyline .include $block
  circbyline .temp $temp
  circbyline .option method=gear
  circbyline vdd vdd 0 dc $supply pwl(0 0 1e-6 $supply)
  circbyline xbias vdd 0 ibias_n1 ibias_p1 ibias_n2 ibias_p2 gauvra_bias
  circbyline vsense_n1 ibias_n1 load_n1 0
  circbyline vsense_n2 ibias_n2 load_n2 0
  circbyline xload_n1 load_n1 load_n1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
  circbyline xload_n2 load_n2 load_n2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
  circbyline vsense_p1 load_p1 ibias_p1 0
  circbyline vsense_p2 load_p2 ibias_p2 0
  circbyline xload_p1 load_p1 load_p1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
  circbyline xload_p2 load_p2 load_p2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
  circbyline .nodeset v(xbias.ngate)=0 v(xbias.degen)=0 v(xbias.start)=0 v(xbias.pgate)=$supply
  circbyline .nodeset v(ibias_n1)=0 v(ibias_n2)=0 v(load_n1)=0 v(load_n2)=0
  circbyline .nodeset v(ibias_p1)=$supply v(ibias_p2)=$supply v(load_p1)=$supply v(load_p2)=$supply
  circbyline .ic v(xbias.ngate)=0 v(xbias.degen)=0 v(xbias.start)=0 v(xbias.pgate)=0
  circbyline .ic v(ibias_n1)=0 v(ibias_n2)=0 v(load_n1)=0 v(load_n2)=0
  circbyline .ic v(ibias_p1)=0 v(ibias_p2)=0 v(load_p1)=0 v(load_p2)=0
  circbyline .end

  * ZERO-CURRENT START
  set fresh = 0
  op
  if length(v(vdd)) = 1
    set fresh = 1
  end
  if $fresh = 0
    echo FAIL $corner: the op run gave no result
    set failures = 1
  end
  let op_n1 = 1e6*i(vsense_n1)
  let op_n2 = 1e6*i(vsense_n2)
  let op_p1 = 1e6*i(vsense_p1)
  let op_p2 = 1e6*i(vsense_p2)
  echo $corner op from zero-current nodeset: ibias_n1 = $&op_n1 uA, ibias_n2 = $&op_n2 uA, ibias_p1 = $&op_p1 uA, ibias_p2 = $&op_p2 uA
  foreach out $outputs
    let current = op_{$out}
    if current < 5
      echo FAIL $corner: op keeps ibias_$out near zero
      set failures = 1
    end
  end

  * OUTPUT HEADROOM
  let margin_n1 = @m.xbias.xp_out1.msky130_fd_pr__pfet_01v8[vds] - @m.xbias.xp_out1.msky130_fd_pr__pfet_01v8[vdsat]
  let margin_n2 = @m.xbias.xp_out2.msky130_fd_pr__pfet_01v8[vds] - @m.xbias.xp_out2.msky130_fd_pr__pfet_01v8[vdsat]
  let margin_p1 = @m.xbias.xn_out1.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xn_out1.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_p2 = @m.xbias.xn_out2.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xn_out2.msky130_fd_pr__nfet_01v8[vdsat]
  let vout_n = v(ibias_n1)
  let vout_p = v(ibias_p1)
  echo $corner output nodes: ibias_n1 at $&vout_n V, ibias_p1 at $&vout_p V
  echo $corner vds - vdsat: xp_out1 $&margin_n1 V, xp_out2 $&margin_n2 V, xn_out1 $&margin_p1 V, xn_out2 $&margin_p2 V
  foreach out $outputs
    let margin = margin_{$out}
    if margin < 0.05
      echo FAIL $corner: the ibias_$out output is within 50 mV of vdsat
      set failures = 1
    end
  end

  * SUPPLY RAMPS
  foreach ramp $ramps
    alter @vdd[pwl] = [ 0 0 $ramp $supply ]
    let stop = $ramp + 30e-6
    save vsense_n1#branch vsense_n2#branch vsense_p1#branch vsense_p2#branch
    save @m.xbias.xp_start.msky130_fd_pr__pfet_01v8[id] @m.xbias.xn_start_inject.msky130_fd_pr__nfet_01v8[id]
    set fresh = 0
    tran 20n $&stop 0 20n uic
    if length(time) > 1000
      set fresh = 1
    end
    if $fresh = 0
      echo FAIL $corner ramp $ramp: the transient gave no result
      set failures = 1
    end
    let last = length(time) - 1
    let settle_worst = 0
    foreach out $outputs
      let wave = 1e6*i(vsense_{$out})
      let final_{$out} = wave[last]
      let error = abs(wave/final_{$out} - 1)
      let crossing = -1
      meas tran crossing when error=0.02 cross=last
      let current = final_{$out}
      if current < 5
        echo FAIL $corner ramp $ramp: ibias_$out stays near zero
        set failures = 1
      end
      if crossing < 0
        echo FAIL $corner ramp $ramp: ibias_$out never comes within 2%
        set failures = 1
      end
      let settle = 1e6*(crossing - $ramp)
      if settle > settle_worst
        let settle_worst = settle
      end
    end
    let pull = abs(@m.xbias.xp_start.msky130_fd_pr__pfet_01v8[id])
    let inject = abs(@m.xbias.xn_start_inject.msky130_fd_pr__nfet_01v8[id])
    let startup = 1e6*(pull[last] + inject[last])
    let disturb = 100e6*inject[last]/final_n1
    echo $corner ramp $ramp s: ibias_n1 = $&final_n1 uA, ibias_n2 = $&final_n2 uA, ibias_p1 = $&final_p1 uA, ibias_p2 = $&final_p2 uA
    let shift = 10*final_n1 - 100
    echo $corner ramp $ramp s: ibias_n1 is $&shift % from 10 uA
    echo $corner ramp $ramp s: startup_branch = $&startup uA, injection = $&disturb % of ibias_n1, settle_after_ramp = $&settle_worst us
    if startup > 1
      echo FAIL $corner ramp $ramp: start-up branch draws 1 uA or more
      set failures = 1
    end
    if disturb > 0.5
      echo FAIL $corner ramp $ramp: start-up injects 0.5% or more
      set failures = 1
    end
    if settle_worst > 5
      echo FAIL $corner ramp $ramp: settling takes more than 5 us
      set failures = 1
    end
    destroy all
  end

  remcirc
end

if $failures > 0
  echo bias_block: FAIL
  quit 1
end
echo bias_block: PASS
quit 0
.endc

.end
