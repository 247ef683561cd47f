v {xschem version=3.4.7 file_version=1.2}
T {{ '{' }}{{ note }}{{ '}' }} 0 -120 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
{% for box in boxes %}
{{ box }}
{% endfor %}
{% for text in texts %}
{{ text }}
{% endfor %}
{% for line in lines %}
{{ line }}
{% endfor %}
