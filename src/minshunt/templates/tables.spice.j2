* gm/ID tables, corner {{ corner }}
* Written by minshunt tables. Every instance is one finger, driven from ideal sources.
.lib {{ library }} {{ corner }}

* nfet terminals: gate and drain above the source, bulk below it
vgs g 0 0
vds d 0 0
vbn bn 0 0

* pfet terminals: the same magnitudes in the other sense
egp gp 0 g 0 -1
edp dp 0 d 0 -1
vbp bp 0 0

{% for device in devices %}
{{ device.instance }} {{ device.drain }} {{ device.gate }} 0 {{ device.bulk }} {{ device.model }} l={{ "%g"|format(device.length) }} w={{ "%g"|format(device.width) }} nf=1
{% endfor %}

{% for device in devices %}
.save {% for quantity in quantities %}@m.{{ device.instance }}.m{{ device.model }}[{{ quantity }}] {% endfor %}

{% endfor %}

.control
set filetype=binary
{% for temperature in temperatures %}
{% set temperature_index = loop.index0 %}
option temp={{ "%g"|format(temperature) }}
{% for vsb in vsb_values %}
alter vbn dc={{ "%g"|format(-vsb) }}
alter vbp dc={{ "%g"|format(vsb) }}
dc vgs {{ "%g %g %g"|format(vgs.start, vgs.stop, vgs.step) }} vds {{ "%g %g %g"|format(vds.start, vds.stop, vds.step) }}
write {{ raw_name(temperature_index, loop.index0) }}
destroy all
{% endfor %}
{% endfor %}
.endc
.end
