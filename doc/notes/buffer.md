# Output buffer

The buffer is buffer_ota connected as a unity-gain follower. It drives 5 pF at the output level of the gain stage (0.6 V at 27 C, 0.55 V at -20 C, 0.66 V at 85 C) with a swing of +/-0.25 V.

buffer_ota is a two-stage Miller OTA with the same topology as gain_ota. The pfet_01v8_lvt input pair (W/L = 30/1.5 each, 1 uA a side, n-well on the tail) is sized for the top of the swing at ss, -20 C, 1.6 V. There its V_SG is 0.62 V at the positive peak, which leaves 0.19 V across the tail. The nfet_01v8 mirror loads are wide (W/L = 4/2) to keep their V_GS low, so that the pair stays out of triode at the bottom of the swing at ff, 85 C, where the lvt V_SG falls to 0.26 V. The NMOS driver has the loads' current density and carries 14 uA under an lvt source of 14 units, which gives gm2 for the 5 pF load. C_c is 2.7 pF (two 26 um squares) with a nulling resistor of about 6 kOhm (res_high_po, 0.69 um x 13 um), for a unity-gain frequency near 1 MHz. The diode Mbias takes the 1 uA that the bias sinks from `ib`.

## Ports

| Port | buffer | buffer_open |
|---|---|---|
| in | input from the gain stage | same |
| out | output, 5 pF | same |
| vdd, vss | supply | same |
| ib | bias node, the bias sinks 1 uA | same |
| fb | | inverting input of buffer_ota, the loop break |

buffer ties `fb` to `out` around one instance of buffer_open (`xstage`). The channel's kapcuffamp_open instantiates buffer_open itself as `xbuf`, so the OTA nets are under `xbuf.xota` (tail, mirror, first, comp), and the thd bench takes the tail's V_SD as v(vdd) - v(xbuf.xota.tail).

## Results

Block testbench buffer_block (0.5 Vpp at 1 kHz through 1 kOhm around the output level above, 5 pF load, ideal 1 uA sink) and buffer_stab (Tian's double injection at the `out`/`fb` break, 5 pF), schematic with wire loads.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Gain (V/V) | 0.9998 | 0.9999 | 0.9995 |
| DC offset (mV) | 0.04 | 0.06 | 0.03 |
| THD at 0.5 Vpp (%) | 0.007 | 0.005 | 0.039 |
| Pair V_SG at the positive peak (V) | 0.44 | 0.62 | 0.26 |
| Tail V_SD at the positive peak (V) | 0.52 | 0.19 | 0.85 |
| Unity-gain frequency (MHz) | 1.01 | 0.95 | 1.07 |
| Phase margin (deg) | 83.6 | 86.4 | 80.3 |
| Supply current (uA) | 17.9 | 17.6 | 18.2 |

In 30 mismatch samples at tt the offset spans -4.9 to 6.1 mV (sigma 3.0 mV) and THD stays under 0.011 %.

## Design failures

The first pair (W/L = 40/1) with loads of W/L = 2/2 had a V_SG of 0.58 V at ss, -20 C, but at ff, 85 C its V_SG was only 0.23 V against a load V_GS of 0.59 V. At the bottom of the swing the pair's V_SD fell to about 50 mV, so the gain dropped to 0.9955 and THD rose to 0.42 %. The pair was made W/L = 30/1.5 and the loads twice as wide, which moved V_SG at ss, -20 C to 0.62 V and brought THD at ff, 85 C to 0.039 %.
