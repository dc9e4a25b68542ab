# INA core layout

layout/ina_open.tcl draws ina_open, the INA without the ties of its two follower loops: lead_bias, ina_cascodes, both ina_ota, ina_mirror and ina_res. `make core` runs it in Magic and writes build/layout/ina_open.gds. `make layout` also renders doc/images/ina_layout.png with KLayout's Python module (tools/layout_png.py) and extracts the cell through signoff. signoff/ina.toml runs DRC, LVS against build/netlist/ina_open.spice (the xschem netlists of the five leaves and the ina_open level of spice/ina.spice), capacitance extraction, and the differential loop margin pm_ina_dm of the extracted ina_open at the five corners of the channel's sign-off.

## How the script draws

Every device is a kit cell made by the kit's own generator (magic::gencell_makecell of sky130_fd_pr), once for each parameter set, and placed by the lower-left corner of its diffusion, poly resistor or MIM layer. The script has no router. Each row of devices gets met2 tracks for its source, drain and gate nets, each contact rises to its track on met1, and vertical met3 straps at fixed x join the tracks of one net from row to row and land on the pin tracks that run under the whole cell. The two Miller columns are joined on met4. Sixteen pin tracks run under the cell: vss, vdd, ib, vcasn, vcasp, lead_p, x_p, fb_p, copy_p, vref06, vcm05, fb_n, ina_out, x_n, lead_n and settle_hi, each with a met2 label at its left end. Thirteen of them are the ports of ina_open, which LVS matches; vcasn, vcasp and copy_p are inner nets of ina_open that share the tracks because they run across the cell. x_p, fb_p, x_n and fb_n are pins, so the stab bench opens both follower loops in the extracted netlist; spice/ina.spice keeps ina as the wrapper that ties them.

Placement, left to right: ota_p with its Miller column, the centre column (cascode bias, R_G with R_F, lead_bias, and above them the subtraction mirror), then ota_n with its Miller column.

## Matching

| Devices | Arrangement |
|---|---|
| Input pair M1, M2 of each OTA (pfet_01v8_lvt, 20 fingers of 10/4 each) | two rows, ABABABABAB over BABABABABA, a dummy device on vdd at each end of each row |
| First-stage loads M3, M4 (nfet_01v8_lvt, 4 fingers of 15/20) | a cross-coupled quad, M3 M4 over M4 M3, a dummy on vss at each end of each row |
| Driver MD and copy MC (nfet_01v8, 4 fingers of 7.5/8) | ABBA, sharing their source, a dummy finger on vss at each end |
| Tail MT and I_B source MB of each OTA (pfet_01v8_lvt 6/4) | one row TTTTTBB with a dummy finger on vdd at each end |
| Subtraction mirror MM1, MM2 (pfet_01v8_lvt, 4 fingers of 3/8) | two rows, AB over BA, dummy fingers on vdd at each end |
| Mirror cascodes MM3, MM4 (pfet_01v8_lvt, 12 fingers of 6/1) | ABBAABBAABBA, a dummy device on vdd at each end |
| R3, R4 (load degeneration) and RZ (nulling) of each OTA | one res_high_po_1p41 unit of L = 20.5 um; R3 and R4 interdigitated in one row, RZ beside them, a dummy unit shorted to vss at each end of each group |
| R_G and R_F | the same unit; R_G in the middle, five R_F units on each side, a dummy unit at each end |
| Miller capacitors CC1 to CC4 of each OTA | a column of four cap_mim_m3_1 units of 27.5 um a side |
| Lead elements MLP1, MLP2 and MLN1, MLN2 (pfet_01v8, 0.42/1) | one two-finger unit a lead, each in its own n-well, the second well a shifted copy of the first with its straps at the same place |
| Lead switches MSP, MSN (nfet_01v8, 4/0.5) | one two-finger row sharing vcm05 as source, in one isolated p-well |

Each OTA sits on its own p-tap ring, with an n-well ring on vdd around its p devices. The mirror has an n-well ring on vdd and a p-tap ring of its own, inside the p-tap ring of the centre column. Each anti-series pair of lead_bias sits in a floating n-well on its middle node (mid_p, mid_n), tied by its own n-tap ring. The two switches S_L sit above them in a p-well on vcm05 that a deep n-well isolates from the substrate. The deep n-well reaches the centre line of an n-tap ring on vdd, whose n-well is only a frame from 0.6 um outside to 1.1 um inside the deep n-well edge (nwell.5a and the 1.03 um enclosure), and a p-tap ring on vcm05 runs inside it. The deep n-well keeps 4.5 um from every other n-well (nwell.7), so the mirror sits higher than before, inside the height that the OTAs already set. A tap bar under every row of devices keeps each diffusion within the latch-up distance.

## Figures

From `make core` and `signoff run signoff/ina.toml -j 2` on this tree, which ended SIGNOFF PASS (extracted layout; the ina_stab bench on the extracted ina_open, settle_hi held at 0 V). The run was repeated after vcasp's diode MP0 was widened from 1.2 to 1.6 um (INA note, section Headroom). Only pm_ina_dm moved, by at most 0.37 degrees, and the ina_stab operating point falls back to a transient at tt and slow_cold with either width.

