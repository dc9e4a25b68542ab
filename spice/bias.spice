.subckt bias_open vdd vss vcm05 vref06 ib_ina ib_gain ib_buf ib_servo ib_ctl ref_inn vcm_inn
xcore vdd vss vcm_raw vref_raw ib_ina ib_gain ib_buf ib_ref ib_servo ib_ctl ib_vcm bias_core
xref vref_raw ref_inn vref06 vdd vss ib_ref ref_ota
xvcm vcm_raw vcm_inn vcm05 vdd vss ib_vcm vcm_ota

* wiring between core and followers
Cw_vref_raw vref_raw vss 30f
Cw_ib_ref ib_ref vss 30f
Cw_vcm_raw vcm_raw vss 30f
Cw_ib_vcm ib_vcm vss 30f
.ends

.subckt bias vdd vss vcm05 vref06 ib_ina ib_gain ib_buf ib_servo ib_ctl
xopen vdd vss vcm05 vref06 ib_ina ib_gain ib_buf ib_servo ib_ctl vref06 vcm05 bias_open
.ends
