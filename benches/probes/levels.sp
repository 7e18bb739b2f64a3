* levels: latch and source nodes through a measured cycle
* ----------------------------------------------------------------------------
* levels.sp    dn, dp and V_S through one cycle
* ----------------------------------------------------------------------------

* defaults for a hand run, replaced by the study script
.param vdd = 1.2 cload = 10f vref = 0.8 overdrive = 0.003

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
tran 1u 3m 0 5u

* The split is where the latch nodes first differ by 100 mV.
let split = abs(v(xdut.dn) - v(xdut.dp))
meas tran split_t when split=0.1 rise=1 from=2.0m to=2.5m
meas tran split_pc find v(pc) at=split_t

* Read at pc of 0.6 V and 1.02 V rising, the peak, 1.02 V and 0.6 V falling,
* and 0.12 V falling (phases 90, 135, 180, 225, 270 and 323 degrees)
foreach phase 090 135 180 225 270 323
  let at = 2e-3 + $phase/360*1e-3
  meas tran dn_$phase find v(xdut.dn) at=$&at
  meas tran dp_$phase find v(xdut.dp) at=$&at
  meas tran s_$phase find v(xdut.s) at=$&at
end
.endc

.end
