* defaults for a hand run, replaced by sign-off
.param vdd = {{ vdd }} cdet = {{ cdet }}

.control
set num_threads=1
tran {{ tstep }} {{ stop }} 0 {{ coarse }}

* ib is fed from vdd, so the current of vvdd holds the bias current too.
let supply = -v(vdd)*i(vvdd)
meas tran supply_w avg supply from={{ window }} to={{ stop }}
let uw = 1e6*supply_w
print uw
.endc
