* stand-in: decision levels set by standin_swing
* ----------------------------------------------------------------------------
* partial.spice    sense_v is standin_swing times pc
* ----------------------------------------------------------------------------

.param standin_swing = 1 standin_trip = 1.234m
.subckt comparator pc inp vref outp outn vss
bp outp vss v = v(pc, vss)*0.5*(1 + standin_swing*tanh((v(inp) - v(vref) - standin_trip)/1e-8))
bn outn vss v = v(pc, vss)*0.5*(1 - standin_swing*tanh((v(inp) - v(vref) - standin_trip)/1e-8))
rs s vss 1g
.ends comparator
