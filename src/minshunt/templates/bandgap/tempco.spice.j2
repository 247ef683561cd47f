{% from "bandgap/nodeset.j2" import nodesets, confirm %}
* bandgap tempco bench
* Written by minshunt draw bandgap from {{ source }}. Do not edit: 'make update' rewrites it.
* One sweep of temperature, so that a mismatch sample is seen at every temperature.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd={{ (nominal) | g }}
* Newton needs more than the default iterations at many points. When it gives up, gmin stepping
* can land on a point a few millivolts off, or in the zero-current state.
.option reltol=1e-4 itl1=1000 itl2=1000
{{ nodesets(guess) }}
.control
set num_threads=1
dc temp {{ low }} {{ high }} {{ step }}

* copy the sweep, then confirm each point
setplot const
let vref = dc1.v(vref)
let supply = -dc1.i(vrec)
let at = {{ low }} + {{ step }}*vector(length(vref))
{{ confirm("vref", predicted, window, "1", "option temp = $&point") }}
option temp = 27

let vref_least = vecmin(vref)
let vref_greatest = vecmax(vref)
let drift = vref_greatest - vref_least
print vref_least vref_greatest drift
.endc
