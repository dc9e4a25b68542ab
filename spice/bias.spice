.subckt bias_open vdd vss vcm05 vref06 ib_ina ib_gain ib_buf ref_inn
xcore vdd vss vcm05 vref_raw ib_ina ib_gain ib_buf ib_ref bias_core
xref vref_raw ref_inn vref06 vdd vss ib_ref ref_ota

* wiring between core and follower
Cw_vref_raw vref_raw vss 30f
Cw_ib_ref ib_ref vss 30f
.ends

.subckt bias vdd vss vcm05 vref06 ib_ina ib_gain ib_buf
xopen vdd vss vcm05 vref06 ib_ina ib_gain ib_buf vref06 bias_open
.ends
