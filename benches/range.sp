kapcuffamp DC differential input range
.include spice/kapcuffamp.spice
.param common=0.5 offset=0 band=0
vdd vdd 0 {vdd}
vband band_source 0 dc {band*vdd}
rband band_source band 100
vsettle settle_source 0 dc 0
rsettle settle_source settle 100
vsp sp 0 dc {common+offset/2} ac 0.5
vsn sn 0 dc {common-offset/2} ac 0.5 180
rsp sp inp 1k
rsn sn inn 1k
xdut inp inn out vdd 0 settle band kapcuffamp
cload out 0 5p

.save v(sp) v(sn) v(inp) v(inn) v(out) v(xdut.vcm05) v(xdut.ina_out) v(xdut.vref06) v(xdut.sum)
.save v(xdut.xch.xina.vcasn) v(xdut.xch.xina.vcasp) v(xdut.xch.xbias.xcore.rs_hi)

.control
* the leads sit at vcm05 as found with them driven at the nominal level
op
write op.raw
let level = v(xdut.vcm05)
alterparam common = $&level

* -150 mV to +150 mV in 5 mV steps, operating point and 1 kHz gain at each
* the loop counters live in the const plot, since every analysis makes its own plot current
set appendwrite
setplot const
let points = 61
let index = 0
while index < points
  let offset = -0.15 + 0.005 * index
  alterparam offset = $&offset
  reset
  op
  write range_op.raw v(sp) v(sn) v(inp) v(inn) v(out) v(xdut.ina_out) v(xdut.vcm05)
  ac lin 1 1k 1k
  write range_ac.raw v(out) v(sp) v(sn) v(xdut.ina_out)
  setplot const
  let index = index + 1
end
.endc
.end
