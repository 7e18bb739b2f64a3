* stand-in: a lone 1 pF capacitor on the power-clock
* ----------------------------------------------------------------------------
* cap.spice    lossless load, 720 fJ charged a cycle
* ----------------------------------------------------------------------------

.subckt comparator pc inp vref outp outn vss
c1 pc vss 1p
rp outp vss 1g
rn outn vss 1g
rs s vss 1g
.ends comparator
