* flip: a decision of each sign after the other, read at every peak
* ----------------------------------------------------------------------------
* flip.sp    decisions at plus and minus 3 mV in turn
* ----------------------------------------------------------------------------

* defaults for a hand run, replaced by the study script
.param vdd = 1.2 cload = 10f vref = 1.0 overdrive = 0.003

vpc pc 0 sin({vdd/2} {vdd/2} 1k 0 0 -90)
vvref vref 0 {vref}

* Cycles 0 to 5 alternate between vref + overdrive and vref - overdrive,
* stepping at the clock minima, so each of cycles 1 to 5 is read one
* cycle after a decision of the other sign.
vin inp 0 pwl(0 {vref+overdrive}
+ 0.999m {vref+overdrive} 1.001m {vref-overdrive} 1.999m {vref-overdrive} 2.001m {vref+overdrive}
+ 2.999m {vref+overdrive} 3.001m {vref-overdrive} 3.999m {vref-overdrive} 4.001m {vref+overdrive}
+ 4.999m {vref+overdrive} 5.001m {vref-overdrive})

xdut pc inp vref outp outn 0 comparator
cp outp 0 {cload}
cn outn 0 {cload}

.control
set num_threads=1
tran 1u 5.6m 0 5u

* sense of cycle k is positive when the output that its input selects leads
let sense_v = 10
let high_v = 10
let low_v = -10
let wrong = 0
foreach k 1 2 3 4 5
  let peak = $k*1e-3 + 0.5e-3
  let sign = 1 - 2*($k % 2)
  meas tran vp find v(outp) at=$&peak
  meas tran vn find v(outn) at=$&peak
  let sense = sign*(vp - vn)
  let high = (vp + vn)/2 + sign*(vp - vn)/2
  let low = (vp + vn)/2 - sign*(vp - vn)/2
  if sense lt 0.95
    let wrong = wrong + 1
  end
  if sense lt sense_v
    let sense_v = sense
  end
  if high lt high_v
    let high_v = high
  end
  if low gt low_v
    let low_v = low
  end
end
print sense_v
print high_v
print low_v
print wrong
.endc

.end
