# Gain stage

The gain stage is an inverting capacitive-feedback amplifier. The INA output drives C_in (53 units) into the summing node `sum`, and C_f (1 unit) and the pseudo-resistor `fb_pseudo` close the loop from `out` back to `sum`. gain_ota holds `sum` at vref06, so the midband gain is -C_in/C_f = -53 V/V and the INA offset is blocked by C_in. C_in was first 50 units; three more centre the channel gain at 60.0 dB at tt (60.07 dB in the sign-off run), because the INA's follower loops and the gain stage's finite loop gain leave each stage a little short of its ratio. Both band corners are set here. The high-pass corner is 1/(2 pi R_pr C_f), and the low-pass corner is beta times the OTA's GBW, with beta = C_f/(C_in + C_f + C_sum), about 1/60.

The capacitor unit is a cap_mim_m3_1 of 7 um x 7 um (about 103 fF with its perimeter). Every unit is its own instance, so each gets its own mismatch draw, and C_f sits at the centre of the C_in array.

gain_ota is a two-stage Miller OTA. The pfet_01v8_lvt input pair (W/L = 40/2 each) runs at 1 uA a side in weak inversion, so its gm follows the bias current and f_lp tracks the constant-gm bias. The nfet_01v8 mirror load and the NMOS driver use L = 8 for an open-loop gain of about 83 dB. The driver carries 4 uA under an lvt current source, and C_c is about 3.2 pF (two 28 um squares) for a GBW near 0.9 MHz. RZ (res_high_po, W = 0.69 um, L = 53 um, 25 kOhm) sits in series with C_c. In normal operation the loop crosses over at 15 kHz and RZ changes nothing, but while S_G is closed the feedback factor is 1 and the loop crosses over near 0.7 MHz, where the right-half-plane zero of the bare Miller stage cost about 30 degrees. With RZ above 1/gm2 the zero moves into the left half-plane and adds phase instead. The diode Mbias takes the 1 uA that the bias sinks from `ib`, and the tail (2 units) and the second-stage source (4 units) are mirrored from it.

fb_pseudo is four pfet_01v8 elements (W = 0.42 um, L = 1 um) in series. Each element has its gate and drain on one side and its source and n-well on the other, and the elements face each other in pairs so that the stack is symmetric. With the full 0.25 V swing across the stack, each element sees about 62 mV. The n-well next to sum (well_a, the source and well of the first two elements) is a port, so that gain_switch can clear it while settling.

gain_switch holds the fast-settle switch S_G across C_f. S_G is an nfet_01v8 of W/L = 0.84/0.15 from out to sum with its gate on release_hi. Beside it, on sum, sits a dummy of half its width (MSD, W/L = 0.42/0.15) with drain and source both on sum and its gate on release_lo, so the dummy's channel takes up the half of S_G's channel charge and overlap charge that S_G leaves on sum when it opens. MCA (0.42/0.15, gate on release_hi) ties well_a of fb_pseudo to out while S_G is closed. An overload before settle leaves the stack's inner nodes up to 1 V above its ends, and an n-well node above its neighbours discharges only at a reversed junction's saturation current, so without MCA that charge reached sum after the release and moved out by 12.5 mV at fast_hot (the settle note gives the case). All three sit in one isolated p-well with its body on vref06, so their junctions on sum are at zero bias and draw no current that the pseudo-resistors would have to carry. MCA's junction on well_a shunts the stack's middle to vref06, which lowers f_hp by 42 %. The p-well to deep n-well junction is DPW (diode_pw2nd_05v5, an estimated 42 um2 and 26 um) from vref06 to vdd, which loads vref06 only. DPW sets rs_int=0: the kit's default series resistance of 0.98 nOhm um2 leaves an internal node that ngspice cannot resolve, and the transient then crawls. S_G is on at 1.7 kOhm at tt and 2.9 kOhm at slow_cold, which puts the pole it makes with C_in near 10 MHz at worst, far beyond the follower loop's 0.7 MHz crossover.

