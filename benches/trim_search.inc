* Every filter bench includes this ahead of its own control block, so each row
* is judged at the code that the product would use on the corner's process. It
* needs Vdd on the parameter vdd, the trim sources Et2 Et1 Et0 (gain 0 or 1 on
* vdd), an AC differential input and the outputs outp and outn.
.control
set num_threads=1

* SEARCH AT 27 C AND 1.8 V
let vdd_corner = @vdd[dc]
set vdd_corner = "$&vdd_corner"
alterparam vdd=1.8
reset
option temp=27
op
let cm_search = (v(outp) + v(outn)) / 2
echo "trim search: output common mode $&cm_search V at 27 C and 1.8 V"
if abs(cm_search - 1.1) > 50m
  echo "trim search: the operating point is not the working one"
  quit 1
end

* The target sits 0.1% above 2 MHz because the resistors move the band edge by
* +3.1 to +3.3% at -40 C and -3.3 to -3.4% at 85 C, so the code's drift is
* centred on 2 MHz.
set trim_target = 2.002e6
set trim_error = 1e12
set trim_code = -1
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      alterparam guide_trim2=$b2
      alterparam guide_trim1=$b1
      alterparam guide_trim0=$b0
      reset
* reset brings back the corner's temperature, and alterparam keeps vdd
      option temp=27
      alter et2 gain=$b2
      alter et1 gain=$b1
      alter et0 gain=$b0
      ac dec 100 100k 10meg
      let gain = db(v(outp)-v(outn))
      let level = gain[0] - 3
      let f3 = -1
      meas ac f3 when gain=$&level fall=1
      if f3 > 0
        let error = abs(f3 - $trim_target)
        if error < $trim_error
          set trim_error = "$&error"
          let code = 4*$b2 + 2*$b1 + $b0
          set trim_code = "$&code"
          set trim_b2 = $b2
          set trim_b1 = $b1
          set trim_b0 = $b0
        end
      end
      destroy
    end
  end
end
if $trim_code < 0
  echo "trim search found no -3 dB point at any code"
  quit 1
end

* BACK TO THE CORNER WITH THE CHOSEN CODE
* reset brings back the corner's temperature
* The trim guides follow the code, because at ff and -40 C Newton's method
* finds no point at a code other than 0 from the code-0 guides.
alterparam vdd=$vdd_corner
alterparam guide_trim2=$trim_b2
alterparam guide_trim1=$trim_b1
alterparam guide_trim0=$trim_b0
reset
alter et2 gain=$trim_b2
alter et1 gain=$trim_b1
alter et0 gain=$trim_b0
echo "trim_code = $trim_code"
.endc
