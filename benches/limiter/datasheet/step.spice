* limiter step responses for the datasheet
* Written by minshunt draw limiter from designs/limiter/conditions.toml. Do not edit: 'make update' rewrites it.
xdut vrec ref 0 limiter
vsrc src 0 pwl(0 0 {tdelay} 0 {tdelay+tedge} {vstep} {trun} {vstep})
rsrc src vrec {rs}
cstore vrec 0 {cload}
vreference ref 0 {vref}

.param vdd=5.5 rs=1k cload=1n vref=1.2
.param vlow=3 vstep=5.5 tdelay=1u tedge=10n trun=200u twindow=20u
.csparam vbottom={vlow} vtop={vdd} tstart={tdelay} tstop={trun} tsettled={trun-twindow}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the peak search and the settled window, for the reader of the curves
print tstart tsettled tstop

* step to vdd
alterparam vstep = $&vtop
reset
tran 10n $&tstop 0 100n
wrdata step_high.txt v(src) v(vrec)
let points = length(v(vrec))
print points

* step to vlow
alterparam vstep = $&vbottom
reset
tran 10n $&tstop 0 100n
wrdata step_low.txt v(src) v(vrec)
let points = length(v(vrec))
print points
.endc
.end
