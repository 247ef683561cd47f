{% from "bandgap/nodeset.j2" import nodesets %}
* bandgap step bench
* Written by minshunt draw bandgap from {{ source }}. Do not edit: 'make update' rewrites it.
* VREC starts settled at the step's low level, steps up and back down, returns to the nominal
* supply and then ramps down. The step rows read VREF after each step, and the release row
* reads VREF when READY falls on the ramp.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd={{ (nominal) | g }}
.option reltol=1e-5
{{ nodesets(guess) }}
.control
set num_threads=1
tran 10n {{ (run) | g }} 0 {{ (ceiling) | g }}

* settled VREF at the end of each level
meas tran vref_high avg v(vref) from={{ (down - window_time) | g }} to={{ (down) | g }}
meas tran vref_low avg v(vref) from={{ (back - window_time) | g }} to={{ (back) | g }}
meas tran vref_nominal avg v(vref) from={{ (ramp - window_time) | g }} to={{ (ramp) | g }}

* largest excursion after either step, and the last time VREF is outside the window
let off_high = abs(v(vref) - vref_high)
let off_low = abs(v(vref) - vref_low)
meas tran deviation_up max off_high from={{ (up) | g }} to={{ (down) | g }}
meas tran deviation_down max off_low from={{ (down) | g }} to={{ (back) | g }}
meas tran out_up when off_high={{ (window) | g }} fall=last from={{ (up) | g }} to={{ (down) | g }}
meas tran out_down when off_low={{ (window) | g }} fall=last from={{ (down) | g }} to={{ (back) | g }}
let deviation = max(deviation_up, deviation_down)
let tsettle = max(out_up - {{ (up) | g }}, out_down - {{ (down) | g }})

* VREF when READY first falls below half of VREC on the ramp down. A READY that never falls is read
* at the ramp's end, over which its true figure can only lie lower, so the row fails on a figure and
* the step rows of the run are still judged.
let below = v(ready) lt v(half)
let vref_fall = v(vref)[length(time) - 1]
let index = 0
while index < length(time)
  if time[index] ge {{ (ramp) | g }}
    if below[index]
      let vref_fall = v(vref)[index]
      break
    end
  end
  let index = index + 1
end
let drop_ratio = vref_fall/vref_nominal
print deviation tsettle drop_ratio vref_high vref_low
.endc
