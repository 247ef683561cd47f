{% from "bandgap/nodeset.j2" import nodesets %}
* bandgap restart bench
* Written by minshunt draw bandgap from {{ source }}. Do not edit: 'make update' rewrites it.
* VREC is fed from the source through rs into the storage capacitor. The source starts, holds
* while the bandgap settles, drops to 0 V for one bit and returns. READY's return is timed from
* VREC passing the threshold on its way back.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd={{ (supply) | g }} rs={{ (rs) | g }}

.control
set num_threads=1
tran 10n {{ (run) | g }} 0 {{ (ceiling) | g }}

* READY against half of VREC, least after the pause begins
let margin = v(ready) - v(half)
meas tran ready_hold min margin from={{ (pause) | g }} to={{ (run) | g }}
meas tran vrec_least min v(vrec) from={{ (pause) | g }} to={{ (run) | g }}
meas tran tpass when v(vrec)={{ (threshold) | g }} rise=1 from={{ (pause) | g }}
meas tran trise when v(ready)=v(half) rise=1 from={{ (pause) | g }}
meas tran vref_ready find v(vref) at=trise
meas tran vref_settled avg v(vref) from={{ (run - window) | g }} to={{ (run) | g }}
let tready = trise - tpass
let ready_error = abs(vref_ready - vref_settled)/vref_settled
print tready ready_error vref_settled ready_hold vrec_least
.endc
