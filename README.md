# kapcuffamp

kapcuffamp is a 60 dB recording channel for nerve cuff electrodes on SKY130 (sky130A, 1.8 V devices). It passes 250 Hz to 10 kHz, works from 1.6 V to 2.0 V and from -20 C to 85 C, and has no trim. MOS-bipolar pseudo-resistors bias both leads at 0.5 V. A DC-coupled current-mode instrumentation amplifier (INA, -20 V/V) forces the difference between the two leads across R_G with one two-stage Miller OTA per lead and subtracts the two OTA currents into R_F through cascoded mirrors, so its common-mode rejection rests on matched mirrors rather than matched resistors. A capacitive-feedback gain stage (-53 V/V, 53 C_in units over one C_f unit) blocks the INA offset and sets both band corners, and a unity-gain buffer drives 5 pF at 0.6 V. A constant-gm bias with start-up feeds every block and makes the 0.5 V lead level and the 0.6 V reference. In band high an offset servo integrates ina_out against vref06 and feeds a correction current into x_p and x_n, which sets the high-pass corner between 100 and 250 Hz and widens the DC input range; in band low it is off and the channel is the specification's architecture.

The INA carries the current-mode instrumentation amplifier of Wang Yufeng et al., "A Single-Chip and Low Power CMOS Amplifier for Neural Signal Detection", Chinese Journal of Semiconductors 27(8), 2006, section 3, from 0.6 um and 2.5 V to the kit's 1.8 V devices.

```
            vcm05                                        vref06 -------+--------------+
              |                                            |           |              |
 inp --1k--100n--+-[lead_bias, S_L]-- ota_p -- x_p --+     R_F         |         gain_ota (+)
                                                     R_G   |           |              |
 inn --1k--100n--+-[lead_bias, S_L]-- ota_n -- x_n --+  ina_mirror -- ina_out --C_in-- sum --(-) gain_ota -- gain_out -- buffer -- out (5 pF)
   (electrode networks in the benches)         |     |                 |              +----C_f, fb_pseudo, S_G-----+
                                               servo_out <-- servo_int +   offset servo, band high only
 S_L: inp and inn to vcm05 while settle is high; S_G: sum to gain_out until about 5 ms after settle falls
 bias: constant-gm core, start-up, vcm05 through vcm_ota, vref06 through ref_ota, ib_ina 2 uA, ib_gain 1 uA, ib_buf 1 uA, ib_servo 1 uA
 control: inverters for settle and band, and the release delay of S_G
```

## Ports

| Port | Direction | Level |
|---|---|---|
| inp, inn | in | leads through the electrode, biased at vcm05 (0.50 V at tt) |
| out | out | vref06 (0.60 V at tt, about +1 mV/K) with +/-0.25 V of swing into 5 pF |
| vdd | supply | 1.6 V to 2.0 V |
| vss | ground | |
| settle | in, 1.8 V CMOS | high: both leads tied to vcm05 through S_L and C_f shorted by S_G; S_G opens about 5 ms after the falling edge |
| band | in, 1.8 V CMOS | high: the offset servo sets f_hp between 100 and 250 Hz and widens the DC input range; low: the servo is off and f_hp lies in the millihertz; change it only while settle is high |