| Device | Size (W/L, um) | Reason |
|---|---|---|
| MSG (S_G) | 0.84/0.15 | least channel charge, 2.9 kOhm on at slow_cold |
| MSD | 0.42/0.15 | half of S_G, cancels its charge on sum |
| MCA | 0.42/0.15 | least size, least charge on well_a |
| DPW | 42 um2, 26 um | p-well on vref06 to the deep n-well on vdd, in um2 and um as the kit's model reads them, rs_int=0 |
| RZ | 0.69/53 | 25 kOhm nulling resistor |

## Ports

| Port | gain_stage | gain_stage_open |
|---|---|---|
| in | input from the INA (ina_out) | same |
| out | output to the buffer | same |
| vref06 | reference, non-inverting input of gain_ota | same |
| vdd, vss | supply | same |
| ib | bias node, the bias sinks 1 uA | same |
| release_hi, release_lo | S_G's gate and the dummy's gate, from control | same |
| sum | | summing node (caps and fb_pseudo) |
| ota_inn | | gate of the OTA's inverting input, the loop break |

gain_stage ties `ota_inn` to `sum` around one instance of gain_stage_open (`xstage`). The channel's kapcuffamp_open instantiates gain_stage_open itself as `xgain`, so the OTA nets are under `xgain.xota` (tail, mirror, first) and `sum` is a port of kapcuffamp_open.

## Results

Block testbenches, each made with `signoff sim benches/blocks/blocks.toml BENCH --corner CORNER`, schematic with wire loads, gmin = 1e-15, ideal 1 uA sinks on ib and vref06 = 0.6 V + 1 mV/K. gain_block drives `in` from a 50 kOhm and 330 fF source at vref06 with 10 mVpp at 1 kHz into the real buffer and 5 pF, with S_G open. gain_stab breaks the loop at `sum`/`ota_inn` with Tian's double injection, first with S_G open and then with it closed. gain_settle holds the stage at rest with S_G closed, drives the settle pin of the control block low at 0.1 ms (a pulse source with 10 ns edges through 100 Ohm), and compares out 50 us before and 200 us after release_hi falls.

| Figure | tt | slow_cold | fast_hot | ss_85c_1v6 | ff_85c_1v6_rc_high |
|---|---|---|---|---|---|
| Gain at 1 kHz (V/V) | 52.68 | 52.66 | 52.66 | 52.67 | 52.59 |
| Error against 53 (dB) | -0.053 | -0.056 | -0.056 | -0.054 | -0.067 |
| f_hp (Hz) | 0.0037 | 0.00020 | 1.69 | 1.43 | 1.27 |
| f_lp (kHz) | 14.9 | 14.3 | 15.5 | 13.7 | 12.2 |
| THD at 0.5 Vpp (%) | 0.008 | 0.010 | 0.041 | 0.046 | 0.031 |
| Supply current (uA) | 7.15 | 7.06 | 7.23 | 7.09 | 7.14 |
| Phase margin, S_G open (deg) | 91.7 | 92.0 | 91.5 | 91.5 | 91.7 |
| Loop crossover, S_G open (kHz) | 15.9 | 15.3 | 16.6 | 14.7 | 13.0 |
| Phase margin, S_G closed (deg) | 77.8 | 83.2 | 71.9 | 73.3 | 78.5 |
| Loop crossover, S_G closed (kHz) | 692 | 667 | 718 | 613 | 554 |
| out step when S_G opens (mV) | 0.36 | 0.38 | 0.70 | 0.50 | 0.34 |
| Release after the settle pin falls (ms) | 4.91 | 6.03 | 4.15 | 5.17 | 4.31 |

RZ lowers the block's f_lp by 0.7 % (13.74 to 13.65 kHz at slow_cold). A channel deck without the servo (bias, ina, lead_switch, gain stage with gain_switch, buffer and control, settle low) gives 60.07 dB and f_lp = 15.5 kHz at tt, 20.7 kHz at fast_hot, 16.3 kHz at ss_85c_1v6 and 12.5 kHz at ff_85c_1v6_rc_high. At slow_cold its operating point fails with lead_switch in place, and without lead_switch it gives 60.02 dB and f_lp = 11.8 kHz.

