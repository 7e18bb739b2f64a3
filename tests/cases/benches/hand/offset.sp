* offset: input-referred trip point of one mismatch sample
* ----------------------------------------------------------------------------
* offset.sp    trip point by bisection in a fixed window
* ----------------------------------------------------------------------------

* defaults for a hand run, replaced by sign-off
.param vdd = 1.2 cload = 10f vref = 0.8
.param step_v = 0 preamble_v = -0.1 steps = 10

vpc pc 0 sin({vdd/2} {vdd/2} 1k 0 0 -90)
vvref vref 0 {vref}

* cycle 0 is the preamble on the far side, cycle 1 is measured
vin inp 0 pwl(0 {vref+preamble_v} 0.999m {vref+preamble_v} 1.001m {vref+step_v})

xdut pc inp vref outp outn 0 comparator
cp outp 0 {cload}
cn outn 0 {cload}

* Sentinel. A kit device with its own mismatch draw, read at every step, so
* that a new draw between steps fails the measure.
vsentinel sentinel 0 0.6
xsentinel sentinel sentinel 0 0 sg13_hv_nmos w=1u l=1u

* step count, read back by the control block
vsteps steps 0 {steps}

.control
set num_threads=1

* Search window of plus and minus 30 mV. Every vector that the loop keeps
* is made before the first analysis, so that it lives in the const plot.
let low = -0.03
let high = 0.03
let faults = 0
let first = 0
let index = 0
let middle = 0
let preamble = 0
let count = 0
op
let count = v(steps)

while index lt count
  let middle = (low + high)/2
  let preamble = -0.1
  if middle lt 0
    let preamble = 0.1
  end
  alterparam step_v = $&middle
  alterparam preamble_v = $&preamble
  reset
  tran 1u 1.6m 0 5u

  meas tran vp find v(outp) at=1.5m
  meas tran vn find v(outn) at=1.5m
  let sense = vp - vn
  let drawn = -i(vsentinel)[0]
  if index eq 0
    let first = drawn
  end
  if abs(drawn - first) gt 1e-6*abs(first)
    let faults = faults + 1
    echo offset: step $&index drew a new mismatch sample
  end

  if sense ge 0.95
    let high = middle
  else
    if sense le -0.95
      let low = middle
    else
      let faults = faults + 1
      echo offset: step $&index at $&middle V gave no decision, sense $&sense V
    end
  end
  let index = index + 1
end

if low le -0.03 or high ge 0.03
  let faults = faults + 1
  echo offset: the trip point lies outside the window
end
if faults eq 0
  let offset_mv = 1000*(low + high)/2
  print offset_mv
else
  echo offset: no trip point, $&faults faults
end
.endc

.end
