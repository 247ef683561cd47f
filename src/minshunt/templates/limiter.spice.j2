* limiter
* Written by minshunt from {{ source }}. Do not edit: 'make update' rewrites it.

.subckt limiter VREC VREF VSS
{% for title, group in groups %}
* {{ title }}
{% for device in group %}
{{ device.card() }}
{% endfor %}
{% endfor %}
.ends limiter
