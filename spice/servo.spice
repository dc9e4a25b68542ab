.subckt servo_open sense vref06 x_p x_n vdd vss ib settle_hi settle_lo band_hi band_lo
xint sense vref06 int_p int_n mid mid_ref ib_int vdd vss band_hi band_lo servo_int
xout int_p int_n x_p x_n mid mid_ref ib_int vdd vss ib settle_hi band_hi band_lo servo_out

* wiring between the two cells
cw_int_p int_p vss 30f
cw_int_n int_n vss 30f
cw_mid mid vss 30f
cw_mid_ref mid_ref vss 30f
cw_ib_int ib_int vss 30f
.ends

.subckt servo ina_out vref06 x_p x_n vdd vss ib settle_hi settle_lo band_hi band_lo
xopen ina_out vref06 x_p x_n vdd vss ib settle_hi settle_lo band_hi band_lo servo_open
.ends
