* follower: one shifter stage of {{ part.device }} {{ part.w }}/{{ part.l }} at {{ corner }}, {{ temp }} C
* ----------------------------------------------------------------------------
* follower.sp    source level of one NMOS follower at a set current
* ----------------------------------------------------------------------------

.lib {{ library }} mos_{{ corner }}
.temp {{ temp }}

vd d 0 {{ drain }}
vg g 0 {{ gate }}
xm d g s 0 {{ part.device }} w={{ part.w }}u l={{ part.l }}u
is s 0 {{ current }}

.control
set num_threads=1
op
print v(s)
.endc
.end
