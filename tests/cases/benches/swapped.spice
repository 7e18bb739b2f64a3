* stand-in: outputs exchanged
* ----------------------------------------------------------------------------
* swapped.spice    outn follows pc when inp is above vref
* ----------------------------------------------------------------------------

.subckt comparator pc inp vref outp outn vss
bp outp vss v = v(pc, vss)*0.5*(1 - tanh((v(inp) - v(vref))/1e-8))
bn outn vss v = v(pc, vss)*0.5*(1 + tanh((v(inp) - v(vref))/1e-8))
rs s vss 1g
.ends comparator
