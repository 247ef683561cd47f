* limiter loop gain for the datasheet
* {{ note }}
xdut vrec ref 0 limiter
vsrc src 0 {vlow}
rsrc src net {rs}
cstore net 0 {cload}
vinject net vrec dc 0 ac 1
vreference ref 0 {vref}

.param vdd=5.5 rs=1k cload=1n vref=1.2
.param vlow={{ source_low }}
.csparam vtop={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* return ratio at the pin with the source at vlow
ac dec 40 10 1g
let gain_db = db(-v(net)/v(vrec))
let phase_deg = 180/pi*cph(-v(net)/v(vrec))
wrdata loop_low.txt gain_db phase_deg
let points = length(gain_db)
print points

* and at vdd
alter vsrc dc = $&vtop
ac dec 40 10 1g
let gain_db = db(-v(net)/v(vrec))
let phase_deg = 180/pi*cph(-v(net)/v(vrec))
wrdata loop_high.txt gain_db phase_deg
let points = length(gain_db)
print points
.endc
.end
