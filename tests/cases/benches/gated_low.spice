* stand-in: 1 MOhm load that conducts only while inp is below vref
* ----------------------------------------------------------------------------
* gated_low.spice    loss only in cycles with inp below vref
* ----------------------------------------------------------------------------

.subckt comparator pc inp vref outp outn vss
c1 pc vss 1p
b1 pc vss i = v(pc, vss)/1meg*0.5*(1 + tanh((v(vref) - v(inp))/1e-4))
rp outp vss 1g
rn outn vss 1g
rs s vss 1g
.ends comparator
