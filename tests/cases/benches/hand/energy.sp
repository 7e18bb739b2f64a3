* energy: energy per conversion drawn from the power-clock
* ----------------------------------------------------------------------------
* energy.sp    energy per conversion and recovered share
* ----------------------------------------------------------------------------

* defaults for a hand run, replaced by sign-off
.param vdd = 1.2 cload = 10f vref = 0.8

vpc pc 0 sin({vdd/2} {vdd/2} 1k 0 0 -90)
vvref vref 0 {vref}

* Cycles 0 to 5 alternate between vref + 3 mV and vref - 3 mV, cycles 6 to
* 10 hold vref + 3 mV and cycles 11 to 16 hold vref - 3 mV. Steps fall at
* clock minima.
vin inp 0 pwl(0 {vref+0.003}
+ 0.999m {vref+0.003}  1.001m {vref-0.003}  1.999m {vref-0.003}  2.001m {vref+0.003}
+ 2.999m {vref+0.003}  3.001m {vref-0.003}  3.999m {vref-0.003}  4.001m {vref+0.003}
+ 4.999m {vref+0.003}  5.001m {vref-0.003}  5.999m {vref-0.003}  6.001m {vref+0.003}
+ 10.999m {vref+0.003} 11.001m {vref-0.003})

xdut pc inp vref outp outn 0 comparator
cp outp 0 {cload}
cn outn 0 {cload}

* Trapezoidal integration rings in the clock's current and inflates the
* drawn part of the power, so Gear is used.
.option method=gear

.control
set num_threads=1
tran 1u 17m 0 5u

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
  let start = $k*1e-3
  let stop = start + 1e-3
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
  if step gt 0.02*abs(net[$k]) and step gt 0.5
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

.end
