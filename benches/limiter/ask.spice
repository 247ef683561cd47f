* limiter re-arm bench
* Settles with the source at vdd, drops the source to 0 V for one bit at 424 kbit/s (100% ASK),
* restores it and runs 200 us more.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../designs/limiter/limiter.spice
.param vdd=5.5 rs=1k cload=1n vref=1.2
.param tbit={1/424e3} tpause=20u tedge=10n

xdut vrec ref 0 limiter
vsrc src 0 pwl(0 {vdd} {tpause} {vdd} {tpause+tedge} 0 {tpause+tbit} 0 {tpause+tbit+tedge} {vdd} {tpause+tbit+200u} {vdd})
rsrc src vrec {rs}
cstore vrec 0 {cload}
vreference ref 0 {vref}

.control
set num_threads=1
tran 10n 222.358u 0 50n
meas tran vfinal avg v(vrec) from=202.358u to=222.358u
meas tran vpeak max v(vrec) from=22.358u to=222.358u
let overshoot = vpeak - vfinal
print vfinal overshoot
.endc
.end
