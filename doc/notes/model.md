# Behavioural model

model/kapcuffamp.va is the channel as an integrator simulates it: a lead difference in, a band-passed and amplified output at the channel's output level, with the input-referred noise, the supply feedthrough and the output swing limit. OpenVAF compiles it for ngspice's OSDI (`make model-osdi`, build/model/kapcuffamp.osdi), and an instance name must start with n. OpenVAF is continuous-time only, so the model uses ddt and the noise functions and nothing event-driven.

| Parameter | Meaning | Unit |
|---|---|---|
| gain | midband gain at 1 kHz | V/V |
| f_hp, f_lp | band corners (-3 dB), band low | Hz |
| band, f_hp_high | the band pin (0 low, 1 high) and the high-pass corner that the offset servo sets in band high | , Hz |
| lp_order | count of equal low-pass poles whose cascade falls 3 dB at f_lp | |
| vn_white, f_corner | input-referred noise density vn_white^2 (1 + f_corner / f) | V/sqrt(Hz), Hz |
| psrr_db | midband gain over the gain from vdd to out | dB |
| vdd_nominal | supply at which out sits at vout | V |
| vout | output level | V |
| v_high, v_low | output limits | V |
| v_lead | DC level of the leads | V |
| lead_is, lead_slope, lead_g | each lead's path to v_lead, I = lead_is (1 - exp(-V / lead_slope)) + lead_g V with V the lead above v_lead | A, V, S |

The high-pass is the input less its own first-order low-pass at f_hp. The output is gain times the band-passed difference, passed through a soft limit x / (1 + |x / room|^8)^(1/8), where room is v_high - vout above the level and vout - v_low below it, so that a 0.5 Vpp output is compressed by less than 0.1 %. Each input reaches v_lead through a path of its own, fitted to a sweep of one lead of lead_bias with S_L open. The drain junction of S_L, in its p-well on vcm05, carries more than the anti-series pair: the lead conducts forward like a diode when it falls below vcm05 and saturates at lead_is above it. At tt the fit follows the swept current within about 13 % from -0.3 V to +0.3 V, and it is a factor of three low at +0.6 V, where the pair starts to conduct. With band = 1 the high-pass corner is f_hp_high, which the model bench takes from the INA's block run with the servo on, carried through the same cascade as f_hp. The model has no settle pin: S_L, S_G and the servo's fast mode are not in it. The model's output follows the lead difference alone: it has no limit at the INA's input range, and a common-mode move of the leads leaves it still.

## Model bench

The model bench (bench model of signoff/kapcuffamp.toml, `python3 -m measure.model`) takes every parameter from block runs at the corner, with the cells that signoff gives (the extracted INA core and the other cells from their schematics), and then runs the model and the channel with the transient bench's stimulus (0.25 mV amplitude at 1 kHz, half on each lead through the electrode networks). gain_error_db is the absolute difference of the two transient gains, held to 0.5 dB by the row model_gain. The model's own gain_db is held to the gain limits of every corner by the project row model_gain_corners.

| Block run (benches/model/) | Drive and load | Gives |
|---|---|---|
| ina.sp | the leads through the electrode networks, the bias block, the servo, the gain stage and buffer as load | lead difference and vdd to ina_out with the servo off, lead difference to ina_out with it on, every DC level and bias current |
| ina_noise.sp | as ina.sp, with vref06 and vcm05 as ideal sources at their levels | INA output noise |
| gain.sp | a source at the INA output level, the buffer as load, and a copy on an ideal vref06 for the noise | ina_out and vdd to gain_out, gain stage output noise |
| buffer.sp | a source at the gain stage output level, 5 pF | gain_out and vdd to out, output noise, follower sweep for v_high and v_low |
| lead.sp | one lead of lead_bias, S_L off, swept from -0.6 V to +0.6 V | lead_slope from the forward side (-0.3 V to -0.05 V), lead_is and lead_g from the plateau (0.05 V to 0.3 V) |

The channel response is the product of the three block responses, and the supply response is the sum of each block's own supply response carried through the blocks after it. Both are exact for a linear channel, because each block run holds its input still while vdd moves. Noise is different: the noise of vref06 reaches the output through R_F and the INA, and through the gain stage's non-inverting input, in opposite phase, and cancels in the channel. Block runs would count it twice as power, so the noise runs use ideal references, and the bias noise is left out of the model. The input-referred noise of the block runs agrees with the channel's noise bench within 0.1 % (3.684 uVrms against 3.683 at tt). vn_white and f_corner are a least-squares fit of the input-referred density from 100 Hz to 10 kHz, and lp_order is the pole count whose response two octaves above f_lp lies closest to the cascade.

## Results

The model bench of `signoff run signoff/kapcuffamp.toml -j 7` on this tree (parameters from block runs with the extracted INA core and the other cells from their schematics, gmin 1e-14; model figures from the model). The band-high f_hp is the model's, with f_hp_high taken from the INA's block run with the servo on.

