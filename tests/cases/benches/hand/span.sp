* span: decision and output levels with the input at an end of its range
* ----------------------------------------------------------------------------
* span.sp    output levels at the ends of the input range
* ----------------------------------------------------------------------------

* defaults for a hand run, replaced by sign-off
* end is 0 for an input at 0 V and 1 for an input at vdd
.param vdd = 1.2 cload = 10f vref = 0.8 end = 1

vpc pc 0 sin({vdd/2} {vdd/2} 1k 0 0 -90)
vvref vref 0 {vref}

* Cycle 0 holds the input at the other end of the range, cycle 1 at 100 mV
* on the other side of vref, and cycle 2 is measured.
vin inp 0 pwl(0 {vdd*(1 - end)}
+ 0.999m {vdd*(1 - end)} 1.001m {vref + 0.1*(1 - 2*end)}
+ 1.999m {vref + 0.1*(1 - 2*end)} 2.001m {vdd*end})

xdut pc inp vref outp outn 0 comparator
cp outp 0 {cload}
cn outn 0 {cload}

.tran 1u 2.6m 0 5u

* outputs at the measured peak, where outp is selected when end is 1
.meas tran vp find v(outp) at=2.5m
.meas tran vn find v(outn) at=2.5m
.meas tran sense_v param='(2*end - 1)*(vp - vn)'
.meas tran high_v  param='(vp + vn)/2 + (2*end - 1)*(vp - vn)/2'
.meas tran low_v   param='(vp + vn)/2 - (2*end - 1)*(vp - vn)/2'

.control
set num_threads=1
.endc

.end
