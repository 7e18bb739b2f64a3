* points: {{ device.name }} at {{ corner }}, {{ temp }} C, {{ points | length }} operating points
* ----------------------------------------------------------------------------
* points.sp    operating points of one device at scattered biases
* ----------------------------------------------------------------------------

.lib {{ library }} mos_{{ corner }}
.temp {{ temp }}

{% for point in points %}
vg{{ point.index }} g{{ point.index }} 0 {{ sign * point.vgs }}
vd{{ point.index }} d{{ point.index }} 0 {{ sign * point.vds }}
vb{{ point.index }} b{{ point.index }} 0 {{ -sign * point.vsb }}
x{{ point.index }} d{{ point.index }} g{{ point.index }} 0 b{{ point.index }} {{ device.name }} w={{ w_ref }}u l={{ point.l }}u
{% endfor %}

{% for point in points %}
.save{% for quantity in quantities %} @n.x{{ point.index }}.{{ device.instance }}[{{ quantity }}]{% endfor %}

{% endfor %}

.control
set num_threads=1
set filetype=binary
op
write points.raw
.endc
.end
