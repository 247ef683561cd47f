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
C {code_shown.sym} 500 -100 0 0 {name=deck only_toplevel=false value="* bandgap dc bench
* Written by minshunt draw bandgap from designs/bandgap/sizing.json and designs/bandgap/conditions.toml. Do not edit: 'make update' rewrites it.
* VREC swept down from the nominal supply to the bottom and back up to the line's top. Line,
* headroom and the supply current at both holds are read from the two sweeps.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=2.4
* Newton needs more than the default iterations at many points. When it gives up, gmin stepping
* can land on a point a few millivolts off, or in the zero-current state. The gmin steps are fixed,
* because ngspice's dynamic stepping took the extracted netlist's first point at ff, -25 C into a
* res_xhigh_po body that it could not evaluate, and that error voids the run.
.option reltol=1e-4 itl1=1000 itl2=1000 gminsteps=100
* Start every operating point at the predicted VREF, the amplifier's output and the logic levels:
* the core's zero-current state is also an operating point, and a fresh start from the default
* guess can return it
.nodeset v(vref)=1.243 v(xdut.x1)=0.6459 v(xdut.y)=1.377 v(xdut.s)=2.4 v(xdut.sb)=0 v(xdut.h)=2.4 v(xdut.hb)=0 v(xdut.d)=2.4 v(xdut.db)=0 v(ready)=2.4

.control
set num_threads=1
dc vrec 2.4 2 -0.01
dc vrec 2 3 0.01

* copy both sweeps, then confirm each point above the headroom level and at the low hold, whose
* supply current is read
setplot const
let down = dc1.v(vref)
let down_supply = -dc1.i(vrec)
let up = dc2.v(vref)
let up_supply = -dc2.i(vrec)

let vref = down
let supply = down_supply
let at = 2.4 - 0.01*vector(length(vref))
* Confirm each point by VREF. A point off by more than the window is solved again as an operating
* point from the node sets, and a point that still fails voids the run.
let index = 0
while index < length(at)
  let point = at[index]
  let off = abs(vref[index] - 1.243) gt 0.05
  if ((at[index] ge 2.25) or (index eq 40)) and off
    echo \\"confirm: VREF is off its prediction at $&point; solving the point from the node sets\\"
    alter vrec dc = $&point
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

let down = vref
let down_supply = supply

let vref = up
let supply = up_supply
let at = 2 + 0.01*vector(length(vref))
* Confirm each point by VREF. A point off by more than the window is solved again as an operating
* point from the node sets, and a point that still fails voids the run.
let index = 0
while index < length(at)
  let point = at[index]
  let off = abs(vref[index] - 1.243) gt 0.05
  if (at[index] ge 2.25) and off
    echo \\"confirm: VREF is off its prediction at $&point; solving the point from the node sets\\"
    alter vrec dc = $&point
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

let up = vref
let up_supply = supply
let down_at = 2.4 - 0.01*vector(length(down))
let up_at = at

* line: VREF from the line's low end to its top
let line_least = up[length(up) - 1]
let line_greatest = line_least
let index = 0
while index < length(up)
  if up_at[index] ge 2.295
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
  if abs(down[index] - settled) le 0.001
    let vmin_down = down_at[index]
  else
    let going = 0
  end
  let index = index + 1
end
let index = length(up) - 1
let vmin_up = 3
let started = 0
let going = 1
while (index ge 0) and going
  if up_at[index] le 2.405
    if abs(up[index] - settled) le 0.001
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
let iq_2v0 = down_supply[40]
let iq_2v46 = up_supply[46]
* ngspice's print skips a vector named line, so its figure is echoed
echo \\"line = $&line_change\\"
print vmin vmin_down vmin_up iq_2v0 iq_2v46
.endc
"}
