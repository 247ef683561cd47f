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
meas tran vref_settled avg v(vref) from={{ (run - window) | g }} to={{ (run) | g }}

* READY's first rise above half of VREC after the pause began. A READY that never fell is high when
* VREC passes the threshold, so it counts as risen then, with VREF's error at that moment.
let high = v(ready) gt v(half)
let trise = -1
let vref_ready = 0
let index = 1
while index < length(time)
  if time[index] ge {{ (pause) | g }}
    if high[index] and not high[index - 1]
      let trise = time[index]
      let vref_ready = v(vref)[index]
      break
    end
  end
  let index = index + 1
end
if trise lt 0
  meas tran ready_at find v(ready) at=tpass
  meas tran half_at find v(half) at=tpass
  meas tran vref_at find v(vref) at=tpass
  if ready_at gt half_at
    let trise = tpass
    let vref_ready = vref_at
  end
end
if trise lt 0
  echo "Error: READY is low at the end of the run"
end

* a READY that rises before VREC passes the threshold counts from the threshold, as on a start
let tready = trise - tpass
if tready lt 0
  let tready = 0
end
let ready_error = abs(vref_ready - vref_settled)/vref_settled
print tready ready_error vref_settled ready_hold vrec_least
.endc
