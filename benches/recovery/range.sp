kapcuffamp DC differential input range
.include spice/kapcuffamp.spice
.param common=0.5 offset=0
vdd vdd 0 {vdd}
vsp sp 0 dc {common+offset/2} ac 0.5
vsn sn 0 dc {common-offset/2} ac 0.5 180
rsp sp inp 1k
rsn sn inn 1k
xdut inp inn out vdd 0 kapcuffamp
cload out 0 5p

.save v(sp) v(sn) v(inp) v(inn) v(out) v(xdut.xch.vcm05) v(xdut.xch.ina_out) v(xdut.vref06)
.save v(xdut.xch.xina.vcasn) v(xdut.xch.xina.vcasp) v(xdut.xch.xbias.xcore.rs_hi)

.control
* the leads sit at vcm05 as found with them driven at the nominal level
op
write op.raw
let level = v(xdut.xch.vcm05)
alterparam common = $&level

* -100 mV to +100 mV in 2 mV steps, operating point and 1 kHz gain at each
* the loop counters live in the const plot, since every analysis makes its own plot current
set appendwrite
setplot const
let points = 101
let index = 0
while index < points
  let offset = -0.1 + 0.002 * index
  alterparam offset = $&offset
  reset
  op
  write range_op.raw v(sp) v(sn) v(inp) v(inn) v(out) v(xdut.xch.ina_out) v(xdut.xch.vcm05)
  ac lin 1 1k 1k
  write range_ac.raw v(out) v(sp) v(sn) v(xdut.xch.ina_out)
  setplot const
  let index = index + 1
end
.endc
.end
