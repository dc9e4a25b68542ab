# gmin and the high-pass corner

The high-pass corner is set by C_f (100 fF) and the four-element fb_pseudo stack. At tt the stack is about 2e14 Ohm, so the corner is near 7 mHz, and at slow_cold it rises above 4e15 Ohm. ngspice adds gmin across every junction, and at its default of 1e-12 S this conductance is far larger than the stack's own. The project's spice options therefore set gmin low, and the ac bench repeats its sweep ten times lower to show how far gmin still moves f_hp. The project row f_hp_gmin holds that shift to 2 %. gmin was 1e-15 until the settle and servo circuits came in, and is 1e-14 since (last section).

## Results

At gmin 1e-15, from the ac bench in `make crossings` (doc/records/corners.md) before the settle and servo circuits, with the extracted INA core and the other blocks on the schematic.

| Corner | f_hp at 1e-15 | f_hp at 1e-16 | Shift |
|---|---|---|---|
| tt | 6.43 mHz | 6.09 mHz | 5.3 % |
| slow_cold | 0.33 mHz | not measured | not measured |
| fast_hot | 2.788 Hz | 2.785 Hz | 0.07 % |
| ss_85c_1v6 | 2.405 Hz | 2.404 Hz | 0.07 % |
| ff_85c_1v6_rc_high | 2.135 Hz | 2.134 Hz | 0.07 % |

The three crossings at -20 C (ss at 2.0 V, ss at 1.6 V with low passives, ff at 2.0 V) are not measured at 1e-16 either: their operating point fails there as at slow_cold.

Added gmin conductance raises f_hp, so the f_hp row reads slightly high and is judged conservatively. The recovery through the stack is not judged by any row, and gmin makes it look faster than it is. make recovery (doc/records/recovery.md) states the recovery at tt, slow_cold and fast_hot from transient runs and, where they are too long to simulate, from f_hp and the lead_bias sweeps at three values of gmin.

## Attempts at a lower gmin

The row is unmet at tt and unmeasured at slow_cold. Three attempts were made to run the whole channel at gmin 1e-16, with the check at 1e-17.

1. gmin 1e-16 in the spice options, with the INA and fb_pseudo as they were before their last changes. At tt the shift fell to 0.6 % (6.43 mHz against 6.40 mHz), and fast_hot held. At slow_cold the operating point failed. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient fallback left the leads at 0 V and the gain stage output at the rail.
2. The same with solver settings: itl1=1000 with gminsteps=100 and srcsteps=100, then itl1=1000 with abstol=1e-15, then pivtol=1e-21 (the default pivtol of 1e-13 rejects pivots of the size of the stack's conductance). The operating point at slow_cold still failed in each case.
3. A nodeset on the leads (0.45 V) in the channel, and on the summing node and output (0.553 V) in a gain stage bench alone. Neither converged at slow_cold. The gain stage alone fails there, so its loop, closed only through the stack, is the cause.

gmin stayed at 1e-15, where every operating point then converged, and the row stood in signoff/pending with these figures.

## Attempts at a more conductive stack

The other way to take gmin out of f_hp is a stack whose own conductance is far above it. Five variants of fb_pseudo were run through the channel's ac testbench at the three corners (`signoff sim signoff/kapcuffamp.toml ac --corner X`, schematic, with the settled INA sizes and C_in still at 50 units). Only the netlist of fb_pseudo was changed between runs.

| Stack | tt f_hp, shift | slow_cold | fast_hot f_hp | Gain at tt |
|---|---|---|---|---|
| 4 x pfet_01v8 0.42/1 (kept) | 6.4 mHz, 5.5 % | 0.33 mHz, shift not measured | 2.8 Hz | 59.57 dB |
| 4 x pfet_01v8 2/1 | 15.5 mHz, 2.1 % | operating point fails | 7.1 Hz | 59.55 dB |
| 4 x pfet_01v8 6/1 | 38.7 mHz, 0.7 % | operating point fails | 18.0 Hz | 59.38 dB |
| 4 x pfet_01v8 16/0.5 | 95.8 mHz, 0.3 % | operating point fails | 45.1 Hz | 59.20 dB |
| 2 x pfet_01v8 0.42/0.25 | 1.12 Hz, 0.05 % | 1.5 mHz, 45 % | 383 Hz | 59.57 dB |
| 4 x pfet_01v8_lvt 0.42/4 | 5.05 Hz, 0.01 % | 1.9 mHz, 15 % | 689 Hz, gain 51.5 dB | 59.57 dB |

With L of 1 um or more, f_hp does not depend on L (0.42/1 and 0.42/4 give 6.4 and 6.2 mHz at tt), so near zero bias the element conducts through its drain junction and f_hp scales with W. At slow_cold the kept stack reads 0.33 to 0.36 mHz whatever its width from 0.42 to 1.2 um (gain_block at slow_cold), which is the conductance of gmin itself (about 1e-15 S an element). The stack's own conductance there is below gmin, and the spread of the junction leakage from slow_cold to fast_hot exceeds the ratio of 12,000 between the fast_hot limit (200 Hz) and the slow_cold figure at which gmin moves f_hp by 2 % (about 17 mHz). Short channels conduct by subthreshold leakage instead and spread further (2 x 0.42/0.25: 383 Hz at fast_hot against 1.5 mHz at slow_cold). Every stack wider than 1.2 um also loses the slow_cold operating point: gmin stepping and source stepping fail and the transient fallback leaves the gain stage output at the rail, in gain_block as in the channel.

No size of a bare pseudo-resistor stack meets f_hp_gmin at slow_cold and keeps f_hp under 200 Hz at fast_hot. The stack stays at four 0.42/1 elements, and the row stays pending. A stack whose gate is biased from a replica, so that its conductance follows a bias current instead of a junction's leakage, is the change that can meet both; it alters the gain stage's topology and needs its own review.

## gmin of 1e-14

With the anti-series lead pairs in the drawn core and with the servo in the channel, the operating point at slow_cold failed at gmin 1e-15 in both band settings, in every channel bench (`signoff run signoff/kapcuffamp.toml -j 6`, extracted INA core). Dynamic gmin stepping stopped near 2.2e-15, and true gmin stepping and source stepping failed after it. Each change failed on its own: the drawn core with the pairs and without the servo, and the former core with the servo. In a deck of the channel with the schematic core, the lead pairs alone and S_L alone converged, and the two together did not. A 10 TOhm resistor from each pair's middle node to vcm05 made the operating point converge, where nodesets on the leads, the middle nodes, sum and out, itl1, gminsteps, srcsteps, abstol, pivtol and KLU did not. gmin of 3e-15 converged only after true gmin stepping, and 1e-14 converged without stepping.

The project's spice options now set gmin to 1e-14, and the ac bench repeats its sweep at 1e-15. The band-low corner is then partly set by gmin: in the same sign-off run f_hp reads 5.48 mHz at tt at 1e-14 against 3.54 mHz at 1e-15 (35 %), and at slow_cold the repeat at 1e-15 fails as before. At fast_hot and the two crossings at 85 C the shift stays under 0.02 %, and in band high under 0.04 % at every corner, where the servo's nanosiemens set the corner. gmin adds conductance, so every band-low f_hp reads high and the row f_hp is judged conservatively. The row f_hp_gmin stays in signoff/pending with these figures.
