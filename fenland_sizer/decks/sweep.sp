* sweep: {{ device.name }} at {{ corner }}, {{ temp }} C
* ----------------------------------------------------------------------------
* sweep.sp    bias sweep of one device for the gm/ID tables
* ----------------------------------------------------------------------------

.lib {{ library }} mos_{{ corner }}
.temp {{ temp }}

* Every instance shares gate and drain, and each length meets each body
* bias once. Voltages carry the device's sign, so the grid is in magnitudes.
vg g 0 0
vd d 0 0
{% for vsb in grid.vsb %}
vb{{ loop.index0 }} b{{ loop.index0 }} 0 {{ -sign * vsb }}
{% endfor %}

{% for unit in units %}
vm{{ unit.index }} d d{{ unit.index }} 0
x{{ unit.index }} d{{ unit.index }} g 0 b{{ unit.body }} {{ device.name }} w={{ grid.w_ref }}u l={{ unit.l }}u
{% endfor %}

* Off-current against width: narrow devices leak more for each um, so
* these units are held off at every length and width of the grid.
vg0 g0 0 0
{% for unit in leaks %}
vl{{ unit.index }} d dl{{ unit.index }} 0
xl{{ unit.index }} dl{{ unit.index }} g0 0 0 {{ device.name }} w={{ unit.w }}u l={{ unit.l }}u
{% endfor %}

.save v(g)
{% for unit in units %}
.save i(vm{{ unit.index }}){% for quantity in quantities %} @n.x{{ unit.index }}.{{ device.instance }}[{{ quantity }}]{% endfor %}

{% endfor %}
{% for unit in leaks %}
.save i(vl{{ unit.index }})
{% endfor %}

.control
set num_threads=1
set filetype=binary
{% for vds in grid.vds %}
alter vd dc = {{ sign * vds }}
dc vg 0 {{ sign * grid.vgs_max }} {{ sign * grid.vgs_step }}
write vds{{ loop.index0 }}.raw
{% endfor %}
.endc
.end
