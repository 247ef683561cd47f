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
C {vsource.sym} -400 0 0 0 {name=vrec value="\{vdd\}"}
C {lab_pin.sym} -400 -30 0 0 {name=l5 lab=vrec}
C {lab_pin.sym} -400 30 0 0 {name=l6 lab=0}
C {code_shown.sym} 500 -100 0 0 {name=deck only_toplevel=false value="* bandgap tempco bench
* Written by minshunt draw bandgap from designs/bandgap/sizing.json and designs/bandgap/conditions.toml. Do not edit: 'make update' rewrites it.
* One sweep of temperature, so that a mismatch sample is seen at every temperature.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=2.4
* Newton needs more than the default iterations at many points. When it gives up, gmin stepping
* can land on a point a few millivolts off, or in the zero-current state.
.option reltol=1e-4 itl1=1000 itl2=1000
* Start every operating point at the predicted VREF, the amplifier's output and the logic levels:
* the core's zero-current state is also an operating point, and a fresh start from the default
* guess can return it
.nodeset v(vref)=1.243 v(xdut.x1)=0.6459 v(xdut.y)=1.377 v(xdut.s)=2.4 v(xdut.sb)=0 v(xdut.h)=2.4 v(xdut.hb)=0 v(xdut.d)=2.4 v(xdut.db)=0 v(ready)=2.4

.control
set num_threads=1
dc temp -25 125 15

* copy the sweep, then confirm each point
setplot const
let vref = dc1.v(vref)
let supply = -dc1.i(vrec)
let at = -25 + 15*vector(length(vref))
* Confirm each point by VREF. A point off by more than the window is solved again as an operating
* point from the node sets, and a point that still fails voids the run.
let index = 0
while index < length(at)
  let point = at[index]
  let off = abs(vref[index] - 1.243) gt 0.05
  if (1) and off
    echo \\"confirm: VREF is off its prediction at $&point; solving the point from the node sets\\"
    option temp = $&point
    op
    let const.vref[const.index] = v(vref)
    let const.supply[const.index] = -i(vrec)
    setplot const
    let off = abs(vref[index] - 1.243) gt 0.05
    if off
      echo \\"Error: no operating point confirmed at $&point\\"
    end
  end
  let index = index + 1
end

option temp = 27

let vref_least = vecmin(vref)
let vref_greatest = vecmax(vref)
let drift = vref_greatest - vref_least
print vref_least vref_greatest drift
.endc
"}
