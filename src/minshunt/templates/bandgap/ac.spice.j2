{% from "bandgap/nodeset.j2" import nodesets %}
* bandgap ac bench
* Written by minshunt draw bandgap from {{ source }}. Do not edit: 'make update' rewrites it.
* Ripple on VREC from the band's low end to its top, against VREF.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd={{ (nominal) | g }}
{{ nodesets(guess) }}
.control
set num_threads=1

* confirm the operating point by VREF
op
let vref_op = v(vref)
if abs(vref_op - {{ predicted }}) gt {{ window }}
  echo "Error: VREF of $&vref_op V is no operating point of the bandgap"
end
print vref_op

ac dec {{ points }} {{ low }} {{ high }}
meas ac gain_carrier find vdb(vref) at={{ carrier }}
let psrr_13m56 = -gain_carrier
let psrr_least = -vecmax(vdb(vref))
print psrr_13m56 psrr_least
.endc
