# Settle and band control

The control block turns the two 1.8 V CMOS pins, settle and band, into the complementary levels that drive the switches, and times the release of S_G. It holds no clock and no logic beyond inverters and one Schmitt trigger.

Each pin passes through two inverters. settle_lo is the complement of settle and drives the reset of the delay and the servo's switches, and settle_hi follows settle and drives S_L (two W/L = 4/0.5 gates in lead_bias) and the servo's switches. band_lo and band_hi are made in the same way. The inverters use L = 0.5 um, which keeps their leakage at fast_hot low and still switches 100 fF within 6 ns.

release_hi closes S_G with settle and opens it about 5 ms after settle falls at tt. The delay capacitor CD (cap_mim_m3_1, 44 um x 44 um, about 3.9 pF) on the net ramp is held at vdd by the PMOS MR while settle is high. When settle falls, MR turns off and MK discharges ramp with about 1 nA. A six-transistor Schmitt trigger senses ramp, and release_hi is its output through one inverter, with release_lo one inverter later. The delay is

    t_release = C_D (vdd - V_L) / I_D,   I_D = ib / 1024

where V_L is the Schmitt trigger's low threshold (0.37 V at slow_cold, 1.6 V). I_D comes from ib, a 1 uA sink of the constant-gm core, divided by 32 in the PMOS mirror MD1/MD2 and again by 32 in the NMOS mirror MD3/MK, all of 1 um fingers. With an ideal 1 uA on ib the corners move the delay between 4.31 and 6.22 ms. In the channel ib comes from the core, and the delay is longer than that at slow_cold and shorter at fast_hot (8.01 ms and 3.28 ms in the thd_release runs of the sign-off, 4.54 to 5.07 ms at the other three corners).

ramp is also a port. The gain stage's gain_track divides it onto its fade node (CA and CB, 0.11 pF in series), which lengthens the delay by 3 to 4 %, and follows it to fade its tracking resistor by the time S_G opens (gain stage note).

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
| ramp | out | vdd down to vss | the delay ramp, for the gain stage's fade divider |
| band_hi, band_lo | out | 0 or vdd | band and its complement |

## Results

