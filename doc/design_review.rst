Design review findings
======================

The plan was reviewed before any circuit was designed. The reviewers worked concrete cases by hand and ran no simulation. A second reading of the plan and the specification added two cases (R1 and R2 below). A review of the whole channel on the schematic at the three corners, with runs (six crossings, 300 CMRR samples, the saturation margin of every device), added R3 to R9, and the runs of the second phase added R10 and R11. Runs of the channel with the signal on the leads through the settle sequence added R13, and a reading of the documents against the channel's runs added R14. Each line names the test or run that covers it today. Where nothing covers it yet, the line says so and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Flicker noise of the INA's NMOS drivers and copies reaches the input times gm2 R_G/2. With I_B = 10 uA and R_G = 10 kOhm that factor is 0.8, and the channel reaches about 8.9 uVrms against 6.
     - serious
     - R_G = 5 kOhm, R_F = 50 kOhm, I_B = 4 uA, so the factor is about 0.17. First-stage loads are long. The follower loop gain is kept in the gain budget.
     - The noise bench prints the integrated input-referred share of each device group (share_*_uvrms) beside vn_in_uvrms at tt.
   * - 2
     - A break at the inverting-input gate removes the gate capacitance from the loop node and reads the phase margin high (80 degrees on the bench against 59 in the circuit in a two-pole case).
     - serious
     - Double injection (a voltage run and a current run) at the _open breaks, with the loop closed at DC through the series source.
     - The stab bench at every corner, on kapcuffamp_open, for the INA in differential and in common mode, the gain stage, the buffer and the vref06 buffer. The loop-gain formula has a unit test against a loop with a known return ratio. The planted fault weak_ina_miller, which types the Miller units of both INA OTAs at about a sixth of their area, must fail pm_ina.
   * - 3
     - The start-up figure passes a dead bias, because "within 5 % of final" holds at t = 0 when the core stays at zero.
     - serious
     - The start-up time is the last entry of the core current into +/-5 % of its operating-point value. No value is printed when the current ends under half of that value, and every bench fails when the operating point itself finds the core under half of its design current.
     - The startup bench at every corner. Unit tests of the measure with a waveform that stays at zero and with one that ends low. The planted fault startup_open must fail the startup row.
   * - 4
     - Power-up and overload recovery run through teraohm pseudo-resistors, and the default gmin (1e-12 S across each junction) sets f_hp near 0.4 Hz and hides slow recovery.
     - serious
     - gmin is lowered to 1e-15 in the project's spice options. Power-up and electrode-step recovery belong to make corners.
     - The ac bench repeats its sweep at gmin = 1e-16 and prints the shift of f_hp, held to 2 % by the project row f_hp_gmin. make corners runs make recovery, which simulates power-up from 0 V and 5 mV and 50 mV electrode steps on transistors at tt, slow_cold and fast_hot for 200 s, sweeps lead_bias at three gmin values, and states the longer recoveries from that sweep and f_hp in doc/records/recovery.md. No row judges them. The same tails run through the behavioural model, whose leads carry a pseudo-resistor fitted to the lead_bias sweep, for up to a century on a scaled time axis (the tails section of doc/records/recovery.md).
   * - 5
     - vref06 carries the whole INA output current. A reference of 300 kOhm source impedance costs 0.5 dB of gain, and the INA offset current moves vref06.
     - moderate
     - vref06 is driven by a follower (ref_ota) with 10 kOhm or less up to 10 kHz and 5 uA either way.
     - The ac bench prints v(vref06)/v(out) at 1 kHz (vref06_to_out_db). Every bench prints the DC level of vref06.
   * - 6
     - vcasn and vcasp had no source, so the operating point is singular or the cascodes are off.
     - moderate
     - ina_cascodes makes both from ib_ina inside the INA.
     - Every bench prints vcasn_v and vcasp_v from its operating point.
   * - 7
     - The buffer's lvt pair cannot take the top of the swing at ss, -20 C, 1.6 V with a flat 0.6 V output level, so the tail collapses at the peak and THD fails.
     - moderate
     - vref06 rises about 1 mV/K. The buffer pair is sized for V_SG of 0.65 V or less at ss, -20 C.
     - The thd bench at every corner prints the least V_SD of the buffer's tail over the output swing (buffer_tail_vsd_min_v). ss, 85 C, 1.6 V is a sign-off corner (ss_85c_1v6), so the thd row and buffer_tail_vsd_min_v are run there in every signoff run, and make crossings runs five more crossings.
   * - R1
     - Once the INA is drawn, pm_ina would be judged on ina_open, which stays a schematic because the drawn ina ties x_p and x_n to the inverting inputs in metal. The extracted wiring on the first-stage outputs and on x_p and x_n would then be missing from the margin.
     - serious
     - Draw, check and extract ina_open itself with x_p, fb_p, x_n and fb_n as pins, keep ina as the wrapper that ties them, and run stab on the extracted ina_open.
     - layout/ina_open.tcl draws ina_open with the four loop nodes as pins. signoff/ina.toml runs the stab bench's INA loops (ina_stab) on the extracted ina_open at the five corners (row pm_ina_dm), and signoff/kapcuffamp.toml runs the channel's stab bench with the extracted ina_open in place of its children (rows pm_ina).
   * - R2
     - The vref06 buffer is a feedback amplifier whose loop was closed inside the bias leaf with no break, so its margin was never measured while it carries the whole INA output current.
     - moderate
     - The buffer is its own leaf (ref_ota). The bias level has a bias_open variant that brings out its inverting input (ref_inn), and bias is the wrapper that ties it to vref06. vcm05 is a passive level with no loop.
     - The stab bench measures it with its real load (R_F, the gain stage input and wiring) and the project row pm_ref holds it to 55 degrees at every corner.
   * - R3
     - Mismatch moves the INA output by about +/-50 mV (0.551 to 0.645 V over 300 samples at tt), while the n copy's cascode on ina_out kept 98 mV of V_DS - V_DSAT at tt and 55 mV at fast_hot, and the output side of the subtraction mirror 40 mV at fast_hot. An unlucky sample puts a signal-path device out of saturation.
     - serious
     - Mirror devices 12/8 in strong inversion, mirror cascodes 72/1, vcasp's diode 1.2/6, tail cascode 30/1 and vcasn's diode 0.42/7, which lowers the copy drain to about 0.3 V (doc/notes/ina.md).
     - The project row ina_margin runs the saturation-margin bench (benches/corners/headroom.sp) on the extracted core at the five sign-off corners in every signoff run, with ina_out at its level and moved by +/-50 mV, and holds the least margin of the INA signal path to 50 mV. The tail cascodes had 1.7 mV at ss_85c_1v6; the vcasp diode of 1.6/6 instead of 1.2/6 gives 57.6 mV there, and the reason for the limit of about 57 mV from vcasp alone is in doc/notes/ina.md (Headroom). make crossings adds four more crossings but was not rerun on this circuit.
   * - R4
     - The midband gain was 59.62 dB at tt, 0.62 dB from the lower limit and 1.38 dB from the upper one.
     - moderate
     - C_in of 53 units instead of 50 centres the gain near 60.0 dB at tt.
     - The rows gain_typ and main_typ at tt and gain_corners and main_corners at every corner, in every signoff run.
   * - R5
     - gmin still set f_hp at tt (5.4 % shift for ten times lower gmin), and no run showed how long power-up or an electrode step takes to recover through the pseudo-resistors.
     - serious
     - A lower gmin and five more conductive fb_pseudo stacks were run (doc/notes/gmin.md); none meets the row at slow_cold and keeps f_hp under 200 Hz at fast_hot. The recovery benches measure what the present stack costs.
     - The project row f_hp_gmin in every signoff run (unmet, in signoff/pending), and make recovery (row 4).
   * - R6
     - Input-referred noise was 4.11 uVrms at tt against the stretch row's 4, with 70 of 180 uA spent and 3.13 uVrms from the INA input pairs.
     - minor
     - INA tails from 6 to 10 uA a side and the load degeneration rebuilt from R_G units (doc/notes/ina.md).
     - The rows noise and noise_stretch at tt and the project row noise_corners at every corner, from the noise bench, which also prints the share of each device group.
   * - R7
     - .ci/run stopped where python3 is the distribution's own: pip refused to install with externally-managed-environment (PEP 668).
     - moderate
     - .ci/run installs python3-venv from apt and installs requirements.txt into a virtual environment under build/.
     - .ci/run itself, run on a clean clone with PATH=/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin and an empty HOME. No test in CI runs it under a second python3.
   * - R8
     - The INA, gain stage and buffer schematics were typed out by a general schematic writer, although they are not regular arrays, so the schematics were not the sources.
     - moderate
     - The writer is removed, and the leaf .sch files are the sources, edited as schematics. The planted fault weak_ina_miller patches cells/ina_ota.sch.
     - make netlists runs xschem on the committed schematics in every CI run, and the planted fault weak_ina_miller is built from the patched schematic.
   * - R9
     - Row 2 named a planted fault weak_gain_miller that must fail pm_gain; the planted fault is weak_ina_miller, and it fails pm_ina.
     - minor
     - Row 2 corrected.
     - The fault run of signoff/kapcuffamp.toml.
   * - R10
     - With the anti-series lead pairs in the drawn core, or with the servo in the channel, the operating point at slow_cold failed at gmin 1e-15 in every channel bench and fell back to a transient, which left the leads near 0 V and out at a rail, so no row was measured there.
     - serious
     - gmin of 1e-14 in the spice options (doc/notes/gmin.md, with the trials that did not help). The band-low f_hp then reads partly gmin's conductance, which raises it and judges the f_hp row conservatively.
     - Every channel bench at slow_cold in every signoff run; the posts refuse an operating point that fell back to a transient, and the range bench leaves such points out and prints how many it used. The row f_hp_gmin (unmet, in signoff/pending) shows how far gmin sets the band-low corner.
   * - R11
     - After an overload with settle, the inner n-well nodes of fb_pseudo kept charge that leaked into sum after S_G opened, and out drifted 12.5 mV from rest at fast_hot. The trapezoidal rule also rang at the release edge and moved the same figure by tens of millivolts with the time step.
     - serious
     - MCA ties the stack's n-well next to sum to out while S_G is closed (doc/notes/settle.md), and the step_settle and powerup benches integrate with Gear.
     - The rows step_settle_low and step_settle_high at every sign-off corner.
   * - 8
     - A switch junction on a lead or on the summing node outleaks the lead elements. An NMOS S_L on the substrate is reversed by 0.5 V and leaks 3.4 fA at 27 C and 1.5 pA at 85 C, against about 1.1 fA and 0.5 pA through the anti-series pair near zero bias, so each lead settles near 0.1 V and every row fails. An NMOS S_G on the substrate does the same to the summing node.
     - serious
     - S_L sits in an isolated p-well with its body on vcm05 and S_G with its dummy in one with its body on vref06, so their junctions on the lead and the summing node are at zero bias. Each p-well's junction to the deep n-well is in the schematic.
     - Every channel bench prints both leads against vcm05 and the summing node against vref06 at its operating point (lead_p_vcm05_mv, lead_n_vcm05_mv, sum_vref06_mv) at every sign-off corner, and the powerup, step_settle and step_free benches print the leads against vcm05 at the end of the run, in both band settings through the band-high rows. S_L and its isolated p-well are drawn in the INA core, which signoff/ina.toml signs off alone.
   * - 9
     - A class A vcm05 follower on a 6 uA budget sources 4.7 uA at slow_cold, so both 100 nF electrode capacitors reach only about 0.24 V when S_L opens 10 ms after power-up, and the leads then return through the lead elements for years.
     - serious
     - vcm_ota has a class AB output that sources at least 25 uA at slow_cold. Its loop is measured with the electrodes on vcm05 through S_L.
     - The rows powerup_low and powerup_high and the row pm_vcm (the worse of idle and with the electrodes on vcm05 through S_L) at every sign-off corner.
   * - 10
     - The settle release spends the 10 mV output window twice. At fast_hot in band high, S_G's release may use 10 mV while the servo, switched back at the same instant, moves ina_out by I_leak/g_m1, which the gain stage turns into about 9 mV at out. A band change without settle moves out by about 0.3 V.
     - serious
     - The window is split 4 mV and 4 mV. S_G opens after a delay made in the control cell, so out rests while the servo finishes. g_m1 is at least 25 nS. The band pin changes only while settle is high, which the datasheet gives as the host's sequence.
     - The rows step_settle_low, step_settle_high, powerup_low, powerup_high and step_free_high at every sign-off corner, and pm_servo for the servo's loop at the band edge and in its fast mode. Whatever of these is unmet stands in signoff/pending with its figure.
   * - 11
     - The integrator's own noise was missing from the budget. e_n1 of a 5 nS integrator reaches the lead difference as e_n1 f_hp/(20 f) and adds 2.3 uVrms at tt and 3.5 to 4.9 uVrms at fast_hot.
     - moderate
     - g_m1 is at least 25 nS with g_m2 near 20 uS and C_int near 50 pF, and the integrator is a line of the noise budget.
     - The noise bench prints the servo's share (share_servo_uvrms), and the rows noise_high and noise_stretch_high judge the channel's input noise in band high at tt.
   * - 12
     - The gain OTA loses its margin while S_G is closed: with C_f shorted the feedback factor is 1 and the right-half-plane zero of the Miller stage leaves about 47 degrees at tt.
     - moderate
     - A nulling resistor in series with the gain OTA's Miller capacitors.
     - The row pm_gain_settle at every sign-off corner, from the stab_modes bench with settle high.
   * - 13
     - S_G's release kept ina_out's value on C_in, signal included: out up to 0.25 V off rest, THD 3.7 % at slow_cold.
     - serious
     - While S_G is closed the gain OTA follows a faded high-pass copy of ina_out.
     - Row thd_release.
   * - 14
     - The documents gave the release delay of an ideal ib, and out's rest level without the floating n-wells' junctions.
     - minor
     - The words now say so.
     - Not covered: no netlist holds those junctions.
