* The random sources repeat at a fixed seed.
.option seed = {{ seed }}

* defaults for a hand run, replaced by the count check
.param vdd = {{ vdd }} cload = {{ cload }} vref = {{ vref }}
.param probe_v = 1m noise_v = 0 noise_step = 2u trnoise_v = 0

.control
set num_threads=1
let index = {{ warm }}
let instant = 0
let sense = 0
let wrong = 0
let undecided = 0
let decisions = {{ decisions }}
tran {{ at(0.001) }} {{ at(warm + decisions - 0.4) }} 0 {{ at(0.005) }}

* Cycles 0 to {{ warm - 1 }} settle the cell, and every later cycle is read at its peak.
* Even cycles should select outp, odd ones outn.
while index lt {{ warm + decisions }}
  let instant = (index + 0.5)*{{ period }}
  meas tran vp find v(outp) at=$&instant
  meas tran vn find v(outn) at=$&instant
  let sense = (vp - vn)*(1 - 2*(index - 2*floor(index/2)))
  if sense le -{{ decision }}
    let wrong = wrong + 1
  else
    if sense lt {{ decision }}
      let undecided = undecided + 1
    end
  end
  let index = index + 1
end
print decisions wrong undecided
.endc
