* defaults for a hand run, replaced by sign-off
.param vdd = {{ vdd }} cdet = {{ cdet }} charge = {{ default }} vref = {{ vref }} joined = 1

.control
set num_threads=1

* One run with the comparator's input on ground, so that out is the front
* end's alone, and one with the comparator on out.
foreach on 0 1
  alterparam joined = $on
  reset
  tran {{ tstep }} {{ stop }} 0 {{ coarse }}

* Shaper peak, midway between the crossings of a level 1% of the pulse
* below it. ngspice finds no crossing at the peak itself, and a pulse that
* has not fallen by the end of the window fails the measure.
  meas tran shaper_before find v(xdut.sh) at={{ base }}
  meas tran shaper_peak max v(xdut.sh) from={{ charge }} to={{ fine_end }}
  let level = shaper_peak - 0.01*(shaper_peak - shaper_before)
  meas tran peak_rise when v(xdut.sh)=level rise=1 from={{ charge }} to={{ fine_end }}
  meas tran peak_fall when v(xdut.sh)=level fall=1 from={{ charge }} to={{ fine_end }}
  let peak_at = (peak_rise + peak_fall)/2

* out at the shaper's peak and at the clock peak
  meas tran out_peak find v(out) at=$&peak_at
  meas tran out_held find v(out) at={{ held }}
  let droop_mv = 1000*abs(out_held - out_peak)
  echo hold: comparator on out $on
  print droop_mv
end
.endc
