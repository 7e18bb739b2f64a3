* ----------------------------------------------------------------------------
* buffer_from_outputs.spice    PAL buffer fed from the split output stage
* ----------------------------------------------------------------------------

* The signed-off cell with the reference paper's buffer behind it. The
* shifters are gated by the outputs of the signed-off output stage (sp, sn),
* which move only after the latch has split and whose low side sits at vss,
* so no shifter sees the losing latch node. One hv NMOS follower a side
* from pc. The first two subcircuits differ only in how the buffer inputs
* bp and bn are emptied between decisions, as in the two-stage probe (reset
* into pc gated by vref, or discharge to vss gated by the other input). The
* third is the second with about 10 fF of MIM on sp and sn, the load that
* the signed-off stage drives, because pc couples into the lightly loaded
* inner nodes through the shifter gates and lifts the previous winner.

.subckt comparator_from_outputs_reset pc inp vref outp outn vss

* decision circuit
XP1 dn dp pc pc sg13_lv_pmos w=0.35u l=10u
XP2 dp dn pc pc sg13_lv_pmos w=0.35u l=10u
XN1 dn inp s vss sg13_hv_nmos w=9u l=2.5u
XN2 dp vref s vss sg13_hv_nmos w=9u l=2.5u
XRN pc vref dn vss sg13_hv_nmos w=0.3u l=5u
XRP pc vref dp vss sg13_hv_nmos w=0.3u l=5u
XCS s vss cap_cmim w=15u l=12u

* signed-off output stage, now an inner stage
XP3 sp dn dp pc sg13_hv_pmos w=1u l=0.5u
XP4 sn dp dn pc sg13_hv_pmos w=1u l=0.5u
XN3 sp sn vss vss sg13_hv_nmos w=0.3u l=0.45u
XN4 sn sp vss vss sg13_hv_nmos w=0.3u l=0.45u

* level shifters, one hv stage a side
XSP pc sp bp vss sg13_hv_nmos w=0.3u l=0.45u
XSN pc sn bn vss sg13_hv_nmos w=0.3u l=0.45u

* buffer inputs reset into pc
XBP pc vref bp vss sg13_hv_nmos w=0.3u l=5u
XBN pc vref bn vss sg13_hv_nmos w=0.3u l=5u

* PAL gate with holds
XNP pc bp outp vss sg13_hv_nmos w=0.3u l=0.45u
XNN pc bn outn vss sg13_hv_nmos w=0.3u l=0.45u
XPP outp outn pc pc sg13_hv_pmos w=0.3u l=0.5u
XPN outn outp pc pc sg13_hv_pmos w=0.3u l=0.5u
XHP outp bn vss vss sg13_hv_nmos w=0.3u l=0.45u
XHN outn bp vss vss sg13_hv_nmos w=0.3u l=0.45u
.ends comparator_from_outputs_reset

.subckt comparator_from_outputs_crossed pc inp vref outp outn vss

* decision circuit
XP1 dn dp pc pc sg13_lv_pmos w=0.35u l=10u
XP2 dp dn pc pc sg13_lv_pmos w=0.35u l=10u
XN1 dn inp s vss sg13_hv_nmos w=9u l=2.5u
XN2 dp vref s vss sg13_hv_nmos w=9u l=2.5u
XRN pc vref dn vss sg13_hv_nmos w=0.3u l=5u
XRP pc vref dp vss sg13_hv_nmos w=0.3u l=5u
XCS s vss cap_cmim w=15u l=12u

* signed-off output stage, now an inner stage
XP3 sp dn dp pc sg13_hv_pmos w=1u l=0.5u
XP4 sn dp dn pc sg13_hv_pmos w=1u l=0.5u
XN3 sp sn vss vss sg13_hv_nmos w=0.3u l=0.45u
XN4 sn sp vss vss sg13_hv_nmos w=0.3u l=0.45u

* level shifters, one hv stage a side
XSP pc sp bp vss sg13_hv_nmos w=0.3u l=0.45u
XSN pc sn bn vss sg13_hv_nmos w=0.3u l=0.45u

* buffer inputs discharged by the other input
XBP bp bn vss vss sg13_hv_nmos w=0.3u l=2u
XBN bn bp vss vss sg13_hv_nmos w=0.3u l=2u

* PAL gate with holds
XNP pc bp outp vss sg13_hv_nmos w=0.3u l=0.45u
XNN pc bn outn vss sg13_hv_nmos w=0.3u l=0.45u
XPP outp outn pc pc sg13_hv_pmos w=0.3u l=0.5u
XPN outn outp pc pc sg13_hv_pmos w=0.3u l=0.5u
XHP outp bn vss vss sg13_hv_nmos w=0.3u l=0.45u
XHN outn bp vss vss sg13_hv_nmos w=0.3u l=0.45u
.ends comparator_from_outputs_crossed

.subckt comparator_from_outputs_loaded pc inp vref outp outn vss

* decision circuit
XP1 dn dp pc pc sg13_lv_pmos w=0.35u l=10u
XP2 dp dn pc pc sg13_lv_pmos w=0.35u l=10u
XN1 dn inp s vss sg13_hv_nmos w=9u l=2.5u
XN2 dp vref s vss sg13_hv_nmos w=9u l=2.5u
XRN pc vref dn vss sg13_hv_nmos w=0.3u l=5u
XRP pc vref dp vss sg13_hv_nmos w=0.3u l=5u
XCS s vss cap_cmim w=15u l=12u

* signed-off output stage, now an inner stage
XP3 sp dn dp pc sg13_hv_pmos w=1u l=0.5u
XP4 sn dp dn pc sg13_hv_pmos w=1u l=0.5u
XN3 sp sn vss vss sg13_hv_nmos w=0.3u l=0.45u
XN4 sn sp vss vss sg13_hv_nmos w=0.3u l=0.45u

* level shifters, one hv stage a side
XSP pc sp bp vss sg13_hv_nmos w=0.3u l=0.45u
XSN pc sn bn vss sg13_hv_nmos w=0.3u l=0.45u

* buffer inputs discharged by the other input
XBP bp bn vss vss sg13_hv_nmos w=0.3u l=2u
XBN bn bp vss vss sg13_hv_nmos w=0.3u l=2u

* inner nodes loaded as the signed-off outputs are
XCSP sp vss cap_cmim w=2.6u l=2.6u
XCSN sn vss cap_cmim w=2.6u l=2.6u

* PAL gate with holds
XNP pc bp outp vss sg13_hv_nmos w=0.3u l=0.45u
XNN pc bn outn vss sg13_hv_nmos w=0.3u l=0.45u
XPP outp outn pc pc sg13_hv_pmos w=0.3u l=0.5u
XPN outn outp pc pc sg13_hv_pmos w=0.3u l=0.5u
XHP outp bn vss vss sg13_hv_nmos w=0.3u l=0.45u
XHN outn bp vss vss sg13_hv_nmos w=0.3u l=0.45u
.ends comparator_from_outputs_loaded
