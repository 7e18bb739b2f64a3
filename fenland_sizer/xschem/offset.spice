* defaults for a hand run, replaced by sign-off
.param vdd = {{ vdd }} cload = {{ cload }} vref = {{ vref }}
.param step_v = 0 preamble_v = {{ -preamble }} steps = {{ steps }}

.control
set num_threads=1

* Search window of plus and minus {{ window_mv }} mV. Every vector that the loop
* keeps is made before the first analysis, so that it lives in the const plot.
let low = {{ -window }}
let high = {{ window }}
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
  let preamble = {{ -preamble }}
  if middle lt 0
    let preamble = {{ preamble }}
  end
  alterparam step_v = $&middle
  alterparam preamble_v = $&preamble
  reset
  tran {{ at(0.001) }} {{ at(1.6) }} 0 {{ at(0.005) }}

  meas tran vp find v(outp) at={{ at(1.5) }}
  meas tran vn find v(outn) at={{ at(1.5) }}
  let sense = vp - vn
  let drawn = -i(vsentinel)[0]
  if index eq 0
    let first = drawn
  end
  if abs(drawn - first) gt 1e-6*abs(first)
    let faults = faults + 1
    echo offset: step $&index drew a new mismatch sample
  end

  if sense ge {{ decision }}
    let high = middle
  else
    if sense le {{ -decision }}
      let low = middle
    else
      let faults = faults + 1
      echo offset: step $&index at $&middle V gave no decision, sense $&sense V
    end
  end
  let index = index + 1
end

if low le {{ -window }} or high ge {{ window }}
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
