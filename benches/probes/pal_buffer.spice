* ----------------------------------------------------------------------------
* pal_buffer.spice    the planned PAL output buffer behind the latch
* ----------------------------------------------------------------------------

* The decision circuit of cells/comparator.spice with the output stage of
* the plan in its place: NMOS followers N3 and N4 from pc, a discharge
* device on each buffer input, a PAL gate and a hold to vss on each output.
* Kept to record the first-cut attempt that failed.

.subckt comparator_pal pc inp vref outp outn vss
XP1 dn dp pc pc sg13_lv_pmos w=0.4u l=10u
XP2 dp dn pc pc sg13_lv_pmos w=0.4u l=10u
XN1 dn inp s vss sg13_hv_nmos w=8u l=2.5u
XN2 dp vref s vss sg13_hv_nmos w=8u l=2.5u
XRN pc vref dn vss sg13_hv_nmos w=0.3u l=5u
XRP pc vref dp vss sg13_hv_nmos w=0.3u l=5u
XCS s vss cap_cmim w=12u l=12u

* level shifters and buffer-input discharge
XN3 pc dp bp vss sg13_hv_nmos w=0.3u l=0.45u
XN4 pc dn bn vss sg13_hv_nmos w=0.3u l=0.45u
XDP bp dn vss vss sg13_hv_nmos w=0.3u l=2u
XDN bn dp vss vss sg13_hv_nmos w=0.3u l=2u

* PAL gate with holds
XNP pc bp outp vss sg13_hv_nmos w=0.3u l=0.45u
XNN pc bn outn vss sg13_hv_nmos w=0.3u l=0.45u
XPP outp outn pc pc sg13_lv_pmos w=0.3u l=0.5u
XPN outn outp pc pc sg13_lv_pmos w=0.3u l=0.5u
XHP outp bn vss vss sg13_hv_nmos w=0.3u l=0.45u
XHN outn bp vss vss sg13_hv_nmos w=0.3u l=0.45u
.ends comparator_pal
