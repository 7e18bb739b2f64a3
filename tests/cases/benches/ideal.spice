* stand-in: ideal decision with a trip point standin_trip above vref
* ----------------------------------------------------------------------------
* ideal.spice    outputs follow pc on the selected side
* ----------------------------------------------------------------------------

.param standin_trip = 0
.subckt comparator pc inp vref outp outn vss
bp outp vss v = v(pc, vss)*0.5*(1 + tanh((v(inp) - v(vref) - standin_trip)/1e-8))
bn outn vss v = v(pc, vss)*0.5*(1 - tanh((v(inp) - v(vref) - standin_trip)/1e-8))
rs s vss 1g
.ends comparator
