ina block: gain, dc levels, supply current and noise

.include spice/ina.spice

vdd vdd 0 {vdd}
vcm vcm05 0 0.5
vref vref06 0 0.6
iib ib 0 2u

* one source drives both leads in opposite phase, so .noise refers to it
vmid mid 0 0.5
vsp sp mid dc 0 ac 0.5 sin(0 0.25m 1k)
esn sn mid sp mid -1

* electrode networks, noiseless so that only the ina is counted
rsp sp ap 1k noisy=0
csp ap lead_p 100n
rsn sn an 1k noisy=0
csn an lead_n 100n

xdut lead_p lead_n ina_out vref06 vcm05 vdd 0 ib 0 ina

* gain stage input
cin ina_out vg 5p
vg vg 0 0.6

.control
set num_threads=1

op
let idd = -i(vdd)*1e6
echo "ina_idd_ua = $&idd"
echo "ina_ib_v = $&v(ib)"
echo "ina_x_p_v = $&v(xdut.x_p)"
echo "ina_x_n_v = $&v(xdut.x_n)"
echo "ina_out_v = $&v(ina_out)"
echo "ina_vcasn_v = $&v(xdut.xopen.vcasn)"
echo "ina_vcasp_v = $&v(xdut.xopen.vcasp)"
echo "ina_tail_p_v = $&v(xdut.xopen.xota_p.tail)"
echo "ina_o1_p_v = $&v(xdut.xopen.xota_p.o1)"
echo "ina_d2_p_v = $&v(xdut.xopen.xota_p.d2)"

ac dec 20 100 10k
let h = v(ina_out)/(v(lead_p)-v(lead_n))
let hre = real(h)
let hdb = db(h)
meas ac ina_gain find hre at=1k
meas ac ina_gain_db find hdb at=1k

* lead difference is twice vsp
noise v(ina_out) vsp dec 20 100 10k 1
let vn = 2*inoise_total*1e6
echo "ina_noise_uvrms = $&vn"

* common mode at 1 khz, both leads in phase
alter esn gain=1
ac lin 3 900 1.1k
let cm_p = mag(v(xdut.x_p)/v(lead_p))
let cm_diff = 1e6*mag((v(xdut.x_p)-v(xdut.x_n))/v(lead_p))
let cm_out = db(v(ina_out)/v(lead_p))
meas ac ina_cm_gain find cm_p at=1k
meas ac ina_cm_diff_ppm find cm_diff at=1k
meas ac ina_cm_out_db find cm_out at=1k
let cmrr = ac1.ina_gain_db - ina_cm_out_db
echo "ina_cmrr_db = $&cmrr"
.endc
.end
