* defaults for a hand run, replaced by sign-off
.param vdd = {{ vdd }} cdet = {{ cdet }}

.control
set num_threads=1
tran {{ tstep }} {{ stop }} 0 {{ coarse }}

* baseline after each clear, held peak at each clock peak
{% for cycle in cycles %}
meas tran base{{ loop.index }} find v(out) at={{ cycle.base }}
meas tran held{{ loop.index }} find v(out) at={{ cycle.held }}
{% endfor %}

* held peak above the baseline (V) by charge (fC)
compose charge_fc values {{ charges_fc | join(" ") }}
let above = vector({{ cycles | length }})
{% for cycle in cycles %}
let above[{{ loop.index0 }}] = held{{ loop.index }} - base{{ loop.index }}
{% endfor %}

* Shaper peak at {{ gain_fc }} fC, midway between the crossings of a level 1% of
* the pulse below it. ngspice finds no crossing at the peak itself, and a
* pulse that has not fallen by the end of the window fails the measure.
meas tran shaper_before find v(xdut.sh) at={{ gain_base }}
meas tran shaper_peak max v(xdut.sh) from={{ gain_charge }} to={{ fine_end }}
let level = shaper_peak - 0.01*(shaper_peak - shaper_before)
meas tran peak_rise when v(xdut.sh)=level rise=1 from={{ gain_charge }} to={{ fine_end }}
meas tran peak_fall when v(xdut.sh)=level fall=1 from={{ gain_charge }} to={{ fine_end }}

* straight line fitted over every charge
let centred = charge_fc - mean(charge_fc)
let slope = mean(centred*above)/mean(centred*centred)
let line = mean(above) + slope*centred

let gain_mv_fc = 1000*above[{{ gain_index }}]/{{ gain_fc }}
let nonlinearity_pct = 100*vecmax(abs(above - line))/line[{{ cycles | length - 1 }}]
print gain_mv_fc nonlinearity_pct
let peaking_us = 1e6*((peak_rise + peak_fall)/2 - {{ gain_charge }})
print peaking_us
.endc