The host holds settle high for 10 ms after power-up, pulses it for about 2 ms after a stimulus or an artefact, and holds it high around any change of band. While settle is high, vcm_ota (a class AB follower of the ladder's 0.5 V tap) charges both electrode capacitors through S_L, and the gain stage rests at vref06 as a follower. When settle falls, S_L opens at once and S_G about 5 ms later, so the output never leaves its rest level by more than S_G's release. S_L and S_G are NMOS switches in isolated p-wells whose bodies sit on vcm05 and vref06, so their junctions on the leads and the summing node have no bias (doc/notes/settle.md). In band high the servo runs about 30 times faster while settle is high, with a corner near 5 kHz, so it nulls the lead offset within the pulse (doc/notes/servo.md). Each lead reaches vcm05 through two MOS-bipolar elements in anti-series, in floating n-wells of their own, so a lead returns to vcm05 from either side.

## Results

Last run: `signoff run signoff/kapcuffamp.toml -j 7` on this tree with the settle circuits (6 min 15 s with its three planted faults, all caught). It ended SIGNOFF FAIL because step_settle_low was not yet listed in signoff/pending, where it now stands beside f_hp_gmin. Every row of that run simulates the drawn INA core from its extracted layout (ina_open with its wiring capacitance) and the bias, vcm_ota, control, lead_switch, gain stage and buffer from their schematics, with junction areas and estimated wire loads on their nets and between the blocks. signoff's table labels each row "on the schematic", its word for a run that is not wholly extracted. The two model rows come from the behavioural model, with its parameters taken from block runs at the same corner (doc/notes/model.md). CMRR is the worst of 30 fixed-seed mismatch samples at tt in that run, and the worst of 300 in doc/records/mismatch.md (`make mismatch`, run before the settle circuits).

| Row | Limit | tt | slow_cold | fast_hot | ss_85c_1v6 | ff_85c_1v6_rc_high |
|---|---|---|---|---|---|---|
| Midband gain at 1 kHz (dB) | 59 to 61 at tt, 58 to 62 | 60.07 | 60.02 | 60.12 | 60.13 | 60.08 |
| Transient gain, 0.5 mVpp at 1 kHz (dB) | 59 to 61 at tt, 58 to 62 | 60.07 | 60.02 | 60.11 | 60.13 | 60.08 |
| High-pass corner (Hz) | at most 250 | 0.0064 | 0.00033 | 2.79 | 2.41 | 2.14 |
| Low-pass corner (kHz) | at least 10 | 15.5 | 11.8 | 20.7 | 16.3 | 12.4 |
| Input-referred noise, 100 Hz to 10 kHz (uVrms) | at most 6 at tt (stretch 4); project row at every corner | 3.68 | 3.57 | 3.78 | 3.97 | 4.17 |
| CMRR at 1 kHz, worst of 30 samples (dB) | at least 58 (stretch 66) | 84.2 | | | | |
| PSRR at 1 kHz (dB) | at least 50 | 91.8 | 91.1 | 92.0 | 90.0 | 90.4 |
| THD at 0.5 Vpp out (%) | at most 1 | 0.013 | 0.015 | 0.035 | 0.009 | 0.040 |
| Supply current at 1.8 V (uA) | at most 180 | 84.3 | | | | |
| Phase margin, INA (deg) | at least 55 | 70.2 | 75.4 | 62.8 | 66.6 | 73.0 |
| Phase margin, gain stage (deg) | at least 55 | 91.7 | 91.7 | 91.7 | 91.8 | 91.9 |
| Phase margin, gain stage with S_G closed (deg), project row | at least 55 | 79.0 | 80.4 | 76.4 | 77.4 | 81.3 |
| Phase margin, buffer with 5 pF (deg) | at least 55 | 83.3 | 84.9 | 81.0 | 82.6 | 84.2 |
| Phase margin, vref06 follower (deg) | at least 55 | 77.0 | 79.7 | 73.4 | 75.9 | 78.2 |
| Phase margin, vcm05 follower, worse of idle and settle (deg), project row | at least 55 | 94.6 | 95.5 | 94.1 | 95.9 | 95.5 |
| Bias start from a 10 us ramp (us) | at most 50 | 9.5 | 10.6 | 8.4 | 10.1 | 10.2 |
| Power-up from 0 V to out within 10 mV, settle high 10 ms (ms), project row | at most 20 | 0.011 | 0.013 | 0.010 | 0.012 | 0.013 |
| 50 mV step with a 2 ms settle pulse, out back within 10 mV (ms), project row | at most 10 | 0.14 | 0.18 | not settled (12.5 mV at 15 ms) | 0.19 | 0.18 |
| f_hp shift at ten times lower gmin (%) | at most 2 | 4.4 | not measured | 0.09 | 0.09 | 0.09 |
| Model gain against transistors (dB) | at most 0.5 | 0.017 | 0.004 | 0.026 | 0.016 | 0.008 |
| Model midband gain (dB), project row | 58 to 62 | 60.09 | 60.03 | 60.14 | 60.14 | 60.09 |

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.6 V, -20 C, high R and C), fast_hot (ff, 2.0 V, 85 C, low R and C), ss_85c_1v6 (ss, 1.6 V, 85 C) and ff_85c_1v6_rc_high (ff, 1.6 V, 85 C, high R and C); the last two are crossings that set a row's worst case, taken from doc/records/corners.md. Both stretch rows are met. f_hp_gmin is unmet at tt and not measured at slow_cold, where the operating point at gmin 1e-16 fails (doc/notes/gmin.md). The power-up and step figures are short because S_G holds out at its rest level while settle is high and for about 5 ms after; the step row is unmet at fast_hot, where out drifts 12.5 mV below rest within 10 ms of S_G's release, a cause not yet found. The unmet rows and every part not built yet are listed in signoff/pending, which CI prints.

The drawn INA core (doc/notes/layout.md) passes DRC, LVS and extraction in `signoff run signoff/ina.toml` (SIGNOFF PASS): 59,971 um2, 404.1 um by 148.4 um, 4,673 fF of extracted wiring, and a differential follower-loop margin of 84.3 to 87.6 degrees at the five corners on the extracted netlist.

