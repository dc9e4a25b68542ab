recovery tails through the model: power-up with the leads at 0 V
* time runs scaled by {scale}: the electrode capacitors are divided by it and the model's corners
* multiplied, because ngspice cannot step from microseconds to decades in one run
.include tails.spice
* tails.spice also holds the .tran line, since control lines do not expand parameters

vdd vdd 0 dc {vdd}
vsp sp 0 dc 0
vsn sn 0 dc 0
rsp sp ep 1k
csp ep inp {c_lead}
rsn sn en 1k
csn en inn {c_lead}
nchannel inp inn out vdd 0 kapcuffamp_model

* steps of many lead time constants make the trapezoidal rule ring about the lead level
.options method=gear

.ic v(inp)=0 v(inn)=0 v(ep)=0 v(en)=0

.control
run
write power.raw v(inp) v(inn)
.endc
.end
