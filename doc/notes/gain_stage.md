# Gain stage

The gain stage is an inverting capacitive-feedback amplifier. The INA output drives C_in (53 units) into the summing node `sum`, and C_f (1 unit) and the pseudo-resistor `fb_pseudo` close the loop from `out` back to `sum`. gain_ota holds `sum` at vref06, so the midband gain is -C_in/C_f = -53 V/V and the INA offset is blocked by C_in. C_in was first 50 units; three more centre the channel gain at 60.0 dB at tt (60.07 dB in the sign-off run), because the INA's follower loops and the gain stage's finite loop gain leave each stage a little short of its ratio. Both band corners are set here. The high-pass corner is 1/(2 pi R_pr C_f), and the low-pass corner is beta times the OTA's GBW, with beta = C_f/(C_in + C_f + C_sum), about 1/60.

The capacitor unit is a cap_mim_m3_1 of 7 um x 7 um (about 103 fF with its perimeter). Every unit is its own instance, so each gets its own mismatch draw, and C_f sits at the centre of the C_in array.

gain_ota is a two-stage Miller OTA. The pfet_01v8_lvt input pair (W/L = 40/2 each) runs at 1 uA a side in weak inversion, so its gm follows the bias current and f_lp tracks the constant-gm bias. The nfet_01v8 mirror load and the NMOS driver use L = 8 for an open-loop gain of about 83 dB. The driver carries 4 uA under an lvt current source, and C_c is 3.5 pF (two 29.5 um squares) for a GBW near 0.9 MHz. No nulling resistor is used, because the loop crosses over at 15 kHz and the right-half-plane zero gm2/C_c lies in the MHz range. The diode Mbias takes the 1 uA that the bias sinks from `ib`, and the tail (2 units) and the second-stage source (4 units) are mirrored from it.

fb_pseudo is four pfet_01v8 elements (W = 0.42 um, L = 1 um) in series. Each element has its gate and drain on one side and its source and n-well on the other, and the elements face each other in pairs so that the stack is symmetric. With the full 0.25 V swing across the stack, each element sees about 62 mV.

## Ports

| Port | gain_stage | gain_stage_open |
|---|---|---|
| in | input from the INA (ina_out) | same |
| out | output to the buffer | same |
| vref06 | reference, non-inverting input of gain_ota | same |
| vdd, vss | supply | same |
| ib | bias node, the bias sinks 1 uA | same |
| sum | | summing node (caps and fb_pseudo) |
| ota_inn | | gate of the OTA's inverting input, the loop break |

gain_stage ties `ota_inn` to `sum` around one instance of gain_stage_open (`xstage`). The channel's kapcuffamp_open instantiates gain_stage_open itself as `xgain`, so the OTA nets are under `xgain.xota` (tail, mirror, first) and `sum` is a port of kapcuffamp_open.

## Results

Block testbench gain_block (50 kOhm and 330 fF source at vref06, 10 mVpp at 1 kHz, the real buffer with 5 pF as load, ideal 1 uA sinks) and gain_stab (Tian's double injection at the `sum`/`ota_inn` break, the same source and load), schematic with wire loads, gmin = 1e-15. These block runs were made with C_in at 50 units, before fb_pseudo had its vss port and inner wire loads, and were not repeated since. The channel figures in the README come from the current cell.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Gain at 1 kHz (V/V) | 49.53 | 49.52 | 49.52 |
| Error against 50 (dB) | -0.082 | -0.085 | -0.085 |
| f_hp (Hz) | 0.0068 | 0.00034 | 2.96 |
| f_lp (kHz) | 15.0 | 14.4 | 15.7 |
| Loop crossover (kHz) | 15.2 | 14.6 | 15.8 |
| Phase margin (deg) | 91.1 | 91.2 | 90.9 |
| THD at 0.5 Vpp (%) | 0.007 | 0.007 | 0.009 |
| Supply current (uA) | 7.15 | 7.06 | 7.23 |
| DC of sum / out (V) | 0.600 / 0.602 | 0.553 / 0.570 | 0.658 / 0.658 |

In 30 mismatch samples at tt, f_lp spans 14.4 to 15.7 kHz, the gain at 1 kHz 49.48 to 49.60 V/V and the phase margin 91.0 to 91.1 deg.

The loop gain at 1 kHz is 23.6 dB at tt. Of the -0.08 dB error, about 0.06 dB is loop error (finite open-loop gain and the quadrature term) and the rest is the capacitance of the pseudo-resistor stack in parallel with C_f.

The benches set vref06 to 0.6 V + 1 mV/K (0.553 V at -20 C, 0.658 V at 85 C), as the bias block makes it, because the buffer's headroom at the top of the swing depends on it.

## Simulator settings

The pseudo-resistors need `gmin=1e-15` in the spice options. ngspice places gmin across every junction, and its default of 1e-12 S is larger than the whole stack's conductance. At tt, f_hp reads 6.8 mHz with 1e-15, 6.4 mHz with 1e-16 and 6.4 mHz with 1e-17. At fast_hot, where the limit matters, it reads 2.96 Hz with both 1e-15 and 1e-16. A gmin of 1e-16 must not be used: at slow_cold the operating point then fails (gmin and source stepping both fail) and the transient fallback leaves `out` at a rail.

Note that the DC level of `out` is set by femtoampere currents through the stack, so it differs from `sum` by up to 17 mV at slow_cold and depends on gmin. The swing keeps its saturation margin with this offset.

## Departures from the plan

The supply current is 7.2 uA against a budget of 15 uA. The loop crosses over at 15 kHz, so a 4 uA second stage already places the output pole far above it, and more current buys nothing.

fb_pseudo has a vss port beside a and b, which the plan's port list lacks, so that its three inner nodes carry their 10 fF wire loads to vss. With them the channel gain at tt rose by 0.03 dB and f_hp at fast_hot fell from 2.96 Hz to 2.79 Hz (channel ac bench at tt and fast_hot, schematic, run before the INA's first-stage loads were changed).

## Design failures

Wire loads to a `vss` net inside fb_pseudo, which then had no `vss` port, made a floating node through which the stack's nodes were coupled, and the operating point put `out` at 1.14 V with 0.54 V across the stack. The cell now has a vss port, and the loads return to it.

The first OTA (pair L = 1 um, loads L = 2 um) had an open-loop gain of 69.5 dB, which cost 0.21 dB of gain. The pair was lengthened to 2 um and the loads and driver to 8 um, which gives 82.7 dB.

The first C_c of 4.9 pF gave f_lp = 11 kHz, since the pair's gm at 1 uA is below its weak-inversion limit. C_c was reduced to 3.5 pF for 15 kHz.

With gmin = 1e-16 the operating point failed at slow_cold, as described above. gmin stays at 1e-15 (doc/notes/gmin.md).
