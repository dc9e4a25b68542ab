kapcuffamp record: the behavioural model on a seeded CAP train
* both includes are written into the run folder by python3 -m measure.record
.include parameters.spice
.include train.spice

* half the train on each lead, input-referred noise in series with the p lead
esp sp_train 0 train 0 0.5
esn sn 0 train 0 -0.5
* NA = vn_white / sqrt(2 NT) gives the white density. ngspice shapes white samples of rms NAMP with
* Kasdin's 1/f filter, whose density at alpha = 1 is NAMP^2 / (pi f), so NAMP = vn_white * sqrt(pi f_corner)
* neither .options seed nor setseed repeats trnoise here, so the noise differs from run to run
vnoise sp sp_train dc 0 trnoise({noise_na} {noise_nt} 1 {noise_namp})

* electrode networks, channel and load
rsp sp ep 1k
csp ep inp 100n
rsn sn en 1k
csn en inn 100n
vdd vdd 0 dc {vdd}
nch inp inn out vdd 0 kamp
cload out 0 5p

.tran {max_step} {span} 0 {max_step}

.control
run
* resampled on the .tran step, because trnoise's breakpoints leave about five points per step
linearize v(train) v(sp) v(out)
write record.raw
.endc
.end