| Figure | Value |
|---|---|
| Area (bounding box) | 60,294 um2, 404.1 um by 149.2 um |
| DRC, LVS, extraction | DRC no violation (KLayout deck and Magic's rules; density and antenna rules not run), LVS 102 devices and 13 ports match, extraction 4,772 fF of wiring and no resistors |
| Wiring capacitance, all nets | 4,772 fF |
| pm_ina_dm, differential follower loop (deg) | 84.57 at tt, 86.61 at slow_cold, 84.32 at fast_hot, 84.72 at ss_85c_1v6, 87.49 at ff_85c_1v6_rc_high, against the row's 55 |

Extracted wiring capacitance on the nets of the signal path, summed from the extracted netlist of that run: x_p 375 fF and x_n 376 fF, the Miller nulling nodes xota_*_z 358 fF, the load diodes xota_*_d2 244 fF, ib 227 fF, the first-stage outputs xota_*_o1 203 fF, vcasp 195 fF, lead_p 177 fF and lead_n 153 fF, fb_p and fb_n 135 fF, vcasn 123 fF, copy_p 121 fF, ina_out 76 fF, vcm05 67 fF, the middle nodes xlead_mid_p and xlead_mid_n 21 fF each (mostly their n-wells to the substrate) and settle_hi 12 fF. Each is the total of the extracted capacitors on that net, to ground and to the other nets. The schematic carried an estimate of 30 fF on each of these nets before the drawing, which is two to twelve times too small. Of the 31.6 fF between vcm05 and vdd, about 26.6 fF is the bottom of the isolated p-well over the deep n-well. The INA's estimated wire loads are removed from the schematics; the 30 fF estimates on the leads and ina_out now stand in kapcuffamp_open for the wiring between blocks, which is not drawn.

The channel simulates the extracted ina_open in place of its six children in every row of signoff/kapcuffamp.toml. The channel's common-mode margin of the INA is the one that moved most: pm_ina fell from 72.4 degrees at fast_hot on the schematic with estimated wire loads (the sign-off run before the drawing) to 62.78 degrees on the extracted core (`make crossings`, doc/records/corners.md), against the row's 55.

## Planted fault

tests/faults/mirror_dummy_on_output.patch is a deliberate test bug in the layout script: the dummy at the right end of the mirror's cascode row has its outer contact on ina_out instead of vdd. It is a slip that a designer could make when typing the dummy's nets, and it hangs an off device on the INA output that the schematic does not have. signoff/ina.toml lists it with `fails = "lvs"`; signoff's faults check reported it caught by lvs in that run: 20 pfet_01v8_lvt in the layout against 19 in the schematic, and port ina_out with one pfet_01v8_lvt source/drain more in the layout.

## Failures met

- Before the drawing, the schematic carried an estimated 30 fF of wiring on each INA net. The extraction gives 74 fF to 376 fF on the signal nets, two to twelve times more. The channel's common-mode margin of the INA at fast_hot fell from 72.4 to 62.78 degrees with the extraction; every row still holds.
- With the extracted core, the channel's stab bench found no operating point at the crossing ff_m20c_2v0 (gmin and source stepping failed). A .nodeset of sum, ota_inn and out near their levels in benches/stab.sp lets it converge; at the five sign-off corners the margins are the same with and without it (doc/notes/channel.md).
- The lead_bias sweep of make recovery named lead_bias, which stopped being a cell of the sign-off when the core was drawn, so its deck had no definition of it. The deck now includes the element's schematic netlist, and tools/corners.py reads the schematic of each drawn cell for the saturation-margin bench.
- The DRC and LVS errors met while the script was first written were not recorded, so they are not listed here.
- With the isolated p-well drawn, LVS failed on the p-well to deep n-well junction (diode_pw2nd_05v5: 0 in the layout, 1 in the schematic). Magic's sky130A extraction makes no device of that junction. It gives the p-well (216.7 um2, 62.95 um of edge) a node of its own and about 0.12 fF/um2 of capacitance to the deep n-well, so the extracted netlist carries 26.6 fF from vcm05 to vdd and no leakage. DPW was taken out of lead_bias, so the schematic and the layout hold the same devices.

## Not run

No Monte Carlo run was made on the extracted netlist apart from the cmrr, tran and thd samples of make mismatch, which run the channel with the extracted core. The extraction is capacitance only (parasitics = "c"), so the resistance of the long met2 and met3 straps is not in any figure. The wiring between the blocks is not drawn, and its loads stay estimates. The junctions of the wells appear in the extracted netlist only as capacitance: the leakage of the p-well into the deep n-well on vdd (about 0.5 pA at 27 C with the diode_pw2nd_05v5 model at the drawn area, negligible on the driven vcm05) and of each floating n-well into the substrate (105.7 um2 and 41.3 um of edge each, about 0.7 fA at 27 C with the kit's diode_ps2nw parameters, of the order of the lead elements' own current near zero bias) is simulated nowhere.
