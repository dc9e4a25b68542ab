control block: release delay, pin levels and static current
.include build/netlist/control.spice

vsup vdd 0 {vdd}
Ibias ib 0 1u

* pins from pulse sources through 100 Ohm
vsettle settle_drive 0 pwl(0 {vdd} 0.1m {vdd} 0.10001m 0 10m 0 10.00001m {vdd})
rsettle settle_drive settle 100
vband band_drive 0 pwl(0 0 0.05m 0 0.05001m {vdd})
rband band_drive band 100

xctl settle band vdd 0 ib settle_hi settle_lo release_hi release_lo band_hi band_lo ramp control

* loads: s_l and servo switches, s_g and its dummy, wiring
Cl_settle_hi settle_hi 0 100f
Cl_settle_lo settle_lo 0 60f
Cl_release_hi release_hi 0 35f
Cl_release_lo release_lo 0 35f
Cl_band_hi band_hi 0 60f
Cl_band_lo band_lo 0 60f
* the gain stage's divider on ramp, 8 um and 17 um squares in series, and wiring
Cl_ramp ramp 0 140f

.control
set num_threads=1
save v(settle) v(band) v(settle_hi) v(settle_lo) v(release_hi) v(release_lo) v(band_hi) v(band_lo) v(ramp) i(vsup) v(vdd)
op
let supply = v(vdd)
let settle_hi_v = v(settle_hi)
let release_hi_v = v(release_hi)
print settle_hi_v release_hi_v
tran 10n 10.2m 0 5u
let half = op1.supply / 2
meas tran t_settle_fall when v(settle)=half fall=1
meas tran t_release_fall when v(release_hi)=half fall=1
meas tran t_settle_rise when v(settle)=half rise=1
meas tran t_release_rise when v(release_hi)=half rise=1
meas tran t_settle_hi_fall when v(settle_hi)=half fall=1
meas tran t_band_rise when v(band)=half rise=1
meas tran t_band_hi_rise when v(band_hi)=half rise=1
meas tran t_band_lo_fall when v(band_lo)=half fall=1
let release_delay_ms = 1e3 * (t_release_fall - t_settle_fall)
let release_rise_us = 1e6 * (t_release_rise - t_settle_rise)
let settle_hi_delay_ns = 1e9 * (t_settle_hi_fall - t_settle_fall)
let band_hi_delay_ns = 1e9 * (t_band_hi_rise - t_band_rise)
let band_lo_delay_ns = 1e9 * (t_band_lo_fall - t_band_rise)
print release_delay_ms release_rise_us settle_hi_delay_ns band_hi_delay_ns band_lo_delay_ns

* static current beside the 1 uA of ib, settle high then settle low
meas tran idd_high avg i(vsup) from=0.08m to=0.09m
meas tran idd_low avg i(vsup) from=9.8m to=9.9m
let static_high_na = 1e9 * (-idd_high - 1u)
let static_low_na = 1e9 * (-idd_low - 1u)
meas tran idd_ramp avg i(vsup) from=0.1m to=9.9m
let ramp_average_na = 1e9 * (-idd_ramp - 1u)
print static_high_na static_low_na ramp_average_na
.endc
.end
