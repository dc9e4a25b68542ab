servo range: dc input range in band high and the correction current at its limit

.include spice/bias.spice
.include spice/ina.spice
.include spice/servo.spice

vdd vdd 0 {vdd}

* the core feeds the ina and the servo, as in the channel
xbias vdd 0 vcm05 vref06 ib_ina ib_gain ib_buf ib_servo ib_ctl bias
xd_gain ib_gain ib_gain vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xd_buf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xd_ctl ib_ctl ib_ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

vband_hi band_hi 0 {vdd}
vband_lo band_lo 0 0
vsettle_hi settle_hi 0 0
vsettle_lo settle_lo 0 {vdd}

* dc lead difference about vcm05 through 1 kohm, no electrode capacitor
ecm cm 0 vcm05 0 1
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp lead_p 1k
rsn sn lead_n 1k

xina lead_p lead_n ina_out vref06 vcm05 vdd 0 ib_ina 0 ina
vxp xina.x_p sx_p 0
vxn xina.x_n sx_n 0
xservo ina_out vref06 sx_p sx_n vdd 0 ib_servo settle_hi settle_lo band_hi band_lo servo

cin ina_out vg 5p
vg vg 0 0.6

.control
set num_threads=1

* gain at 1 khz with no offset
op
ac lin 1 1k 1k
let g0 = mag((v(ina_out)-v(vref06))/(v(lead_p)-v(lead_n)))
let glim_v = g0*10^(-1/20)
set glim = "$&glim_v"
echo "servo_range_gain0 = $&g0"

* positive differences in 5 mV steps, until the gain has lost 1 dB
set edge = 0
set open = 1
foreach d 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100
  if $open = 1
    alter vsp dc = $d/2000
    alter vsn dc = -$d/2000
    op
    ac lin 1 1k 1k
    let g = mag((v(ina_out)-v(vref06))/(v(lead_p)-v(lead_n)))
    if g > $glim
      set edge = $d
    else
      set open = 0
    end
  end
end
echo "servo_range_pos_mv = $edge"

set edge = 0
set open = 1
foreach d 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100
  if $open = 1
    alter vsp dc = -$d/2000
    alter vsn dc = $d/2000
    op
    ac lin 1 1k 1k
    let g = mag((v(ina_out)-v(vref06))/(v(lead_p)-v(lead_n)))
    if g > $glim
      set edge = $d
    else
      set open = 0
    end
  end
end
echo "servo_range_neg_mv = $edge"

* correction current at its limit, 100 mV either way
alter vsp dc = 0.05
alter vsn dc = -0.05
op
let is_pos = (i(vxn)-i(vxp))/2*1e6
echo "servo_is_limit_pos_ua = $&is_pos"
alter vsp dc = -0.05
alter vsn dc = 0.05
op
let is_neg = (i(vxp)-i(vxn))/2*1e6
echo "servo_is_limit_neg_ua = $&is_neg"
.endc
.end
