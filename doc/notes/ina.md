# Instrumentation amplifier

Each lead drives the non-inverting input of its own ina_ota, connected as a follower, so x_p and x_n copy the leads and the difference between them appears across R_G (5 kOhm). The NMOS driver of each OTA sits under a cascoded pfet_01v8_lvt source of I_B = 4 uA and carries I_B - i (p side) or I_B + i (n side). A copy with the same gate and a cascoded drain repeats that current. The p copy feeds ina_mirror, which sources it into ina_out, and the n copy sinks straight from ina_out, so 2i flows through R_F (50 kOhm, ten R_G units) into vref06 and the gain is -20 V/V.

The bias sinks 2 uA from `ib`, the gate line of a diode-connected pfet_01v8_lvt unit in ina_cascodes. The tails (10 uA), the I_B sources (4 uA) and the two 1 uA branches that make vcasn and vcasp are ratioed copies of that unit.

## Sizes

| Group | Device | Size (W/L in um) | Operating point at tt |
|---|---|---|---|
| input pair | pfet_01v8_lvt, n-well on vdd | 200/4, nf = 20, 800 um2 | 5 uA, weak inversion |
| first-stage load | nfet_01v8_lvt over res_high_po degeneration | 60/20, nf = 2, over 8 units (40 kOhm) | 0.2 V across the resistor |
| tail | pfet_01v8_lvt and lvt cascode | 60/4 under 30/1 | 10 uA |
| I_B source | pfet_01v8_lvt and lvt cascode | 24/4 under 24/1 | 4 uA |
| driver and copy | nfet_01v8 | 30/8, nf = 2 | gm2 R_G/2 = 0.17 |
| copy cascode | nfet_01v8 | 10/1 | copy drain near 0.3 V |
| compensation | cap_mim_m3_1 with res_high_po | four 27.5 um units (6 pF) with 7 units (35 kOhm) | |
| mirror | pfet_01v8_lvt low-voltage cascode | 12/8 under 72/1 | |
| vcasn, vcasp | nfet_01v8 0.42/7 diode; pfet_01v8_lvt 1.6/6 diode | 1 uA each | |
| R_G, R_F | res_high_po, 1.41 um wide | 1 and 10 units of 20.5 um | |
| lead bias | pfet_01v8, gate and well on vcm05 | 0.42/1 | |

Every resistor of the INA (R_G, R_F, the load degeneration and the nulling resistor) is built from the one res_high_po unit of 1.41 um by 20.5 um, so that the layout draws a single unit and the resistors match as arrays.

In ina_block at tt the driver gate (o1) sits at 0.61 V and the load diode (d2) at 0.73 V, so M1 and M2 have 0.50 V and 0.37 V of V_SD.

## Results

Block testbench ina_block (leads through 1 kOhm and 100 nF, ib from a 2 uA sink, ina_out into 5 pF, then both leads in phase for the common-mode figures) and ina_stab (double injection at both breaks of ina_open), schematic with wire loads, `signoff sim benches/blocks/blocks.toml ina_block ina_stab --corner tt,slow_cold,fast_hot` with the sizes above.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| gain at 1 kHz (V/V) | -19.15 | -19.25 | -18.95 |
| noise, 100 Hz to 10 kHz (uVrms) | 3.60 | 3.40 | 3.92 |
| supply current (uA) | 39.2 | 38.8 | 39.6 |
| x_p, x_n (V) | 0.499 | 0.499 | 0.499 |
| ina_out (V) | 0.600 | 0.600 | 0.600 |
| vcasn, vcasp (V) | 0.96, 0.94 | 1.00, 0.62 | 0.92, 1.27 |
| o1, d2 (V) | 0.61, 0.76 | 0.65, 0.82 | 0.56, 0.69 |
| follower common-mode gain at 1 kHz | 1.0009 | 1.0006 | 1.0019 |
| differential loop phase margin (deg) | 84.4 | 86.6 | 84.1 |
| common-mode loop phase margin (deg) | 73.3 | 65.6 | 58.5 |
| differential loop gain at 1 kHz (dB) | 29.3 | 31.5 | 26.4 |

The vcasn and vcasp row comes from a rerun of the same command with vcasp's diode at 1.6/6 (section Headroom). The block bench loads ina_out with 5 pF alone, and its common-mode margin at fast_hot (58.5 degrees) is lower than the channel's stab bench gives with the real load and wiring (65.4 degrees, `signoff sim signoff/kapcuffamp.toml stab --corner fast_hot`, schematic).

