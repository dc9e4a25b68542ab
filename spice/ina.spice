.subckt ina_open lead_p lead_n ina_out vref06 vcm05 vdd vss ib settle_hi x_p fb_p x_n fb_n
xlead lead_p lead_n settle_hi vcm05 vdd vss lead_bias
xcas ib vcasn vcasp vdd vss ina_cascodes
xota_p lead_p fb_p x_p copy_p vdd vss ib vcasn vcasp ina_ota
xota_n lead_n fb_n x_n ina_out vdd vss ib vcasn vcasp ina_ota
xmir copy_p ina_out vdd vcasp ina_mirror
xres x_p x_n ina_out vref06 ina_res
.ends

.subckt ina lead_p lead_n ina_out vref06 vcm05 vdd vss ib settle_hi
xopen lead_p lead_n ina_out vref06 vcm05 vdd vss ib settle_hi x_p x_p x_n x_n ina_open
* p-well of S_L on vcm05 to its deep n-well on vdd; ina_open holds no device for it, since Magic extracts none
xdpw vcm05 vdd sky130_fd_pr__diode_pw2nd_05v5 area=216.7 perim=62.95 rs_int=0
.ends
