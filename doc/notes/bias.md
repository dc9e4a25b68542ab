# Bias

## Design

The bias block is a weak-inversion beta multiplier. M1 (W/L = 20/2) and M2 (eight times M1) run at 1 uA each, and R_S (res_high_po, 68.5 kOhm) sits under M2, so the core current is n V_T ln(8)/R_S and the core's gm is ln(8)/R_S. The weak-inversion pairs of the other blocks are biased from copies of this current and keep the same gm over temperature. The NMOS pair is cascoded at vcn (about 0.75 V, from M5 and the long diode M6), which holds M1 and M2 at equal drain voltage. The PMOS mirror (M3, M4, 256 um2 each) sets the matching of every output.

The start-up acts at DC. Msu1 is a long pfet_01v8 with its gate at vcn, so it pulls sunet high while vcn is low and is nearly off once the core runs. Msu3 then pulls vbp down and forces current into the core. Msu2 is a copy of M1 and holds sunet near vss in the working state. With Msu3 disabled, a transient from all nodes at 0 leaves the core at a few pA to a few nA.

The seven outputs are NMOS sinks mirrored from M1 and cascoded at vcn: ib_ina (2 uA), ib_gain, ib_buf, ib_servo and ib_ctl to the other blocks, and ib_ref and ib_vcm to the two followers in this block (1 uA each). Each sinks its current from a diode-connected pfet_01v8_lvt in the consumer, and the current moves by 0.2 % over an output level of 0.3 V to 1.5 V.

M7 copies 1 uA of PTAT current into a resistor ladder. RB and RC mix 0.4 of the gate voltage of M8, a diode in deep weak inversion, into the tap vcm_raw, and RA adds about 90 mV of PTAT drop above it to give vref_raw. The mix sets vref_raw at 0.60 V rising about 1.2 mV/K, and vcm_raw at 0.50 V rising about 0.9 mV/K. The tap has a source resistance of about 300 kOhm, so it drives only the gate of vcm_ota, which copies it onto vcm05.

ref_ota buffers vref_raw onto vref06 as a unity follower. It is a two-stage Miller OTA with a pfet_01v8_lvt input pair on a 2 uA tail, an NMOS common-source output stage under a 7 uA pfet_01v8_lvt source, and 1 pF of Miller capacitance with a 10 kOhm nulling resistor. The output stage sinks far more than the INA returns, and it sources up to seven times ib_ref (about 7 uA at tt and 5.4 uA at slow_cold). MB, MT and M6 use the same 2 um finger, because the narrow-width shift of pfet_01v8_lvt breaks the ratio between unequal fingers.

vcm_ota follows vcm_raw onto vcm05 and charges both electrode capacitors (2 x 100 nF, about 0.1 uC) through S_L while settle is high. Its first stage is a symmetric OTA: a pfet_01v8_lvt pair (W/L = 20/1 each) on a 1 uA tail, nfet_01v8 diode loads, and a pull-up and pull-down pair that drives the gate of the NMOS source follower MF (W/L = 10/1). MF sources whatever the gate asks for, so the output is class AB in the sourcing direction. Its drain is fed from Mlim, a pfet_01v8_lvt of 40 times the ib_vcm diode, so the charging current is limited to 34 uA at slow_cold, 42 uA at tt and 56 uA at fast_hot and no larger surge is drawn from vdd. While the electrodes charge, the OTA drives the gate to vdd and MF is fully on. The pull-down sink MS is a 4:1 copy of the OTA's inp-side diode, so it carries 2 uA at rest, rises to 4 uA while vcm05 is above its level, and turns off while the electrodes charge. CG (3.2 pF on the follower gate) is the dominant pole. The loop crosses over near 0.4 MHz with the follower's own small load, and near 16 kHz with the electrodes on, where the load turns resistive above 1/(2 pi (R_e + R_SL) C_e), about 0.8 kHz. The margin is therefore above 90 degrees in both cases and needs no nulling. The DC loop gain is 43 to 46 dB, which leaves vcm05 1.3 to 4.0 mV below vcm_raw.

