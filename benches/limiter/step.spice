* limiter start-up bench
* Steps the open-circuit source from 0 V to vdd, then in a second run from 0 V to 3.0 V,
* and prints the overshoot and the settled clamp of each run.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../designs/limiter/limiter.spice
.param vdd=5.5 rs=1k cload=1n vref=1.2
.param vstep=5.5
.csparam vtop={vdd}

xdut vrec ref 0 limiter
vsrc src 0 pwl(0 0 1u 0 1.01u {vstep} 200u {vstep})
rsrc src vrec {rs}
cstore vrec 0 {cload}
vreference ref 0 {vref}

.control
set num_threads=1

* step to vdd
alterparam vstep = $&vtop
reset
tran 10n 200u 0 50n
meas tran vfinal avg v(vrec) from=180u to=200u
meas tran vpeak max v(vrec) from=1u to=200u
let overshoot = vpeak - vfinal
print vfinal overshoot

* step to 3.0 V, where a start-up can stop below the clamp
alterparam vstep = 3.0
reset
tran 10n 200u 0 50n
meas tran vfinal avg v(vrec) from=180u to=200u
meas tran vpeak max v(vrec) from=1u to=200u
let overshoot = vpeak - vfinal
print vfinal overshoot
.endc
.end