The channel noise testbench at tt (`signoff sim signoff/kapcuffamp.toml noise --corner tt`, schematic) gives 3.68 uVrms, with the INA groups as follows (input-referred, both OTAs): input pairs 2.72, loads with their resistors 1.43, drivers and copies 1.55, I_B sources, tails and mirror 0.45 uVrms. The same bench gives 3.57 uVrms at slow_cold and 3.79 uVrms at fast_hot.

The closed ina wraps ina_open as xopen. The channel's kapcuffamp_open instantiates ina_open itself as xina, so its nets are xina.vcasn, xina.copy_p and xina.xota_p.tail, and x_p and x_n are ports of kapcuffamp_open.

## Departures from the plan

The n-wells of the input pairs are tied to vdd instead of the tail. The body effect lifts the common source by about 0.16 V, which gives the input devices 0.37 to 0.50 V of V_SD at tt and a first-stage gain near 200. With the wells on the tail the follower loop lost about 10 dB. The cost is tail headroom. At slow_cold and 1.6 V the tail, its cascode and the input device share 1.1 V above the leads, which leaves the tail 75 mV and its cascode 142 mV over their saturation voltages (section Headroom).

The first-stage loads are nfet_01v8_lvt, so that the load diode (d2) sits close to the driver gate (o1) and both input devices see nearly the same V_SD. The kit's nfet_01v8_lvt model stops at L = 20 um, so the load was widened to 60 um instead of lengthened.

ina_res has no vss port, so the res_high_po body terminals and the wire loads on the inner R_F nodes go to ref (vref06). The two wire loads inside ina_mirror go to vdd for the same reason.

The copy drain sits near 0.3 V, below the driver's 0.5 V. A copy at the lower drain voltage carries about 0.5 % less current through DIBL, which costs about 0.04 dB of INA gain on both sides alike, so it cancels in the subtraction and is absorbed where the channel gain is centred. A higher copy drain (0.43 V in the first cut) left the n copy's cascode, whose drain is ina_out, only 55 mV over saturation at fast_hot and nothing once an offset moves ina_out down by 50 mV.

The Miller capacitor is 6 pF (four units of 756 um2) per OTA, more than the few pF planned, because the gates of the driver and copy put about 2.7 pF on the first-stage output.

## Failures met

The first cut had a gain of -17.8 V/V. The input devices had L = 2 um and wells on the tail, so they sat at 0.2 V of V_SD with 0.8 uS of output conductance and the follower loop gain was about 18 dB. L = 4 um, wells on vdd and gm2 R_G/2 raised from 0.13 to 0.17 brought the loop gain to 29 dB and the gain to -19.42 V/V.

The first noise figure was 6.3 uVrms, 4.7 of it from the first-stage loads (256 um2 with 10 kOhm of degeneration). Loads of 600 um2 over 70 kOhm and input devices of 800 um2 brought it to 4.1 uVrms.

The first operating point failed with a singular matrix because wire loads in ina_mirror and ina_res went to a vss net that is not a port of those cells. They now go to vdd and ref.

The channel CMRR was 59.9 dB (cmrr testbench, worst of 30 samples at tt), where about 70 dB was expected. On that schematic ina_block gave a follower common-mode gain at 1 kHz of 1.0076 at tt and 1.036 at fast_hot. The loads were nfet_01v8 of 30/20, whose diode put d2 at 0.90 V at tt while o1 sat at 0.61 V, so M2 had 0.21 V of V_SD against 0.50 V for M1 and worked near the edge of saturation with a much larger output conductance. A common-mode step moves the common source almost as far as the leads while both drains stay put, so the unequal output conductances over gm1 shifted each follower by 0.76 % of the common-mode input. The mismatch of that shift between the two OTAs left up to 1490 ppm of the common-mode swing between x_p and x_n over 30 samples of ina_block at tt. Loads of nfet_01v8_lvt, 60/20 over the same 70 kOhm, bring d2 down to 0.73 V. The follower's common-mode gain is now 1.0007 at tt and 1.0015 at fast_hot, x_p - x_n stays below 132 ppm, the channel CMRR is 81.0 dB worst of 30, and the channel noise at tt is 4.11 uVrms instead of 4.18. Input devices with L = 6 um would cut the remaining error further, but they left the common-mode loop 56 degrees of margin at fast_hot in ina_stab, so they were not taken.

The common-mode loop had 53 degrees of margin with 4 pF and 28 kOhm. The margin peaks sharply against the nulling resistor and falls below 40 degrees above about 55 kOhm, so the resistor was set at 33 kOhm with 6 pF, which gives 75 degrees at tt and 63 at fast_hot.

