* kapcuffamp channel
.include spice/bias.spice
.include spice/ina.spice
.include spice/gain_stage.spice
.include spice/buffer.spice
.include spice/servo.spice

.subckt kapcuffamp_open inp inn out vdd vss settle band x_p fb_p x_n fb_n sum ota_inn buf_fb vref06 ref_inn
+ vcm05 vcm_inn ina_out sense gain_out ota_out
xbias vdd vss vcm05 vref06 ib_ina ib_gain ib_buf ib_servo ib_ctl ref_inn vcm_inn bias_open
xctl settle band vdd vss ib_ctl settle_hi settle_lo release_hi release_lo band_hi band_lo ramp control
xina inp inn ina_out vref06 vcm05 vdd vss ib_ina settle_hi x_p fb_p x_n fb_n ina_open
xservo sense vref06 x_p x_n vdd vss ib_servo settle_hi settle_lo band_hi band_lo servo_open
xgain ina_out gain_out vref06 vdd vss ib_gain release_hi release_lo settle_lo ramp sum ota_inn ota_out gain_stage_open
xbuf gain_out out vdd vss ib_buf buf_fb buffer_open

* p-well of S_L on vcm05 to its deep n-well on vdd; ina_open holds no device for it, since Magic extracts none
xdpw_lead vcm05 vdd sky130_fd_pr__diode_pw2nd_05v5 area=216.7 perim=62.95 rs_int=0

* wiring between blocks
cw_lead_p inp vss 30f
cw_lead_n inn vss 30f
cw_ina_out ina_out vss 30f
cw_vcm05 vcm05 vss 30f
cw_vref06 vref06 vss 30f
cw_ib_ina ib_ina vss 30f
cw_ib_gain ib_gain vss 30f
cw_ib_buf ib_buf vss 30f
cw_ib_ctl ib_ctl vss 30f
cw_ib_servo ib_servo vss 30f
cw_settle_hi settle_hi vss 30f
cw_settle_lo settle_lo vss 30f
cw_release_hi release_hi vss 30f
cw_release_lo release_lo vss 30f
cw_ramp ramp vss 30f
cw_band_hi band_hi vss 30f
cw_band_lo band_lo vss 30f
cw_gain_out gain_out vss 30f
cw_out out vss 30f
.ends

.subckt kapcuffamp inp inn out vdd vss settle band
xch inp inn out vdd vss settle band x_p x_p x_n x_n sum sum out vref06 vref06 vcm05 vcm05 ina_out ina_out
+ gain_out gain_out kapcuffamp_open
.ends
