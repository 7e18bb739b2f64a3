* buffer_levels: buffer inputs at the peak of a measured cycle
* ----------------------------------------------------------------------------
* buffer_levels.sp    bp and bn of a buffer probe at the clock peak
* ----------------------------------------------------------------------------

* defaults for a hand run, replaced by the study script
.param vdd = 1.2 cload = 10f vref = 1.0 overdrive = 0.003

* the input sequence of the decide bench
vpc pc 0 sin({vdd/2} {vdd/2} 1k 0 0 -90)
vvref vref 0 {vref}
vin inp 0 pwl(0 {overdrive > 0 ? 0 : vdd}
+ 0.999m {overdrive > 0 ? 0 : vdd} 1.001m {vref - 0.1*sgn(overdrive)}
+ 1.999m {vref - 0.1*sgn(overdrive)} 2.001m {vref + overdrive})

xdut pc inp vref outp outn 0 comparator
cp outp 0 {cload}
cn outn 0 {cload}

.control
set num_threads=1
tran 1u 2.6m 0 5u

* bp follows dp, so with a positive overdrive bp is the winning side
meas tran bp_peak find v(xdut.bp) at=2.5m
meas tran bn_peak find v(xdut.bn) at=2.5m
meas tran bp_before find v(xdut.bp) at=1.5m
meas tran bn_before find v(xdut.bn) at=1.5m
.endc

.end
