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
 gain_track: while S_G is closed, gain_ota's (+) follows a high-passed copy of ina_out instead of vref06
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
| settle | in, 1.8 V CMOS | high: both leads tied to vcm05 through S_L and C_f shorted by S_G; S_G opens after the falling edge, about 5 ms at tt, longer at slow_cold and shorter at fast_hot |
| band | in, 1.8 V CMOS | high: the offset servo sets f_hp between 100 and 250 Hz and widens the DC input range; low: the servo is off and f_hp lies in the millihertz; change it only while settle is high |

The host holds settle high for 10 ms after power-up, pulses it for about 2 ms after a stimulus or an artefact, and holds it high around any change of band. While settle is high, vcm_ota (a class AB follower of the ladder's 0.5 V tap) charges both electrode capacitors through S_L, and the gain stage rests at vref06 as a follower. When settle falls, S_L opens at once and S_G about 5 ms later. While S_G is closed the gain OTA follows a copy of ina_out whose DC is returned to vref06 by a resistor that fades after settle falls, so C_in keeps the DC of ina_out and not the signal on it, and the signal can stay on the leads through the whole sequence (doc/notes/gain_stage.md). S_L and S_G are NMOS switches in isolated p-wells whose bodies sit on vcm05 and vref06, so their junctions on the leads and the summing node have no bias (doc/notes/settle.md). In band high the servo runs about 30 times faster while settle is high, with a corner near 5 kHz, so it nulls the lead offset within the pulse (doc/notes/servo.md). Each lead reaches vcm05 through two MOS-bipolar elements in anti-series, in floating n-wells of their own, so a lead returns to vcm05 from either side.

## Results

Last run: `signoff run signoff/kapcuffamp.toml -j 7` on this tree (35 min 35 s with its four planted faults, all caught), which ended SIGNOFF OPEN with f_hp_gmin, f_hp_gmin_high and step_free_high in signoff/pending. Every row of that run simulates the drawn INA core from its extracted layout (ina_open with its wiring capacitance) and the bias, vcm_ota, control, servo, gain stage and buffer from their schematics, with junction areas and estimated wire loads on their nets and between the blocks. signoff's table labels each row "on the schematic", its word for a run that is not wholly extracted. The two model rows come from the behavioural model, with its parameters taken from block runs at the same corner (doc/notes/model.md). Band low is the specification's architecture and carries the locked rows; band high repeats them as project rows with the servo on. CMRR is the worst of 30 fixed-seed mismatch samples at tt.

| Row | Limit | Band | tt | slow_cold | fast_hot | ss_85c_1v6 | ff_85c_1v6_rc_high |
|---|---|---|---|---|---|---|---|
| Midband gain at 1 kHz (dB) | 59 to 61 at tt, 58 to 62 | low | 60.08 | 60.02 | 60.12 | 60.12 | 60.08 |
|  |  | high | 59.99 | 59.99 | 59.94 | 60.03 | 60.04 |
| Transient gain, 0.5 mVpp at 1 kHz (dB) | 59 to 61 at tt, 58 to 62 | low | 60.08 | 60.02 | 60.12 | 60.12 | 60.08 |
|  |  | high | 59.99 | 59.98 | 59.94 | 60.02 | 60.03 |
| High-pass corner (Hz) | at most 250; band high 100 to 250 | low | 0.0055 | 0.00189 | 1.61 | 1.37 | 1.22 |
|  |  | high | 155 | 110 | 213 | 161 | 128 |
| Low-pass corner (kHz) | at least 10 | low | 15.2 | 11.6 | 20.2 | 15.9 | 12.1 |
|  |  | high | 15.6 | 11.7 | 21.2 | 16.3 | 12.3 |
| Input-referred noise, 100 Hz to 10 kHz (uVrms) | at most 6 at tt (stretch 4); project row at every corner | low | 3.69 | 3.58 | 3.79 | 3.97 | 4.17 |
|  |  | high | 3.88 |  |  |  |  |
| PSRR at 1 kHz (dB) | at least 50 | low | 87.4 | 86.4 | 87.5 | 85.2 | 85.8 |
|  |  | high | 85.9 | 85.9 | 86.5 | 83.8 | 84.8 |
| THD at 0.5 Vpp out (%) | at most 1 | low | 0.013 | 0.014 | 0.034 | 0.010 | 0.040 |
|  |  | high | 0.027 | 0.023 | 0.037 | 0.027 | 0.043 |
| THD after the settle release, 0.5 mVpp on the leads from power-up, worst of four phases (%), project row | at most 1 | low | 0.017 | 0.015 | 0.066 | 0.013 | 0.103 |
|  |  | high | 0.017 | 0.017 | 0.050 | 0.014 | 0.099 |
| CMRR at 1 kHz, worst of 30 samples at tt (dB) | at least 58 (stretch 66) | | 83.0 | | | | |
| same, band high | at least 58 | | 78.2 | | | | |
| Supply current at 1.8 V (uA) | at most 180 | | 84.1 | | | | |
| same, band high | at most 180 | | 119.7 | | | | |
| Phase margin, INA (deg) | at least 55 |  | 70.0 | 75.1 | 62.6 | 66.5 | 72.8 |
| Phase margin, INA with the servo on (deg), project row | at least 55 |  | 70.9 | 77.0 | 62.0 | 66.8 | 71.8 |
| Phase margin, gain stage (deg) | at least 55 |  | 91.7 | 91.7 | 91.7 | 91.8 | 91.9 |
| Phase margin, gain stage with S_G closed (deg), project row | at least 55 |  | 79.1 | 80.6 | 76.3 | 77.5 | 80.9 |
| Phase margin, buffer with 5 pF (deg) | at least 55 |  | 83.3 | 84.9 | 81.0 | 82.6 | 84.2 |
| Phase margin, vref06 follower (deg) | at least 55 |  | 73.8 | 76.9 | 69.8 | 72.2 | 75.4 |
| Phase margin, vcm05 follower (deg), project row | at least 55 |  | 94.6 | 95.5 | 94.1 | 95.9 | 95.5 |
| Phase margin, servo loop (deg), project row | at least 55 |  | 87.4 | 87.7 | 87.4 | 87.6 | 87.5 |
| Bias start from a 10 us ramp (us) | at most 50 |  | 9.6 | 10.7 | 8.4 | 10.2 | 10.2 |
| Least V_DS - V_DSAT, INA signal path (mV), project row | at least 50 |  | 68.0 | 70.7 | 57.7 | 57.6 | 59.4 |
| DC input range, band high (mV), project row | at least 50 |  | 95 | 80 | 90 | 106 | 90 |
| Power-up, out within 10 mV (ms), band low, project row | at most 20 |  | 0.11 | 0.20 | 0.07 | 0.69 | 0.06 |
| Power-up, band high (ms), project row | at most 20 |  | 0.11 | 0.47 | 0.07 | 1.03 | 1.56 |
| 50 mV step with a 2 ms settle pulse (ms), band low, project row | at most 10 |  | 0.32 | 0.57 | 0.21 | 0.55 | 0.36 |
| same, band high, project row | at most 10 |  | 0.31 | 0.52 | 0.22 | 0.41 | 0.31 |
| 5 mV step without settle, band high (ms), project row | at most 30 | | 7.33 | not settled (+32.9 mV at 45 ms) | not settled (-265 mV) | not settled (-193 mV) | not settled (-252 mV) |
| f_hp shift at ten times lower gmin (%), project row | at most 2 | | 35.2 | not measured | 0.010 | 0.032 | 0.018 |
| same, band high, project row | at most 2 | | 0.0004 | not measured | 0.0006 | 0.0001 | 0.0006 |
| Model gain against transistors (dB) | at most 0.5 |  | 0.016 | 0.003 | 0.025 | 0.015 | 0.007 |
| Model midband gain (dB), project row | 58 to 62 |  | 60.09 | 60.02 | 60.15 | 60.14 | 60.09 |

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.6 V, -20 C, high R and C), fast_hot (ff, 2.0 V, 85 C, low R and C), ss_85c_1v6 (ss, 1.6 V, 85 C) and ff_85c_1v6_rc_high (ff, 1.6 V, 85 C, high R and C); the last two are crossings that set a row's worst case (doc/records/corners.md). The spice options set gmin to 1e-14, because at 1e-15 the operating point at slow_cold fails with the lead pairs and the servo (doc/notes/gmin.md), so the band-low f_hp reads partly gmin's conductance and f_hp_gmin is unmet. The power-up and settle-step figures are short because S_G holds out near its rest level while settle is high and for about 5 ms after (under 1.6 ms, where gain_track passes part of ina_out's own settling to out, doc/notes/settle.md). These times, and the rest levels they are measured against, come from netlists without the floating n-wells' junctions to the substrate. With them, out rests higher than vref06 when hot and settles more slowly after S_G opens. The unmet rows and every part not built yet are listed in signoff/pending, which CI prints.

The drawn INA core (doc/notes/layout.md) holds the anti-series lead pairs and S_L in its isolated p-well and passes DRC, LVS and extraction in `signoff run signoff/ina.toml` (SIGNOFF PASS): 60,294 um2, 404.1 um by 149.2 um, 4,772 fF of extracted wiring, and a differential follower-loop margin of 84.3 to 87.5 degrees at the five corners on the extracted netlist.

The records doc/records/corners.md, recovery.md and mismatch.md were made before the settle and servo circuits, with one lead element per lead, and are not rerun on this tree (signoff/pending). Their input range (about +/-18 mV at tt in band low) and their recovery times through the pseudo-resistors describe that earlier circuit; the band-high range and the settle rows above describe this one.

The datasheet (doc/datasheet.md, `make datasheet`) gathers these figures with their plots, the records and the changes from the original design. `make record` drives the behavioural model with a 4 s seeded train of compound action potentials (96 of about 10 uV, 8 near 1 mV) and its input noise: 78 of the small and all 8 large events were found with no false detection, at an SNR of 15.0 dB and 53.1 dB (doc/records/record.md, model at tt in band low, before the servo); it was not rerun in band high.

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
