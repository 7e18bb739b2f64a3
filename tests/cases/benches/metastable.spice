* stand-in: no decision between two edges of the overdrive
* ----------------------------------------------------------------------------
* metastable.spice    both outputs low between standin_low and standin_high
* ----------------------------------------------------------------------------

.param standin_low = -5u standin_high = 5u
.subckt comparator pc inp vref outp outn vss
bp outp vss v = v(pc, vss)*0.5*(1 + tanh((v(inp) - v(vref) - standin_high)/1e-11))
bn outn vss v = v(pc, vss)*0.5*(1 - tanh((v(inp) - v(vref) - standin_low)/1e-11))
rs s vss 1g
.ends comparator
