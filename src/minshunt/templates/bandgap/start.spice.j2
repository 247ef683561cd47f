{% from "bandgap/nodeset.j2" import nodesets %}
* bandgap start bench
* Written by minshunt draw bandgap from {{ source }}. Do not edit: 'make update' rewrites it.
* VREC ramps from 0 V to the nominal supply in ramp. READY's last rise is timed from VREC passing
* the threshold, and VREF then is compared with its value at the end of the run. On a slow ramp
* READY may already be high when VREC passes the threshold: the wait is then zero.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd={{ (nominal) | g }} ramp=1u
.csparam run={ramp + {{ after }}}

.control
set num_threads=1
tran 10n $&run 0 {{ ceiling | g }}

meas tran tpass when v(vrec)={{ (threshold) | g }} rise=1
meas tran trise when v(ready)=v(half) rise=last
meas tran vref_ready find v(vref) at=trise
let settle_from = run - {{ window }}
meas tran vref_settled avg v(vref) from=$&settle_from to=$&run
let tready = trise - tpass
if tready lt 0
  let tready = 0
end
let ready_error = abs(vref_ready - vref_settled)/vref_settled
print tready ready_error vref_settled
.endc
