* ----------------------------------------------------------------------------
* buffer_two_stages.spice    PAL buffer behind two hv shifter stages
* ----------------------------------------------------------------------------

* The signed-off decision circuit with the reference paper's buffer in place
* of its output stage. Each latch node drives two stacked hv NMOS followers
* from pc, and no buffer device gated by a latch node has a path to vss.
* The two subcircuits differ only in how the buffer inputs bp and bn are
* emptied between decisions. The first resets each into pc through an hv
* NMOS gated by vref, as RN and RP reset the latch nodes. The second
* discharges each to vss through an hv NMOS gated by the other input.

.subckt comparator_two_stages_reset pc inp vref outp outn vss

* decision circuit
XP1 dn dp pc pc sg13_lv_pmos w=0.35u l=10u
XP2 dp dn pc pc sg13_lv_pmos w=0.35u l=10u
XN1 dn inp s vss sg13_hv_nmos w=9u l=2.5u
XN2 dp vref s vss sg13_hv_nmos w=9u l=2.5u
XRN pc vref dn vss sg13_hv_nmos w=0.3u l=5u
XRP pc vref dp vss sg13_hv_nmos w=0.3u l=5u
XCS s vss cap_cmim w=15u l=12u

* level shifters, two stages a side
XS1P pc dp mp vss sg13_hv_nmos w=0.3u l=0.45u
XS2P pc mp bp vss sg13_hv_nmos w=0.3u l=0.45u
XS1N pc dn mn vss sg13_hv_nmos w=0.3u l=0.45u
XS2N pc mn bn vss sg13_hv_nmos w=0.3u l=0.45u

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
.ends comparator_two_stages_reset

.subckt comparator_two_stages_crossed pc inp vref outp outn vss

* decision circuit
XP1 dn dp pc pc sg13_lv_pmos w=0.35u l=10u
XP2 dp dn pc pc sg13_lv_pmos w=0.35u l=10u
XN1 dn inp s vss sg13_hv_nmos w=9u l=2.5u
XN2 dp vref s vss sg13_hv_nmos w=9u l=2.5u
XRN pc vref dn vss sg13_hv_nmos w=0.3u l=5u
XRP pc vref dp vss sg13_hv_nmos w=0.3u l=5u
XCS s vss cap_cmim w=15u l=12u

* level shifters, two stages a side
XS1P pc dp mp vss sg13_hv_nmos w=0.3u l=0.45u
XS2P pc mp bp vss sg13_hv_nmos w=0.3u l=0.45u
XS1N pc dn mn vss sg13_hv_nmos w=0.3u l=0.45u
XS2N pc mn bn vss sg13_hv_nmos w=0.3u l=0.45u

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
.ends comparator_two_stages_crossed
