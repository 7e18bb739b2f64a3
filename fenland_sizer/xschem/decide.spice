* defaults for a hand run, replaced by sign-off
.param vdd = {{ vdd }} cload = {{ cload }} vref = {{ vref }} {{ swept }} = {{ default }}

.tran {{ at(0.001) }} {{ at(2.6) }} 0 {{ at(0.005) }}

* outputs at the measured peak{{ selected }}
.meas tran vp find v(outp) at={{ at(2.5) }}
.meas tran vn find v(outn) at={{ at(2.5) }}
{% if "sense_v" in prints %}
.meas tran sense_v param='{{ sign }}*(vp - vn)'
{% endif %}
{% if "high_v" in prints %}
.meas tran high_v  param='(vp + vn)/2 + {{ sign }}*(vp - vn)/2'
{% endif %}
{% if "low_v" in prints %}
.meas tran low_v   param='(vp + vn)/2 - {{ sign }}*(vp - vn)/2'
{% endif %}
{% if "reset_v" in prints %}

* C_S reset before each decision
.meas tran reset_v max v(xdut.s) from={{ at(1.98) }} to={{ at(2.02) }}
{% endif %}

.control
set num_threads=1
.endc
