# Instrumentation amplifier

Each lead drives the non-inverting input of its own ina_ota, connected as a follower, so x_p and x_n copy the leads and the difference between them appears across R_G (5 kOhm). The NMOS driver of each OTA sits under a cascoded pfet_01v8_lvt source of I_B = 4 uA and carries I_B - i (p side) or I_B + i (n side). A copy with the same gate and a cascoded drain repeats that current. The p copy feeds ina_mirror, which sources it into ina_out, and the n copy sinks straight from ina_out, so 2i flows through R_F (50 kOhm, ten R_G units) into vref06 and the gain is -20 V/V.

The bias sinks 2 uA from `ib`, the gate line of a diode-connected pfet_01v8_lvt unit in ina_cascodes. The tails (6 uA), the I_B sources (4 uA) and the two 1 uA branches that make vcasn and vcasp are ratioed copies of that unit.

## Sizes

| Group | Device | Size (W/L in um) | Operating point at tt |
|---|---|---|---|
| input pair | pfet_01v8_lvt, n-well on vdd | 200/4, nf = 20, 800 um2 | 3 uA, gm 55 uS, weak inversion |
| first-stage load | nfet_01v8_lvt with res_high_po degeneration | 60/20, nf = 2, over 70 kOhm | 0.2 V across the resistor |
| tail | pfet_01v8_lvt and lvt cascode | 36/4 under 36/1 | 6 uA |
| I_B source | pfet_01v8_lvt and lvt cascode | 24/4 under 24/1 | 4 uA |
| driver and copy | nfet_01v8 | 30/8, nf = 2 | gm2 R_G/2 = 0.17 |
| copy cascode | nfet_01v8 | 10/1 | copy drain 0.43 V |
| compensation | cap_mim_m3_1 with res_high_po | 6 pF with 33 kOhm | |
| mirror | pfet_01v8_lvt low-voltage cascode | 24/4 under 24/1 | input 1.18 V |
| R_G, R_F | res_high_po, 1.41 um wide | 1 and 10 units of 20.5 um | |
| lead bias | pfet_01v8, gate and well on vcm05 | 0.42/1 | |

In ina_block at tt the driver gate (o1) sits at 0.61 V and the load diode (d2) at 0.73 V, so M1 and M2 have 0.50 V and 0.37 V of V_SD.

## Results

Block testbench ina_block (leads through 1 kOhm and 100 nF, ib from a 2 uA sink, ina_out into 5 pF, then both leads in phase for the common-mode figures) and ina_stab (double injection at both breaks of ina_open), schematic with wire loads.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| gain at 1 kHz (V/V) | -19.26 | -19.34 | -19.06 |
| noise, 100 Hz to 10 kHz (uVrms) | 4.04 | 3.76 | 4.46 |
| supply current (uA) | 31.2 | 30.8 | 31.6 |
| x_p, x_n (V) | 0.499 | 0.499 | 0.499 |
| ina_out (V) | 0.600 | 0.600 | 0.601 |
| vcasn, vcasp (V) | 1.13, 0.98 | 1.15, 0.65 | 1.11, 1.32 |
| o1, d2 (V) | 0.61, 0.73 | 0.65, 0.80 | 0.56, 0.66 |
| follower common-mode gain at 1 kHz | 1.0007 | 1.0005 | 1.0015 |
| differential loop phase margin (deg) | 83 | 83 | 84 |
| common-mode loop phase margin (deg) | 76 | 89 | 63 |
| differential loop gain at 1 kHz (dB) | 28.5 | 30.5 | 25.8 |

The channel noise testbench at tt gives the INA groups as follows (input-referred, both OTAs): input pairs 3.13, loads with their resistors 1.72, drivers and copies 1.55, R_G 0.90, I_B sources, tails and mirror 0.51, R_F 0.15 uVrms.

Thirty mismatch samples of ina_block at tt put ina_out between 0.571 and 0.641 V (sigma 15 mV) and the gain between -19.47 and -19.01 V/V. With both leads in phase at 1 kHz, x_p - x_n stays below 132 ppm of the swing on the leads and the common-mode rejection of the INA alone lies between 77 and 110 dB. The channel's cmrr testbench gives 81.0 to 110.0 dB over its 30 samples at tt.

