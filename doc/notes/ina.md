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
| vcasn, vcasp | nfet_01v8 0.42/7 diode; pfet_01v8_lvt 1.2/6 diode | 1 uA each | |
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
| vcasn, vcasp (V) | 0.96, 0.89 | 1.00, 0.57 | 0.92, 1.21 |
| o1, d2 (V) | 0.61, 0.76 | 0.65, 0.82 | 0.56, 0.69 |
| follower common-mode gain at 1 kHz | 1.0009 | 1.0006 | 1.0019 |
| differential loop phase margin (deg) | 84.4 | 86.6 | 84.1 |
| common-mode loop phase margin (deg) | 73.3 | 65.6 | 58.5 |
| differential loop gain at 1 kHz (dB) | 29.3 | 31.5 | 26.4 |

The block bench loads ina_out with 5 pF alone, and its common-mode margin at fast_hot (58.5 degrees) is lower than the channel's stab bench gives with the real load and wiring (65.4 degrees, `signoff sim signoff/kapcuffamp.toml stab --corner fast_hot`, schematic).

The channel noise testbench at tt (`signoff sim signoff/kapcuffamp.toml noise --corner tt`, schematic) gives 3.68 uVrms, with the INA groups as follows (input-referred, both OTAs): input pairs 2.72, loads with their resistors 1.43, drivers and copies 1.55, I_B sources, tails and mirror 0.45 uVrms. The same bench gives 3.57 uVrms at slow_cold and 3.79 uVrms at fast_hot.

The closed ina wraps ina_open as xopen. The channel's kapcuffamp_open instantiates ina_open itself as xina, so its nets are xina.vcasn, xina.copy_p and xina.xota_p.tail, and x_p and x_n are ports of kapcuffamp_open.

## Departures from the plan

The n-wells of the input pairs are tied to vdd instead of the tail. The body effect lifts the common source by about 0.16 V, which gives the input devices 0.37 to 0.50 V of V_SD at tt and a first-stage gain near 200. With the wells on the tail the follower loop lost about 10 dB. The cost is tail headroom. At slow_cold and 1.6 V the tail, its cascode and the input device share 1.1 V above the leads, which leaves the tail and its cascode about 0.1 V each over their saturation voltages.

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

The saturation margins (V_DS - V_DSAT, from the kit's model) of the first cut were 0.04 V at fast_hot on the mirror's input cascode MM3, 0.055 V on the n copy's cascode, and 0.08 to 0.09 V at slow_cold on the tail, I_B source and mirror devices under the cascodes. In a low-voltage cascode mirror the two devices of the input side share V_SG of the lower device, and a lvt device at ff and 85 C has too little of it when it runs in weak inversion. The mirror's lower devices were made 12/8 (the same area, in strong inversion, for a larger V_SG), its cascodes 72/1 (a smaller V_SG), vcasp's diode 1.2/6 instead of 1.2/4 (more margin under every cascode), the tail cascode 30/1 instead of 36/1, and vcasn's diode 0.42/7 instead of 0.42/14 (the copy drain from 0.43 V to about 0.3 V). With these sizes every signal-path device of the INA keeps at least 0.1 V at the three corners, the tail cascode at slow_cold with the least (0.0996 V).

## Headroom at the crossings

`make crossings` (doc/records/corners.md, saturation-margin bench on the operating point of the channel on the schematic, which keeps the device names) finds every INA signal-path device at 100 mV or more of V_DS - V_DSAT at tt, fast_hot, ff_85c_1v6_rc_high and the three crossings ff_85c_1v6, ss_m20c_2v0 and ff_m20c_2v0, with ina_out at its own level and moved by +/-50 mV. The tail cascodes MTC of both OTAs are the exception: 99.8 mV at slow_cold, 41.5 mV at ss_m20c_1v6_rc_low and 1.7 mV at ss_85c_1v6, the same with ina_out moved either way, because the tail does not see ina_out.

The tail and its cascode share what is left above the common source. At ss_85c_1v6 (operating point of that run) vdd is 1.6 V, the leads and vcm05 sit at 0.551 V and the input devices need 0.576 V of V_SG, so the common source sits at 1.127 V and MT and MTC share 0.473 V. MT has 0.327 V of V_SD against a V_DSAT of 0.183 V, and MTC 0.146 V against 0.145 V. The surplus over both saturation voltages is 0.145 V, and 100 mV on each needs 0.2 V, so no choice of vcasp can give both devices 100 mV: vcasp only moves the 0.145 V between them. The same sum is 0.159 V at ss_m20c_1v6_rc_low and 0.208 V at slow_cold, where vcasp splits it 109 mV (MT) to 100 mV (MTC). At ss_85c_1v6 the split is 144 mV to 2 mV, so a vcasp about 70 mV higher there would leave each device near 72 mV; vcasp comes from a diode-connected pfet_01v8_lvt in ina_cascodes; a vcasp 70 mV higher at ss_85c_1v6 that keeps the split at slow_cold needs a different temperature behaviour of that diode, which was not tried.

What would raise it, and why it was not done here:

- A MT of twice the width lowers its V_DSAT by about 0.05 V in strong inversion, less as it nears weak inversion. MT is ten fingers of the 6/4 unit that the I_B sources MB and the bias copies in ina_cascodes also use, so their ratios come from one unit. A new unit changes the tail, the I_B sources and the reference diode together, and the common-centroid arrays of both OTAs and ina_cascodes in the drawn core with them.
- A MTC of twice the width lowers its V_DSAT by about 0.03 V. With vcasp shared by the tail cascodes, the I_B cascodes and the subtraction mirror, the split between MT and MTC cannot be set for the tail alone.
- vcm05 rises about 0.9 mV/K by design (doc/notes/bias.md), which lifts the leads by 0.05 V at 85 C. A flat vcm05 would give about 0.05 V back at ss_85c_1v6 but takes from the mirror at slow_cold, for which the input level was dropped to 0.5 V.

Each of these is a size or bias change in the drawn core after drawing, with a full rerun of the corners, mismatch and recovery records, and none reaches 0.2 V on its own at ss_85c_1v6. The channel meets every row at ss_85c_1v6 and ss_m20c_1v6_rc_low with the cascode at the edge (doc/records/corners.md): PSRR there is the least of all corners and crossings (91.6 dB). The cost shows in the common-mode rejection: 30 fixed-seed samples of the cmrr bench at ss_85c_1v6 (`signoff sim signoff/kapcuffamp.toml cmrr --corner ss_85c_1v6 --samples 30 -j 3`, extracted core) give 72.2 dB at worst (sample 6) and 83.3 dB median, against 81.7 dB worst and 92.3 dB median for the same seeds at tt in the sign-off run (`signoff run signoff/kapcuffamp.toml -j 8`). The specification holds the CMRR at 27 C only, and 72.2 dB still meets both its limit (58 dB) and the stretch row (66 dB) there. The item stays open.

## Not run

No transient, PSRR or THD run of the INA alone was made; the channel benches run the INA only inside the whole channel. make recovery sweeps one lead_bias element at three gmin values. Since the core was drawn, every channel row runs with the extracted ina_open, while the block benches of benches/blocks/ still run the INA's schematic. make crossings runs the channel benches at the five sign-off corners and four more crossings without mismatch. Mismatch was run on the channel in make mismatch (cmrr, 300 samples at tt; tran and thd, 30 samples at slow_cold and fast_hot) and on the cmrr bench at ss_85c_1v6 (30 samples); the stab bench was not run with mismatch.
