{% macro nodesets(guess, ports=("VREF", "READY")) %}
* Start every operating point at the predicted VREF, the amplifier's output and the logic levels:
* the core's zero-current state is also an operating point, and a fresh start from the default
* guess can return it
.nodeset {% for net, value in guess.items() %}v({{ net | lower if net in ports else "xdut." ~ (net | lower) }})={{ "%.4g" | format(value) }}{{ " " if not loop.last }}{% endfor %}

{% endmacro %}
{% macro confirm(name, reference, window, level, solve) %}
* Confirm each point by VREF. A point off by more than the window is solved again as an operating
* point from the node sets, and a point that still fails voids the run.
let index = 0
while index < length(at)
  let point = at[index]
  let off = abs({{ name }}[index] - {{ reference }}) gt {{ window }}
  if ({{ level }}) and off
    echo "confirm: VREF is off its prediction at $&point; solving the point from the node sets"
    {{ solve }}
    op
    let const.{{ name }}[const.index] = v(vref)
    let const.supply[const.index] = -i(vrec)
    setplot const
    let off = abs({{ name }}[index] - {{ reference }}) gt {{ window }}
    if off
      echo "Error: no operating point confirmed at $&point"
    end
  end
  let index = index + 1
end
{% endmacro %}
