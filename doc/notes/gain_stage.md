# Gain stage

The gain stage is an inverting capacitive-feedback amplifier. The INA output drives C_in (53 units) into the summing node `sum`, and C_f (1 unit) and the pseudo-resistor `fb_pseudo` close the loop from `out` back to `sum`. gain_ota holds `sum` at its reference, vref06 while S_G is open, so the midband gain is -C_in/C_f = -53 V/V and the INA offset is blocked by C_in. C_in was first 50 units; three more centre the channel gain at 60.0 dB at tt (60.07 dB in the sign-off run), because the INA's follower loops and the gain stage's finite loop gain leave each stage a little short of its ratio. Both band corners are set here. The high-pass corner is 1/(2 pi R_pr C_f), and the low-pass corner is beta times the OTA's GBW, with beta = C_f/(C_in + C_f + C_sum), about 1/60.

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

## Reference while settling

While S_G is closed the stage is a follower, and C_in charges to ina_out against the OTA's reference. With vref06 as that reference, C_in would keep the value of ina_out at the instant S_G opens, signal included, and out would keep 53 times that sample for the seconds that fb_pseudo takes to return it (up to 0.25 V with 0.5 mVpp on the leads). gain_track gives the OTA another reference while S_G is closed. h is a copy of ina_out through RR and CH (5.1 pF) whose DC is returned to vref06 by MRH, so the follower holds sum at vref06 plus the signal part of ina_out, and C_in stores the DC part alone. When S_G opens, MSR returns the OTA's reference to vref06 and the output starts from rest.

