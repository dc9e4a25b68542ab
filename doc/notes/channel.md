# Channel

kapcuffamp_open (spice/kapcuffamp.spice) joins the four blocks and brings every loop break out as a port: x_p, fb_p, x_n and fb_n of the INA, sum and ota_inn of the gain stage, buf_fb of the buffer, and vref06 and ref_inn of the vref06 follower. kapcuffamp is the wrapper that ties each pair, so the stability bench opens all five loops in the very netlist that the other benches simulate.

| Instance in kapcuffamp_open | Level | Bias input |
|---|---|---|
| xbias | bias_open (bias_core, ref_ota) | |
| xina | ina_open | ib_ina, 2 uA |
| xgain | gain_stage_open | ib_gain, 1 uA |
| xbuf | buffer_open | ib_buf, 1 uA |

## Departures from the plan

The plan's bias leaf holds the vref06 buffer, whose loop then has no break. The buffer is a leaf of its own (ref_ota), and the bias level above bias_core and ref_ota has a bias_open variant, so the stability bench measures that loop with its real load. The project row pm_ref holds it to 55 degrees at every corner. vcm05 is a tap of a resistor ladder with no loop.

Each schematic level puts its 30 fF wire loads on the nets between its own children, and a net that a child level already loads gets none from the level above. ina_open is drawn, and the channel simulates its extracted netlist, so it carries no estimates of its own (doc/notes/layout.md). The top adds the estimates for the wiring between blocks, which is not drawn: the leads, ina_out, vcm05, vref06, the three bias lines, gain_out and out.

The gain stage draws 7.2 uA against a budget of 15 uA, since a 4 uA output stage already carries a 15 kHz loop.

## Failures met

- The channel benches first found no subcircuit kapcuffamp, because the deck included only the top level. spice/kapcuffamp.spice now includes the four levels below it.
- vref06 was first probed as xdut.xch.vref06. Inside the kapcuffamp wrapper it is the wrapper's own net, so it is xdut.vref06. measure/design.py keeps one table of probe paths for the channel benches and one for the stability bench.
- The channel's f_hp (7 mHz at tt) lies below the first ac sweep's start of 0.01 Hz, and the corner was not found. The sweep starts at 0.1 mHz.
- The noise bench's .save list left the noise analysis with nothing to keep. The deck resets it with save all before the noise run.
- The distortion bench first scaled its drive by 0.125 mV twice and drove 0.06 mVpp out. The drive is 0.125 V over the magnitude of the 1 kHz response.
- xschem exited with status 10, and make stopped, when a schematic port's direction disagreed with its symbol (vcm05 of lead_bias was an iopin in the schematic and an input in the symbol). The schematic now makes it an ipin.
- The channel's CMRR was first 59.9 dB, worst of 30 samples at tt, against 58. Each INA follower had a common-mode gain of 1.0076, because its input pair ran with 0.50 V and 0.21 V of V_SD on its two sides and so with unequal output conductance. The spread of that gain between the two OTAs converted common mode into signal. Lvt first-stage loads brought both sides near 0.4 V, the follower gain to 1.0007 and the worst CMRR to 81.0 dB (doc/notes/ina.md).
- The start-up bench first failed its post when the bias never started. signoff counts a failed post as a crash rather than a missed row, so the planted start-up fault was not caught. The post now leaves t_start_us out in that case, and the row fails for want of a figure.
- With the extracted INA core in the channel, the stab bench's operating point failed at the crossing ff, 2.0 V, -20 C (gmin stepping and source stepping failed, and the transient fallback was refused by the post), while the schematic channel converged there. The gain stage's DC level is held only by the fb_pseudo stack, whose conductance at -20 C is near gmin. The bench now starts the solver with a nodeset of 0.55 V on the summing node and 0.58 V on the output; the margins at the five sign-off corners are the same with and without it (`signoff sim signoff/kapcuffamp.toml stab`, extracted core).
- Once ina_open replaced its children in the sign-off's cell list, the lead_bias sweep of make recovery found no subcircuit lead_bias, and the saturation-margin bench of make crossings could not write its save list. The sweep includes the leaf's schematic netlist itself, and tools/corners.py reads the schematic netlist of each drawn cell as well.
- In make mismatch, 2 of the 30 samples at slow_cold (seeds 11 and 28) found no operating point for tran and thd at the project's gmin of 1e-15 S: gmin stepping and source stepping failed, and the transient fallback left the gain stage railed (gain_out at 10 mV, sum at 0.55 V), which the post refuses. The same deck of seed 11, run by hand with ngspice, converges at gmin 1e-14 and 1e-13 with sum at 0.526 V and gain_out at 0.527 V, a normal state, and fails again at 3e-15. A nodeset of every gain-stage node at those levels, more gmin steps (gminsteps 1000, itl1 2000), a gentler gmin factor and a tighter abstol did not help. The samples stay in doc/records/mismatch.md as failed runs; a gmin of 1e-14 for the in-band benches was not taken, because the project's gmin is set once for every bench.
