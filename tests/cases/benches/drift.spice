* stand-in: a base load and an extra load switched on at 14.5 ms
* ----------------------------------------------------------------------------
* drift.spice    extra loss set by standin_extra (ohm)
* ----------------------------------------------------------------------------

.param standin_base = 1e15 standin_extra = 1e15
.subckt comparator pc inp vref outp outn vss
c1 pc vss 1p
rbase pc vss {standin_base}
vlate late vss pwl(0 0 14.5m 0 14.51m 1)
b1 pc vss i = v(pc, vss)/standin_extra*v(late)
rp outp vss 1g
rn outn vss 1g
rs s vss 1g
.ends comparator