| Device | Size (W/L, um) | Reason |
|---|---|---|
| MB, MT | 2/2 | ib_vcm diode and 1 uA tail, one finger width |
| Minn, Minp | 20/1 | weak-inversion pair, as in ref_ota |
| Mdn, Mdp, Mcp, Mpd | 4/4 | mirrors at 0.5 uA |
| Mpud, Mpu | 2/4 (pfet_01v8) | pull-up mirror, drives the gate up to vdd |
| MF | 10/1 | follower, fully on while charging |
| Mlim | 80/2, 40 fingers | 40 x MB, limits the charging current |
| MS | 16/4 | 4 x Mdp, 2 uA at rest |
| CG | 40 x 40 um MIM | 3.2 pF, dominant pole |

## Ports

| Port | bias | bias_open | Direction | Level at tt |
|---|---|---|---|---|
| vdd, vss | yes | yes | supply | 1.8 V, 0 V |
| vcm05 | yes | yes | out | 0.50 V |
| vref06 | yes | yes | out | 0.60 V |
| ib_ina | yes | yes | sink | 2 uA |
| ib_gain | yes | yes | sink | 1 uA |
| ib_buf | yes | yes | sink | 1 uA |
| ib_servo | yes | yes | sink | 1 uA |
| ib_ctl | yes | yes | sink | 1 uA |
| ref_inn | no | yes | in | tied to vref06 in bias |
| vcm_inn | no | yes | in | inverting input of vcm_ota, tied to vcm05 in bias |

The closed bias wraps bias_open as xopen. The channel's kapcuffamp_open instantiates bias_open itself as xbias, so the core's nets are xbias.xcore.NET (for example rs_hi, vbn, vbp, vcn, sunet) and vcm_ota's are xbias.xvcm.NET (gate, limit). R_S has its low end on vss, so the core current is v(rs_hi)/68.5 kOhm. That figure reads 14 % high or low at the res corners, because R_S itself moves.

## Results

From benches/blocks/bias_block.sp and benches/blocks/bias_ref.sp, schematic with wire loads, each made with `signoff sim benches/blocks/blocks.toml BENCH --corner CORNER`.

| Figure | tt | slow_cold | fast_hot | ss_85c_1v6 | ff_85c_1v6_rc_high |
|---|---|---|---|---|---|
| ib_ina (uA) | 2.005 | 1.555 | 2.665 | 2.333 | 1.958 |
| ib_gain, ib_buf, ib_servo, ib_ctl, ib_ref, ib_vcm (uA) | 1.002 | 0.776 | 1.335 | 1.164 | 0.981 |
| vcm05 (V) | 0.502 | 0.448 | 0.560 | 0.548 | 0.545 |
| vref06 (V) | 0.601 | 0.533 | 0.679 | 0.663 | 0.664 |
| core current (uA) | 1.000 | 0.853 | 1.189 | 1.185 | 1.170 |
| supply current, consumer diodes included (uA) | 24.8 | 19.1 | 33.3 | 28.7 | 24.2 |
| start time from ramp start (us) | 9.6 | 10.6 | 8.4 | 10.1 | 10.3 |
| vref06 impedance at 10 kHz (Ohm) | 204 | 235 | 175 | 193 | 242 |
| vref06 shift, 5 uA sunk / sourced (mV) | 0.8 / -1.5 | 0.9 / -2.3 | 0.7 / -1.1 | 0.8 / -1.3 | 1.0 / -1.8 |
| vref06 follower phase margin (deg) | 71.6 | 74.1 | 67.6 | 70.6 | 72.5 |
| vref06 follower unity-gain frequency (MHz) | 2.1 | 1.6 | 2.9 | 2.2 | 1.7 |

