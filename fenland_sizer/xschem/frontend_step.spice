* defaults for a hand run, replaced by sign-off
.param vdd = {{ vdd }} cdet = {{ cdet }}

.control
set num_threads=1
tran {{ tstep }} {{ stop }} 0 {{ coarse }}

* CSA step after {{ charge_fc }} fC, settled {{ settled_us }} us after the charge
meas tran csa_before find v(xdut.csa) at={{ base }}
meas tran csa_settled find v(xdut.csa) at={{ settled }}
meas tran csa_low min v(xdut.csa) from={{ charge }} to={{ settled }}
meas tran csa_high max v(xdut.csa) from={{ charge }} to={{ settled }}

* excursion past the settled step, in the step's direction
let step = csa_settled - csa_before
let beyond = csa_high - csa_settled
if step lt 0
  let beyond = csa_settled - csa_low
end
if beyond lt 0
  let beyond = 0
end
let overshoot_pct = 100*beyond/abs(step)

* out after the clear, before and after the charged cycle
meas tran out_first find v(out) at={{ base }}
meas tran out_next find v(out) at={{ base_next }}
let residue_mv = 1000*abs(out_next - out_first)
print overshoot_pct residue_mv
.endc
