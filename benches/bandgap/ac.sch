v {xschem version=3.4.7 file_version=1.2}
T {Written by minshunt draw bandgap from designs/bandgap/conditions.toml. Do not edit: 'make update' rewrites it.} 0 -120 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {bandgap.sym} 300 0 0 0 {name=xdut}
C {lab_pin.sym} 300 -80 0 0 {name=l1 lab=vrec}
C {lab_pin.sym} 400 -20 0 1 {name=l2 lab=vref}
C {lab_pin.sym} 400 20 0 1 {name=l3 lab=ready}
C {lab_pin.sym} 300 80 0 0 {name=l4 lab=0}
C {vsource.sym} -400 0 0 0 {name=vrec value="dc \{vdd\} ac 1"}
C {lab_pin.sym} -400 -30 0 0 {name=l5 lab=vrec}
C {lab_pin.sym} -400 30 0 0 {name=l6 lab=0}
C {code_shown.sym} 500 -100 0 0 {name=deck only_toplevel=false value="* bandgap ac bench
* Written by minshunt draw bandgap from designs/bandgap/sizing.json and designs/bandgap/conditions.toml. Do not edit: 'make update' rewrites it.
* Ripple on VREC from the band's low end to its top, against VREF.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=2.4
* Start every operating point at the predicted VREF, the amplifier's output and the logic levels:
* the core's zero-current state is also an operating point, and a fresh start from the default
* guess can return it
.nodeset v(vref)=1.243 v(xdut.x1)=0.6459 v(xdut.y)=1.377 v(xdut.s)=2.4 v(xdut.sb)=0 v(xdut.h)=2.4 v(xdut.hb)=0 v(xdut.d)=2.4 v(xdut.db)=0 v(ready)=2.4

.control
set num_threads=1

* confirm the operating point by VREF
op
let vref_op = v(vref)
if abs(vref_op - 1.243) gt 0.05
  echo \\"Error: VREF of $&vref_op V is no operating point of the bandgap\\"
end
print vref_op

ac dec 20 10 3e+07
meas ac gain_carrier find vdb(vref) at=1.356e+07
let psrr_13m56 = -gain_carrier
let psrr_least = -vecmax(vdb(vref))
print psrr_13m56 psrr_least
.endc
"}
