* stand-in: C_S left charged at the clock minimum
* ----------------------------------------------------------------------------
* stuck.spice    s holds 0.3 V throughout
* ----------------------------------------------------------------------------

.subckt comparator pc inp vref outp outn vss
bp outp vss v = v(pc, vss)*0.5*(1 + tanh((v(inp) - v(vref))/1e-8))
bn outn vss v = v(pc, vss)*0.5*(1 - tanh((v(inp) - v(vref))/1e-8))
vs s vss 0.3
.ends comparator
