* limiter re-arm response for the datasheet
* Written by minshunt draw limiter from designs/limiter/conditions.toml. Do not edit: 'make update' rewrites it.
xdut vrec ref 0 limiter
vsrc src 0 pwl(0 {vdd} {tpause} {vdd} {tpause+tedge} 0 {tpause+tbit} 0 {tpause+tbit+tedge} {vdd} {tpause+tbit+trun} {vdd})
rsrc src vrec {rs}
cstore vrec 0 {cload}
vreference ref 0 {vref}

.param vdd=5.5 rs=1k cload=1n vref=1.2
.param tbit={1/424000} tpause=20u tedge=10n trun=200u twindow=20u
.csparam tstart={tpause+tbit} tstop={tpause+tbit+trun} tsettled={tpause+tbit+trun-twindow}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the peak search and the settled window, for the reader of the curves
print tstart tsettled tstop
tran 10n $&tstop 0 100n
wrdata ask.txt v(src) v(vrec)
let points = length(v(vrec))
print points
.endc
.end
