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
C {vsource.sym} -400 0 0 0 {name=vrec value="pwl(0 2.34 1e-05 2.34 1.01e-05 2.46 5e-05 2.46 5.01e-05 2.34 9e-05 2.34 9.01e-05 \{vdd\} 0.00013 \{vdd\} 0.00023 1)"}
C {lab_pin.sym} -400 -30 0 0 {name=l5 lab=vrec}
C {lab_pin.sym} -400 30 0 0 {name=l6 lab=0}
C {vcvs.sym} -250 0 0 0 {name=ehalf value=0.5}
C {lab_pin.sym} -250 -30 0 0 {name=l7 lab=half}
C {lab_pin.sym} -250 30 0 0 {name=l8 lab=0}
C {lab_pin.sym} -290 -20 0 0 {name=l9 lab=vrec}
C {lab_pin.sym} -290 20 0 0 {name=l10 lab=0}
C {code_shown.sym} 500 -100 0 0 {name=deck only_toplevel=false value="* bandgap step bench
* Written by minshunt draw bandgap from designs/bandgap/sizing.json and designs/bandgap/conditions.toml. Do not edit: 'make update' rewrites it.
* VREC starts settled at the step's low level, steps up and back down, returns to the nominal
* supply and then ramps down. The step rows read VREF after each step, and the release row
* reads VREF when READY falls on the ramp.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=2.4
.option reltol=1e-5
* Start every operating point at the predicted VREF, the amplifier's output and the logic levels:
* the core's zero-current state is also an operating point, and a fresh start from the default
* guess can return it
.nodeset v(vref)=1.243 v(xdut.x1)=0.6459 v(xdut.y)=1.377 v(xdut.s)=2.4 v(xdut.sb)=0 v(xdut.h)=2.4 v(xdut.hb)=0 v(xdut.d)=2.4 v(xdut.db)=0 v(ready)=2.4

.control
set num_threads=1
tran 10n 0.00024 0 1e-07

* settled VREF at the end of each level
meas tran vref_high avg v(vref) from=4.8e-05 to=5e-05
meas tran vref_low avg v(vref) from=8.8e-05 to=9e-05
meas tran vref_nominal avg v(vref) from=0.000128 to=0.00013

* largest excursion after either step, and the last time VREF is outside the window
let off_high = abs(v(vref) - vref_high)
let off_low = abs(v(vref) - vref_low)
meas tran deviation_up max off_high from=1e-05 to=5e-05
meas tran deviation_down max off_low from=5e-05 to=9e-05
meas tran out_up when off_high=0.001 fall=last from=1e-05 to=5e-05
meas tran out_down when off_low=0.001 fall=last from=5e-05 to=9e-05
let deviation = max(deviation_up, deviation_down)
let tsettle = max(out_up - 1e-05, out_down - 5e-05)

* VREF when READY first falls below half of VREC on the ramp down. A READY that never falls is read
* at the ramp's end, over which its true figure can only lie lower, so the row fails on a figure and
* the step rows of the run are still judged.
let below = v(ready) lt v(half)
let vref_fall = v(vref)[length(time) - 1]
let index = 0
while index < length(time)
  if time[index] ge 0.00013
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
"}
