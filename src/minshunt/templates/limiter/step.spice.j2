* limiter start-up bench
* Steps the open-circuit source from 0 V to vdd, then in a second run from 0 V to vlow,
* and prints the overshoot and the settled clamp of each run.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=5.5 rs=1k cload=1n vref=1.2
.param vlow={{ source_low }} vstep=5.5 tdelay=1u tedge=10n trun={{ run }} twindow={{ window }}
.csparam vbottom={vlow} vtop={vdd} tstart={tdelay} tstop={trun} tsettled={trun-twindow}

.control
set num_threads=1

* step to vdd
alterparam vstep = $&vtop
reset
tran 10n $&tstop 0 {{ ceiling }}
meas tran settled avg v(vrec) from=$&tsettled to=$&tstop
meas tran peak max v(vrec) from=$&tstart to=$&tstop
let vfinal = settled
let overshoot = peak - settled
print vfinal overshoot

* step to vlow, where a start-up can stop below the clamp
alterparam vstep = $&vbottom
reset
tran 10n $&tstop 0 {{ ceiling }}
meas tran settled avg v(vrec) from=$&tsettled to=$&tstop
meas tran peak max v(vrec) from=$&tstart to=$&tstop
let vfinal = settled
let overshoot = peak - settled
print vfinal overshoot
.endc
