* limiter
* Written by minshunt from {{ source }}. Do not edit: run 'minshunt netlist limiter'.

.subckt limiter VREC VREF VSS
{% for title, group in groups %}
* {{ title }}
{% for device in group %}
{{ device.card() }}
{% endfor %}
{% endfor %}
.ends limiter
