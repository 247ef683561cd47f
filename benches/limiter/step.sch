v {xschem version=3.4.7 file_version=1.2}
T {Written by minshunt draw limiter from designs/limiter/conditions.toml. Do not edit: 'make update' rewrites it.} 0 -120 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {limiter.sym} 300 0 0 0 {name=xdut}
C {lab_pin.sym} 300 -80 0 0 {name=l1 lab=vrec}
C {lab_pin.sym} 200 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 300 80 0 0 {name=l3 lab=0}
C {vsource.sym} -400 0 0 0 {name=vsrc value="pwl(0 0 \{tdelay\} 0 \{tdelay+tedge\} \{vstep\} \{trun\} \{vstep\})"}
C {lab_pin.sym} -400 -30 0 0 {name=l4 lab=src}
C {lab_pin.sym} -400 30 0 0 {name=l5 lab=0}
C {res.sym} -250 0 0 0 {name=rsrc value="\{rs\}" m=1}
C {lab_pin.sym} -250 -30 0 0 {name=l6 lab=src}
C {lab_pin.sym} -250 30 0 0 {name=l7 lab=vrec}
C {capa.sym} -100 0 0 0 {name=cstore value="\{cload\}" m=1}
C {lab_pin.sym} -100 -30 0 0 {name=l8 lab=vrec}
C {lab_pin.sym} -100 30 0 0 {name=l9 lab=0}
C {vsource.sym} 50 0 0 0 {name=vreference value="\{vref\}"}
C {lab_pin.sym} 50 -30 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 50 30 0 0 {name=l11 lab=0}
C {code_shown.sym} 500 -100 0 0 {name=deck only_toplevel=false value="* limiter start-up bench
* Steps the open-circuit source from 0 V to vdd, then in a second run from 0 V to vlow,
* and prints the overshoot and the settled clamp of each run.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=5.5 rs=1k cload=1n vref=1.2
.param vlow=3 vstep=5.5 tdelay=1u tedge=10n trun=200u twindow=20u
.csparam vbottom=\{vlow\} vtop=\{vdd\} tstart=\{tdelay\} tstop=\{trun\} tsettled=\{trun-twindow\}

.control
set num_threads=1

* step to vdd
alterparam vstep = $&vtop
reset
tran 10n $&tstop 0 100n
meas tran settled avg v(vrec) from=$&tsettled to=$&tstop
meas tran peak max v(vrec) from=$&tstart to=$&tstop
let vfinal = settled
let overshoot = peak - settled
print vfinal overshoot

* step to vlow, where a start-up can stop below the clamp
alterparam vstep = $&vbottom
reset
tran 10n $&tstop 0 100n
meas tran settled avg v(vrec) from=$&tsettled to=$&tstop
meas tran peak max v(vrec) from=$&tstart to=$&tstop
let vfinal = settled
let overshoot = peak - settled
print vfinal overshoot
.endc
"}
