Gauvra response: magnitude at every trim code and input-referred noise density
.include circuits/biquad.spice
.include benches/trim_search.inc
.include benches/nodeset.inc
.option sparse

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

* The trim search has left the chosen code in place at the corner. Noise comes
* first, at that code, and then every code is swept at 27 C and 1.8 V on the
* corner's process, as the search sees them.
.control
set wr_singlescale
set wr_vecnames
op
let cm_error = abs((v(outp) + v(outn)) / 2 - 1.1)
if cm_error > 50m
  echo "output common mode is more than 50 mV from vcm at the corner"
  quit 1
end

* NOISE DENSITY AT THE CORNER
alter vinp acmag=1
alter vinn acmag=0
noise v(outp,outn) vinp dec 20 1k 10meg
setplot previous
wrdata response_noise inoise_spectrum
alter vinp acmag=0.5
alter vinn acmag=0.5

* MAGNITUDE AT EVERY CODE, 27 C AND 1.8 V
alterparam vdd=1.8
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      alterparam guide_trim2=$b2
      alterparam guide_trim1=$b1
      alterparam guide_trim0=$b0
      reset
      option temp=27
      alter et2 gain=$b2
      alter et1 gain=$b1
      alter et0 gain=$b0
      ac dec 50 10k 20meg
      let gain = db(v(outp) - v(outn))
      let level = gain[0] - 3
      let f3 = -1
      meas ac f3 when gain=$&level fall=1
      if f3 < 0
        echo "no -3 dB point at code $b2$b1$b0"
        quit 1
      end
      let f3_mhz = f3 / 1e6
      echo "f3db_mhz_code_$b2$b1$b0 = $&f3_mhz"
      let gain_db = gain
      wrdata response_$b2$b1$b0 gain_db
      destroy
    end
  end
end
.endc
.end
