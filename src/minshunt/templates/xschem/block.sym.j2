v {xschem version=3.4.7 file_version=1.2}
K {note="{{ note }}"
type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="{{ include }}"
}
G {}
V {}
S {}
E {}
L 4 -{{ half_width }} -{{ half_height }} {{ half_width }} -{{ half_height }} {}
L 4 -{{ half_width }} {{ half_height }} {{ half_width }} {{ half_height }} {}
L 4 -{{ half_width }} -{{ half_height }} -{{ half_width }} {{ half_height }} {}
L 4 {{ half_width }} -{{ half_height }} {{ half_width }} {{ half_height }} {}
{% for pin in pins %}
B 5 {{ pin.x - 2.5 }} {{ pin.y - 2.5 }} {{ pin.x + 2.5 }} {{ pin.y + 2.5 }} {name={{ pin.name }} dir={{ pin.direction }}}
L 4 {{ pin.x }} {{ pin.y }} {{ pin.inner_x }} {{ pin.inner_y }} {}
T {{ "{" }}{{ pin.name }}{{ "}" }} {{ pin.text_x }} {{ pin.text_y }} 0 {{ pin.text_flip | default(0) }} 0.2 0.2 {}
{% endfor %}
T {@symname} -{{ half_width - 10 }} -10 0 0 0.3 0.3 {}
T {@name} {{ half_width + 5 }} -{{ half_height + 15 }} 0 0 0.2 0.2 {}