The loop gain at 1 kHz is 24.0 dB at tt. MCA's junction on well_a lowers f_hp at every corner (3.08 to 1.69 Hz at fast_hot, 0.35 to 0.20 mHz at slow_cold), and its THD at the hot corners falls. gain_block reads f_lp 3 dB below the peak of its response, which lies near 0.06 Hz at tt and is now 0.23 dB lower, so the block's f_lp reading rose by 4 to 6 % while the response above 10 Hz is unchanged. The release step grew from below 0.2 mV to at most 0.70 mV, MCA's charge on well_a returning through the stack. In the channel the gain, f_lp and THD rows are unchanged.

## Simulator settings

The pseudo-resistors need `gmin=1e-15` in the spice options. ngspice places gmin across every junction, and its default of 1e-12 S is larger than the whole stack's conductance. At tt, f_hp reads 6.8 mHz with 1e-15, 6.4 mHz with 1e-16 and 6.4 mHz with 1e-17. At fast_hot, where the limit matters, it reads 2.96 Hz with both 1e-15 and 1e-16. A gmin of 1e-16 must not be used: at slow_cold the operating point then fails (gmin and source stepping both fail) and the transient fallback leaves `out` at a rail.

Note that the DC level of `out` is set by femtoampere currents through the stack, so it differs from `sum` by up to 17 mV at slow_cold and depends on gmin. The swing keeps its saturation margin with this offset.

## Departures from the plan

The supply current is 7.2 uA against a budget of 15 uA. The loop crosses over at 15 kHz, so a 4 uA second stage already places the output pole far above it, and more current buys nothing.

fb_pseudo has a vss port beside a and b, which the plan's port list lacks, so that its three inner nodes carry their 10 fF wire loads to vss. With them the channel gain at tt rose by 0.03 dB and f_hp at fast_hot fell from 2.96 Hz to 2.79 Hz (channel ac bench at tt and fast_hot, schematic, run before the INA's first-stage loads were changed).

## Design failures

With S_G closed and no nulling resistor, the loop kept only 58.7 degrees at tt and 56.1 degrees at fast_hot and ss_85c_1v6, because the right-half-plane zero gm2/C_c sat near the 0.7 MHz crossover. RZ of 10, 25 and 35 kOhm gave 66.7, 77.9 and 85.2 degrees at tt. 25 kOhm was kept, which leaves at least 71.9 degrees at every corner and costs 0.7 % of f_lp.

Without the dummy, opening S_G moved out by 5.95 mV at tt, past the 4 mV share of the output window. The half-size dummy on release_lo brings the step below 0.2 mV at every corner.

After a 50 mV electrode step, out drifted by 12.5 mV at fast_hot in the 9 ms after S_G opened, from charge that the overload had left on the stack's inner nodes. Clear switches on two and on all three inner nodes were tried before MCA alone was kept (the settle note lists the three attempts). Each clear switch adds a junction from an inner node to vref06, and three of them cut f_hp about five times (3.08 to 0.54 Hz at fast_hot), which put it below the sweep at slow_cold.

DPW was first typed in m2 and m (3.6e-11 and 2.4e-05), which the kit's model reads as um2 and um, so it simulated as no diode. In um2 and um with the kit's series resistance, the channel's step transient ran past ten minutes and vref06 jumped by millivolts between time steps. rs_int=0 removes the internal node.

With gain_switch in place, the operating point of gain_block failed at slow_cold and the transient fallback left out at the rail, although no device of the switch carries current there. The summing node's DC rests on femtosiemens, so Newton's start decides. The block benches now set a nodeset of 0.6 V on sum and out, as benches/stab.sp does.

Wire loads to a `vss` net inside fb_pseudo, which then had no `vss` port, made a floating node through which the stack's nodes were coupled, and the operating point put `out` at 1.14 V with 0.54 V across the stack. The cell now has a vss port, and the loads return to it.

The first OTA (pair L = 1 um, loads L = 2 um) had an open-loop gain of 69.5 dB, which cost 0.21 dB of gain. The pair was lengthened to 2 um and the loads and driver to 8 um, which gives 82.7 dB.

The first C_c of 4.9 pF gave f_lp = 11 kHz, since the pair's gm at 1 uA is below its weak-inversion limit. C_c was reduced to 3.5 pF for 15 kHz.

With gmin = 1e-16 the operating point failed at slow_cold, as described above. gmin stays at 1e-15 (doc/notes/gmin.md).
