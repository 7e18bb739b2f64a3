* split: where the energy of a conversion goes
* ----------------------------------------------------------------------------
* split.sp    energy bench with C_S and load losses of one cycle
* ----------------------------------------------------------------------------

* defaults for a hand run, replaced by fenland-sizer predict
.param vdd = 1.2 cload = 10f vref = 0.8

* the power-clock and input pattern of the energy bench
vpc pc 0 sin({vdd/2} {vdd/2} 1k 0 0 -90)
vvref vref 0 {vref}
vin inp 0 pwl(0 {vref+0.003}
+ 0.999m {vref+0.003}  1.001m {vref-0.003}  1.999m {vref-0.003}  2.001m {vref+0.003}
+ 2.999m {vref+0.003}  3.001m {vref-0.003}  3.999m {vref-0.003}  4.001m {vref+0.003}
+ 4.999m {vref+0.003}  5.001m {vref-0.003}  5.999m {vref-0.003}  6.001m {vref+0.003}
+ 10.999m {vref+0.003} 11.001m {vref-0.003})

xdut pc inp vref outp outn 0 comparator
cp outp 0 {cload}
cn outn 0 {cload}

.option method=gear

.control
set num_threads=1
save v(pc) i(vpc) v(xdut.s) v(outp) v(outn) @r.xdut.xcs.r1[i] @cp[i] @cn[i]
tran 1u 11.2m 0 5u

* Each loss is the integral of the drop from the clock to the node times the
* current into the node's capacitor, over cycle 4 (input alternating) and
* cycle 10 (input held). The net energy is that of the clock source.
let net = integ(-v(pc)*i(vpc))
let source = integ((v(pc) - v(xdut.s))*@r.xdut.xcs.r1[i])
let load = integ((v(pc) - v(outp))*@cp[i] + (v(pc) - v(outn))*@cn[i])
foreach k 4 10
  let start = $k*1e-3
  let stop = start + 1e-3
  foreach name net source load
    meas tran a find $name at=$&start
    meas tran b find $name at=$&stop
    let {$name}_$k = (b - a)*1e15
    print {$name}_$k
  end
end
.endc

.end
