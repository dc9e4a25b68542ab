# gmin and the high-pass corner

The high-pass corner is set by C_f (100 fF) and the four-element fb_pseudo stack. At tt the stack is about 2e14 Ohm, so the corner is near 7 mHz, and at slow_cold it rises above 4e15 Ohm. ngspice adds gmin across every junction, and at its default of 1e-12 S this conductance is far larger than the stack's own. The project's spice options therefore set gmin to 1e-15, and the ac bench repeats its sweep at 1e-16 to show how far gmin still moves f_hp. The project row f_hp_gmin holds that shift to 2 %.

## Results

From the ac bench in the last signoff run (make test), schematic with wire loads.

| Corner | f_hp at 1e-15 | f_hp at 1e-16 | Shift |
|---|---|---|---|
| tt | 6.40 mHz | 6.06 mHz | 5.4 % |
| slow_cold | 0.33 mHz | not measured | not measured |
| fast_hot | 2.788 Hz | 2.786 Hz | 0.07 % |

Added gmin conductance raises f_hp, so the f_hp row reads slightly high and is judged conservatively. The recovery through the stack is not judged by any row, and gmin makes it look faster than it is. That is the case for make corners, which is not built yet.

## Attempts at a lower gmin

The row is unmet at tt and unmeasured at slow_cold. Three attempts were made to run the whole channel at gmin 1e-16, with the check at 1e-17.

1. gmin 1e-16 in the spice options, with the INA and fb_pseudo as they were before their last changes. At tt the shift fell to 0.6 % (6.43 mHz against 6.40 mHz), and fast_hot held. At slow_cold the operating point failed. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient fallback left the leads at 0 V and the gain stage output at the rail.
2. The same with solver settings: itl1=1000 with gminsteps=100 and srcsteps=100, then itl1=1000 with abstol=1e-15, then pivtol=1e-21 (the default pivtol of 1e-13 rejects pivots of the size of the stack's conductance). The operating point at slow_cold still failed in each case.
3. A nodeset on the leads (0.45 V) in the channel, and on the summing node and output (0.553 V) in a gain stage bench alone. Neither converged at slow_cold. The gain stage alone fails there, so its loop, closed only through the stack, is the cause.

gmin stays at 1e-15, where every operating point converges, and the row stands in signoff/pending with these figures.
