* stand-in: not a netlist
* ----------------------------------------------------------------------------
* garbled.spice    a subcircuit with a broken device line
* ----------------------------------------------------------------------------

.subckt comparator pc inp vref outp outn vss
r1 pc
.ends comparator