vcm_ota from benches/blocks/vcm_block.sp (power-up with settle high, both electrodes of 1 kOhm and 100 nF from 0 V, lead_bias with its switches S_L on vcm05) and benches/blocks/vcm_stab.sp (Tian's double injection at the vcm_inn break, with S_L closed onto the electrodes and with S_L open).

| Figure | tt | slow_cold | fast_hot | ss_85c_1v6 | ff_85c_1v6_rc_high |
|---|---|---|---|---|---|
| vcm05 - vcm_raw (mV) | -2.5 | -4.0 | -1.3 | -3.3 | -3.0 |
| idle current (uA) | 5.04 | 3.79 | 6.87 | 5.81 | 4.97 |
| sourcing current, electrodes at half of vcm05 (uA) | 42.0 | 33.1 | 55.3 | 48.8 | 40.2 |
| both electrodes within 10 mV of vcm05, from the ramp start (ms) | 2.48 | 2.76 | 2.16 | 2.50 | 2.88 |
| phase margin, S_L closed onto the electrodes (deg) | 94.6 | 95.5 | 94.1 | 95.9 | 95.5 |
| crossover, S_L closed (kHz) | 16.3 | 10.5 | 26.5 | 24.1 | 14.8 |
| phase margin, S_L open (deg) | 102.6 | 103.3 | 101.6 | 103.4 | 103.9 |
| crossover, S_L open (kHz) | 389 | 281 | 539 | 415 | 315 |

The bias currents follow T/R_S, as a constant-gm bias must, so they are 22 % low at slow_cold and 33 % high at fast_hot. At tt, vref06 is 0.543 V at -20 C and 0.668 V at 85 C. Over 30 mismatch samples at tt, run before vcm_ota was added, vref06 has a sigma of 9 mV (0.576 V to 0.615 V), vcm05 6 mV, ib_gain 2.9 % and ib_ina 2.6 %, and the phase margin stays between 71.0 and 72.0 degrees. The crossings ss 85 C 1.6 V, ff 85 C 1.6 V and ff -20 C 2.0 V all start, with vref06 at 0.659 V, 0.675 V and 0.553 V.

## Departures

R_S returns to vss and there is no rs_lo net. The supply figure counts the 6 uA that the five consumer diodes carry. The .op converges through ngspice's dynamic gmin stepping, not the transient fallback, and it lands on the working state even with the start-up disabled, so only the transient shows a dead start-up. vcm05 lies 1.3 to 4.0 mV below the former ladder level, because vcm_ota's loop gain is only 43 to 46 dB, and this was left as it is.

## Failures and fixes

- Without cascodes, M2's drain followed vdd and drain-induced barrier lowering moved every output by 30 %/V. NMOS cascodes on the core and on every output cut this to 4 %/V.
- A single-stage follower with a 10 uA tail reached only 14 to 16 kOhm at 10 kHz, because the lvt pair ran at a gm/Id of 12 to 18 and, at short L, had a large gds. The two-stage OTA gives about 200 Ohm with less current.
- At slow_cold the follower could not source 5 uA, because MB had one 2 um finger and M6 had 6 um fingers, and the narrow-width shift cut the mirror ratio. All three PMOS devices now use 2 um fingers.
- With its gate at vss, Msu1 drew 0.54 uA at tt and 0.88 uA at fast_hot. With its gate at vcn it draws 23 nA and 130 nA.
- The first PMOS mirror (16 um2 devices) gave a current sigma of 5 % and a vref06 sigma of 26 mV. Devices of 256 um2 bring these to 1.6 % and 9 mV.
- After the output-stage fix the block drew 20.5 uA at tt. The ladder current was halved to 1 uA (resistors doubled) and the output stage was set to seven times MB.

## Not run

No .noise of the bias, vref06 or vcm05 was run, and nothing checks vref06 under a large-signal load step. vcm_ota sinks only through MS (4 uA at most), so leads held above vcm05 while settle is high return slowly; no bench drives the leads above vcm05. Mismatch of the bias was run at tt only, before vcm_ota, and was not rerun with it.
