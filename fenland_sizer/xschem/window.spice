* defaults for a hand run, replaced by sign-off
.param vdd = {{ vdd }} cload = {{ cload }} vref = {{ vref }}
.param step_v = 0 trim_v = 0 preamble_v = {{ -preamble }} steps = {{ steps }} centre_v = 0

* centre_v reaches the loops through .csparam and not through a source, which
* would add a node to the circuit whose window is measured.
.csparam centre = {centre_v}

.control
set num_threads=1

* print gives seven digits unless told, a nanovolt on an edge near 3 mV
set numdgt=12

* Both searches span plus and minus {{ span_mv }} mV about centre_v, and {{ steps }} steps
* leave {{ resolution_nv }} nV. Every vector that the loops keep is made before the
* first analysis, so that it lives in the const plot.
let faults = 0
let first = 0
let drawn = 0
let side = 1
let low = 0
let high = 0
let middle = 0
let trim = 0
let preamble = 0
let sense = 0
let index = 0
let runs = 0
let total = 0
let high_edge = 0
let low_edge = 0
op
let total = v(steps) + 2

* High edge (side 1), then low edge (side -1). Runs 0 and 1 of each search
* are its ends, and a search whose ends do not decide is not bisected.
while side ge -1 and faults eq 0
  let low = centre - {{ span }}
  let high = centre + {{ span }}
  let index = 0
  while index lt 2 or (index lt total and faults eq 0)
    let middle = (low + high)/2
    if index eq 0
      let middle = low
    end
    if index eq 1
      let middle = high
    end
    let preamble = {{ -preamble }}
    if middle lt 0
      let preamble = {{ preamble }}
    end

    * $& writes six digits, 10 nV near 3 mV, so trim_v takes the rest
    alterparam step_v = $&middle
    let trim = middle - ($&middle)
    alterparam trim_v = $&trim
    alterparam preamble_v = $&preamble
    reset
    tran {{ at(0.001) }} {{ at(1.6) }} 0 {{ at(0.005) }}

    meas tran vp find v(outp) at={{ at(1.5) }}
    meas tran vn find v(outn) at={{ at(1.5) }}
    let sense = vp - vn
    let drawn = -i(vsentinel)[0]
    if runs eq 0
      let first = drawn
    end
    if abs(drawn - first) gt 1e-6*abs(first)
      let faults = faults + 1
      echo window: run $&runs drew a new mismatch sample
    end

    * ends
    if index eq 0 and sense gt {{ -decision }}
      let faults = faults + 1
      echo window: the end at $&middle V gave no low decision sense $&sense V
    end
    if index eq 1 and sense lt {{ decision }}
      let faults = faults + 1
      echo window: the end at $&middle V gave no high decision sense $&sense V
    end

    * bisection
    if index ge 2 and side eq 1
      if sense ge {{ decision }}
        let high = middle
      else
        let low = middle
      end
    end
    if index ge 2 and side eq -1
      if sense le {{ -decision }}
        let low = middle
      else
        let high = middle
      end
    end
    let index = index + 1
    let runs = runs + 1
  end

  if side eq 1
    let high_edge = (low + high)/2
  else
    let low_edge = (low + high)/2
  end
  let side = side - 2
end

if faults eq 0
  let high_edge_uv = 1e6*high_edge
  let low_edge_uv = 1e6*low_edge
  let window_uv = high_edge_uv - low_edge_uv
  let trip_uv = (high_edge_uv + low_edge_uv)/2
  print high_edge_uv
  print low_edge_uv
  print window_uv
  print trip_uv
else
  echo window: no edges $&faults faults
end
.endc
