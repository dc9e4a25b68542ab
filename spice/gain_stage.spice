* capacitive-feedback gain stage

.subckt gain_stage_open in out vref06 vdd vss ib release_hi release_lo settle_lo ramp sum ota_inn ota_out
xota ref_in ota_inn ota_out vdd vss ib gain_ota
xcaps in sum out gain_caps
xfb sum out vss well_a fb_pseudo
xsw sum out vref06 release_hi release_lo vdd well_a gain_switch
xtrack in vref06 ref_in vdd vss ib settle_lo release_hi release_lo ramp gain_track
Cw_sum sum vss 30f
.ends gain_stage_open

* closed loop
.subckt gain_stage in out vref06 vdd vss ib release_hi release_lo settle_lo ramp
xstage in out vref06 vdd vss ib release_hi release_lo settle_lo ramp sum sum out gain_stage_open
.ends gain_stage
