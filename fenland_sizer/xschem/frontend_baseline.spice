* defaults for a hand run, replaced by sign-off
.param vdd = {{ vdd }} cdet = {{ cdet }}

.control
set num_threads=1
tran {{ tstep }} {{ stop }} 0 {{ coarse }}

* out after the clear, just before the charge phase
meas tran out_v find v(out) at={{ read }}
let baseline_mv = 1000*out_v
print baseline_mv
.endc