Outside the sign-off: the channel's linear DC differential input range is -18.4 to +18.0 mV at tt, -15.8 to +15.3 mV at slow_cold and -21.5 to +20.2 mV at fast_hot (1 dB gain loss), and the lead_bias elements conduct only while a lead is above vcm05, so power-up and steps that move a lead down recover over days to years: through the model the leads settle 2.33 years after power-up at tt, 11.1 years at slow_cold and 2.64 days at fast_hot (doc/records/recovery.md, `make recovery`, transistor runs on the extracted core and tails on the model). The INA's tail cascodes keep less than 100 mV of V_DS - V_DSAT at ss_85c_1v6 (1.7 mV), ss_m20c_1v6_rc_low (41.5 mV) and slow_cold (99.8 mV) (doc/records/corners.md, `make crossings`, schematic operating point; doc/notes/ina.md says why).

The datasheet (doc/datasheet.md, `make datasheet`) gathers these figures with their plots, the records and the changes from the original design. `make record` drives the behavioural model with a 4 s seeded train of compound action potentials (96 of about 10 uV, 8 near 1 mV) and its input noise: 78 of the small and all 8 large events were found with no false detection, at an SNR of 15.0 dB and 53.1 dB (doc/records/record.md, model at tt). The channel's f_hp lies in the millihertz, so 50 Hz mains and electrode drift reach the output with the full 60 dB; in the record a 0.2 mV, 50 Hz term passes at 60.1 dB and only the detection filter removes it.

![INA core layout](doc/images/ina_layout.png)

## Building and testing

The project needs ngspice, xschem, Magic, OpenVAF, the sky130A kit under PDK_ROOT (default /opt/pdk), Python 3 with numpy, scipy, matplotlib and pytest (requirements.txt), and `signoff`, the project's sign-off command. KLayout's Python module renders the layout image. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

    make typ     # netlists, then the transient bench at tt
    make test    # pytest on the measurement code, then signoff run on every configuration in signoff/

`make datasheet` rewrites doc/datasheet.md and its plots from the last `signoff run` and the committed records, and `make record` writes doc/records/record.md and doc/images/record.png from a run of the model. `make model` compiles the Verilog-A model (model/kapcuffamp.va) with OpenVAF into build/model/ and runs its bench at tt (doc/notes/model.md). `make core` writes the leaf netlists and draws the INA core (build/layout/ina_open.gds), and `make layout` also renders doc/images/ina_layout.png and extracts the core through signoff. `make blocks` runs the block benches at tt.

`make corners` runs `make crossings` and `make recovery`. `make crossings` runs the channel benches and a saturation-margin bench at the five sign-off corners and at four more crossings of process, supply, temperature and passives (benches/corners/crossings.toml), and rewrites doc/records/corners.md. `make recovery` runs the power-up, electrode-step, DC input range and lead_bias benches of benches/recovery/ at tt, slow_cold and fast_hot, then the same power-up and a 50 mV step through the model for up to a century, and writes doc/records/recovery.md. `make mismatch` runs 300 fixed-seed samples of the cmrr bench at tt and 30 samples each of tran and thd at slow_cold and fast_hot, and writes doc/records/mismatch.md. Each keeps its failures in its record and then fails. None of them is part of the sign-off. `JOBS=N` sets their parallel ngspice runs (4 by default).

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols |
| spice/ | hand-written levels: bias, ina, gain_stage, buffer and the top kapcuffamp, each with its _open variant |
| benches/ | channel benches (ac, noise, tran, thd, cmrr, psrr, stab, startup), their shared fixture, block benches, the crossings configuration with the saturation-margin bench (benches/corners/), the recovery benches with their own configuration (benches/recovery/), the block and channel decks of the model bench (benches/model/), and the record deck (benches/record/) |
| measure/ | measurement code that reads ngspice raw files (python3 -m measure.post BENCH, python3 -m measure.recovery BENCH), the model bench (python3 -m measure.model), the model tails (python3 -m measure.tails), the spike-train record (python3 -m measure.record), and the recovery and mismatch records (measure/records.py) |
| model/ | the Verilog-A model of the channel |
| signoff/ | sign-off configurations (the channel, and the drawn INA core alone), the copy of the locked limits, and the pending list |
| tests/ | pytest cases, their inputs in tests/cases/, and planted faults in tests/faults/ |
| layout/ | the Magic Tcl script that draws the INA core, ina_open |
| tools/ | tools/corners.py runs the benches at the corners and crossings and writes their record; tools/layout_png.py renders the layout image; tools/spike_train.py writes the record's seeded train; tools/datasheet.py writes the datasheet |
| doc/ | datasheet (generated), design review table, design notes, generated records (doc/records/) and images |
