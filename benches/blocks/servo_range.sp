servo range: dc input range in band high and the correction current at its limit

.include spice/ina.spice
.include spice/servo.spice

vdd vdd 0 {vdd}
vcm vcm05 0 0.5
vref vref06 0 0.6
iib ib 0 2u
.param ibs = 1u
iis ib_servo 0 {ibs}

vband_hi band_hi 0 {vdd}
vband_lo band_lo 0 0
vsettle_hi settle_hi 0 0
vsettle_lo settle_lo 0 {vdd}

* dc lead difference through 1 kohm, no electrode capacitor
vsp sp 0 dc 0.5 ac 0.5
vsn sn 0 dc 0.5 ac -0.5
rsp sp lead_p 1k
rsn sn lead_n 1k

xina lead_p lead_n ina_out vref06 vcm05 vdd 0 ib 0 ina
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
let g0 = mag(v(ina_out)/(v(lead_p)-v(lead_n)))
let glim_v = g0*10^(-1/20)
set glim = "$&glim_v"
echo "servo_range_gain0 = $&g0"

* positive differences in 5 mV steps, until the gain has lost 1 dB
set edge = 0
set open = 1
foreach d 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100
  if $open = 1
    alter vsp dc = 0.5+$d/2000
    alter vsn dc = 0.5-$d/2000
    op
    ac lin 1 1k 1k
    let g = mag(v(ina_out)/(v(lead_p)-v(lead_n)))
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
    alter vsp dc = 0.5-$d/2000
    alter vsn dc = 0.5+$d/2000
    op
    ac lin 1 1k 1k
    let g = mag(v(ina_out)/(v(lead_p)-v(lead_n)))
    if g > $glim
      set edge = $d
    else
      set open = 0
    end
  end
end
echo "servo_range_neg_mv = $edge"

* correction current at its limit, 100 mV either way
alter vsp dc = 0.55
alter vsn dc = 0.45
op
let is_pos = (i(vxn)-i(vxp))/2*1e6
echo "servo_is_limit_pos_ua = $&is_pos"
alter vsp dc = 0.45
alter vsn dc = 0.55
op
let is_neg = (i(vxp)-i(vxn))/2*1e6
echo "servo_is_limit_neg_ua = $&is_neg"
.endc
.end
