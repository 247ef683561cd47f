* limiter re-arm bench
* Settles with the source at vdd, drops the source to 0 V for one bit at {{ bit_rate_text }} (100% ASK),
* restores it and runs {{ run_text }} more.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=5.5 rs=1k cload=1n vref=1.2
.param tbit={1/{{ bit_rate }}} tpause=20u tedge=10n trun={{ run }} twindow={{ window }}
.csparam treturn={tpause+tbit} tstop={tpause+tbit+trun} tsettled={tpause+tbit+trun-twindow}

.control
set num_threads=1
tran 10n $&tstop 0 {{ ceiling }}
meas tran settled avg v(vrec) from=$&tsettled to=$&tstop
meas tran peak max v(vrec) from=$&treturn to=$&tstop
let vfinal = settled
let overshoot = peak - settled
print vfinal overshoot
.endc
