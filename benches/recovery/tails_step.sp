recovery tails through the model: a differential step at the electrode sources
* time runs scaled by {scale}, as in the power-up deck
.include tails.spice
* tails.spice also holds the .tran line, since control lines do not expand parameters

vdd vdd 0 dc {vdd}
vsp sp 0 dc 0 pwl(0 0 {t_step} 0 {t_step_end} {step_p})
vsn sn 0 dc 0 pwl(0 0 {t_step} 0 {t_step_end} {step_n})
rsp sp ep 1k
csp ep inp {c_lead}
rsn sn en 1k
csn en inn {c_lead}
nchannel inp inn out vdd 0 kapcuffamp_model

* steps of many lead time constants make the trapezoidal rule ring about the lead level
.options method=gear

.control
run
write step.raw v(inp) v(inn)
.endc
.end