Noise stood at 4.11 uVrms at tt against the stretch row's 4, with 3.13 of it from the input pairs at 3 uA a device. The tails were raised from 6 to 10 uA and the load degeneration was rebuilt from eight R_G units (40 kOhm, the same 0.2 V drop at 5 uA), which brought the channel to 3.68 uVrms at tt with the common-mode margin at 73 degrees (tt) and 65 degrees (fast_hot) in the channel's stab bench. Three further steps towards 3.5 uVrms were run on the channel noise and stab benches and not taken, because each cost the common-mode loop its margin:

| Change on top of the 10 uA tails | Noise at tt (uVrms) | Common-mode margin, tt / fast_hot (deg) |
|---|---|---|
| input pair 320/4 | 3.47 | 61.6 at tt |
| input pair 240/4 | 3.60 | 69.4 / 61.3 |
| driver and copy 60/8 | 3.62 | 58.8 / 52.1 |
| driver and copy 45/12 | 3.56 | 47.0 / 39.4 |

The saturation margins (V_DS - V_DSAT, from the kit's model) of the first cut were 0.04 V at fast_hot on the mirror's input cascode MM3, 0.055 V on the n copy's cascode, and 0.08 to 0.09 V at slow_cold on the tail, I_B source and mirror devices under the cascodes. In a low-voltage cascode mirror the two devices of the input side share V_SG of the lower device, and a lvt device at ff and 85 C has too little of it when it runs in weak inversion. The mirror's lower devices were made 12/8 (the same area, in strong inversion, for a larger V_SG), its cascodes 72/1 (a smaller V_SG), vcasp's diode 1.2/6 instead of 1.2/4 (more margin under every cascode), the tail cascode 30/1 instead of 36/1, and vcasn's diode 0.42/7 instead of 0.42/14 (the copy drain from 0.43 V to about 0.3 V). With these sizes every signal-path device of the INA kept at least 0.1 V at the three corners, the tail cascode at slow_cold with the least (0.0996 V). vcasp's diode was later widened to 1.6/6 for the tail cascode at ss_85c_1v6 (section Headroom).

## Headroom

The row ina_margin holds the least V_DS - V_DSAT over the INA signal path (every device of both ina_ota and of ina_mirror) to at least 50 mV at every sign-off corner, with ina_out at its own level and moved by +/-50 mV. The headroom bench prints it as ina_margin_mv from the channel as the sign-off simulates it, with the extracted ina_open. ina_out is moved as an INA offset would move it, by a DC current into ina_out that returns through R_F to vref06. Magic names the extracted devices X0, X1 and so on, so the bench types the list of device quantities from each run's own netlist, and the post finds the schematic device behind each drawn finger by its gate and channel nets. The dummies match no schematic device and are left out. The leads are tied together by 1 GOhm in this bench only, because at slow_cold the solver otherwise leaves a few millivolts between them that the INA moves ina_out by twenty times.

### Budget

The tail MT and its cascode MTC share what is left above the common source, and vcasp sets the split between them. At ss_85c_1v6 the leads sit at 0.548 V and the common source at 1.125 V, so MT and MTC share 0.475 V, of which 0.148 V is left over both saturation voltages. With vcasp's diode at 1.2/6 MT took 144 mV of it and MTC 4 mV. The same vcasp sets the split under the I_B cascodes and in the subtraction mirror, where the lower devices MM1 and MM2 lose what the cascodes gain. MM1 has the least margin of the mirror at fast_hot and ff_85c_1v6_rc_high, so the margin of MTC at ss_85c_1v6 and of MM1 at fast_hot add up to about 115 mV whatever vcasp is, and a change of vcasp alone can give each about 57 mV. MT at slow_cold is the other limit, with 109 mV before the change.

vcasp's diode MP0 is now 1.6/6 instead of 1.2/6. The wider diode lowers its V_SG, so vcasp rises by 45 mV at slow_cold to 67 mV at fast_hot. Its drawn width is the only change to the layout, and signoff/ina.toml still ends SIGNOFF PASS.

| Corner | vcasp, 1.2/6 (V) | vcasp, 1.6/6 (V) | Least margin, 1.2/6 (mV) | Least margin, 1.6/6 (mV) |
|---|---|---|---|---|
| tt | 0.887 | 0.942 | 112.4, MM1 | 68.0, MM1 |
| slow_cold | 0.617 | 0.661 | 103.6, MTC | 70.6, MM1 (MT 74.6) |
| fast_hot | 1.143 | 1.210 | 112.6, MM1 | 57.7, MM1 |
| ss_85c_1v6 | 0.634 | 0.701 | 4.3, MTC | 57.6, MTC (MT 96.5, MM1 63.9) |
| ff_85c_1v6_rc_high | 0.824 | 0.883 | 107.3, MM1 | 59.4, MM1 |

The figures are ina_margin_mv on the extracted core from `signoff sim signoff/kapcuffamp.toml ac stab headroom --corner C -j 2`, one corner a command. Each least margin holds with ina_out at its level and moved either way, since neither the tail nor MM1 sees ina_out.

### Attempts

| Attempt | Change | Netlist | ina_margin_mv at tt, slow_cold, fast_hot, ss_85c_1v6, ff_85c_1v6_rc_high | Result |
|---|---|---|---|---|
| 1 | MP0 1.5/6 | schematic (`signoff sim signoff/kapcuffamp.toml headroom --schematic`) | 78.9, 81.6, 68.3, 46.1, 68.4 | missed at ss_85c_1v6, MTC |
| 2 | MP0 1.6/6, drawn | extracted | 68.0, 70.6, 57.7, 57.6, 59.4 | met |

The schematic and the extraction give the same margin to within 0.03 mV at ss_85c_1v6 with the 1.2/6 diode (4.26 and 4.29 mV), so attempt 1 was judged on the schematic. In it vcasp rose by 36 mV (slow_cold) to 53 mV (ss_85c_1v6), but MTC at ss_85c_1v6 gained only 42 mV, because its V_SG falls as its source moves towards vdd (in attempt 2 by 18 mV of a 66 mV rise, 12 mV of it from the body effect). Attempt 2 takes the width at which MTC at ss_85c_1v6 and MM1 at fast_hot come out nearly equal, scaled from the shifts of attempt 1.

### Other rows

Each cell gives a channel figure on the extracted core with the 1.2/6 diode, then with the 1.6/6 one, from the same commands, and the CMRR from `signoff sim signoff/kapcuffamp.toml cmrr --corner tt --samples 30 -j 2`.

| Figure | tt | fast_hot | ss_85c_1v6 | ff_85c_1v6_rc_high |
|---|---|---|---|---|
| gain at 1 kHz (dB) | 60.074 / 60.078 | 60.115 / 60.122 | 60.127 / 60.122 | 60.083 / 60.080 |
| f_lp (kHz) | 15.52 / 15.51 | 20.69 / 20.69 | 16.31 / 16.31 | 12.44 / 12.44 |
| pm_ina, common-mode loop (deg) | 70.22 / 70.38 | 62.79 / 62.90 | 66.57 / 66.86 | 72.95 / 73.13 |
| differential loop margin (deg) | 84.56 / 84.49 | 82.96 / 82.95 | 84.33 / 84.31 | 86.69 / 86.64 |
| pm_gain, pm_buffer, pm_ref (deg) | unchanged within 0.02 | | | |
| CMRR, worst of 30 samples (dB) | 82.49 / 82.71 (sample 28) | | | |

The median CMRR of the 30 samples went from 91.35 to 91.71 dB. At slow_cold the ac and stab benches give no value before or after the change, because the channel's operating point there falls back to a transient. With a nodeset of the leads at 0.5 V and 1000 iterations added to the ac bench for a trial run only, the gain at slow_cold was 60.02 dB before and 60.00 dB after, and f_lp 11.79 kHz both times. The stab bench did not converge at slow_cold with the same aids.

What would raise the margin further is a change of the mirror rather than of vcasp. MM1 and MM2 at 12/8 run at a V_DSAT of 0.33 to 0.38 V at 85 C. Wider lower devices give MM1 back what vcasp took while the cascode MM3, which gained about as much as MM1 lost, gives up the same. vcasp could then rise further for MTC until MT at slow_cold sets the limit, which the shifts above put near 68 mV for both. It changes the mirror's common-centroid rows in the drawn core and was not tried.

## Not run

No transient, PSRR or THD run of the INA alone was made; the channel benches run the INA only inside the whole channel. make recovery sweeps one lead_bias element at three gmin values. Since the core was drawn, every channel row runs with the extracted ina_open, while the block benches of benches/blocks/ still run the INA's schematic. make crossings runs the channel benches at the five sign-off corners and four more crossings without mismatch, and was not rerun with vcasp's diode at 1.6/6, so the corners record is older than the change. Only the headroom bench was run at the four crossings, on the schematic (`signoff sim benches/corners/crossings.toml headroom --schematic --corner ff_85c_1v6,ss_m20c_2v0,ss_m20c_1v6_rc_low,ff_m20c_2v0 -j 2`): 56.0 mV at ff_85c_1v6, 76.0 mV at ss_m20c_2v0, 71.8 mV at ss_m20c_1v6_rc_low (41.5 mV on MTC in the corners record) and 67.4 mV at ff_m20c_2v0, each on MM1. Mismatch was run on the channel in make mismatch (cmrr, 300 samples at tt; tran and thd, 30 samples at slow_cold and fast_hot) and on the cmrr bench at ss_85c_1v6 (30 samples); the stab bench was not run with mismatch.
