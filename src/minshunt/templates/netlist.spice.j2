* {{ name }}
* Written by minshunt from {{ source }}. Do not edit: 'make update' rewrites it.

.subckt {{ name }} {{ ports | join(" ") }}
{% for title, group in groups %}
* {{ title }}
{% for device in group %}
{{ device.card() }}
{% endfor %}
{% endfor %}
.ends {{ name }}
