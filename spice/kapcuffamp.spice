* kapcuffamp channel
.include spice/bias.spice
.include spice/ina.spice
.include spice/gain_stage.spice
.include spice/buffer.spice

.subckt kapcuffamp_open inp inn out vdd vss x_p fb_p x_n fb_n sum ota_inn buf_fb vref06 ref_inn
xbias vdd vss vcm05 vref06 ib_ina ib_gain ib_buf ref_inn bias_open
xina inp inn ina_out vref06 vcm05 vdd vss ib_ina x_p fb_p x_n fb_n ina_open
xgain ina_out gain_out vref06 vdd vss ib_gain sum ota_inn gain_stage_open
xbuf gain_out out vdd vss ib_buf buf_fb buffer_open

* wiring between blocks
cw_lead_p inp vss 30f
cw_lead_n inn vss 30f
cw_ina_out ina_out vss 30f
cw_vcm05 vcm05 vss 30f
cw_vref06 vref06 vss 30f
cw_ib_ina ib_ina vss 30f
cw_ib_gain ib_gain vss 30f
cw_ib_buf ib_buf vss 30f
cw_gain_out gain_out vss 30f
cw_out out vss 30f
.ends

.subckt kapcuffamp inp inn out vdd vss
xch inp inn out vdd vss x_p x_p x_n x_n sum sum out vref06 vref06 kapcuffamp_open
.ends
