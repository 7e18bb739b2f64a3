* stand-in: 1 MOhm load that conducts only while inp is above vref
* ----------------------------------------------------------------------------
* gated_high.spice    loss only in cycles with inp above vref
* ----------------------------------------------------------------------------

.subckt comparator pc inp vref outp outn vss
c1 pc vss 1p
b1 pc vss i = v(pc, vss)/1meg*0.5*(1 + tanh((v(inp) - v(vref))/1e-4))
rp outp vss 1g
rn outn vss 1g
rs s vss 1g
.ends comparator
