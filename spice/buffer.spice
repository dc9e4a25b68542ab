* unity-gain output buffer

.subckt buffer_open in out vdd vss ib fb
xota in fb out vdd vss ib buffer_ota
.ends buffer_open

* closed loop
.subckt buffer in out vdd vss ib
xstage in out vdd vss ib out buffer_open
.ends buffer
