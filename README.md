# kapcuffamp

kapcuffamp is a 60 dB recording channel for nerve cuff electrodes on SKY130 (sky130A, 1.8 V devices). It passes 250 Hz to 10 kHz, works from 1.6 V to 2.0 V and from -20 C to 85 C, and has no trim. MOS-bipolar pseudo-resistors bias both leads at 0.5 V. A DC-coupled current-mode instrumentation amplifier (INA, -20 V/V) forces the difference between the two leads across R_G with one two-stage Miller OTA per lead and subtracts the two OTA currents into R_F through cascoded mirrors, so its common-mode rejection rests on matched mirrors rather than matched resistors. A capacitive-feedback gain stage (-50 V/V) blocks the INA offset and sets both band corners, and a unity-gain buffer drives 5 pF at 0.6 V. A constant-gm bias with start-up feeds every block and makes the 0.5 V lead level and the 0.6 V reference.

The INA carries the current-mode instrumentation amplifier of Wang Yufeng et al., "A Single-Chip and Low Power CMOS Amplifier for Neural Signal Detection", Chinese Journal of Semiconductors 27(8), 2006, section 3, from 0.6 um and 2.5 V to the kit's 1.8 V devices.

```
            vcm05                                   vref06 ----------+-------------+
              |                                       |              |             |
 inp --1k--100n--+-[lead_bias]-- ota_p -- x_p --+     R_F            |        gain_ota (+)
                                                R_G   |              |             |
 inn --1k--100n--+-[lead_bias]-- ota_n -- x_n --+  ina_mirror -- ina_out --C_in-- sum --(-) gain_ota -- gain_out -- buffer -- out (5 pF)
   (electrode networks in the benches)                                  +----C_f, fb_pseudo-------+
 bias: constant-gm core, start-up, vcm05, vref06 through ref_ota, ib_ina 2 uA, ib_gain 1 uA, ib_buf 1 uA
```

## Ports

| Port | Direction | Level |
|---|---|---|
| inp, inn | in | leads through the electrode, biased at vcm05 (0.50 V at tt) |
| out | out | vref06 (0.60 V at tt, about +1 mV/K) with +/-0.25 V of swing into 5 pF |
| vdd | supply | 1.6 V to 2.0 V |
| vss | ground | |

## Results

Last run: `make test` on this tree, which ran `signoff run signoff/kapcuffamp.toml` (SIGNOFF OPEN, 46 s on 8 cores). Every figure comes from the schematic, with junction areas and estimated wire loads. No block is drawn yet. CMRR is the worst of 30 fixed-seed mismatch samples at tt.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Midband gain at 1 kHz (dB) | 59 to 61 at tt, 58 to 62 | 59.62 | 59.56 | 59.66 |
| Transient gain, 0.5 mVpp at 1 kHz (dB) | 59 to 61 at tt, 58 to 62 | 59.62 | 59.56 | 59.66 |
| High-pass corner (Hz) | at most 250 | 0.0064 | 0.00033 | 2.79 |
| Low-pass corner (kHz) | at least 10 | 14.9 | 11.3 | 19.9 |
| Input-referred noise, 100 Hz to 10 kHz (uVrms) | at most 6 (stretch 4) | 4.11 | | |
| CMRR at 1 kHz, worst of 30 samples (dB) | at least 58 (stretch 66) | 81.0 | | |
| PSRR at 1 kHz (dB) | at least 50 | 91.3 | 88.8 | 93.2 |
| THD at 0.5 Vpp out (%) | at most 1 | 0.012 | 0.013 | 0.034 |
| Supply current at 1.8 V (uA) | at most 180 | 70.2 | | |
| Phase margin, INA (deg) | at least 55 | 76.6 | 78.2 | 72.4 |
| Phase margin, gain stage (deg) | at least 55 | 91.1 | 91.1 | 91.0 |
| Phase margin, buffer with 5 pF (deg) | at least 55 | 83.3 | 84.9 | 81.0 |
| Phase margin, vref06 follower (deg) | at least 55 | 78.1 | 80.7 | 74.4 |
| Bias start from a 10 us ramp (us) | at most 50 | 9.7 | 10.9 | 8.5 |
| f_hp shift at ten times lower gmin (%) | at most 2 | 5.4 | not measured | 0.07 |
| Model gain against transistors (dB) | at most 0.5 | not built | | |

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.6 V, -20 C, high R and C) and fast_hot (ff, 2.0 V, 85 C, low R and C). The CMRR stretch row is met and the noise stretch row is missed (4.11 against 4). The unmet rows and every part not built yet are listed in signoff/pending, which CI prints.

## Building and testing

The project needs ngspice, xschem, the sky130A kit under PDK_ROOT (default /opt/pdk), Python 3 with numpy, scipy and pytest, and `signoff`, the project's sign-off command. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

    make typ     # netlists, then the transient bench at tt
    make test    # pytest on the measurement code, then signoff run on every configuration in signoff/

`make blocks` runs the block benches at tt. `make crossings` runs the channel benches and a saturation-margin bench at the three corners and at six crossings of process, supply, temperature and passives (benches/corners/crossings.toml), and rewrites doc/records/corners.md. It fails when any figure misses its row or is missing.

`make recovery` runs the power-up, electrode-step, DC input range and lead_bias benches of benches/recovery/ at tt, slow_cold and fast_hot and writes doc/records/recovery.md. `make mismatch` runs 300 fixed-seed samples of the cmrr bench at tt and 30 samples each of tran and thd at slow_cold and fast_hot, and writes doc/records/mismatch.md. Neither is part of the sign-off.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols |
| spice/ | hand-written levels: bias, ina, gain_stage, buffer and the top kapcuffamp, each with its _open variant |
| benches/ | channel benches (ac, noise, tran, thd, cmrr, psrr, stab, startup), their shared fixture, block benches, the crossings configuration with the saturation-margin bench (benches/corners/), and the recovery benches with their own configuration (benches/recovery/) |
| measure/ | measurement code that reads ngspice raw files (python3 -m measure.post BENCH, python3 -m measure.recovery BENCH) and writes the recovery and mismatch records (measure/records.py) |
| signoff/ | sign-off configurations (the channel, and the drawn INA core alone), the copy of the locked limits, and the pending list |
| tests/ | pytest cases, their inputs in tests/cases/, and planted faults in tests/faults/ |
| layout/ | the Magic Tcl script that draws the INA core, ina_open |
| tools/ | tools/corners.py runs the benches at the corners and crossings and writes their record; tools/layout_png.py renders the layout image |
| doc/ | design review table, design notes, generated records (doc/records/) and images |
