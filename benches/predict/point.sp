* point: V_S, input pair and outputs through the measured cycle of decide
* ----------------------------------------------------------------------------
* point.sp    figures that the sizing equations predict, from ngspice
* ----------------------------------------------------------------------------

* defaults for a hand run, replaced by fenland-sizer predict
.param vdd = 1.2 cload = 10f vref = 0.8 overdrive = 0.003

* the power-clock and input sequence of the decide bench
vpc pc 0 sin({vdd/2} {vdd/2} 1k 0 0 -90)
vvref vref 0 {vref}
vin inp 0 pwl(0 {overdrive > 0 ? 0 : vdd}
+ 0.999m {overdrive > 0 ? 0 : vdd} 1.001m {vref - 0.1*sgn(overdrive)}
+ 1.999m {vref - 0.1*sgn(overdrive)} 2.001m {vref + overdrive})

xdut pc inp vref outp outn 0 comparator
cp outp 0 {cload}
cn outn 0 {cload}

* sign of the overdrive, read back by the control block
vsense sense 0 {sgn(overdrive)}

.control
set num_threads=1
save v(pc) v(inp) v(sense) v(outp) v(outn) v(xdut.s) v(xdut.dn) v(xdut.dp)
save @n.xdut.xn1.nsg13_hv_nmos[ids] @n.xdut.xn1.nsg13_hv_nmos[gm]
save @n.xdut.xn1.nsg13_hv_nmos[vth] @n.xdut.xn1.nsg13_hv_nmos[vgs] @n.xdut.xp1.nsg13_lv_pmos[ids]
tran 1u 2.6m 0 5u

* The split is where the latch nodes of the measured cycle first differ by
* 100 mV.
let split = abs(v(xdut.dn) - v(xdut.dp))
meas tran split_t when split=0.1 rise=1 from=2.0m to=2.5m
meas tran split_pc find v(pc) at=split_t
meas tran source_split find v(xdut.s) at=split_t

* C_S before the measured cycle, and at its peak
meas tran source_minimum max v(xdut.s) from=1.98m to=2.02m
print source_minimum
meas tran source_peak find v(xdut.s) at=2.5m

* N1 at the peak
meas tran n1_id find @n.xdut.xn1.nsg13_hv_nmos[ids] at=2.5m
meas tran n1_gm find @n.xdut.xn1.nsg13_hv_nmos[gm] at=2.5m
meas tran n1_vth find @n.xdut.xn1.nsg13_hv_nmos[vth] at=2.5m
meas tran n1_vgs find @n.xdut.xn1.nsg13_hv_nmos[vgs] at=2.5m

* P1 at the peak, gate and source on the clock, drain on the low node
meas tran p1_id find @n.xdut.xp1.nsg13_lv_pmos[ids] at=2.5m
meas tran low_node find v(xdut.dn) at=2.5m

* outputs at the peak, the selected one first
meas tran vp find v(outp) at=2.5m
meas tran vn find v(outn) at=2.5m
let sense = v(sense)[0]
let high_v = (vp + vn)/2 + sense*(vp - vn)/2
let low_v = (vp + vn)/2 - sense*(vp - vn)/2
print high_v low_v
.endc

.end
