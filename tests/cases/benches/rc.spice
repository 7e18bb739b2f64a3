* stand-in: 1 MOhm and 10 pF on the power-clock
* ----------------------------------------------------------------------------
* rc.spice    series RC load, 707 fJ a cycle by hand
* ----------------------------------------------------------------------------

.subckt comparator pc inp vref outp outn vss
r1 pc x 1meg
c1 x vss 10p
rp outp vss 1g
rn outn vss 1g
rs s vss 1g
.ends comparator