The closed ina wraps ina_open as xopen. The channel's kapcuffamp_open instantiates ina_open itself as xina, so its nets are xina.vcasn, xina.copy_p and xina.xota_p.tail, and x_p and x_n are ports of kapcuffamp_open.

## Departures from the plan

The n-wells of the input pairs are tied to vdd instead of the tail. The body effect lifts the common source by about 0.16 V, which gives the input devices 0.37 to 0.50 V of V_SD at tt and a first-stage gain near 200. With the wells on the tail the follower loop lost about 10 dB. The cost is tail headroom: at slow_cold the tail cascode keeps 0.09 V over its saturation voltage.

The first-stage loads are nfet_01v8_lvt, so that the load diode (d2) sits close to the driver gate (o1) and both input devices see nearly the same V_SD. The kit's nfet_01v8_lvt model stops at L = 20 um, so the load was widened to 60 um instead of lengthened.

ina_res has no vss port, so the res_high_po body terminals and the wire loads on the inner R_F nodes go to ref (vref06). The two wire loads inside ina_mirror go to vdd for the same reason.

The copy drain sits at 0.43 V instead of about 0.3 V. The driver works at 0.5 V, and a copy at 0.32 V had 0.7 % less gm through DIBL, which showed directly as gain error. At slow_cold the p copy and its cascode still have 0.4 V under the mirror input.

The Miller capacitor is 6 pF (3025 um2) per OTA, more than the few pF planned, because the gates of the driver and copy put about 2.7 pF on the first-stage output.

## Failures met

The first cut had a gain of -17.8 V/V. The input devices had L = 2 um and wells on the tail, so they sat at 0.2 V of V_SD with 0.8 uS of output conductance and the follower loop gain was about 18 dB. L = 4 um, wells on vdd and gm2 R_G/2 raised from 0.13 to 0.17 brought the loop gain to 29 dB and the gain to -19.42 V/V.

The first noise figure was 6.3 uVrms, 4.7 of it from the first-stage loads (256 um2 with 10 kOhm of degeneration). Loads of 600 um2 over 70 kOhm and input devices of 800 um2 brought it to 4.1 uVrms.

The first operating point failed with a singular matrix because wire loads in ina_mirror and ina_res went to a vss net that is not a port of those cells. They now go to vdd and ref.

The channel CMRR was 59.9 dB (cmrr testbench, worst of 30 samples at tt), where about 70 dB was expected. On that schematic ina_block gave a follower common-mode gain at 1 kHz of 1.0076 at tt and 1.036 at fast_hot. The loads were nfet_01v8 of 30/20, whose diode put d2 at 0.90 V at tt while o1 sat at 0.61 V, so M2 had 0.21 V of V_SD against 0.50 V for M1 and worked near the edge of saturation with a much larger output conductance. A common-mode step moves the common source almost as far as the leads while both drains stay put, so the unequal output conductances over gm1 shifted each follower by 0.76 % of the common-mode input. The mismatch of that shift between the two OTAs left up to 1490 ppm of the common-mode swing between x_p and x_n over 30 samples of ina_block at tt. Loads of nfet_01v8_lvt, 60/20 over the same 70 kOhm, bring d2 down to 0.73 V. The follower's common-mode gain is now 1.0007 at tt and 1.0015 at fast_hot, x_p - x_n stays below 132 ppm, the channel CMRR is 81.0 dB worst of 30, and the channel noise at tt is 4.11 uVrms instead of 4.18. Input devices with L = 6 um would cut the remaining error further, but they left the common-mode loop 56 degrees of margin at fast_hot in ina_stab, so they were not taken.

The common-mode loop had 53 degrees of margin with 4 pF and 28 kOhm. The margin peaks sharply against the nulling resistor and falls below 40 degrees above about 55 kOhm, so the resistor was set at 33 kOhm with 6 pF, which gives 75 degrees at tt and 63 at fast_hot.

## Not run

No transient, PSRR or THD run of the INA alone was made, and the gmin dependence of lead_bias was not checked on its own. The channel benches cover the INA inside the whole channel. Common-mode rejection was run with mismatch at tt only. The stability testbench was run at the three corners without mismatch, and the crossings (ss at 85 C and 1.6 V, passives against transistors) were not run.
