* capacitive-feedback gain stage

.subckt gain_stage_open in out vref06 vdd vss ib release_hi release_lo sum ota_inn
xota vref06 ota_inn out vdd vss ib gain_ota
xcaps in sum out gain_caps
xfb sum out vss well_a fb_pseudo
xsw sum out vref06 release_hi release_lo vdd well_a gain_switch
Cw_sum sum vss 30f
.ends gain_stage_open

* closed loop
.subckt gain_stage in out vref06 vdd vss ib release_hi release_lo
xstage in out vref06 vdd vss ib release_hi release_lo sum sum gain_stage_open
.ends gain_stage
