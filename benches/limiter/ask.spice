* limiter re-arm bench
* Settles with the source at vdd, drops the source to 0 V for one bit at 424 kbit/s (100% ASK),
* restores it and runs 200 us more.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../designs/limiter/limiter.spice
.param vdd=5.5 rs=1k cload=1n vref=1.2
.param tbit={1/424e3} tpause=20u tedge=10n trun=200u twindow=20u
.csparam treturn={tpause+tbit} tstop={tpause+tbit+trun} tsettled={tpause+tbit+trun-twindow}

xdut vrec ref 0 limiter
vsrc src 0 pwl(0 {vdd} {tpause} {vdd} {tpause+tedge} 0 {tpause+tbit} 0 {tpause+tbit+tedge} {vdd} {tpause+tbit+trun} {vdd})
rsrc src vrec {rs}
cstore vrec 0 {cload}
vreference ref 0 {vref}

.control
set num_threads=1
tran 10n $&tstop 0 50n
meas tran settled avg v(vrec) from=$&tsettled to=$&tstop
meas tran peak max v(vrec) from=$&treturn to=$&tstop
let vfinal = settled
let overshoot = peak - settled
print vfinal overshoot
.endc
.end
