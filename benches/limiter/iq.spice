* limiter quiescent current bench
* Holds VREC at 2.0 V, below the clamp, and reads the current drawn from it.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../designs/limiter/limiter.spice
.param vdd=5.5 cload=1n vref=1.2

xdut vrec ref 0 limiter
vhold vrec 0 2.0
vreference ref 0 {vref}

.control
set num_threads=1
op
let iq = -i(vhold)
print iq
.endc
.end
