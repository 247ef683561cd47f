* bandgap ac bench
* Written by minshunt draw bandgap from designs/bandgap/sizing.json and designs/bandgap/conditions.toml. Do not edit: 'make update' rewrites it.
* Ripple on VREC from the band's low end to its top, against VREF.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=2.4
vrec vrec 0 dc {vdd} ac 1
xdut vrec vref ready 0 bandgap
* Start every operating point at the predicted VREF, the amplifier's output and the logic levels:
* the core's zero-current state is also an operating point, and a fresh start from the default
* guess can return it
.nodeset v(vref)=1.243 v(xdut.x1)=0.6458 v(xdut.y)=1.377 v(xdut.s)=2.4 v(xdut.sb)=0 v(xdut.h)=2.4 v(xdut.hb)=0 v(xdut.d)=2.4 v(xdut.db)=0 v(ready)=2.4

.control
set num_threads=1

* confirm the operating point by VREF
op
let vref_op = v(vref)
if abs(vref_op - 1.243) gt 0.05
  echo "Error: VREF of $&vref_op V is no operating point of the bandgap"
end
print vref_op

ac dec 20 10 3e+07
meas ac gain_carrier find vdb(vref) at=1.356e+07
let psrr_13m56 = -gain_carrier
let psrr_least = -vecmax(vdb(vref))
print psrr_13m56 psrr_least
.endc
