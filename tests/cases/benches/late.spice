* stand-in: 1 MOhm load switched on during the last held cycles
* ----------------------------------------------------------------------------
* late.spice    a load that changes after 14.5 ms
* ----------------------------------------------------------------------------

.subckt comparator pc inp vref outp outn vss
c1 pc vss 1p
vlate late vss pwl(0 0 14.5m 0 14.51m 1)
b1 pc vss i = v(pc, vss)/1meg*v(late)
rp outp vss 1g
rn outn vss 1g
rs s vss 1g
.ends comparator
