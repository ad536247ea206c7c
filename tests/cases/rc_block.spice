* gauvra_rc block deck

.control
set num_threads=1
setcs kitlib = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
setcs block = "$inputdir/../../circuits/rc.spice"
set corners = ( tt ss )
set temps = ( 27 -40 )
set supplies = ( 1.8 1.62 )
set value_checks = ( 1 0 )
set switch_checks = ( 0 1 )
set banks = ( c1p c1n c2p c2n )
set failures = 0
let omega = 2*pi*1e6

foreach k 1 2
  set corner = $corners[$k]
  set temp = $temps[$k]
  set supply = $supplies[$k]

  * BENCH
  * A failed analysis leaves the last plot in place, so every plot is destroyed
  * before the next run and each run is checked for its own result.
  * Every net of the network is held at 1.1 V by an ideal source, so the AC
  * current into a virtual-ground source is the sum of the admittances that
  * reach it from the driven nets.
  circbyline * gauvra_rc $corner
  circbyline .lib $kitlib $corner
  circbyline .include $block
  circbyline .temp $temp
  circbyline vdd vdd 0 $supply
  circbyline vtrim2 trim2 0 0
  circbyline vtrim1 trim1 0 0
  circbyline vtrim0 trim0 0 0
  circbyline vinp inp 0 dc 1.1 ac 0
  circbyline vinn inn 0 dc 1.1 ac 0
  circbyline vout1p out1p 0 dc 1.1 ac 0
  circbyline vout1n out1n 0 dc 1.1 ac 0
  circbyline voutp outp 0 dc 1.1 ac 0
  circbyline voutn outn 0 dc 1.1 ac 0
  circbyline vvg1p vg1p 0 1.1
  circbyline vvg1n vg1n 0 1.1
  circbyline vvg2p vg2p 0 1.1
  circbyline vvg2n vg2n 0 1.1
  circbyline xrc vdd 0 inp inn vg1p vg1n out1p out1n vg2p vg2n outp outn trim2 trim1 trim0 gauvra_rc
  circbyline .end

  foreach code 7 6 5 4 3 2 1 0
    let bit2 = floor($code/4)
    let bit1 = floor($code/2) - 2*bit2
    let bit0 = $code - 2*floor($code/2)
    let level2 = bit2*$supply
    let level1 = bit1*$supply
    let level0 = bit0*$supply
    alter @vtrim2[dc] = $&level2
    alter @vtrim1[dc] = $&level1
    alter @vtrim0[dc] = $&level0

    * INPUT DRIVE
    alter @vinp[acmag] = 1
    alter @vinn[acmag] = 1
    destroy all
    set fresh = 0
    ac lin 1 1meg 1meg
    if length(frequency) = 1
      set fresh = 1
    end
    if $fresh = 0
      echo FAIL $corner code $code: an AC run gave no result
      set failures = 1
    end
    let value = 1/real(i(vvg1n))
    set r1_p = "$&value"
    let value = 1/real(i(vvg1p))
    set r1_n = "$&value"
    alter @vinp[acmag] = 0
    alter @vinn[acmag] = 0

    * FIRST OUTPUT DRIVE
    alter @vout1p[acmag] = 1
    alter @vout1n[acmag] = 1
    destroy all
    set fresh = 0
    ac lin 1 1meg 1meg
    if length(frequency) = 1
      set fresh = 1
    end
    if $fresh = 0
      echo FAIL $corner code $code: an AC run gave no result
      set failures = 1
    end
    let value = 1/real(i(vvg1n))
    set rq_p = "$&value"
    let value = 1/real(i(vvg1p))
    set rq_n = "$&value"
    let value = 1e12*imag(i(vvg1n))/omega
    set c_c1p = "$&value"
    let value = 1e12*imag(i(vvg1p))/omega
    set c_c1n = "$&value"
    let value = 1/real(i(vvg2n))
    set r2_p = "$&value"
    let value = 1/real(i(vvg2p))
    set r2_n = "$&value"
    alter @vout1p[acmag] = 0
    alter @vout1n[acmag] = 0

    * SECOND OUTPUT DRIVE
    alter @voutp[acmag] = 1
    alter @voutn[acmag] = 1
    destroy all
    set fresh = 0
    ac lin 1 1meg 1meg
    if length(frequency) = 1
      set fresh = 1
    end
    if $fresh = 0
      echo FAIL $corner code $code: an AC run gave no result
      set failures = 1
    end
    let value = 1/real(i(vvg1p))
    set r3_p = "$&value"
    let value = 1/real(i(vvg1n))
    set r3_n = "$&value"
    let value = 1e12*imag(i(vvg2n))/omega
    set c_c2p = "$&value"
    let value = 1e12*imag(i(vvg2p))/omega
    set c_c2n = "$&value"
    alter @voutp[acmag] = 0
    alter @voutn[acmag] = 0

    set c1_$code = $c_c1p
    echo $corner code $code: R1 = $r1_p / $r1_n Ohm, RQ = $rq_p / $rq_n Ohm, R2 = $r2_p / $r2_n Ohm, R3 = $r3_p / $r3_n Ohm
    echo $corner code $code: C1 = $c_c1p / $c_c1n pF, C2 = $c_c2p / $c_c2n pF

    * CHECKS
    if $value_checks[$k] = 1
      let expected = (17 - $code)*1.4239
      let ratio = $c_c1p/expected
      echo $corner code $code: C1 is $&ratio of its drawn $&expected pF
      if abs($r1_p/3900 - 1) > 0.005 | abs($r1_n/3900 - 1) > 0.005
        echo FAIL $corner code $code: R1 is off 3.9 kOhm by more than 0.5%
        set failures = 1
      end
      if abs($rq_p/2843 - 1) > 0.005 | abs($rq_n/2843 - 1) > 0.005
        echo FAIL $corner code $code: RQ is off 2.84 kOhm by more than 0.5%
        set failures = 1
      end
      if abs($r2_p/4000 - 1) > 0.005 | abs($r2_n/4000 - 1) > 0.005 | abs($r3_p/4000 - 1) > 0.005 | abs($r3_n/4000 - 1) > 0.005
        echo FAIL $corner code $code: R2 or R3 is off 4.0 kOhm by more than 0.5%
        set failures = 1
      end
      if abs(ratio - 1) > 0.005
        echo FAIL $corner code $code: C1 is off its drawn value by more than 0.5%
        set failures = 1
      end
      if abs($c_c1n/$c_c1p - 1) > 0.001 | abs($c_c2p/$c_c1p - 1) > 0.001 | abs($c_c2n/$c_c1p - 1) > 0.001
        echo FAIL $corner code $code: the four banks differ by more than 0.1%
        set failures = 1
      end
    end
    if $code < 7
      if $c1_7 >= $c_c1p
        echo FAIL $corner code $code: C1 is not above its code 7 value
        set failures = 1
      end
    end
  end

  * SWITCH ON-RESISTANCE
  * Code 0 closes every PMOS switch. The unit capacitances come from the code
  * steps above (codes 6, 5 and 3 against code 7).
  if $switch_checks[$k] = 1
    alter @vtrim2[dc] = 0
    alter @vtrim1[dc] = 0
    alter @vtrim0[dc] = 0
    destroy all
    set fresh = 0
    op
    if length(v(vdd)) = 1
      set fresh = 1
    end
    if $fresh = 0
      echo FAIL $corner: the switch op run gave no result
      set failures = 1
    end
    foreach bank $banks
      foreach size 1 2 4
        if $size = 1
          let unit = $c1_6 - $c1_7
        end
        if $size = 2
          let unit = $c1_5 - $c1_7
        end
        if $size = 4
          let unit = $c1_3 - $c1_7
        end
        let ron = 1/@m.xrc.xswitch_{$bank}_{$size}.msky130_fd_pr__pfet_01v8[gds]
        let plate = v(xrc.{$bank}_x{$size})
        let product = 1e-3*ron*unit
        echo ss switch $bank unit $size: plate at $&plate V, Ron = $&ron Ohm, unit = $&unit pF, Ron*C = $&product ns
        if product >= 0.5
          echo FAIL ss switch $bank unit $size: Ron*C is 0.5 ns or more
          set failures = 1
        end
        if abs(plate - 1.1) > 0.01
          echo FAIL ss switch $bank unit $size: the plate is not at 1.1 V
          set failures = 1
        end
      end
    end
  end

  remcirc
end

if $failures > 0
  echo rc_block: FAIL
  quit 1
end
echo rc_block: PASS
quit 0
.endc

.end
