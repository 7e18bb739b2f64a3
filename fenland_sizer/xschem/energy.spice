* defaults for a hand run, replaced by sign-off
.param vdd = {{ vdd }} cload = {{ cload }} vref = {{ vref }}

* Trapezoidal integration rings in the clock's current and inflates the
* drawn part of the power, so Gear is used.
.option method=gear

.control
set num_threads=1
tran {{ at(0.001) }} {{ at(17) }} 0 {{ at(0.005) }}

* delivered power: the branch current of vpc is negative while it delivers
let power = -v(pc)*i(vpc)
let drawn = (power + abs(power))/2

* Energy of a cycle is read off the running integral at its two ends. The
* integ measure over a window read one held cycle 1 fJ low at fs 0 C, where
* the running integral repeats to 0.1 aJ.
let running = integ(power)
let running_drawn = integ(drawn)

* Each measured cycle is compared with the cycle two before it, which has
* the same input. Cycles 4 and 5 alternate, 10 and 15 are held.
let net = vector(16)
let charged = vector(16)
foreach k 2 3 4 5 8 10 13 15
  let start = $k*{{ period }}
  let stop = start + {{ period }}
  meas tran e_start find running at=$&start
  meas tran e_stop find running at=$&stop
  meas tran d_start find running_drawn at=$&start
  meas tran d_stop find running_drawn at=$&stop
  let net[$k] = (e_stop - e_start)*1e15
  let charged[$k] = (d_stop - d_start)*1e15
end

let unsettled = 0
let net_fj = net[4]
let recovered_ratio = (charged[4] - net[4])/charged[4]
let charged_fj = charged[4]
foreach k 4 5 10 15
  let before = $k - 2
  let step = abs(net[$k] - net[$&before])
  if step gt {{ settle_share }}*abs(net[$k]) and step gt {{ settle_fj }}
    let unsettled = unsettled + 1
    echo energy: cycle $k is not settled
  end
  if net[$k] gt net_fj
    let net_fj = net[$k]
  end
  if charged[$k] gt charged_fj
    let charged_fj = charged[$k]
  end
  let ratio = (charged[$k] - net[$k])/charged[$k]
  if ratio lt recovered_ratio
    let recovered_ratio = ratio
  end
end

if unsettled eq 0
  print net_fj
  print recovered_ratio
  print charged_fj
else
  echo energy: a measured cycle is not settled, so no figure is given
end
.endc
