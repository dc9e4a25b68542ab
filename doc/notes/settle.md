# Settle and band control

The control block turns the two 1.8 V CMOS pins, settle and band, into the complementary levels that drive the switches, and times the release of S_G. It holds no clock and no logic beyond inverters and one Schmitt trigger.

Each pin passes through two inverters. settle_lo is the complement of settle and drives the reset of the delay and the servo's switches, and settle_hi follows settle and drives S_L (two W/L = 4/0.5 gates in lead_switch) and the servo's switches. band_lo and band_hi are made in the same way. The inverters use L = 0.5 um, which keeps their leakage at fast_hot low and still switches 100 fF within 6 ns.

release_hi closes S_G with settle and opens it about 5 ms after settle falls. The delay capacitor CD (cap_mim_m3_1, 44 um x 44 um, about 3.9 pF) on the net ramp is held at vdd by the PMOS MR while settle is high. When settle falls, MR turns off and MK discharges ramp with about 1 nA. A six-transistor Schmitt trigger senses ramp, and release_hi is its output through one inverter, with release_lo one inverter later. The delay is

    t_release = C_D (vdd - V_L) / I_D,   I_D = ib / 1024

where V_L is the Schmitt trigger's low threshold (0.37 V at slow_cold, 1.6 V). I_D comes from ib, a 1 uA sink of the constant-gm core, divided by 32 in the PMOS mirror MD1/MD2 and again by 32 in the NMOS mirror MD3/MK, all of 1 um fingers. Because I_D follows T/R_S while vdd - V_L follows vdd, the corners move the delay only between 4.15 and 6.03 ms.

A plain RC was not used. At 5 ms, a 4 pF capacitor needs about 1.2 GOhm, which in res_high_po is several million squares, and even a 100 pF capacitor would need 50 MOhm, about 150,000 squares or 54 mm of 0.35 um poly. An RC ramp also reaches an inverter's threshold through milliseconds of crossover current, and it can chatter there. The Schmitt trigger switches once (checked at slow_cold, where the ramp is slowest), and its long input stack (L = 4 um) limits the current drawn while ramp passes between the thresholds to 43 to 240 nA averaged over the 10 ms after settle falls.

When settle rises, MR pulls ramp to vdd, and release_hi follows within 0.6 us. At power-up with settle high, MR holds ramp at vdd from the start, so S_G is closed from the first microseconds.

| Device | Size (W/L, um) | Reason |
|---|---|---|
| MN1/MP1, MN3/MP3, MN4/MP4 | 1/0.5, 2/0.5 | settle_lo, band_lo and band_hi, a few gates each |
| MN2/MP2 | 2/0.5, 4/0.5 | settle_hi, drives S_L and the servo |
| MD1 | 32/4, 32 fingers (pfet_01v8_lvt) | takes the 1 uA of ib |
| MD2 | 1/4 (pfet_01v8_lvt) | one finger, 31 nA |
| MD3 | 32/4, 32 fingers | diode of the second division |
| MK | 1/4 | one finger, about 1 nA into CD |
| MR | 1/1 (pfet_01v8) | resets CD to vdd within 0.6 us |
| CD | 44 x 44 um MIM | 5 ms at tt |
| MSP1, MSP2, MSN1, MSN2 | 0.42/4 | Schmitt stack, long to limit the crossover current |
| MSP3, MSN3 | 0.42/0.5 | feedback, set the two thresholds |
| MN5/MP5, MN6/MP6 | 0.42/0.15, 0.84/0.15 | release_hi and release_lo, sharp edges on S_G and its dummy |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| settle | in | 0 or vdd | high: S_L and S_G closed, servo fast |
| band | in | 0 or vdd | high: servo on |
| vdd, vss | supply | 1.6 V to 2.0 V, 0 V | |
| ib | bias | the core sinks 1 uA | feeds the delay current |
| settle_hi, settle_lo | out | 0 or vdd | settle and its complement |
| release_hi, release_lo | out | 0 or vdd | S_G's gate and the dummy's gate |
| band_hi, band_lo | out | 0 or vdd | band and its complement |

## Results

