Gauvra bandwidth: -3 dB frequency at the trim code chosen for the corner's process
.include circuits/biquad.spice
.include benches/trim_search.inc
.include benches/nodeset.inc

* SUPPLY, COMMON MODE AND TRIM PINS
Vdd vdd 0 DC {vdd}
Vcm vcmsrc 0 DC 1.1
Rcm vcmsrc vcm 1k
Et2 t2src 0 vdd 0 0
Et1 t1src 0 vdd 0 0
Et0 t0src 0 vdd 0 0
Rt2 t2src trim2 1k
Rt1 t1src trim1 1k
Rt0 t0src trim0 1k

* DIFFERENTIAL INPUT, 100 OHM SOURCE
Vinp inp_src vcmsrc DC 0 AC 0.5
Vinn inn_src vcmsrc DC 0 AC 0.5 180
Rsp inp_src inp 100
Rsn inn_src inn 100

* NEXT STAGE
Rlp outp vcm 10k
Rln outn vcm 10k
Clp outp 0 2p
Cln outn 0 2p


XDUT vdd 0 inp inn outp outn vcm trim2 trim1 trim0 gauvra_biquad

* The code holds over supply and temperature, so besides the corner itself the
* band edge is also taken at both ends of the temperature range and both supply
* limits, and the row reads the edge furthest from 2 MHz.
.control
op
let ron1 = 1 / @m.xdut.xcore.xrc.xswitch_c1p_1.msky130_fd_pr__pfet_01v8[gds]
let ron2 = 1 / @m.xdut.xcore.xrc.xswitch_c1p_2.msky130_fd_pr__pfet_01v8[gds]
let ron4 = 1 / @m.xdut.xcore.xrc.xswitch_c1p_4.msky130_fd_pr__pfet_01v8[gds]
echo "ron_unit1_ohm = $&ron1"
echo "ron_unit2_ohm = $&ron2"
echo "ron_unit4_ohm = $&ron4"
ac dec 200 100k 10meg
let gain = db(v(outp) - v(outn))
let level = gain[0] - 3
let f3 = -1
meas ac f3 when gain=$&level fall=1
if f3 < 0
  echo "no -3 dB point at the corner"
  quit 1
end
let f3_mhz = f3 / 1e6
echo "f3db_corner_mhz = $&f3_mhz"
let response = mag(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
wrdata bandwidth.dat response
let error = abs(f3 - 2e6)
set worst_error = "$&error"
set worst_f3 = "$&f3_mhz"
foreach temp_c -40 85
  foreach supply 1.62 1.98
    alterparam vdd=$supply
    reset
    option temp=$temp_c
    alter et2 gain=$trim_b2
    alter et1 gain=$trim_b1
    alter et0 gain=$trim_b0
    op
    let cm_point = (v(outp) + v(outn)) / 2
    if abs(cm_point - 1.1) > 50m
      echo "no working operating point at $temp_c C and $supply V"
      quit 1
    end
    ac dec 200 100k 10meg
    let gain = db(v(outp) - v(outn))
    let level = gain[0] - 3
    let f3 = -1
    meas ac f3 when gain=$&level fall=1
    if f3 < 0
      echo "no -3 dB point at $temp_c C and $supply V"
      quit 1
    end
    let f3_mhz = f3 / 1e6
    echo "band edge at $temp_c C and $supply V: $&f3_mhz MHz"
    let error = abs(f3 - 2e6)
    if error > $worst_error
      set worst_error = "$&error"
      set worst_f3 = "$&f3_mhz"
    end
  end
end
echo "f3db_mhz = $worst_f3"
.endc
.end
