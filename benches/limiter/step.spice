* limiter start-up bench
* Steps the open-circuit source from 0 V to vdd, then in a second run from 0 V to vlow,
* and prints the overshoot and the settled clamp of each run.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../designs/limiter/limiter.spice
.param vdd=5.5 rs=1k cload=1n vref=1.2
.param vlow=3.0 vstep=5.5 tdelay=1u tedge=10n trun=200u twindow=20u
.csparam vbottom={vlow} vtop={vdd} tstart={tdelay} tstop={trun} tsettled={trun-twindow}

xdut vrec ref 0 limiter
vsrc src 0 pwl(0 0 {tdelay} 0 {tdelay+tedge} {vstep} {trun} {vstep})
rsrc src vrec {rs}
cstore vrec 0 {cload}
vreference ref 0 {vref}

.control
set num_threads=1

* step to vdd
alterparam vstep = $&vtop
reset
tran 10n $&tstop 0 50n
meas tran settled avg v(vrec) from=$&tsettled to=$&tstop
meas tran peak max v(vrec) from=$&tstart to=$&tstop
let vfinal = settled
let overshoot = peak - settled
print vfinal overshoot

* step to vlow, where a start-up can stop below the clamp
alterparam vstep = $&vbottom
reset
tran 10n $&tstop 0 50n
meas tran settled avg v(vrec) from=$&tsettled to=$&tstop
meas tran peak max v(vrec) from=$&tstart to=$&tstop
let vfinal = settled
let overshoot = peak - settled
print vfinal overshoot
.endc
.end