From benches/blocks/control_block.sp, made with `signoff sim benches/blocks/blocks.toml control_block --corner CORNER`, schematic with wire loads. The pins are driven from sources with 10 ns edges through 100 Ohm, ib is an ideal 1 uA sink, and the outputs carry 100 fF (settle_hi), 60 fF (settle_lo, band_hi, band_lo) and 35 fF (release_hi, release_lo). Settle falls at 0.1 ms and rises at 10 ms, and band rises at 50 us.

| Figure | tt | slow_cold | fast_hot | ss_85c_1v6 | ff_85c_1v6_rc_high |
|---|---|---|---|---|---|
| Release delay after settle falls (ms) | 4.90 | 6.03 | 4.15 | 5.17 | 4.31 |
| release_hi rise after settle rises (us) | 0.33 | 0.56 | 0.19 | 0.47 | 0.37 |
| settle_hi fall after settle falls (ns) | 4.4 | 6.0 | 3.8 | 5.3 | 4.7 |
| band_hi rise after band rises (ns) | 2.5 | 4.1 | 1.7 | 3.9 | 3.0 |
| Static current beside ib, settle high (nA) | 35 | 31 | 76 | 33 | 56 |
| Static current beside ib, settle low (nA) | 34 | 30 | 75 | 31 | 55 |
| Mean current beside ib, 10 ms after settle falls (nA) | 98 | 43 | 237 | 65 | 99 |

The static current is mostly the 31 nA of the divider, which follows the bias current. The gain stage's output step when S_G opens is in doc/notes/gain_stage.md (below 0.2 mV at every corner), and the release delay measured there through the gain stage agrees with this table.

## In the channel

S_L is the leaf lead_switch: two nfet_01v8 of 4/0.5 from each lead to vcm05 in one isolated p-well whose body is vcm05, with the p-well to deep n-well junction (diode_pw2nd_05v5, an estimated 12 um x 9 um well) from vcm05 to vdd. It sits beside the drawn INA core, whose own lead_bias is still one pfet_01v8 per lead. The channel benches drive settle and band from pulse sources with 10 ns edges through 100 Ohm and print both leads against vcm05 and the summing node against vref06 at their operating point.

`signoff run signoff/kapcuffamp.toml -j 7` (extracted INA core, the rest from schematics) gave these project rows. The power-up and step times are short because S_G holds out at its rest level from the first microseconds of settle.

| Row | tt | slow_cold | fast_hot | ss_85c_1v6 | ff_85c_1v6_rc_high |
|---|---|---|---|---|---|
| powerup_low (ms) | 0.011 | 0.013 | 0.010 | 0.012 | 0.013 |
| step_settle_low (ms) | 0.14 | 0.18 | not settled | 0.19 | 0.18 |
| out against rest 15 ms after the step (mV) | 0.4 | 7.5 | -12.5 | -6.9 | -4.9 |
| pm_vcm (deg) | 94.6 | 95.5 | 94.1 | 95.9 | 95.5 |
| pm_gain_settle (deg) | 79.0 | 80.4 | 76.4 | 77.4 | 81.3 |

At fast_hot, out stays at its rest level until S_G opens (about 6.5 ms) and then drifts down by 12.5 mV over the next 9 ms while sum stays on vref06, so the charge on C_f changes after the release. The cause was not found in this run. The release step alone, measured on gain_settle with the gain stage at rest, is under 0.2 mV, which suggests that the drift comes from the step's history (the INA or the electrode networks after the overload) rather than from S_G's charge; no run has yet shown which. The row stays open in signoff/pending.

## Failures and fixes

- With CD of 42 um x 42 um the delay was 4.48 ms at tt. 44 um x 44 um gives 4.90 ms and keeps every corner between 4.15 and 6.03 ms.
- With L = 0.15 um in the pin inverters the static current reached 327 nA at fast_hot and 167 nA at ff_85c_1v6_rc_high, from the short devices' leakage. L = 0.5 um brings it to 75 and 55 nA.

## Not run

Mismatch was not run. The ratio of I_D rests on two 32:1 mirrors in weak inversion, so its spread over samples is unknown, and the delay margin to the 3 ms and 7.5 ms bounds (1.15 ms and 1.47 ms) must cover it. No bench drives settle with a pulse shorter than the delay or toggles band while settle is low. The loads on settle_hi and settle_lo stand in for the servo's switches, which were not sized when these runs were made.
