Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it and reported faults with a failing case each. A second review of the plan added three cases (S1 to S3). A review of the modes and the drawing plan added E1 to E6, of which E1, E2, E4 and E5 are listed here, and E3 and E6 come with the ECG mode and the drawn blocks. The table gives each case, its severity, the fix, and the test or run that covers it with its present result. Results name the run that produced them. Those of the sign-off run on 3bea6f0 simulate the core from its extracted layout and every other block from its schematic; earlier runs are schematic only.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R1
     - The replica's own offset is integrated as signal: 0.9 to 1.5 mV against a 10 mV step, so a +1 sigma sample calibrated to 9.23 kHz.
     - serious
     - The replica is six unit pairs and is chopped at cycle 32: the step is reversed and the outputs are swapped onto the opposite C_cal halves.
     - corner_calibrated with four mismatch samples at each corner (signoff run), and review run R1 (make review-r1), which forces 1 mV into one replica pair device and must move the corner by less than 0.3 %. Review run R1 (doc/records/r1.md): code 14 with and without the offset, so the corner did not move (9686.8 Hz at tt).
   * - R2
     - The search truncates, so the error runs from 0 to +1 LSB (+2.9 % at code 0) and the worst-case sum reached 6.4 %.
     - serious
     - The reference is lowered by half a code-0 step, so the truncation is centred. The trim range is 0.69 to 1.29 R_nom from the tables (code 16 = 2.33 MOhm at tt).
     - The bench reference is 236.4 mV for a 10 mV step (calibrate). The cocotb bench (logic_tb, row logic_bench) has a test on each side of every bit boundary at both ends of the range, with the target 0.05 % from the boundary code's gm, and all 25 tests pass (sign-off run on 9c03d0e). The model bench writes the final error against the target over the whole trim range (quantization.csv in its run folder): -1.33 to +1.51 % at tt, -1.11 to +1.73 % at slow and -1.62 to +1.26 % at fast (model, sign-off run on 9c03d0e), against the budget's quantization line of +-1.3 %. The error includes each corner's own systematic offset, which moves the windows by a few tenths of a percent.
   * - R3
     - C_cal's node did not match C2's node: comparator inputs add 60 to 170 fF, so tt calibrated about 4 % high.
     - serious
     - C_cal is the same six-cell cap_cmim structure as C2, the comparator is switched on only in the compare phase, and a 0.2 pF cap_cmim on each C_cal node stands for C2's next-stage load.
     - Bench node_cap, row review_c2_ccal_match (+-0.5 %): +0.01, +0.06 and -0.06 % at tt, slow and fast (sign-off run on 3bea6f0).
   * - R4
     - Calibration could start before the bias settled: at fast with rst_n released at the end of the ramp, bit 4 was cleared and the corner landed near 11.8 kHz.
     - serious
     - rst_n is released at t_ready = 250 us, taken from the slow corner's settling to 0.1 %. The calibrate bench releases rst_n at t_ready at every corner.
     - Bench startup, row review_t_ready (at most 250 us): 89.0, 151.4 and 74.8 us to 0.1 % at tt, slow and fast (sign-off run on 3bea6f0), for the reference, the unit tail and the replica tail.
   * - R5
     - M1 left saturation at fast, 70 C, and DIBL reached V_R, so I_ref rose 20 to 34 % and fast needed codes beyond 31.
     - serious
     - NMOS cascodes on M1 and M2. M1 is closed through its cascode and a level-shifting follower, because a plain diode through the cascode cannot reach 5 UT at fast.
     - Bench core_dc, row review_m1_vds (at least 5 UT): 13.1, 17.7 and 8.5 UT at tt, slow and fast (sign-off run on 3bea6f0). Review run R5 (make review-r5, doc/records/r5.md), the Vittoz pair at -3, 0 and +3 sigma (1.16 mV at 3 sigma from the kit's A_VT): M1 at 8.3 to 8.6 UT at fast, and the calibration finds codes 5 to 7 at slow and 24 to 26 at fast, inside 0 to 31.
   * - R6
     - The replica's CMFB loop had a sixth of a stage's load, giving it 16 to 30 deg.
     - moderate
     - The replica works into 10 pF per side, and lpf_cmfb stays linear over +-150 mV.
     - Row cmfb_replica_phase_margin: 80.9, 84.1 and 79.2 deg at tt, slow and fast (cmfb_loop). The first replica had 59 deg at tt and was changed (design notes).
   * - R7
     - The shared tail gate line was too slow for a 12-cycle settle, so a trial was off by up to 0.5 %.
     - moderate
     - The array diode runs at 8 I_ref, and the trials with the largest code steps get more settle cycles (S2).
     - The calibrate bench prints settle_error_pct, the replica tail at the end of trial 2's settle against its end of integration: -0.86, -1.04 and +1.00 % at tt, slow and fast (calibrate, the figures of the sign-off run on 713f3f6 read again by the present post script). What the trial integrates is the charge error of row review_trial_charge_error (S2).
   * - R8
     - An 8 pF bias line could not start within 200 us at slow from the reset code.
     - moderate
     - Each line's slew C V_SG / I_diode is kept at 100 us or less at slow (51 us for the 7.3 pF array line).
     - Row bias_startup (at most 200 us): 44.6, 26.7 and 47.8 us at tt, slow and fast (startup, sign-off run on 3bea6f0).
   * - R9
     - With M2's body at VSS, n stayed in gm and added +-7 % to the trim range and drift.
     - moderate
     - M1 and M2 are isolated NMOS, each body tied to its own source, so I = n UT ln4 / R.
     - Row review_vr_over_ut_ln4 prints V_R / (UT ln4): 1.325, 1.310 and 1.351 at tt, slow and fast (core_dc, sign-off run on 3bea6f0). The drawn core keeps the isolated wells, and netgen LVS of Magic's extraction matches them (signoff/lpf_bias_core.toml).
   * - R10
     - With damping on v2, gm_int saw 1.41 vin and its HD3 did not cancel, about -50 dBc.
     - moderate
     - Damping moved to v1, the classic Tow-Thomas.
     - Row thd: -61.4, -58.0 and -65.6 dBc at tt, slow and fast (sign-off run on 3bea6f0).
   * - S1
     - The tanh correction had the wrong sign. At 10 mV the pairs deliver about 0.8 % less charge than gm Vstep, so raising the reference made the search balance 1.5 % high.
     - serious
     - The reference is lowered by the compression as well as by half a code-0 step: 241.3 mV x (1 - 0.008 - 0.013) = 236.4 mV for a 10 mV step.
     - Bench balance, row review_balance_point (within 0.6 %): a 10 mV trial at code 16 against two trials at +-0.5 mV, whose discharge rate scaled to 10 mV stands for 6 gm Vstep 64 us / C_node. The trial discharges 0.40, 0.55 and 0.12 % less than that times 1 - 0.74 % at tt, slow and fast (sign-off run on 3bea6f0). The reference stays at 236.4 mV, because the fixes of D1 do not touch the pairs or the trim step.
   * - S2
     - The settling budget counted one 6 us lag, but the replica sees the core's lag and a 10 us tail line in series, so trial 2 could be off by 1.5 %.
     - moderate
     - The array diode runs at 8 I_ref instead of 4, and lpf_cal gives the five trials 4, 22, 16, 12 and 12 settle cycles, because the reset code needs none and the 8 and 4 LSB steps need about 20 us. Calibration takes 398 of the 400 cycles.
     - Row review_trial_charge_error (at most 0.2 %, tt), the charge error of trials 2 and 3 from the tail's settling: 0.15 % at tt (met, sign-off run on 3bea6f0). The calibrate bench prints 0.13 and 0.18 % at slow and fast in the same run.
   * - S3
     - A recalibration by a one-cycle rst_n pulse would start with a cold replica, and the first trial could lose 4.7 % of its charge.
     - moderate
     - lpf_cal holds cal_en asserted during reset, so the replica is powered through any reset. The first fix did not hold (D3).
     - See D3.
   * - D1
     - The calibrated corner sat 3 to 4 % low at every corner. The replica's C_cal difference decayed 3.5 % in a window with no step, stage A lost 4 % of its pair gm into its fold against 1 % elsewhere, and the chop shared the op/on charge onto C_cal.
     - serious
     - Every NMOS cascode of both stages and the replica is driven by a PMOS-input booster, and the replica is chopped at its folding and load nodes instead of its outputs. The C_cal match caps grew to 12.2 um a side. The reference stays at 236.4 mV.
     - Sign-off run on 3bea6f0 (extracted core), at tt, slow and fast: review_replica_decay (within 0.3 %) 0.054, 0.027 and 0.225 %; review_chop_step (within 0.12 mV) -0.002, -0.002 and -0.003 mV (replica_window); review_stage_a_gm and review_stage_b_gm (within 0.5 %) 0.14 and 0.01, 0.14 and 0.01, 0.20 and 0.07 % (fold_gm). Without mismatch the calibrated corner is 10045.9, 10003.8 and 9921.7 Hz (codes 14, 6 and 25), within 10 kHz +-1 %, after the rppd unit was lengthened to 88.7 um to place each corner in its code step (design notes); corner_calibrated is met with 9727 to 10168 Hz over the twelve samples.
   * - D2
     - At the same code the AC corner was 1.0 to 1.5 % above the corner that the calibrate bench read from its step response (tt code 14: 9810 against 9687 Hz).
     - serious
     - The 10 mV step compressed the input pairs, so the large-signal response was slower than the small-signal one. The calibrate bench now steps 2 mV, and AC corners are read from 100 points a decade, because 20 points read a Butterworth corner 0.2 % low.
     - Bench corner_match, row review_step_ac_corner (within 0.3 %), code 01110 with the calibration path off: -0.036, -0.052 and -0.023 % at tt, slow and fast (sign-off run on 3bea6f0).
   * - D3
     - After done the replica is off, and holding cal_en through reset turns it on only at the rst_n pulse. From the long-off rest state trial 1 discharged 11.8 % short at slow, so a part could end up to 13.7 % high.
     - serious
     - The replica stays off after done, because keeping its fold and CMFB biased would cost about 0.44 uW against 0.39 uW of margin under the power row at tt (estimate from the unit currents). A new calibration needs rst_n low for at least 250 us, during which the replica wakes. With the cascode boosters 150 us no longer sufficed (design notes).
     - Bench recalibrate, from the operating point with the replica off and the previous code 0, row review_recalibration_charge_error (within 0.2 %, slow): -0.023 % with 250 us (sign-off run on 3bea6f0). At the crossing of tt transistors with bcs passives at 0 C the same bench gives -0.019 % (code 27, `signoff sim tb/crossings.toml recalibrate --corner tt_bcs_cold`).
   * - D4
     - The power and start-up benches loaded comp with 1 MOhm to VSS, which drew V / 1 MOhm wherever comp powered up high, and was the whole of the idle current at slow and fast.
     - moderate
     - comp is loaded by an sg13g2_inv_1 input, as by its next stage.
     - Bench power at each corner's calibrated code: 1.03, 0.89 and 1.39 uW at tt, slow and fast (codes 14, 6 and 25, signoff sim on 3bea6f0); the supply_power row is stated at tt (0.99 uW at code 10000, sign-off run on 3bea6f0).
   * - D5
     - With cal_en low the replica's sinks leaked and its loads carried about 19 nA a side at fast, 70 C.
     - minor
     - A PMOS parks the replica's load gate line pb at VDD while its en port is low, which also turns off its cascode boosters. The sinks' leakage at V_GS = 0 is left, because a pull-down on ib_rep would leak about 1 nA itself at fast (tables).
     - Bench power at fast, code 25, before the boosters: 1.31 uW before the change and 1.26 uW after (development runs, schematic).
   * - D6
     - No document named the calibration inputs' source impedance; 1 MOhm gave code 31, 7.41 kHz at tt.
     - moderate
     - Datasheet limits: 1 kOhm on cal_refp/n, 10 kOhm on cal_stepp/n.
     - Benches drive these values; 1 MOhm: calibrate, development run on eb73363.
   * - E1
     - After a power-down the core would not restart at slow. Its start-up sense node w sits at VDD while the core runs, and in pd its only pull-down is pA of leakage into the sense capacitor, so on release the injectors see V_SG of 0 or less.
     - serious
     - lpf_bias_core takes pd. In pd an NMOS discharges w and a series switch opens each injector, the mirror and cascode gates are pulled to VDD and series switches open the NMOS legs below them. The core was redrawn and signed off again in its own configuration.
     - Benches pd_wake (100 us pd) and pd_wake_long (rest state with w preset at VDD), rows pd_wake_settle and pd_wake_long_settle (at most 200 us to 10 %) and pd_wake_ready and pd_wake_long_ready (0.1 % before ready, 250 us): 48.7 / 21.7 / 60.5 us and 87.3 / 187.9 / 81.6 us after the short pd, 49.8 / 24.0 / 60.5 us and 88.3 / 186.2 / 81.7 us after the long one, at tt, slow and fast (extracted core, `.ci/run` on b6d7fb8). The planted fault w_discharge_missing leaves the discharge switch out of the netlist and the layout, and the core then stays off at slow. Row pd_supply_current (at most 10 nA): 2.4, 0.5 and 41.6 nA at tt, slow and fast on b6d7fb8, and 0.67, 0.26 and 9.47 nA (`make test` on 96d023a) after the stages' and lpf_cmfb's bias legs got series switches and a header and the replica's inverters became own devices. The drawn core passes DRC, LVS (158 devices, 9 ports) and core_startup.
   * - E2
     - The NMOS side of the folds and of lpf_cmfb cannot carry divided currents: at a tenth of today's currents the CMFB ctl diode and the CM fingers would carry about their own V_GS = 0 current at ff, 70 C.
     - serious
     - Every NMOS that carries a divided current must carry at least five times its own V_GS = 0 current at ff, 70 C, so the folds' and lpf_cmfb's NMOS devices are resized before the ECG mode is added.
     - Bench fold_rule runs both folds, their lpf_cmfb and the replica's fold at a tenth of their bias and compares every NMOS string with a copy of itself at V_GS = 0. Stretch row review_fold_leakage_ratio (at least 5, fast): 0.21, set by the NMOS cascodes, with the ctl diode and the CM fingers at 1.0 (`.ci/run` on b6d7fb8). Three resizes were made and taken back (design notes). The first two, strings of short fingers, met the rule for every string but the cascodes and lowered the noise to 95.0 / 91.0 / 100.2 and 94.0 / 89.7 / 99.6 uVrms, but left two or three of ten slow mismatch samples of ac_response without an operating point. The third also put the cascodes inside the rule, with 1u x 32u booster pairs for their room and a defined off state for the gated replica and lpf_cmfb, and met it with 5.7 or more for every string, with every ac_response sample converged and 9.44 nA in pd at fast, but at slow the unit tail settled to 0.1 % only at 371.9 us, because stage A's folding nodes sat above the booster pair's input range through start-up, balance read -21.9 % and THD gave no figure. Open after three attempts, listed in signoff/pending.
   * - E4
     - A ready count taken from the 10 kHz wake alone would be too short for the slower ECG mode.
     - moderate
     - ready falls at pd and at rst_n and rises a fixed count after pd falls. The count is 250 clock cycles, the slow wake of the 10 kHz mode (188 us to 0.1 %) with margin. The ECG mode sets the count again when it is added.
     - cocotb tests test_power_down_after_done, test_power_down_mid_search and test_reset_during_power_down (logic_tb, 28 of 28 pass): ready rises exactly 250 cycles after pd falls, a search cut by pd starts again from 10000 after the count, and the code is kept through pd. Rows pd_wake_ready and pd_wake_long_ready above.
   * - E5
     - The CI budget did not add up: lpf.toml alone took 37 minutes, and every drawn block and mode adds to it.
     - moderate
     - The calibrate bench reads its corner by AC at the code that the search found, in the same ngspice run, and ends 8.5 us after done. Its clock starts 20 cycles before rst_n is released, and it and recalibrate solve with KLU and step up to 1 us. Step caps that no longer served were lifted, and each bench saves only the nodes it reads. The core's configuration runs beside lpf.toml.
     - `.ci/run` on a clean clone of f1366cc with an empty HOME: 2430 s (40.5 min) on the 8 cores of the machine at hand (spec runs of lpf.toml 1800 s, its faults 617 s), after the model bench's sweeps were split into decks of their own; open, listed in signoff/pending. On b6d7fb8, before the pd leakage cut and on an earlier machine: 1375 s (22.9 min) wall on 8 cores (spec runs of lpf.toml 1010 s, its faults 355 s, each calibrate run 213 to 303 s), against 41.6 min on d3c5cb1 (spec runs 2235 s, faults 237 s, about 455 s a calibrate run). The AC read gives 10050.2, 10009.7 and 9924.4 Hz at tt, slow and fast against 10045.9, 10003.8 and 9921.7 Hz from the step (codes 14, 6 and 25), within 0.007 % of the step-to-AC difference of review_step_ac_corner.
