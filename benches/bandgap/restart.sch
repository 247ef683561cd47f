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
C {vsource.sym} -400 0 0 0 {name=vsrc value="pwl(0 0 1u \{vdd\} 6e-05 \{vdd\} 6.001e-05 0 6.23585e-05 0 6.23685e-05 \{vdd\})"}
C {lab_pin.sym} -400 -30 0 0 {name=l5 lab=src}
C {lab_pin.sym} -400 30 0 0 {name=l6 lab=0}
C {res.sym} -250 0 0 0 {name=rsrc value="\{rs\}" m=1}
C {lab_pin.sym} -250 -30 0 0 {name=l7 lab=src}
C {lab_pin.sym} -250 30 0 0 {name=l8 lab=vrec}
C {capa.sym} -100 0 0 0 {name=cstore value=1e-09 m=1}
C {lab_pin.sym} -100 -30 0 0 {name=l9 lab=vrec}
C {lab_pin.sym} -100 30 0 0 {name=l10 lab=0}
C {vcvs.sym} 50 0 0 0 {name=ehalf value=0.5}
C {lab_pin.sym} 50 -30 0 0 {name=l11 lab=half}
C {lab_pin.sym} 50 30 0 0 {name=l12 lab=0}
C {lab_pin.sym} 10 -20 0 0 {name=l13 lab=vrec}
C {lab_pin.sym} 10 20 0 0 {name=l14 lab=0}
C {code_shown.sym} 500 -100 0 0 {name=deck only_toplevel=false value="* bandgap restart bench
* Written by minshunt draw bandgap from designs/bandgap/sizing.json and designs/bandgap/conditions.toml. Do not edit: 'make update' rewrites it.
* VREC is fed from the source through rs into the storage capacitor. The source starts, holds
* while the bandgap settles, drops to 0 V for one bit and returns. READY's return is timed from
* VREC passing the threshold on its way back.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=2.4 rs=1000

.control
set num_threads=1
tran 10n 0.000122358 0 1e-07

* READY against half of VREC, least after the pause begins
let margin = v(ready) - v(half)
meas tran ready_hold min margin from=6e-05 to=0.000122358
meas tran vrec_least min v(vrec) from=6e-05 to=0.000122358
meas tran tpass when v(vrec)=2.34 rise=1 from=6e-05
meas tran vref_settled avg v(vref) from=0.000120358 to=0.000122358

* READY's first rise above half of VREC after the pause began. A READY that never fell is high when
* VREC passes the threshold, so it counts as risen then, with VREF's error at that moment.
let high = v(ready) gt v(half)
let trise = -1
let vref_ready = 0
let index = 1
while index < length(time)
  if time[index] ge 6e-05
    if high[index] and not high[index - 1]
      let trise = time[index]
      let vref_ready = v(vref)[index]
      break
    end
  end
  let index = index + 1
end
if trise lt 0
  meas tran ready_at find v(ready) at=tpass
  meas tran half_at find v(half) at=tpass
  meas tran vref_at find v(vref) at=tpass
  if ready_at gt half_at
    let trise = tpass
    let vref_ready = vref_at
  end
end
if trise lt 0
  echo \\"Error: READY is low at the end of the run\\"
end

* a READY that rises before VREC passes the threshold counts from the threshold, as on a start
let tready = trise - tpass
if tready lt 0
  let tready = 0
end
let ready_error = abs(vref_ready - vref_settled)/vref_settled
print tready ready_error vref_settled ready_hold vrec_least
.endc
"}
