* ----------------------------------------------------------------------------
* no_reset.spice    the comparator without its reset devices
* ----------------------------------------------------------------------------

* The cell of cells/comparator.spice with RN and RP taken out, so that
* nothing empties C_S between decisions. Kept to record case 1 of the
* second design review.

.subckt comparator_no_reset pc inp vref outp outn vss
XP1 dn dp pc pc sg13_lv_pmos w=0.4u l=10u
XP2 dp dn pc pc sg13_lv_pmos w=0.4u l=10u
XN1 dn inp s vss sg13_hv_nmos w=8u l=2.5u
XN2 dp vref s vss sg13_hv_nmos w=8u l=2.5u
XCS s vss cap_cmim w=12u l=12u

* output stage
XP3 outp dn dp pc sg13_hv_pmos w=1u l=0.5u
XP4 outn dp dn pc sg13_hv_pmos w=1u l=0.5u
XN3 outp outn vss vss sg13_hv_nmos w=0.3u l=0.45u
XN4 outn outp vss vss sg13_hv_nmos w=0.3u l=0.45u

.ends comparator_no_reset
