* stand-in: a decision that never completes
* ----------------------------------------------------------------------------
* undecided.spice    both outputs at half the power-clock
* ----------------------------------------------------------------------------

.subckt comparator pc inp vref outp outn vss
bp outp vss v = v(pc, vss)*0.5
bn outn vss v = v(pc, vss)*0.5
rs s vss 1g
.ends comparator