From benches/blocks/control_block.sp, made with `signoff sim benches/blocks/blocks.toml control_block --corner CORNER`, schematic with wire loads. The pins are driven from sources with 10 ns edges through 100 Ohm, ib is an ideal 1 uA sink, and the outputs carry 100 fF (settle_hi), 60 fF (settle_lo, band_hi, band_lo), 35 fF (release_hi, release_lo) and 140 fF (ramp, the gain stage's divider and its wiring). Settle falls at 0.1 ms and rises at 10 ms, and band rises at 50 us.

| Figure | tt | slow_cold | fast_hot | ss_85c_1v6 | ff_85c_1v6_rc_high |
|---|---|---|---|---|---|
| Release delay after settle falls (ms) | 5.09 | 6.22 | 4.31 | 5.36 | 4.45 |
| release_hi rise after settle rises (us) | 0.32 | 0.59 | 0.20 | 0.49 | 0.45 |
| settle_hi fall after settle falls (ns) | 4.4 | 6.0 | 3.8 | 5.3 | 4.7 |
| band_hi rise after band rises (ns) | 2.5 | 4.1 | 1.7 | 3.9 | 3.0 |
| Static current beside ib, settle high (nA) | 35 | 31 | 76 | 33 | 56 |
| Static current beside ib, settle low (nA) | 34 | 30 | 75 | 31 | 55 |
| Mean current beside ib, 10 ms after settle falls (nA) | 100 | 44 | 244 | 66 | 100 |

The static current is mostly the 31 nA of the divider, which follows the bias current. The gain stage's output step when S_G opens is in the gain stage note (at most 1.0 mV at every corner), and the release delay measured there through the gain stage agrees with this table.

## In the channel

S_L sits in the drawn INA core: two nfet_01v8 of 4/0.5 from the leads to vcm05 in one p-well on vcm05 over a deep n-well on vdd. Magic's extraction makes no device of the p-well to deep n-well junction, so the diode stands beside the core in kapcuffamp_open (and in the ina wrapper for the block benches) as diode_pw2nd_05v5 from vcm05 to vdd with the drawn 216.7 um2 and 62.95 um. The channel benches drive settle and band from pulse sources with 10 ns edges through 100 Ohm and print both leads against vcm05 and the summing node against vref06 at their operating point.

`signoff run signoff/kapcuffamp.toml -j 7` (extracted INA core, the rest from schematics) gave these project rows in band low. The power-up and step times are short because S_G holds out near its rest level from the first microseconds of settle. They grew from about 0.01 ms to the figures below with gain_track. While ina_out still rises after power-up or after the step, h passes part of that rise above its corner near 9 kHz (8 mV for 0.3 ms at ss_85c_1v6 after power-up), and out follows h.

| Row | tt | slow_cold | fast_hot | ss_85c_1v6 | ff_85c_1v6_rc_high |
|---|---|---|---|---|---|
| powerup_low (ms) | 0.11 | 0.20 | 0.07 | 0.69 | 0.06 |
| step_settle_low (ms) | 0.32 | 0.57 | 0.21 | 0.55 | 0.36 |
| out against rest 15 ms after the step (mV) | -2.7 | 1.8 | 0.9 | 0.7 | 0.1 |
| out against rest 30 ms after power-up (mV) | -2.3 | 3.9 | 1.3 | 0.9 | 0.6 |
| pm_vcm (deg) | 94.6 | 95.5 | 94.1 | 95.9 | 95.5 |
| pm_gain_settle (deg) | 79.1 | 80.6 | 76.3 | 77.5 | 80.9 |

With gmin at 1e-15 the operating point of every channel bench with a settle-low operating point failed at slow_cold (gmin stepping and source stepping failed, and the transient fallback left the leads near 0 V and out at the rail). The gain stage's loop is closed at DC only through the stack, whose conductance at slow_cold is below gmin, and a 1 TOhm resistor from sum to out in a test deck made the operating point converge, where 100 TOhm did not. Nodesets on the leads, the stack and sum, itl1, gminsteps, pivtol and KLU did not help. The spice options now set gmin to 1e-14 (doc/notes/gmin.md).

### Release under signal

The row thd_release drives the 0.5 mVpp, 1 kHz differential sine through both electrode networks from power-up, holds settle high for the first 10 ms, lets S_G open by itself, and takes THD over the whole cycles from 5 ms after the release to 32 ms, at four phases of the sine and in both bands. While S_G is closed the gain OTA follows gain_track's copy of ina_out (gain stage note), so C_in keeps the DC of ina_out and not the signal on it. `signoff run signoff/kapcuffamp.toml -j 7` gave:

| Figure | tt | slow_cold | fast_hot | ss_85c_1v6 | ff_85c_1v6_rc_high |
|---|---|---|---|---|---|
| Release after settle falls (ms) | 5.07 | 8.01 | 3.28 | 4.61 | 4.54 |
| THD, worst of both bands and four phases (%) | 0.017 | 0.017 | 0.066 | 0.014 | 0.103 |
| out against rest after the release, least and greatest (mV) | -18.4, -6.0 | -15.9, +0.5 | -26.7, +4.1 | -29.7, +5.4 | -36.5, +15.6 |

A copy of the deck with a second settle pulse of 2 ms at 30 ms, run outside the sign-off in band low at tt, slow_cold and ff_85c_1v6_rc_high (`signoff sim ... thd_release --at band=0`), released S_G 5.07, 8.01 and 4.54 ms after the pulse fell and gave the same THD and offsets as after power-up within 0.001 percentage points and 0.7 mV.

### Release after an overload

The fast_hot failure came from charge left on the inner nodes of fb_pseudo by the overload before settle rises. For the 0.1 ms between the step and settle, out sits at the 2 V rail and sum is pulled to 0.28 V, so 1.7 V lies across the stack and its inner nodes follow it (well_a 0.79 V, middle 1.14 V, well_b 1.65 V at 1.05 ms). When S_G closes, both ends return to vref06, but an n-well node (well_a, well_b) that stands above its neighbours can discharge only through a reversed drain junction, at no more than its saturation current, and the p+ node between them follows it. The three nodes were still 64 to 75 mV above sum when S_G opened at 7 ms. After that, the part of the charge that leaves well_a through Mpr1 flows into sum and is integrated on C_f, at about 0.24 pA (2.4 mV/ms on 100 fF) at fast_hot, so out fell by 12.5 mV in 9 ms. Gear integration gives the same drift (-12.5 mV), as does a 1 us trapezoidal step at ss_85c_1v6 (-6.9 mV). At 27 C and below the junction current is too small to move out within the run. A step of the other sign leaves an n-well node low, where its neighbours' junctions conduct forward and refill it, so it moved out by only 1.3 mV at fast_hot.

MCA in gain_switch, an nfet_01v8 of 0.42/0.15 in S_G's p-well, now ties well_a to out while release_hi is high. While S_G is closed the charge of middle and well_b also drains into well_a, and out, held by the gain OTA, takes it. MCA opens with S_G. Its channel charge goes to out and well_a, and the part on well_a returns slowly through the stack. Its junction on well_a to the p-well on vref06 shunts the stack's middle at DC, which lowers f_hp by 42 % (2.79 to 1.61 Hz at fast_hot, 6.5 to 3.5 mHz at tt in the channel ac bench). Gain, f_lp, noise and PSRR are unchanged, THD moves by less than 0.001 percentage points and pm_gain_settle by 0.05 degrees.

The step_settle bench integrates with Gear. The release edge of the control cell falls inside one time step, and with the trapezoidal rule the nodes ring from step to step after it and pump charge through the switches into sum and the stack's floating nodes. The same circuit then gave -28.8 mV at ss_85c_1v6 and -12.8 mV at ff_85c_1v6_rc_high with the bench's 20 us step limit, and +0.3 mV with a 1 us limit or with Gear. The design before the change gives the same figures with either method (-12.5 mV at fast_hot, -7.1 mV at ss_85c_1v6). The powerup bench still uses the trapezoidal rule.

The rest level that step_settle and powerup compare against is the operating point of out, which at tt and below rests on conductances of 1e-15 S and less, near the solver's resolution. At tt it lies 2.2 mV above sum (1.7 to 2.1 mV with vntol 1e-9 or 1e-12, abstol 1e-17 or 1e-20, or KLU), and this is the -2.1 mV at the end of the step run, since S_G leaves out within 0.1 mV of sum. In the design before the change the same figure read 3.0 mV with the default options and 0.7 to 3.3 mV with the others, so the rest level at tt is known only to a few millivolts.

### Recovery without settle

The row step_free_high (a 5 mV electrode step with band high and no settle pulse) is met at tt only: 7.35 ms there, while at the other corners out is still away from rest at the end of the 45 ms run, by +20.0 mV at slow_cold, -265 mV at fast_hot, -193 mV at ss_85c_1v6 and -252 mV at ff_85c_1v6_rc_high (`signoff run signoff/kapcuffamp.toml -j 7`). The step moves ina_out by about 100 mV, out goes to the rail and sum follows the input coupling for the 1 to 2 ms that the servo takes to null ina_out. As in the overload before a settle pulse, the stack takes charge meanwhile, and out then swings to the other rail and returns only through the stack's junctions. Two attempts are recorded:

1. The clear switch MCA above, which acts only while S_G is closed. Without settle it changes nothing, and the figures above are with it.
2. An overload guard in the gain stage, built and run in a separate tree and not taken into this one: a window on out at vref06 +/- 0.42 V starts a hold of 10 to 19 ms in which a replica-biased soft reset of about 300 MOhm across C_f and a second clear device on the stack's n-well act. With it, `signoff sim signoff/kapcuffamp.toml ... step_free --corner C` gave 3.58 ms at tt, 1.68 ms at fast_hot, 3.23 ms at ss_85c_1v6 and 2.87 ms at ff_85c_1v6_rc_high, but every band-high operating point at slow_cold fell back to a transient, so every band-high row went unmeasured there. It was left out for that reason.

A third attempt was not made. The row stands in signoff/pending with these figures.

## Failures and fixes

- With CD of 42 um x 42 um the delay was 4.48 ms at tt. 44 um x 44 um gave 4.90 ms at tt with an ideal 1 uA on ib, before the gain stage's divider was added to ramp.
- With L = 0.15 um in the pin inverters the static current reached 327 nA at fast_hot and 167 nA at ff_85c_1v6_rc_high, from the short devices' leakage. L = 0.5 um brings it to 75 and 55 nA.
- step_settle_low was not settled at fast_hot: out 12.5 mV below rest 15 ms after the step, and 6.9 mV and 4.9 mV at the two crossings, from the charge left on the stack (Release after an overload). Three design attempts followed, each run with `signoff sim signoff/kapcuffamp.toml step_settle powerup --corner CORNER`.
  1. Clear switches on well_a and well_b to out (two nfet_01v8 of 0.42/0.15 on release_hi). Out against rest at the end of step_settle was -1.03 mV at tt, 0.85 mV at fast_hot, 0.56 mV at ss_85c_1v6 and -0.07 mV at ff_85c_1v6_rc_high, but powerup at tt ended 13.3 mV from rest. A step of +14.4 mV at the release came from the 20 us time step of the trapezoidal powerup bench (0.42 mV with a 1 us step), with middle stuck 0.2 V low since power-up.
  2. Clear switches on all three inner nodes. Step and power-up were within 5.3 mV at the four corners that converge, but the three junctions to vref06 cut the stack's conductance about five times. In gain_block f_hp fell from 3.08 to 0.54 Hz at fast_hot, and at slow_cold below the 0.1 mHz start of the sweep, where it was not measured. The ac bench starts at the same frequency, so the f_hp row would fail there once slow_cold converges.
  3. One clear switch on well_a (kept), with the step_settle bench on Gear integration and the well diodes in. Out against rest at the end is -2.1, 0.3, 0.4 and 0.0 mV at tt, fast_hot, ss_85c_1v6 and ff_85c_1v6_rc_high, and f_hp falls by 42 %. On the trapezoidal bench the same circuit read -28.8 mV at ss_85c_1v6, which led to the change of integration method.
- With the well diodes typed in um2 and um, the step_settle transient ran past ten minutes. diode_pw2nd_05v5 carries a series resistance of 0.98 nOhm um2, about 25 pOhm for a 36 um2 well, and ngspice gives it an internal node that it cannot resolve: the diode's terminal current came out in steps of 1.9 uA, vref06 jumped by several millivolts from step to step, and the time step collapsed. Both diodes now set rs_int=0, as the kit's own ESD diodes do. The kit's diode_pw2dn, which models this junction, has a fixed 0.9 nOhm and the same fault, so diode_pw2nd_05v5 stands in. It overstates the junction's leakage (25 pA for 36 um2 at fast_hot) and its capacitance (about 0.75 fF/um2 against the extracted 0.12 fF/um2), both on driven nodes. Its breakdown at 14 V is far from the 1.5 V across it.

## Not run

Mismatch was not run. The ratio of I_D rests on two 32:1 mirrors in weak inversion, so its spread over samples is unknown, and the delay margin to the 3 ms and 7.5 ms bounds (1.15 ms and 1.47 ms) must cover it. No bench drives settle with a pulse shorter than the delay or toggles band while settle is low. The electrode step of the other sign was run only in a deck of its own at fast_hot, where out ended 1.2 mV from rest. The loads on settle_hi and settle_lo stand in for the servo's switches, which were not sized when these runs were made.
