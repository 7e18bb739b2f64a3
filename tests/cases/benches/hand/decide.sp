* decide: decision and output levels after a change of decision
* ----------------------------------------------------------------------------
* decide.sp    decision and output levels at one overdrive
* ----------------------------------------------------------------------------

* defaults for a hand run, replaced by sign-off
.param vdd = 1.2 cload = 10f vref = 0.8 overdrive = 0.003

* power-clock, zero at t = 0 and peaking at 0.5 ms, 1.5 ms and 2.5 ms
vpc pc 0 sin({vdd/2} {vdd/2} 1k 0 0 -90)
vvref vref 0 {vref}

* Cycle 0 holds the input at the end of its range opposite to the measured
* decision, cycle 1 at 100 mV on the opposite side of vref, and cycle 2 is
* measured. Every step falls at a clock minimum.
vin inp 0 pwl(0 {overdrive > 0 ? 0 : vdd}
+ 0.999m {overdrive > 0 ? 0 : vdd} 1.001m {vref - 0.1*sgn(overdrive)}
+ 1.999m {vref - 0.1*sgn(overdrive)} 2.001m {vref + overdrive})

xdut pc inp vref outp outn 0 comparator
cp outp 0 {cload}
cn outn 0 {cload}

.tran 1u 2.6m 0 5u

* outputs at the measured peak
.meas tran vp find v(outp) at=2.5m
.meas tran vn find v(outn) at=2.5m
.meas tran sense_v param='sgn(overdrive)*(vp - vn)'
.meas tran high_v  param='(vp + vn)/2 + sgn(overdrive)*(vp - vn)/2'
.meas tran low_v   param='(vp + vn)/2 - sgn(overdrive)*(vp - vn)/2'

* C_S reset before each decision
.meas tran reset_v max v(xdut.s) from=1.98m to=2.02m

.control
set num_threads=1
.endc

.end
