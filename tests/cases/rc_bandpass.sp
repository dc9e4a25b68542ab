rc band-pass with known corners for the raw-file reader
* high-pass 1 uF into 1 kOhm (159.15 Hz), then 1 kOhm into 10 nF through a unity buffer (15.915 kHz)
vin in 0 dc 0 ac 1 sin(0 1m 1k)
c1 in a 1u
r1 a 0 1k
e1 b 0 a 0 1
r2 b out 1k
c2 out 0 10n
.control
set num_threads=1
ac dec 50 1 1meg
write ac.raw v(out) v(in)
tran 2u 6m
write tran.raw v(out) v(in)
set filetype=ascii
ac dec 10 10 100k
write ac_ascii.raw v(out) v(in)
.endc
.end
