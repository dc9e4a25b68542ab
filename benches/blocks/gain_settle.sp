gain stage output step when s_g opens, released by the control block
.include spice/gain_stage.spice
.include spice/buffer.spice
.include build/netlist/control.spice

vsup vdd 0 {vdd}
vsup_buf vdd_buf 0 {vdd}
bref vref06 0 v = 0.6 + 1m * (temper - 27)
Rsource vref06 in 50k
Csource in 0 300f
Ibias_gain ib_gain 0 1u
Ibias_buf ib_buf 0 1u
Ibias_ctl ib_ctl 0 1u

* settle pin from a pulse source through 100 Ohm, falling at 0.1 ms
vsettle settle_drive 0 pwl(0 {vdd} 0.1m {vdd} 0.10001m 0)
rsettle settle_drive settle 100
xctl settle 0 vdd 0 ib_ctl settle_hi settle_lo release_hi release_lo band_hi band_lo ramp control
Cl_settle_hi settle_hi 0 100f
Cl_settle_lo settle_lo 0 60f
Cw_release_hi release_hi 0 30f
Cw_release_lo release_lo 0 30f

xgain in out vref06 vdd 0 ib_gain release_hi release_lo settle_lo ramp gain_stage
Cw_in in 0 30f
Cw_out out 0 30f
xbuf out buf_out vdd_buf 0 ib_buf buffer
Cload buf_out 0 5p

* a start for the summing node (see gain_block.sp)
.nodeset v(xgain.sum)=0.6 v(out)=0.6

.control
set num_threads=1
save v(out) v(xgain.sum) v(release_hi) v(release_lo) v(vdd) v(vref06)
op
let supply = v(vdd)
let out_rest_v = v(out)
let out_offset_mv = 1e3 * (v(out) - v(vref06))
print out_rest_v out_offset_mv
tran 100n 9m 0 5u
let half = op1.supply / 2
meas tran t_release when v(release_hi)=half fall=1
let release_ms = 1e3 * (t_release - 0.1m)
let t_before = t_release - 50u
let t_after = t_release + 200u
meas tran out_before find v(out) at=t_before
meas tran out_after find v(out) at=t_after
let out_step_mv = 1e3 * (out_after - out_before)
let out_step_abs_mv = abs(out_step_mv)
meas tran out_high max v(out) from=t_before to=t_after
meas tran out_low min v(out) from=t_before to=t_after
let out_excursion_mv = 1e3 * max(out_high - out_before, out_before - out_low)
print release_ms out_step_mv out_step_abs_mv out_excursion_mv
.endc
.end
