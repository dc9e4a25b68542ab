# Bias

## Design

The bias block is a weak-inversion beta multiplier. M1 (W/L = 20/2) and M2 (eight times M1) run at 1 uA each, and R_S (res_high_po, 68.5 kOhm) sits under M2, so the core current is n V_T ln(8)/R_S and the core's gm is ln(8)/R_S. The weak-inversion pairs of the other blocks are biased from copies of this current and keep the same gm over temperature. The NMOS pair is cascoded at vcn (about 0.75 V, from M5 and the long diode M6), which holds M1 and M2 at equal drain voltage. The PMOS mirror (M3, M4, 256 um2 each) sets the matching of every output.

The start-up acts at DC. Msu1 is a long pfet_01v8 with its gate at vcn, so it pulls sunet high while vcn is low and is nearly off once the core runs. Msu3 then pulls vbp down and forces current into the core. Msu2 is a copy of M1 and holds sunet near vss in the working state. With Msu3 disabled, a transient from all nodes at 0 leaves the core at a few pA to a few nA.

The four outputs are NMOS sinks mirrored from M1 and cascoded at vcn. Each sinks its current from a diode-connected pfet_01v8_lvt in the consumer, and the current moves by 0.2 % over an output level of 0.3 V to 1.5 V.

M7 copies 1 uA of PTAT current into a resistor ladder. RB and RC mix 0.4 of the gate voltage of M8, a diode in deep weak inversion, into vcm05, and RA adds about 90 mV of PTAT drop above it to give vref_raw. The mix sets vref_raw at 0.60 V rising about 1.2 mV/K, and vcm05 at 0.50 V rising about 0.9 mV/K. vcm05 has no loop, and its source resistance is about 300 kOhm, so 10 nA of lead leakage moves it by 3 mV.

ref_ota buffers vref_raw onto vref06 as a unity follower. It is a two-stage Miller OTA with a pfet_01v8_lvt input pair on a 2 uA tail, an NMOS common-source output stage under a 7 uA pfet_01v8_lvt source, and 1 pF of Miller capacitance with a 10 kOhm nulling resistor. The output stage sinks far more than the INA returns, and it sources up to seven times ib_ref (about 7 uA at tt and 5.4 uA at slow_cold). MB, MT and M6 use the same 2 um finger, because the narrow-width shift of pfet_01v8_lvt breaks the ratio between unequal fingers.

## Ports

| Port | bias | bias_open | Direction | Level at tt |
|---|---|---|---|---|
| vdd, vss | yes | yes | supply | 1.8 V, 0 V |
| vcm05 | yes | yes | out | 0.50 V |
| vref06 | yes | yes | out | 0.60 V |
| ib_ina | yes | yes | sink | 2 uA |
| ib_gain | yes | yes | sink | 1 uA |
| ib_buf | yes | yes | sink | 1 uA |
| ref_inn | no | yes | in | tied to vref06 in bias |

The closed bias wraps bias_open as xopen. The channel's kapcuffamp_open instantiates bias_open itself as xbias, so the core's nets are xbias.xcore.NET (for example rs_hi, vbn, vbp, vcn, sunet). R_S has its low end on vss, so the core current is v(rs_hi)/68.5 kOhm. That figure reads 14 % high or low at the res corners, because R_S itself moves.

## Results

From benches/blocks/bias_block.sp and benches/blocks/bias_ref.sp, schematic with wire loads.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| ib_ina (uA) | 2.005 | 1.555 | 2.665 |
| ib_gain, ib_buf, ib_ref (uA) | 1.002 | 0.776 | 1.335 |
| vcm05 (V) | 0.504 | 0.452 | 0.561 |
| vref06 (V) | 0.601 | 0.533 | 0.679 |
| core current (uA) | 1.000 | 0.853 | 1.189 |
| supply current, consumer diodes included (uA) | 17.8 | 13.8 | 23.8 |
| start time from ramp start (us) | 9.7 | 10.8 | 8.6 |
| vref06 impedance at 10 kHz (Ohm) | 204 | 235 | 175 |
| vref06 shift, 5 uA sunk / sourced (mV) | 0.8 / -1.5 | 0.9 / -2.3 | 0.7 / -1.1 |
| follower phase margin (deg) | 71.4 | 74.0 | 67.2 |
| follower unity-gain frequency (MHz) | 2.1 | 1.6 | 2.9 |

The bias currents follow T/R_S, as a constant-gm bias must, so they are 22 % low at slow_cold and 33 % high at fast_hot. At tt, vref06 is 0.543 V at -20 C and 0.668 V at 85 C. Over 30 mismatch samples at tt, vref06 has a sigma of 9 mV (0.576 V to 0.615 V), vcm05 6 mV, ib_gain 2.9 % and ib_ina 2.6 %, and the phase margin stays between 71.0 and 72.0 degrees. The crossings ss 85 C 1.6 V, ff 85 C 1.6 V and ff -20 C 2.0 V all start, with vref06 at 0.659 V, 0.675 V and 0.553 V.

## Departures

R_S returns to vss and there is no rs_lo net. The supply figure counts the 4 uA that the consumer diodes carry. The .op converges through ngspice's dynamic gmin stepping, not the transient fallback, and it lands on the working state even with the start-up disabled, so only the transient shows a dead start-up.

## Failures and fixes

- Without cascodes, M2's drain followed vdd and drain-induced barrier lowering moved every output by 30 %/V. NMOS cascodes on the core and on every output cut this to 4 %/V.
- A single-stage follower with a 10 uA tail reached only 14 to 16 kOhm at 10 kHz, because the lvt pair ran at a gm/Id of 12 to 18 and, at short L, had a large gds. The two-stage OTA gives about 200 Ohm with less current.
- At slow_cold the follower could not source 5 uA, because MB had one 2 um finger and M6 had 6 um fingers, and the narrow-width shift cut the mirror ratio. All three PMOS devices now use 2 um fingers.
- With its gate at vss, Msu1 drew 0.54 uA at tt and 0.88 uA at fast_hot. With its gate at vcn it draws 23 nA and 130 nA.
- The first PMOS mirror (16 um2 devices) gave a current sigma of 5 % and a vref06 sigma of 26 mV. Devices of 256 um2 bring these to 1.6 % and 9 mV.
- After the output-stage fix the block drew 20.5 uA at tt. The ladder current was halved to 1 uA (resistors doubled) and the output stage was set to seven times MB.

## Not run

No .noise of the bias or of vref06 was run, and nothing checks vref06 under a large-signal load step. Mismatch was run at tt only.