MRH must follow the DC of ina_out while settle is high and while the INA and the servo settle after it falls, and must no longer follow the signal when S_G opens. Its gate, fade, is held at the level of the replica MTR (four fingers of MRH's size at 31 nA from MU) while settle is high, which by calculation puts the corner of h near 9 kHz. When settle falls, MUS opens and fade follows the control block's ramp through the divider CA and CB, which passes 0.19 of its fall. Every 35 mV or so of fade lowers MRH's conductance e times, so the corner falls exponentially, by about 7 e-folds up to the release (an estimate from the equation below). Because ramp also times the release, the number of e-folds, 0.19 (vdd - V_L) / (n V_T), does not depend on the delay current, and the fade keeps pace with the release at every corner. In trial runs of thd_release with fade saved (`signoff sim`, tt, slow_cold, fast_hot and ss_85c_1v6, band low), fade fell by 29 to 89 mV/ms, and one e-fold takes roughly 0.45 to 1 ms. That is slow against the 1 kHz signal, which leaves little of its phase in h, and the corner stays above the servo's band edge long enough for h to follow the step that the servo leaves on ina_out at the end of settle.

While S_G is closed, sum also reaches the OTA's non-inverting input, through C_in into ina_out (47 kOhm of R_F) and on through CH, which opens a second loop through the OTA. RR (300 kOhm) and CX (3.3 pF) make a 160 kHz low-pass ahead of CH, so that little of it is left near the 0.6 MHz crossover. Without them pm_gain_settle read 36.2 degrees at tt and 33.9 degrees at fast_hot. At 1 kHz the low-pass lags by 0.36 degrees, which by calculation leaves about 1.6 mV at out after the release. The two loops share the OTA's output, so pm_gain_settle and gain_stab break the loop there with S_G closed. A break at the inverting input alone reads the second loop as part of the forward path and gives a phase that wraps through 360 degrees.

MRH conducts more when h is below vref06 than above it, so with the 5 mV swing of the full-scale signal on h its mean sits about 0.2 mV above vref06, and after the release the mean of out over the four phases of thd_release lies 8 to 12 mV below rest. That part falls with the square of the signal, and the rest, which depends on the phase, is what the fade leaves of the signal and of the servo's step (settle note, Release under signal). MRH, MTR, MSR and MSH sit in one isolated p-well on vref06, so their junctions on h and ref_in have no bias. Once S_G is open, MPF parks fade at vdd, so MRH holds h on vref06 until the next settle and every node of the cell has a DC path at the operating point.

| Device | Size (W/L, um) | Reason |
|---|---|---|
| CH | 50 x 50 MIM | couples ina_out into h, 5.1 pF against about 30 fF on h |
| MRH | 0.42/1 | returns h to vref06, fades with fade |
| MTR | 1.68/1, 4 fingers | replica of MRH at 31 nA, sets its start near 9 kHz |
| MU | 0.5/4 (pfet_01v8_lvt) | 1/32 of the OTA's bias diode, 31 nA |
| MUS | 0.42/0.5 (pfet_01v8_lvt) | holds fade at the replica level while settle is high |
| CA, CB | 8 x 8 and 17 x 17 MIM | 0.19 of ramp onto fade, 0.11 pF added to the control block's CD |
| RR | 0.35/323 | 300 kOhm, with CX the 160 kHz low-pass ahead of CH |
| CX | 40 x 40 MIM | 3.3 pF |
| MPF | 0.42/4 (pfet_01v8) | parks fade at vdd while S_G is open |
| MSR, MSH | 0.84/0.15 | OTA reference from vref06 while S_G is open, from h while it is closed |
| DPW | 48 um2, 28 um | p-well on vref06 to the deep n-well on vdd, 6 um x 8 um estimate |

## Ports

| Port | gain_stage | gain_stage_open |
|---|---|---|
| in | input from the INA (ina_out) | same |
| out | output to the buffer | same |
| vref06 | reference, the OTA's non-inverting input through MSR while S_G is open | same |
| vdd, vss | supply | same |
| ib | bias node, the bias sinks 1 uA | same |
| release_hi, release_lo | S_G's gate and the dummy's gate, from control | same |
| settle_lo | complement of settle, from control, holds fade at the replica level | same |
| ramp | the control block's delay ramp, divided onto fade | same |
| sum | | summing node (caps and fb_pseudo) |
| ota_inn | | gate of the OTA's inverting input, the loop break with S_G open |
| ota_out | | the OTA's output, the loop break with S_G closed |

gain_stage ties `ota_inn` to `sum` and `ota_out` to `out` around one instance of gain_stage_open (`xstage`). The channel's kapcuffamp_open instantiates gain_stage_open itself as `xgain`, so the OTA nets are under `xgain.xota` (tail, mirror, first) and `sum` is a port of kapcuffamp_open.

## Results

Block testbenches, each made with `signoff sim benches/blocks/blocks.toml BENCH --corner CORNER`, schematic with wire loads, gmin = 1e-15, ideal 1 uA sinks on ib and vref06 = 0.6 V + 1 mV/K. gain_block drives `in` from a 50 kOhm and 330 fF source at vref06 with 10 mVpp at 1 kHz into the real buffer and 5 pF, with S_G open. gain_stab breaks the loop with Tian's double injection, at `sum`/`ota_inn` with S_G open and at the OTA output with it closed. gain_settle holds the stage at rest with S_G closed, drives the settle pin of the control block low at 0.1 ms (a pulse source with 10 ns edges through 100 Ohm), and compares out 50 us before and 200 us after release_hi falls. gain_track is in every run: settle_lo is held high and ramp at vss in gain_block and in gain_stab with S_G open, settle_lo low and ramp at vdd with S_G closed, and gain_settle takes both from the control block.

| Figure | tt | slow_cold | fast_hot | ss_85c_1v6 | ff_85c_1v6_rc_high |
|---|---|---|---|---|---|
| Gain at 1 kHz (V/V) | 52.68 | 52.66 | 52.66 | 52.67 | 52.59 |
| Error against 53 (dB) | -0.053 | -0.056 | -0.056 | -0.054 | -0.067 |
| f_hp (Hz) | 0.0037 | 0.00020 | 1.69 | 1.43 | 1.27 |
| f_lp (kHz) | 14.6 | 13.9 | 15.2 | 13.5 | 12.0 |
| THD at 0.5 Vpp (%) | 0.008 | 0.011 | 0.041 | 0.046 | 0.031 |
| Supply current (uA) | 7.20 | 7.10 | 7.31 | 7.13 | 7.20 |
| Phase margin, S_G open (deg) | 91.7 | 92.0 | 91.5 | 91.5 | 91.7 |
| Loop crossover, S_G open (kHz) | 15.9 | 15.3 | 16.6 | 14.7 | 13.0 |
| Phase margin, S_G closed (deg) | 80.7 | 85.9 | 74.8 | 76.0 | 80.5 |
| Loop crossover, S_G closed (kHz) | 589 | 577 | 597 | 519 | 479 |
| out step when S_G opens (mV) | 0.69 | 0.83 | 1.00 | 0.77 | 0.49 |
| Release after the settle pin falls (ms) | 5.05 | 6.20 | 4.26 | 5.32 | 4.43 |

RZ lowers the block's f_lp by 0.7 % (13.74 to 13.65 kHz at slow_cold). A channel deck without the servo (bias, ina, lead_switch, gain stage with gain_switch, buffer and control, settle low) gives 60.07 dB and f_lp = 15.5 kHz at tt, 20.7 kHz at fast_hot, 16.3 kHz at ss_85c_1v6 and 12.5 kHz at ff_85c_1v6_rc_high. At slow_cold its operating point fails with lead_switch in place, and without lead_switch it gives 60.02 dB and f_lp = 11.8 kHz.

The loop gain at 1 kHz is 24.0 dB at tt. MCA's junction on well_a lowers f_hp at every corner (3.08 to 1.69 Hz at fast_hot, 0.35 to 0.20 mHz at slow_cold), and its THD at the hot corners falls. gain_block reads f_lp 3 dB below the peak of its response, which lies near 0.06 Hz at tt and is now 0.23 dB lower, so the block's f_lp reading rose by 4 to 6 % while the response above 10 Hz is unchanged. The release step grew from below 0.2 mV to at most 0.70 mV, MCA's charge on well_a returning through the stack, and to at most 1.00 mV with gain_track, whose MSR and MSH switch the OTA's reference at the same edge. gain_track adds 31 nA to the supply current, and the 300 kOhm and 8.4 pF that it hangs on the input lower f_lp by about 2 %, in the block and in the channel (15.5 to 15.2 kHz at tt, ac bench). The margin with S_G closed is now read at the OTA output, where the break holds both loops. In the channel the gain, f_lp and THD rows are unchanged.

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

With vref06 as the OTA's reference while S_G was closed, C_in kept the value of ina_out at the release. With 0.5 mVpp at 1 kHz on the leads from power-up, out then sat -217 to +217 mV from rest at tt and -246 to +253 mV at slow_cold, and THD reached 1.65 % at tt and 3.72 % at slow_cold (thd_release, four phases, both bands). Four designs came before gain_track as it stands, each typed as a netlist for the trial and run with `signoff sim signoff/kapcuffamp.toml thd_release --corner CORNER`.

1. A T network across C_f: a switch and 500 kOhm of res_high_po from out to a node t returned to vref06 through 2 kOhm, and an NMOS from t to sum whose gate fell after the release. The four phases then ended within 3 mV of each other at tt, but the network holds out at vref06 plus 250 times the OTA's input offset, so a 0.7 mV offset, a plausible one-sigma figure for the pair that was not simulated, would leave 175 mV. It was left out.
2. A transconductor from out against vref06 into sum through an isolating switch, its tail current fading after the release. At the signal's swing its output is a square wave, and any imbalance of its mirror moves the duty cycle, so out ended +50 to +83 mV from rest at tt. It was left out.
3. An NMOS and a PMOS across C_f, their gates set by replicas in series on one capacitor so that both carried the same current. The replicas' junctions and the leakage of the reset switches held both gates within 0.3 V of vref06 against ramp currents of tens of picoamperes, the pair never turned off, and out drifted to -134 mV with 3.9 % THD at tt. It was left out.
4. gain_track with fade discharged by the replica itself and a 0.1 nA sink. fade fell within 0.3 ms, so h stopped following ina_out before the servo's step at the end of settle had decayed, and band high kept -105 to +92 mV at fast_hot. With fade held at the replica level and ramped by the sink alone, both bands were within -26 to +6 mV at tt, fast_hot and slow_cold, but at ss_85c_1v6 the sink was slow against the release delay, h still had a corner near 100 Hz when S_G opened, and out sat -68 to +45 mV from rest. The divider from the control block's ramp replaced the sink.

Without RR and CX, pm_gain_settle read 36.2 degrees at tt and 33.9 degrees at fast_hot, as described above. With RR and CX first placed between h and the OTA's reference, CX loaded h (by calculation h then carries about 61 % of the signal), and out kept -96 to +82 mV at tt in band low (thd_release of a `signoff run` stopped before its end).
