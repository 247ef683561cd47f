* limiter clamp curve for the datasheet
* Written by minshunt draw limiter from designs/limiter/conditions.toml. Do not edit: 'make update' rewrites it.
xdut vrec ref 0 limiter
vsrc src 0 {vlow}
rsrc src vrec {rs}
cstore vrec 0 {cload}
vreference ref 0 {vref}

.param vdd=5.5 rs=1k cload=1n vref=1.2
.param vlow=3 vstep=0.05
.csparam vbottom={vlow} vtop={vdd} vincrement={vstep}

* Source stepping, as in the dc bench, because gmin stepping overflows the xhigh_po model
.option gminsteps=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 0 1 1u 1m 0

* sweep the source over its range first, exactly as the dc bench does, so that the points agree
dc vsrc $&vbottom $&vtop $&vincrement
wrdata clamp.txt v(src) v(vrec) v(xdut.g)
let points = length(v(vrec))
print points

* and from 0 V up to the low end of the range
dc vsrc 0 $&vbottom $&vincrement
wrdata clamp_low.txt v(src) v(vrec) v(xdut.g)
.endc
.end
