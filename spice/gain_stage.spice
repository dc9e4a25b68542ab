* capacitive-feedback gain stage

.subckt gain_stage_open in out vref06 vdd vss ib sum ota_inn
xota vref06 ota_inn out vdd vss ib gain_ota
xcaps in sum out gain_caps
xfb sum out vss fb_pseudo
Cw_sum sum vss 30f
.ends gain_stage_open

* closed loop
.subckt gain_stage in out vref06 vdd vss ib
xstage in out vref06 vdd vss ib sum sum gain_stage_open
.ends gain_stage
