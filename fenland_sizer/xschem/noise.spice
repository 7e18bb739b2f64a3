* defaults for a hand run, replaced by sign-off
.param vdd = {{ vdd }} cload = {{ cload }} vref = {{ vref }}

* Set by the control block: the bias of the .noise, the read instant of the
* weight search and the input kick of each of its runs
.param probe_v = {{ probe }}
.param pc_dc = 0 s_dc = 0 common_dc = 0 in_dc = 0 hold_ohm = {{ open_ohm }}
.param read_at = {{ at(0.26) }} kick_from = {{ at(0.02) }} kick_to = {{ at(0.03) }} kick_v = 0

.control
set num_threads=1

* Every vector that the runs keep is made before the first analysis, so that
* it lives in the const plot.
let read = 0
let sample = vector({{ pulses + 2 }})
let weight = vector({{ pulses }})
let place = vector({{ pulses }})
let index = 0
let kick_start = 0
let kick_stop = 0
let instant = 0
let kick_level = 0
let centroid = 0
let coverage = 0
let level_pc = 0
let level_s = 0
let level_common = 0
let level_in = 0
let stop = 0

* 1. The read instant: the latch nodes {{ read_mv }} mV apart in the measured cycle
tran {{ at(0.0001) }} {{ at(2.5) }} 0 {{ at(0.005) }}
let split = abs(v(xdut.dn) - v(xdut.dp))
meas tran read_t when split={{ read_v }} rise=1 from={{ at(2) }}
let read = read_t - {{ start }}
alterparam read_at = $&read
let stop = {{ start }} + read + {{ after }}

* 2. The decision's weight on the input. Each run adds one kick to the
* measured cycle and reads the latch nodes at the read instant: run 0 none,
* run 1 a step of {{ step_uv }} uV from the clock minimum, and the others a
* pulse of {{ pulse_mv }} mV and {{ width_us }} us, tiling the {{ window_us }} us before the read
* instant. Breakpoints every {{ comb_us }} us from {{ lead_us }} us before that window to the
* read instant give every run the same time steps up to its kick.
while index lt {{ pulses + 2 }}
  let kick_start = {{ settle }}
  let kick_stop = read
  let kick_level = 0
  if index eq 1
    let kick_level = {{ step_v }}
  end
  if index gt 1
    let kick_start = read - {{ window }} + (index - 2)*{{ width }}
    let kick_stop = kick_start + {{ width }}
    let kick_level = {{ pulse_v }}
  end
  alterparam kick_from = $&kick_start
  alterparam kick_to = $&kick_stop
  alterparam kick_v = $&kick_level
  reset
  tran {{ at(0.0001) }} $&stop 0 {{ at(0.005) }}
  let instant = {{ start }} + read
  let apart = v(xdut.dn) - v(xdut.dp)
  meas tran latch find apart at=$&instant
  let sample[index] = latch
  let index = index + 1
end

* weight of each pulse per second, as a share of the gain at DC
let index = 0
while index lt {{ pulses }}
  let weight[index] = (sample[index + 2] - sample[0])/(sample[1] - sample[0])*{{ step_v }}/({{ pulse_v }}*{{ width }})
  let place[index] = -{{ window }} + (index + 0.5)*{{ width }}
  let kick_start = place[index]
  let kick_level = weight[index]
  echo weight $&index $&kick_start $&kick_level
  let index = index + 1
end
let coverage = mean(weight)*{{ pulses }}*{{ width }}
let centroid = mean(weight*place)/mean(weight)
echo coverage $&coverage centroid $&centroid

* 3. The bias at the centroid of the weight, from the run without a kick
alterparam kick_v = 0
reset
tran {{ at(0.0001) }} $&stop 0 {{ at(0.005) }}
let instant = {{ start }} + read + centroid
meas tran bias_pc find v(pc) at=$&instant
meas tran bias_s find v(xdut.s) at=$&instant
meas tran bias_dn find v(xdut.dn) at=$&instant
meas tran bias_dp find v(xdut.dp) at=$&instant
meas tran bias_in find v(vref) at=$&instant
let level_pc = bias_pc
let level_s = bias_s
let level_common = (bias_dn + bias_dp)/2
let level_in = bias_in

* 4. .noise on that bias: the clock at its level, S held by vhold, each
* latch node fed from the common level through {{ choke_h }} H, the input at vref
alterparam pc_dc = $&level_pc
alterparam s_dc = $&level_s
alterparam common_dc = $&level_common
alterparam in_dc = $&level_in
alterparam hold_ohm = {{ hold_ohm }}
reset
op
print v(pc) v(xdut.s) v(xdut.dn) v(xdut.dp) v(inp)
noise v(xdut.dn, xdut.dp) vin dec {{ per_decade }} {{ f_start }} {{ f_stop }} 1
setplot previous
set filetype=ascii
write {{ raw }}
.endc
