{% from "bandgap/nodeset.j2" import nodesets, confirm %}
* bandgap dc bench
* Written by minshunt draw bandgap from {{ source }}. Do not edit: 'make update' rewrites it.
* VREC swept down from the nominal supply to the bottom and back up to the line's top. Line,
* headroom and the supply current at both holds are read from the two sweeps.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd={{ (nominal) | g }}
* Newton needs more than the default iterations at many points. When it gives up, gmin stepping
* can land on a point a few millivolts off, or in the zero-current state. The gmin steps are fixed,
* because ngspice's dynamic stepping took the extracted netlist's first point at ff, -25 C into a
* res_xhigh_po body that it could not evaluate, and that error voids the run.
.option reltol=1e-4 itl1=1000 itl2=1000 gminsteps=100
{{ nodesets(guess) }}
.control
set num_threads=1
dc vrec {{ (nominal) | g }} {{ (bottom) | g }} -{{ (step) | g }}
dc vrec {{ (bottom) | g }} {{ (top) | g }} {{ (step) | g }}

* copy both sweeps, then confirm each point above the headroom level and at the low hold, whose
* supply current is read
setplot const
let down = dc1.v(vref)
let down_supply = -dc1.i(vrec)
let up = dc2.v(vref)
let up_supply = -dc2.i(vrec)

let vref = down
let supply = down_supply
let at = {{ (nominal) | g }} - {{ (step) | g }}*vector(length(vref))
{{ confirm("vref", predicted, window, "(at[index] ge " ~ level ~ ") or (index eq " ~ low_index ~ ")", "alter vrec dc = $&point") }}
let down = vref
let down_supply = supply

let vref = up
let supply = up_supply
let at = {{ (bottom) | g }} + {{ (step) | g }}*vector(length(vref))
{{ confirm("vref", predicted, window, "at[index] ge " ~ level, "alter vrec dc = $&point") }}
let up = vref
let up_supply = supply
let down_at = {{ (nominal) | g }} - {{ (step) | g }}*vector(length(down))
let up_at = at

* line: VREF from the line's low end to its top
let line_least = up[length(up) - 1]
let line_greatest = line_least
let index = 0
while index < length(up)
  if up_at[index] ge {{ (line_low - step / 2) | g }}
    if up[index] lt line_least
      let line_least = up[index]
    end
    if up[index] gt line_greatest
      let line_greatest = up[index]
    end
  end
  let index = index + 1
end
let line_change = line_greatest - line_least

* headroom: the lowest VREC down to which, and up from which, VREF stays within the window of
* its value at the nominal supply
let settled = down[0]
let index = 0
let vmin_down = down_at[0]
let going = 1
while (index < length(down)) and going
  if abs(down[index] - settled) le {{ (window_headroom) | g }}
    let vmin_down = down_at[index]
  else
    let going = 0
  end
  let index = index + 1
end
let index = length(up) - 1
let vmin_up = {{ (top) | g }}
let started = 0
let going = 1
while (index ge 0) and going
  if up_at[index] le {{ (nominal + step / 2) | g }}
    if abs(up[index] - settled) le {{ (window_headroom) | g }}
      let vmin_up = up_at[index]
    else
      let going = 0
    end
  end
  let index = index - 1
end
let vmin = vmin_down
if vmin_up gt vmin_down
  let vmin = vmin_up
end

* supply current at both holds
let iq_2v0 = down_supply[{{ (low_index) | g }}]
let iq_2v46 = up_supply[{{ (high_index) | g }}]
* ngspice's print skips a vector named line, so its figure is echoed
echo "line = $&line_change"
print vmin vmin_down vmin_up iq_2v0 iq_2v46
.endc
