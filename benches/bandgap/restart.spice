* bandgap restart bench
* Written by minshunt draw bandgap from designs/bandgap/sizing.json and designs/bandgap/conditions.toml. Do not edit: 'make update' rewrites it.
* VREC is fed from the source through rs into the storage capacitor. The source starts, holds
* while the bandgap settles, drops to 0 V for one bit and returns. READY's return is timed from
* VREC passing the threshold on its way back.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=2.4 rs=1000
vsrc src 0 pwl(0 0 1u {vdd} 6e-05 {vdd} 6.001e-05 0 6.23585e-05 0 6.23685e-05 {vdd})
rsrc src vrec {rs}
cstore vrec 0 1e-09
xdut vrec vref ready 0 bandgap
ehalf half 0 vrec 0 0.5

.control
set num_threads=1
tran 10n 0.000122358 0 1e-07

* READY against half of VREC, least after the pause begins
let margin = v(ready) - v(half)
meas tran ready_hold min margin from=6e-05 to=0.000122358
meas tran vrec_least min v(vrec) from=6e-05 to=0.000122358
meas tran tpass when v(vrec)=2.34 rise=1 from=6e-05
meas tran trise when v(ready)=v(half) rise=1 from=6e-05
meas tran vref_ready find v(vref) at=trise
meas tran vref_settled avg v(vref) from=0.000120358 to=0.000122358
let tready = trise - tpass
let ready_error = abs(vref_ready - vref_settled)/vref_settled
print tready ready_error vref_settled ready_hold vrec_least
.endc
