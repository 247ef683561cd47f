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
C {vsource.sym} -400 0 0 0 {name=vrec value="pwl(0 0 \{ramp\} \{vdd\})"}
C {lab_pin.sym} -400 -30 0 0 {name=l5 lab=vrec}
C {lab_pin.sym} -400 30 0 0 {name=l6 lab=0}
C {vcvs.sym} -250 0 0 0 {name=ehalf value=0.5}
C {lab_pin.sym} -250 -30 0 0 {name=l7 lab=half}
C {lab_pin.sym} -250 30 0 0 {name=l8 lab=0}
C {lab_pin.sym} -290 -20 0 0 {name=l9 lab=vrec}
C {lab_pin.sym} -290 20 0 0 {name=l10 lab=0}
C {code_shown.sym} 500 -100 0 0 {name=deck only_toplevel=false value="* bandgap start bench
* Written by minshunt draw bandgap from designs/bandgap/sizing.json and designs/bandgap/conditions.toml. Do not edit: 'make update' rewrites it.
* VREC ramps from 0 V to the nominal supply in ramp. READY's last rise is timed from VREC passing
* the threshold, and VREF then is compared with its value at the end of the run. On a slow ramp
* READY may already be high when VREC passes the threshold: the wait is then zero.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=2.4 ramp=1u
.csparam run=\{ramp + 6e-05\}

.control
set num_threads=1
tran 10n $&run 0 1e-07

meas tran tpass when v(vrec)=2.34 rise=1
meas tran trise when v(ready)=v(half) rise=last
meas tran vref_ready find v(vref) at=trise
let settle_from = run - 2e-06
meas tran vref_settled avg v(vref) from=$&settle_from to=$&run
let tready = trise - tpass
if tready lt 0
  let tready = 0
end
let ready_error = abs(vref_ready - vref_settled)/vref_settled
print tready ready_error vref_settled
.endc
"}
