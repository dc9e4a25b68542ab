kapcuffamp electrode-step recovery
.include benches/fixture/channel.sp
.save v(xdut.sum)
.param step=5m
vdd vdd 0 {vdd}
vsp sp 0 dc 0 ac 0.5 pwl(0 0 1m 0 1.001m {step/2})
vsn sn 0 dc 0 ac 0.5 180 pwl(0 0 1m 0 1.001m {-step/2})

.control
op
write op.raw

* channel and INA gain for the linear excursion
ac lin 1 1k 1k
write gain.raw v(out) v(xdut.ina_out) v(sp) v(sn)

* differential steps with a 1 us edge at 1 ms, then 200 s at most 20 ms a step
tran 10u 200 0 20m
write step_5mv.raw v(out) v(inp) v(inn) v(xdut.ina_out) v(xdut.sum) v(sp) v(sn)
alterparam step = 50m
reset
tran 10u 200 0 20m
write step_50mv.raw v(out) v(inp) v(inn) v(xdut.ina_out) v(xdut.sum) v(sp) v(sn)
.endc
.end
