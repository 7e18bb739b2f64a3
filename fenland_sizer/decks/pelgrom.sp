* pelgrom: {{ device.name }} {{ w }} um by {{ l }} um, {{ pairs }} pairs
* ----------------------------------------------------------------------------
* pelgrom.sp    mismatch samples of one gate area, linear region
* ----------------------------------------------------------------------------

.lib {{ library }} mos_tt_mismatch
.temp {{ temp }}

* Every instance draws its own mismatch, and the seed fixes the draw.
.option seed={{ seed }}

vg g 0 0
vd d 0 {{ sign * vds }}
{% for index in range(2 * pairs) %}
x{{ index }} d g 0 0 {{ device.name }} w={{ w }}u l={{ l }}u
{% endfor %}

.save v(g)
{% for index in range(2 * pairs) %}
.save @n.x{{ index }}.{{ device.instance }}[ids] @n.x{{ index }}.{{ device.instance }}[gm]
{% endfor %}

.control
set num_threads=1
set filetype=binary
dc vg 0 {{ sign * vgs_max }} {{ sign * vgs_step }}
write pelgrom.raw
.endc
.end