| Figure | tt | slow_cold | fast_hot | ss_85c_1v6 | ff_85c_1v6_rc_high |
|---|---|---|---|---|---|
| channel transient gain (dB), transistors | 60.077 | 60.016 | 60.120 | 60.122 | 60.077 |
| model transient gain (dB) | 60.094 | 60.020 | 60.145 | 60.138 | 60.085 |
| gain_error_db | 0.017 | 0.004 | 0.026 | 0.016 | 0.008 |
| model gain_db (ac, 1 kHz) | 60.095 | 60.022 | 60.147 | 60.138 | 60.087 |
| model f_hp, band low (Hz) | 0.0055 | 0.0019 | 1.6 | 1.4 | 1.2 |
| model f_hp, band high (Hz) | 151.2 | 108.8 | 204.2 | 156.5 | 125.1 |
| model f_lp (Hz) | 15526 | 11825 | 20659 | 16309 | 12483 |
| model vn_in (uVrms, 100 Hz to 10 kHz) | 3.71 | 3.60 | 3.81 | 3.99 | 4.20 |
| model psrr (dB) | 87.42 | 86.49 | 87.49 | 85.14 | 85.77 |
| lead_is (A) | 2.4e-13 | 2.5e-15 | 1.3e-11 | 6.6e-12 | 1.3e-11 |
| lead_slope (mV) | 29.0 | 24.0 | 35.9 | 35.6 | 35.9 |

The model's noise is 0.5 % above the block runs' own integral, because the white-plus-flicker fit does not follow the density exactly. The model's gain lies 0.01 to 0.03 dB above the channel's, because the cascade of block runs loads ina_out and gain_out slightly differently from the channel.

## Planted fault

tests/faults/wide_feedback_cap.patch is a deliberate test bug in cells/gain_caps.sch: the feedback capacitor C_f is typed as a 10 um by 10 um MIM unit instead of the array's 7 um unit, about twice the area. The gain stage then gives about 6 dB less, the block runs carry it into the model's gain parameter, and the row model_gain_corners, on the model's own gain_db, must fail. The transistor and model gains move together, so model_gain alone would not catch it.

## Spike-train record

`make record` (measure/record.py) drives the compiled model with the parameters of `make model` at tt and a 4 s train from tools/spike_train.py (seed 1729), through the electrode networks, with the model's input noise from a trnoise source in series with one lead. The threshold and matching rules and the result are in doc/records/record.md. A class of events passes when at least 75 % of its small events, or all of its large ones, are found.

Failures met:

- PWL points that fell on the 10 us breakpoints of trnoise sometimes drove ngspice to steps near 1e-13 s, and one run took 5.5 minutes instead of 30 s. Every PWL point after t = 0 now sits 5 us off that grid, and a test checks the offset.
- ngspice's manual does not define the 1/f amplitude of trnoise. The white density is 2 NA^2 NT and the 1/f density NAMP^2 / (pi f), found from ngspice's source and checked by a Welch estimate on a 4 s run, so NAMP = vn_white sqrt(pi f_corner). trnoise does not repeat under `.options seed`, `setseed` or `rndseed`, so the noise waveform and the counts of small events move by a few from run to run (four runs with the stand-in parameters found 85, 85, 90 and 91 of 96).
- With 2 mV of 50 Hz between the leads the output sat within 20 mV of a limit for 71 % of the run and no small event was found, because f_hp is in the millihertz and the term passes at 60 dB. The train carries 0.2 mV of 50 Hz (`--mains-v` sets it).
- A detection band of 250 Hz to 5 kHz found about half of the 10 uV events at a threshold of 4.5 sigma; 300 Hz to 2 kHz, the band of a 1 to 2 ms CAP, finds about 80 to 90 %.

## Tails through the model

measure/tails.py runs the model with each corner's parameters through the power-up and a 50 mV step. Failures met:

- A run from 1 ms to 1e9 s stopped with "Timestep too small" at 10 us, and a run to 1e7 s took 3.8 million steps, because ngspice held its step near 2.6 s. Scaling time by 1e5 (electrode capacitors divided, both corners multiplied) brings a century to 3e4 s of simulated time, which runs in seconds.
- With the trapezoidal rule and steps of 1e6 s, the leads rang about their level at fast_hot (0.574 V against 0.561 V) and the power-up tail read 9.5 days against 2.6 days from the swept element. Gear integration and steps of at most 1e4 s give 2.64 days, against 2.66 days from integrating the fitted element by hand.
- The output's tail is the high-pass alone in the model, and it was read with steps far longer than 1 / (2 pi f_hp), so it is not reported.

## Not run

The model's noise and supply feedthrough are checked against the channel benches only through the table above; no row judges them. The model was not run with mismatch. Its power-up and step tails run in make recovery (`python3 -m measure.tails`, doc/records/recovery.md) on a time axis scaled by 1e5, because ngspice cannot step from the electrode network's microseconds to decades in one run: the electrode capacitors are divided by the scale and both of the model's corners multiplied by it, which leaves every waveform the same against scaled time.
