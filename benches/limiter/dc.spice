* limiter dc bench
* Sweeps the open-circuit source from 3.0 V to vdd in 50 mV steps through rs into cload.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../designs/limiter/limiter.spice
.param vdd=5.5 rs=1k cload=1n vref=1.2
.csparam vtop={vdd}

* Under the kit's HSPICE compatibility most sweep points need a homotopy. Source stepping is
* used, because gmin stepping drives the xhigh_po model into overflow errors.
.option gminsteps=0

xdut vrec ref 0 limiter
.param vsource=3.0
vsrc src 0 {vsource}
rsrc src vrec {rs}
cstore vrec 0 {cload}
vreference ref 0 {vref}

.control
set num_threads=1

* sweep the source
dc vsrc 3.0 $&vtop 0.05
setplot const
let points = length(dc1.v(vrec))
let clamp = dc1.v(vrec)
let divider_error = vecmax(abs(dc1.v(xdut.vb) - 0.5*dc1.v(vrec)))

* The xhigh_po voltage-coefficient model has false solutions hundreds of volts away, and a
* continued sweep that lands on one stays there. Such a point breaks the 1:1 divider, so the
* sweep is then repeated with each source step solved from a fresh start after reset.
if divider_error > 0.1
  echo "dc: the sweep left the divider's solution; solving each step on its own"
  let index = 0
  while const.index < const.points
    setplot const
    let source = 3.0 + 0.05*index
    alterparam vsource = $&source
    reset
    op
    let const.clamp[const.index] = v(vrec)
    if abs(v(xdut.vb) - 0.5*v(vrec)) > 0.1
      echo "Error: no physical operating point with the source at $&const.source V"
    end
    let const.index = const.index + 1
  end
  setplot const
end

* clamp at both ends and the rise between
let vclamp_3v0 = clamp[0]
let vclamp_5v5 = clamp[points - 1]
let rise = vecmax(clamp) - vecmin(clamp)
print vclamp_3v0 vclamp_5v5 rise
.endc
.end
