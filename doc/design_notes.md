# Design notes

Each entry is a design failure met while building the first cut: what failed, its cause and its fix. Figures come from development runs of the schematic unless a sign-off bench is named.

## Bias core and distribution

- M1 diode-connected through a plain NMOS cascode could not keep V_DS1 at 5 UT at fast, because V_GS1 is only about 0.1 V there and V_DS1 stays below V_GS1 in that connection. M1's gate is now driven from the cascode drain through a level-shifting follower of four 0.5u/0.13u fingers (short fingers for their high V_T), which shifts 0.22 V at fast and gives V_DS1 = 8.5 UT (core_dc, fast).
- A single 0.3u/1u follower shifted only 36 mV at fast (V_DS1 = 3 UT). Four series short fingers fixed it.
- Trim steps were uneven at fast, with 0.4 LSB excess at bit changes. Gate tunnelling of each closed switch (0.1 to 0.2 nA at 1.32 V, 70 C) flowed through the resistor below it. The segments moved to the bottom of the chain, largest on top, and the switch width was halved.
- The first start-up at slow reached 10 % only at 458 us. The supply ramp coupled the start-up sense node high and its leakage pull-down needed 350 us to recover. A 216 fF cap_cmim on the sense node fixed it (40, 34 and 38 us to 10 % at tt, slow and fast).
- A slow transient stopped with 'timestep too small' at an internal mirror node. Estimated wire loads of 2 to 5 fF on the core nets removed it.
- NMOS cascodes of 4u/1u ran in triode as diodes at fast, with a 33 mV V_DS mismatch between the distribution diode and its copies. 1u/2u cascodes stay saturated.
- Gated outputs leaked 312 pA (t_rep) and 83 pA (ib) at fast with a cascode and series switch only. Pulling the switch's inner node low and shrinking its gate brought them to 0.95 pA and 2.7 pA.
- The array gate line had tau = 12.9 us with 133 um2 per unit tail. The unit was shortened to 82 um2 (1.6 um fingers), which gives 5.7 to 6.2 us but about 0.4 % tail mismatch per unit against the 0.3 % aim. Both cannot be met with W >= 3 um and the diode at 4 I_ref. This is open.

## Stages and CMFB

- NMOS current per um in weak inversion depends strongly on W (a 1u device carries 0.45 of an 8u one per um at tt), so the first CMFB copied 18 times instead of 8. Every NMOS ratio is now a count of equal fingers.
- A 2u x 4u CMFB output diode leaked about 3 nA per finger at V_GS = 0 at fast, so the control sinks could not be turned down far enough. The diode and the control fingers are now 0.8u x 8u.
- A self-cascode bias held the sink drains at only 3 UT. The cascodes now take their gate from a separate weak diode fed by a PMOS copy, which puts the folding nodes at 0.149, 0.161 and 0.142 V (tt, slow, fast).
- A wide-swing cascoded diode for ib failed at fast, because the sink V_GS (0.08 V) is below the folding node voltage. ib goes into a plain diode, so the sinks run about 10 % high at fast and the output common mode sits 18 mV low there.
- The cascoded leg that feeds the PMOS bias diodes had a zero-current state. A three-finger bleeder of about 2 nA removes it.
- The first PMOS bias had its NMOS leg on the wrong node of the diode stack, so the PMOS cascode diode carried nothing. The leg now feeds pc.
- PMOS loads of 0.7u x 8u had 2 mV of V_SD margin and pushed pc too low at slow. They are now 2u x 8u under stacked diodes.
- Stage A's three pairs shared one folding node with a single cascode unit, so that node carried three sink units and five CM fingers against the cascode gm of one unit. Stage A's short-circuit gm per unit pair came out 4.3 % below the replica's at tt, with stage B 0.1 % above it (fold_gm). Stage A now has three cascode and three load units a side (69 nA), five sink units and seven CM fingers, which put it within 0.06 % (input and feedback pairs) and 0.19 % (damping pair) of the replica at tt. The extra fold current costs 0.11 uW.
- With the cascode gates on nc, each fold lost 3.6 % of its pair gm into the folding node, where the sinks run at V_DS = 0.15 V with a gds/I_D of 0.69 /V, and the NMOS cascode had a gm/gds of only 36 at V_DS = 0.18 V. Every NMOS cascode (both stages and the replica) is now driven by a PMOS-input booster that holds its folding node at nbl. Its gain of about 40 brings each fold's loss to about 0.1 %. Boosting only the replica would have left the stages 3.5 % below it. The boosters add 92 nA in the filter, and supply_power is 1.12 uW at tt (power, limit 1.3 uW).

## Comparator

- The NOR latch after the comparator solves metastable (q = 0.54 V) in an operating point. The development benches set q with an initial condition, and the calibrate bench starts from a supply ramp, so q is decided by the first clk.
- Driving the NOR latch straight from the comparator outputs gave a memory offset of about 0.3 mV, because the latch loading depended on the held state. Two inverters now isolate it.
- With the sample switches closed during evaluation, the tail kick (0.22 V on the gates) went through the switches' on-resistance mismatch and gave several mV of offset. The switches now open while clk is high.
- In a plain StrongARM the NMOS latch pair's offset reached the input almost undivided (5 mV at its gate moved the trip point 5.1 mV). The comparator is now a double-tail type, a dynamic PMOS preamplifier (40u x 2.5u input pair) feeding a weak-tailed latch.
- The first double-tail cut fired its latch as soon as clk rose. A weak latch tail (0.5u/2u) and a 1u/2u preamplifier tail make it fire mid-ramp, which took sigma from 0.86 to 0.60 mV (12 seeds, tt).
- Releasing the preamplifier resets with the same edge that enables its tail let the resets' mismatch count. The resets now have their own inverter and release first.
- A 0.5u/8u preamplifier tail with 16u/2u hold devices decided in 450 ns at tt and never at slow. Both were reduced (74 to 119 ns at 1 mV over the corners).
- An input pair of L = 4u made the offset worse (sigma 1.12 mV), because the slower ramp gave the latch more weight. L is back at 2.5u.
- The 3 sigma offset is still 1.8 mV at tt and 1.6 mV at fast from 8 to 12 seeds, against the 1.5 mV budget. This is open and listed.

## Replica and whole circuit

- A minimum NMOS precharge switch left C_cal 17.7 mV short of the reference at slow, because the replica's step current flows through it and at 0.57 V the NMOS has little overdrive at 1.08 V. It is now a transmission gate (NMOS 2u/0.5u, PMOS 4u/0.5u).

- The replica's CMFB loop had 59 deg of phase margin at tt (cmfb_loop) with all of its fold current on 24 CM control fingers, which put about 3 pF on cmc. Twelve of those fingers became three fixed sink units, and the margin is now 79 to 84 deg over the corners.
- The power bench solved an operating point that failed at slow ('timestep too small') and converged at fast to a state drawing 105 uA. The bench now ramps the supply from zero with uic, as the part powers up, and reads the mean current from 300 to 400 us.
- A vector that ngspice makes with 'let' from a current is written to the raw file as i(name), so the startup post script found no 'iref'. The raw reader now accepts the bare name, i(name) and v(name).
- The calibrated corner lands about 4 % low at every corner (9644, 9605 and 9616 Hz at tt, slow and fast). Two causes are known. The replica's finite output resistance pulls its outputs towards zero during the window, which makes the replica look about 1.7 % faster than it is (its differential voltage decays 3.5 % in 64 us with no step, development run). Stage A also loses about 4 % of its pair gm into its folding node against 1 % for stage B and the replica, which lowers f0 by about 2 %. Both are open: the next step is more output resistance in the replica and stage A (a gain-boosted or longer NMOS cascode), not a change of the reference.
- The calibrate bench showed the replica tail 7 to 8 % away from its final value at the end of trial 2's 12 settle cycles (tt, slow and fast with mismatch). The core's own lag (about 6 us) and the array gate line's lag are in series. The tail array diode now runs at 8 I_ref instead of 4, and lpf_cal gives the trials 4, 22, 16, 12 and 12 settle cycles instead of 12 each, because the reset code needs no settling while the 8 and 4 LSB steps need about 20 us. The charge error of trials 2 and 3 fell to -0.06 and +0.12 % at tt (calibrate), and calibration takes 398 cycles instead of 392.
- The charge-error figure first read the tail current at the very edge of the integration window, where the hold switches kick the replica's common source, and gave nonsense. It now takes the final current as the mean of the window's last 10 us and leaves out 1 us around the chop and the window's end.
- With the 8 I_ref diode the start-up bench stopped with 'timestep too small' at vcm 2 us after the ramp at slow, with gear integration and with a 2 pF cap on vcm alike. Trapezoidal integration ran but showed a slow 0.1 % creep that gear does not. The bench now keeps gear and holds the step at 0.1 us, which gives 142.6 us to 0.1 % at slow, as before the change.
- After a supply ramp the idle supply current is 1.6 uA at slow and 2.3 uA at fast, against 0.67 uA at tt (power bench at all corners, outside the typical-only row). The path is not found yet. A development copy that split the supply per block stopped with 'timestep too small' at the vcm node, so the split was not measured. This is open and listed.
- After the tail array diode went to 8 I_ref, the sign-off run's calibrate rows with mismatch gave 9390 Hz at slow sample 2 and 9399 Hz at fast sample 2, below 9.4 kHz (12 samples from 9390 to 9892 Hz; 9383 Hz at slow sample 2 once the bench started with uic, next entry). The cause is the corner's systematic 3 to 4 % low offset above, on which a mismatch sample's spread lands. The row is listed open until the replica and stage A get more output resistance.
- The calibrate bench's operating point at t = 0, with the supply still at zero, converged only through ngspice's transient fallback at slow. The bench now starts from the supply ramp with uic, as the power, THD and start-up benches do. At tt the corner stayed 9686.8 Hz (code 14); at slow it moved from 9630.4 to 9623.3 Hz (code 6).
- The calibrate post script kept its own copy of lpf_cal's settle cycles to place each trial's window. It now reads the window from the logic's cal_rst, chop and cal_sample lines. Its first edge finder took a line that was already past the level at the start as an edge, so at tt sample 4, where cal_rst rises on the same clock edge as trim2, the window came out empty and the post failed (clean-clone CI run). The finder now counts only a crossing at or after the start, with a pytest case for a line already high there. The settle error, which read one point at the window's edge, landed in the replica's switching kick once the edge moved by the bridge delay (1.16 instead of 1.00 % at fast); it now reads the half period before cal_rst falls.
- The replica's differential output decayed 2.2, 1.7 and 3.7 % over a 64 us window with no step at tt, slow and fast (replica_window, development deck). Its NMOS side gave 4 nS a side, from the cascode's gds times the fold's 3.6 % loss, which made the replica look 1 to 2 % faster than it is. The boosted cascodes (previous section) fixed it. The decay is now 0.05, 0.03 and 0.23 %. The rest at fast comes from leakage on op and on (hold-switch gate tunnelling and PMOS cascode drain junction and gate-drain current, 0.2 nS together). Shrinking the replica's PMOS cascodes from six units to two took fast from 0.31 to 0.23 %, while one unit each gave 0.31 % again.
- The output chopper moved the op/on node capacitance (about 70 fF) between C_cal halves that sit 118 mV apart at the chop, so the chop took 3.1 mV off the C_cal difference at tt with no step (replica_window). The chop now swaps the pair drains, the sinks with their CM fingers, and the loads between the two folding branches, whose nodes sit at the same voltage, while each output stays on its own C_cal half behind a hold switch. The chop step fell to -0.07, -0.06 and -0.08 mV at tt, slow and fast before the boosters, and to -0.002 to -0.004 mV with them.
- The replica_window deck first solved its operating point at slow into a half-started bias (nbl at 0.42 V, iref still rising at 40 us), and the window then showed a 3 % decay that was start-up. The deck now ramps the supply with uic and opens the window at 300 us.
- The smaller replica cascodes and the single hold switch per side took 25 fF off each C_cal node, so C_cal fell 0.24 % below C2 at tt (node_cap). The C_cal match caps went from 11.5 to 12.2 um a side, which gives +0.004, +0.06 and -0.06 % at tt, slow and fast (node_cap). tb/unfolded.inc carries the same caps.
- A first balance bench took the replica's small-signal gm from an AC run. That operating point fails at slow, where the comparator's latch has no solution, so the bench compares the 10 mV trial with two trials at +0.5 and -0.5 mV instead. Half the difference of their discharge rates leaves out the replica's droop on the precharged 236 mV, which is 1 % of a 0.5 mV trial. At tt the AC form gave 236.2 mV of small-signal discharge and the two-trial form 236.3 mV.
- The balance bench shows the 10 mV trial discharging 0.40 % (tt) and 0.55 % (slow) less than the small-signal discharge times 1 - 0.74 %. Part of it is the precharge release, which kicks the C_cal difference by +0.09 mV at tt, and part the chop's changeover. The tanh compression grows as n UT falls, and UT is 9 % lower at 0 C, which fits the larger figure at slow. The bench does not separate the two. The row allows 0.6 %, the budget's compression and chopper residue lines together. The reference stays at 236.4 mV.

## Drawn bias core

The core is drawn by layout/lpf_bias_core.py and checked alone by signoff/lpf_bias_core.toml (KLayout DRC, Magic extraction and netgen LVS, core_startup). The whole circuit simulates its extracted netlist.

- We did not know whether Magic would give an sg13_lv_nmos in an isolated p-well its own body net. A single 4u/8u device in an NWell ring on nBuLay, with a p-tie strapped to its source, extracted with its body on the source net, and with the strap removed the body stayed on the tie's own net and LVS failed as it should. The isolated wells of M1, M2, XMN3 and XMN41..44 are kept. Magic grows its p-well only about 1.1 um around diffusion, so every row in an isolated well carries its own tie strip within 0.6 um.
- That first trial failed KLayout's nmosi.b, because Activ inside the isolated well must sit 1.24 um inside nBuLay. Every Activ in an isolated well is now 0.62 um from the NWell ring, whose nBuLay reaches 0.65 um under it.
- The first extraction of the whole core merged the segment of one unit (XR67) with the right dummy resistor, because the dummy's side line did not reach its heads. With the line joined, LVS matched and both dummies drop out as shorted.
- KLayout then reported pSD.b, EXTB.b, EXTB.c and Sal.b between neighbouring resistors at the 1 um pitch, where each unit's implant and salicide block, copied from the PCell, stopped 0.14 um short of the next. They are now drawn once over the whole array. The 0.3 um wide start-up injectors failed M1.d with bare 0.16 um strips, so narrow strips are widened to 0.22 um and lengthened away from the gate bar. Tracks with a single hook, the capacitor's via stacks and vias at 2.5 nm positions failed M3.d, M4.d, V1.a and V2.a, and were lengthened, enlarged and snapped to the 5 nm grid.
- Dropping the estimated wire loads (XCW1 to XCW12) left core_dc on the schematic at 13.125 / 17.748 / 8.475 UT for M1's V_DS and 1.3260 / 1.3115 / 1.3517 for V_R/(UT ln4) at tt, slow and fast, against 13.125 / 17.748 / 8.477 and 1.3260 / 1.3115 / 1.3519 with them. The extracted core gives 13.126 / 17.748 / 8.477 and 1.3262 / 1.3115 / 1.3521. No other schematic change was needed for the match.
- The whole circuit's startup bench reads I_ref as the current of the core's device XMPC3 by name. The extracted netlist renumbers its devices, so with the drawn core that bench stops with "no writable vector" and gives no bias_startup or review_t_ready figure. The same current flows in lpf_bias_dist's input device XNC0, which keeps its name.

## Corner reading, power-down and recalibration

- The calibrate bench read the corner 1.0 to 1.5 % below the AC corner at the same code (9687 against 9810 Hz at tt, code 14). The cause is the 10 mV input step. It drives the input pairs to x = 10 mV / 2nU_T of about 0.15, where their tanh compression slows the filter's large-signal response. At code 14 with the calibration path off (corner_match, tt) the step read 9687.0 Hz at 10 mV, 9805.4 Hz at 2 mV and 9809.8 Hz at 1 mV, against 9809.6 Hz from AC. The post-done state and the integration tolerance were not the cause: the calibrate bench, 30 us after done, read the same 9687 Hz as the settled bench, and reltol 1e-4 against 1e-3 moved the 2 mV reading by 0.001 %. The calibrate bench now steps 2 mV and reads 9805.5, 9765.6 and 9652.1 Hz at tt, slow and fast (codes 14, 6 and 25), against 9686.8, 9623.3 and 9563 Hz with the 10 mV step.
- An AC sweep of 20 points a decade, read by log-log interpolation, puts the -3 dB point of a Butterworth response 0.2 to 0.28 % low (9790.9 against 9809.6 Hz at tt, code 14). corner_match sweeps 100 points a decade, which reads within 0.01 %.
- corner_match at code 01110 (row review_step_ac_corner, at most 0.3 %): -0.043, -0.052 and -0.021 % at tt, slow and fast. Its operating point converges at slow only with ngspice's default reltol, so the bench runs at that tolerance.
- The idle supply current was 1.6 uA at slow and 2.3 uA at fast against 0.67 uA at tt. The cause was the power bench's own load: comp powers up high at slow and fast, and the 1 MOhm from comp to VSS drew V/1 MOhm. idle.inc and the start-up bench now load comp with an sg13g2_inv_1 input, as the next stage would. At the calibrated codes the power bench gives 0.82 uW at slow (code 6, 0.757 uA at 1.08 V) and 1.31 uW at fast (code 25, 0.991 uA at 1.32 V).
- With cal_en low the replica's loads still carried about 19 nA a side at fast, 70 C. The load gate line pb had sunk to where the load diode carried the leakage of the NMOS bias leg below it. A 0.5u/1u PMOS now parks pb at VDD while the replica's new en port is low, which took fast from 1.31 to 1.26 uW (code 25, 0.952 uA). The planted cal_en fault now ties both enables high, because with the parked loads the distribution's enable alone raised the power only to 1.29 uW at tt.
- A new search from the replica's long-off rest state started with a cold replica. At slow, with the rest state taken 20 ms after a power-up with the replica off and a 5 us rst_n pulse, trial 1 discharged C_cal by 19.8 mV against 191.4 mV in a warm repeat at the same code, -89.7 % (recalibrate, development run). The replica's bias nodes start from the rails, and their wake-up is set by the 21 nA bias currents on the large load and sink gates. We keep the replica off and make the rst_n pulse cover the wake-up, because lpf_cal already asserts cal_en through reset. Keeping the fold and the CMFB biased with only the tail gated would hold the loads' 2 x 126 nA plus about 110 nA in the bias legs and the CMFB, about 0.44 uW at 1.2 V by the unit currents, against 0.39 uW of margin under the 1.3 uW row at tt. Precharging pcg to pc removes only the tail's overshoot and leaves the loads cold.
- The minimum rst_n pulse was first set to 150 us, before the replica got its cascode boosters (next section). From the operating point with the replica off (row review_recalibration_charge_error, at most 0.2 %) trial 1's charge error is +0.002 % at slow with 150 us, +0.003 % with 125 us and -10.1 % with 100 us, and the search ends at code 6 in each. At fast the 150 us pulse gives +0.009 % (code 25). The wake-up therefore ends between 100 and 125 us at slow, and 150 us keeps 25 us in hand. From the 20 ms rest a 100 us pulse left -40.8 %. At the crossing of tt transistors with bcs passives at 0 C, the error is +0.006 % with 150 us, and the search ends at code 26 (scratch configuration) and +0.004 % with 100 us from the 20 ms rest.
- The recalibrate bench solves the rest state as an operating point. With reltol 1e-4 it failed at slow and ngspice fell back to a 10 us transient, which leaves the replica's nodes where the start put them. With the default reltol it converges by gmin stepping, and the post script fails if the log shows the transient fallback.

## After the merge of the boosted stages and the parked replica

- The benches that build the circuit from its blocks (unfolded.inc, balance, fold_gm, replica_window) still instantiated lpf_replica without its new en port, so ngspice stopped on "too few parameters" in the first whole sign-off run after the merge. They now pass en.
- In that run passband_gain missed at mismatch sample 7 at every corner: +0.49, +0.55 and +0.43 dB at tt, slow and fast. The operating point of that sample (tt) has 15.8 mV of differential offset at the output and 4.7 mV at v1, against 4.4 and 3.1 mV for sample 7 of the first cut. The gm_fb pair then sits at x = v2 / 2 n UT of about 0.2, where its gm is down 4 %, and the DC gain gm_in / gm_fb rises by the same amount. Adding devices changes which draw each device gets, so sample 7 is not the same part as before. Stage A's three load units a side became redundant once its cascodes were boosted, so they went back to one unit, with the old sink of three units and five CM fingers. That took fold_gm stage A from 0.19 to 0.13 % (tt), the same sample's output offset to 13.6 mV and its gain error to +0.36 dB, still outside 0.3 dB. The other nine samples at tt lie within -0.03 to +0.12 dB. The row is open and listed.
- The planted cal_en fault made the power bench stop with 'timestep too small' at vcm (tt) while stage A had three load units. With one unit it converges and reads 1.80 uW, so supply_power catches the fault again.
- The first whole run after the merge gave trial 1 a charge error of -51.7 % at slow with the 150 us pulse (recalibrate). The replica's cascode boosters hang on the load gate line pb, which is parked at VDD while the replica is off, so they wake with the loads and the cascode gates settle later. A sweep of the pulse at slow gave -0.023 % at 250 us, -0.023 % at 400 us and +0.002 % at 600 us, each search ending at code 7 (recalibrate, signoff sim with --at t_pulse). The minimum rst_n pulse is now 250 us, as long as t_ready after power-up. 200 us was not run.

## Offset of the stages and the passband gain

- passband_gain missed at mismatch sample 7 (+0.36 / +0.41 / +0.32 dB at tt, slow and fast). An operating point of that sample at tt, with the drain current of every fold device printed, showed where the 13.6 mV output offset comes from. Stage A's two sink groups differed by 3.6 nA (59.8 against 56.2 nA), its loads by 0.3 nA and its CM fingers by 0.06 nA; stage B's sinks differed by 1.5 nA, its loads by 0.9 nA and its CM fingers by 0.3 nA. Stage B's imbalance puts 4.7 mV on v1, which the gm_q pair (sqrt 2 times gm_fb) adds to stage A's own. So the gm_fb pair carried 8.3 nA of imbalance, mostly from the sinks, which run in weak inversion (gm/ID about 29 /V), where a V_T step of sigma 0.56 mV (stage A, 48 um2) or 0.98 mV (stage B, 16 um2) moves the current by 1.6 to 2.8 %.
- The sinks and their bias diodes (XMB1, XMB3, XMS1, XMS2 in both stages) went from 2u x 8u units to 4u x 16u, the same W/L and inversion coefficient (0.10 at 21 nA, gm/ID tables at L = 16 um, which the table generator now sweeps too) at four times the area, so their V_T mismatch halves. The number and order of devices did not change, so each sample keeps its draws. passband_gain at sample 7 went to +0.164, +0.186 and +0.148 dB at tt, slow and fast, and the ten samples a corner lie within -0.034 to +0.186 dB (ac_response, signoff sim, with the core extracted from the layout then built). fold_gm, cmfb_loop, node_cap and startup at tt and slow were unchanged within 0.01 % and 0.1 deg; the noise bench went from 101.6 to 98.0 uVrms at tt, the sinks' flicker noise being lower.
- The CM fingers were left at 0.8u x 8u, because they copy the lpf_cmfb control diode, which the replica shares, and an L of 16 um would shift V_T by 12 mV against that diode.

## Where the calibrated corner lands in its code step

- Without mismatch the calibrated corner was 9963, 9886 and 9870 Hz at tt, slow and fast (codes 15, 7 and 26), so slow and fast sat 1.1 and 1.3 % under 10 kHz. A scratch copy of the calibrate run with the held C_cal difference saved at each compare gave each trial's residue. The last kept code cleared the reference by 1.11 % of the 236.4 mV discharge at tt, 0.12 % at slow and 0.37 % at fast, against code steps of 2.3, 2.5 and 1.4 % in discharge and 2.08, 2.45 and 1.74 % in corner (corner_match at codes 14 and 15 tt, 6 and 7 slow, 25 and 26 fast). So slow and fast had landed near the bottom of their quantization windows. With the corner read against each window, the windows ran from -1.43 to +0.65 % (tt), -1.26 to +1.19 % (slow) and -1.69 to +0.05 % (fast). Fast's window lies about 0.4 % below the others. The replica's residual decay at fast (0.23 % over the window, replica_window), which makes it look faster than it is, accounts for about half of that; the rest is not separated.
- Where a corner lands in its window depends on the unit resistance against the target, not on a systematic error that a circuit fix would remove. The rppd unit was lengthened from 87.7 to 88.7 um (R_lsb and R0 1.14 % higher, kit model: 44.68 against 45.18 kOhm a unit), which moves each corner's target by (36 + code) x 1.14 % of a code: 0.58 code at tt, 0.49 at slow and 0.71 at fast. tt and slow then keep the next lower code, and fast moves from the bottom into the upper half of its window. The calibrate run gives 10045.9 Hz at tt (code 14), 10003.8 Hz at slow (code 6) and 9921.7 Hz at fast (code 25), within 10 kHz +-1 % (signoff sim, with the core extracted from the redrawn layout). This places the three model corners; a part between them lands anywhere in its window, which the budget's quantization line (+-1.3 %) covers. The layout script reads the unit length from netlist/lpf_bias_core.sp, so the two cannot part; LVS compares them as well. DRC, LVS, the own rule check and core_startup passed again on the drawn core.
- The first sign-off run after the larger sinks lost supply_power: the power bench stopped with 'timestep too small' at vcm 33 us into its run at tt, where the development runs had not gone. The bench now holds the step at 0.1 us, as the start-up bench does, and reads 0.99 uW at tt (code 10000); the planted cal_en fault still lifts it to 1.77 uW (development run on a patched copy).

## Crossings

- In the crossings record (`make crossings` on 3bea6f0) every bench ran at every crossing, and every row met except supply_power at ff transistors, bcs passives, 1.08 V and 70 C: 48.98 uW. A development copy of that run with a zero-volt source in each block's supply showed 30.3 uA in lpf_comp and 13.9 uA in the buffer that drives comp from the comparator's q, against 0.45 uA for the filter and 0.57 uA for the distribution. The comparator's output latch (two cross-coupled sg13g2_nor2_1, both inputs low while the comparator is idle) came out of the supply ramp at its balance point and stayed there through the run, so both its gates and the buffer conduct. The latch has no defined power-up state; in a part, noise would tip it in nanoseconds, but the design should not rely on that. The fix, a defined state of the latch while the comparator is idle, changes the comparator and its timing against lpf_cal, and is listed, not built.
- The first `make monte-carlo` ran all 48 calibrate samples and then wrote a record in which every sample had failed, because lpf/records.py looked for folders numbered 1 to 16, while signoff numbers the samples from the seed on (20001 to 20016 with seed 2). The script now finds the sample folders by name, with a pytest case, and `--read-only` writes the record again from the finished runs, which the record says.
- A development run of the crossings after the pd leakage cut found the power bench stopping again with 'timestep too small' at vcm, 3.3 us into its supply ramp at tt transistors, bcs passives and 70 C, with the 0.1 us step cap that had cleared the same stop before. With the ramp starting at 10 mV, as calibrate's does, that crossing reads 1.292 uW, tt 0.990 uW, and the planted cal_en fault 1.765 uW at tt. The crossings record made after that change (`make crossings` on a5cb5d5) then stopped the same way at tt transistors, wcs passives and 0 C, 3.8 us into the ramp, so the start of the ramp only moved the stop. The cause was not traced. supply_power is signed off at tt, where the bench runs, and the row is missing its figure at that crossing in the record.
- In the Monte Carlo record on a3489d3 the AC run of calibrate's slow sample 20006 found its operating point only through the transient fallback, which settled at the bias core's zero current (gain 2e-8), and the post refused it. With one run without a value, signoff left the per-sample rows of corner_calibrated out of values.csv, so that record names no netlist in its last column. Gmin and source stepping had failed on singular matrices at PSP noise nodes. calibrate's AC run now shunts every node with 1e15 Ohm, as the noise bench does, set after its reset because the reset drops an option given before it. The same AC run of that sample with the shunt converged and read about 9667 Hz at code 6 (development run, the transient not repeated), and the tt corner without mismatch moved from 10044.835 to 10044.821 Hz.

## Model, logic and the comparator's idle state

- The first model bench stepped the code with alterparam and reset, one operating point at a time, and every operating point needed gmin stepping. One temperature of block runs took 10 min 46 s, so three corners at three temperatures would have cost about an hour and a half of CPU in CI. The code is now a swept voltage that drives the trim buffers through B sources, and each block figure comes from one nested DC sweep (drive inside, code outside), so every point starts from its neighbour's solution. One temperature takes about 45 s, and the gm per code agrees with the first form.
- The output conductances come from a differential drive on the held outputs. At +-10 mV the currents were a few pA, near ngspice's absolute tolerance, and the figures scattered by some percent from code to code. The drive is now +-50 mV. The conductances are about 0.02 nS against 0.65 uS of unit gm, so they set the DC gain and barely move the corner.
- The model takes one unit gm per code, from stage B's pair with the calibration path off, and keeps the Tow-Thomas ratios (gm_in = gm_fb = gm_int, gm_q = sqrt 2 gm). The damping tail in the circuit is 17:12 (+0.17 %), so a slip in any tail ratio shows as a disagreement between model and transistors. The planted fault that leaves one finger out of the t_q string moves the transistor corner about 9 % against the model.
- The model's search uses the replica's current at the 10 mV step itself, not a tanh extrapolation, against 236.4 mV on the measured C_cal node. It finds codes 14, 6 and 25 at tt, slow and fast, the codes the whole circuit finds with its logic.
- The crossings record had the comparator's NOR output latch at its balance point after the supply ramp, drawing 30 uA in lpf_comp and 14 uA in the buffer on q (48.98 uW at ff transistors, bcs passives, 1.08 V, 70 C). The latch now takes the comparator's own sampleb on a third input, so it is held whenever the compare phase is off. The release of the hold and the decision both fall inside the compare phase, and lpf_cal reads comp at the clock edge that ends it, before sample's fall reaches the latch through the buffers and gates.
- The first form held the latch at q = 1 (sampleb on the set gate). The calibrate bench found the same codes and corners as before at tt, slow and fast (10046, 10004 and 9921.6 Hz, codes 14, 6 and 25), and the power bench at the crossing gave 1.275 uW. In the sign-off run on fec56af, though, the operating point of ac_response at slow, sample 6, failed (gmin stepping, source stepping and the transient operating point all failed). The same deck converged with the old latch, and with the nor3 gate in place but its third input tied to VSS, so the device count and the mismatch draws were not the cause; with the hold at q = 0 (sampleb on the reset gate) it converges too. The hold is now at q = 0. We did not find why the q = 1 state stops this operating point, and other samples and crossings are only known to converge from the runs recorded here.

## CI time

- The calibrate bench read its corner from a 2 mV step at 680 us, so a third of its 1080 us transient came after done. It now ends 8.5 us after done and, in the same ngspice run, reads the corner by AC at the code on the trim lines. The first form held the lines with alterparam and reset. ngspice then started the logic's co-simulation again, which Icarus refused ('This VVP simulation has already run and can not be reused'), and the instance came up with no ports, a warning that voids the run. alter without reset gave the same message, because every new analysis starts the co-simulation. The three logic instances now stand under `.if (ac_hold == 0)`, so the run after the reset has no co-simulation, and five sources drive the logic's line resistors with the code and the calibration controls low, as lpf_cal leaves them after done.
- Without mismatch the AC read gives 10050.2 Hz (code 14), 10009.7 Hz (code 6) and 9924.4 Hz (code 25) at tt, slow and fast, against 10045.9, 10003.8 and 9921.7 Hz from the step, so +0.043, +0.059 and +0.027 %, which matches corner_match (-0.038, -0.053 and -0.022 % step against AC). The charge error and the cycles to done are unchanged. With mismatch the two reads part: tt sample 1 gave 10062.1 Hz from the step and 10001.3 Hz by AC (-0.60 %), sample 2 10034.6 and 10046.4 Hz (+0.12 %), each at the same code. In the step runs the differential output was still moving when the step came (sample 1: 1.445 mV at 660 us, 1.420 mV at 679 us, 1.2 % of the step), and the step fit takes that drift as gain and corner. The DC gains of the fit (1.0063 and 1.0056) against those of AC (0.9977 and 1.0018) show the same. The AC read has no such term.
- The calibrate and recalibrate benches ran their clock from the start, although lpf_cal sits in its asynchronous reset while rst_n is low. Each edge is a breakpoint, so the clock now starts 20 cycles before each release, and the time step may grow to 1 us. The calibrate figures at tt moved by less than 0.0001 % of charge error and 0.015 cycles. recalibrate's trial 1 charge error at slow went from -0.023 to +0.002 %, the same with a 0.2 us and a 1 us step, while the discharges of both trials moved by about 0.1 mV of 192 mV. That bench keeps ngspice's default reltol for its operating point, so we read the shift as the placement of its time steps, not as a change in the part.
- The start-up and power benches held their step at 0.1 us after 'timestep too small' stops at slow and at tt in earlier forms of the circuit. Without the cap both run at tt, slow and fast, and power reads 0.99166, 0.71330 and 1.5945 uW there, as with the cap. The power bench with the planted cal_en fault, though, stopped with 'timestep too small' at vcm 33 us into the run at tt, so that bench now holds its step at 0.5 us, with which the fault reads 1.77 uW and the clean circuit the figures above. Start-up runs free. It reads the same at slow (26.8 against 26.6 us to 10 %, 151.25 against 151.45 us to 0.1 %), but at fast I_ref rings through the 0.1 % band around 70 to 80 us, and its last crossing depends on the step: 74.9, 77.5 and 79.0 us with caps of 0.1, 0.25 and 0.5 us. Against the 250 us of t_ready this does not matter, but the figure at fast is known only to a few microseconds.
- The calibrate, recalibrate and THD benches now solve with KLU in place of Sparse. Their runs took 12 % (calibrate, tt), 20 % (recalibrate, slow) and 30 % (THD, tt) less time. The calibrate figures moved by less than 0.002 % at tt, slow and fast, recalibrate's by 0.00001 % at slow, and THD by 0.006 dB at tt (slow and fast read -58.04 and -65.62 dBc, against -58.0 and -65.6 dBc in the last sign-off run). replica_window and balance gave the same figures with KLU but no clear gain on the shared machine, so they keep Sparse. The noise bench keeps Sparse too, because KLU breaks .noise. The model bench keeps it as well: with KLU its nested DC sweeps gave a unit gm 0.06 % lower at tt (corner error 0.097 against 0.156 %), and the block run at 0 C took 107 s against 32 s.
- replica_window and balance stepped at most 0.1 us through their 300 us supply ramp and settling. With 0.5 us replica_window stopped with 'timestep too small' at t4, 29 us into the run at tt, so both now take at most 0.25 us, which runs at tt, slow and fast. The decay moved by 0.0002 % or less, the balance error by 0.0004 % or less, and the chop step by 0.28 uV at tt (-1.55 to -1.83 uV, against a bound of 120 uV), which is the numerical floor of that figure.
- supply_shift wrote every node of the circuit, 10 MB a run, because ngspice drops the save list at a reset. It now saves its four nodes after each reset.
- With power-down in, the model bench became the longest run of the faults group (the damping fault runs it at every corner) and a long one of the spec group. At slow it took 13.9 min on this machine, most of it the 0 C block run. There the pair sweep of 1312 points took 47055 Newton iterations (36 a point) with five fallbacks to gmin stepping, and the output-conductance sweep 25257 iterations for 96 points, 13725 with the default itl2 of 50 instead of 500. Driving the trim lines without the kit buffers gave one fallback instead of five but 57262 iterations, so the buffers are not the cost. The three sweeps of each temperature now run as decks of their own, coldest first, three at a time. Each DC sweep starts from its own operating point at code 0, so the split wrote the same points bit for bit at slow, and the bench took 10.4 min there.
- ngspice solves the first point of every outer step of a nested DC sweep from scratch, so each block sweep made 32 such solves, and these were most of its cost and every gmin fallback. Each block run is now one DC sweep of an index source, and B-source tables give the code's trim lines and the drives at each index, so that every point after the first starts from the one before. The codes are visited in Gray order with every other code's drives run backwards. Between two codes the buffer input of the one bit that changes takes a quarter, a half and three quarters of vdd. Without these steps the filter's run at slow, 27 C fell back to gmin stepping three times (12746 against 7270 Newton iterations).
- The filter's figures (pair sweep and output conductances) come from one run with the replica and its CMFB left out, because their nodes are held by leakage alone while cal_en is low. With them in, that run had not ended after 11 CPU-minutes at slow, 0 C, against 75 s, and at fast, 0 C it took 23228 against 6423 iterations for a unit gm 0.03 % lower (development runs with reltol=1e-4). The replica's run is made at the corner's own temperature and at 27 C, the two whose replica current the search reads. C1 and C_cal are read in one AC run, so the node capacitances need two operating points a temperature instead of three.
- The block runs keep ngspice's default tolerances and step gmin by a factor of 2 for the first point (1526 against 3726 iterations at slow, 0 C). A development form with reltol=1e-4 put every unit gm 0.04 to 0.23 % below the nested sweeps' (tt, 27 C, slow, 70 C and fast, 0 and 27 C), within 0.03 % of the value at 1e-5, and at fast it moved the drift from 0.912 to 0.756 %. The index sweep at the default tolerance gives the nested sweeps' figures within their scatter, so the tighter tolerance was left out.
- The model bench now takes 26785, 32656 and 34683 Newton iterations at tt, slow and fast, against 157912, 178568 and 49866 before. It finds codes 14, 6 and 25 as before, with corner errors of 0.119, 0.088 and 0.214 % against 0.154, 0.088 and 0.240 %, and a drift of 0.504, 0.421 and 0.904 % against 0.512, 0.414 and 0.912 %.

## Power-down

- The first cut put the replica, its lpf_cmfb and the comparator on the gated supply vdl with the buffers, and held C_cal at vcm in pd as C2 is held. At fast the reference pins then drew 3.7 uA from refp into refn and vcm drew 8.7 uA (pd_current, development run). With vdl down, every kit-cell output inside those blocks sat near 0 V, so the replica's precharge PMOS (gate rsb) and the comparator's sample and equalising PMOS (gates swb and sample) closed, and refp, capp, the comparator's gates, capn and refn formed one path, which the C_cal hold closed to vcm. The replica and its CMFB now stay on VDD, so rsb stays high in pd, and only the comparator and the buffers run from vdl. The switches on the C_cal nodes are counterparts of stage B's hold switches for the node capacitance only, with their gates at VSS as stage B's are outside pd.
- The first own inverters and pull-ups used 0.3 um wide PMOS. At fast a 0.3u x 1u PMOS leaked 0.9 nA at V_GS = 0 against 57 pA for 0.5u x 1u (narrow-width V_T drop), and the injector switch leaked 1.3 nA the same way. Every new PMOS is now at least 0.5 um wide.
- In pd the gate pull-ups hold their full supply across thin oxide. Gate tunnelling through a 0.5u x 4u pull-up came to about 0.7 nA at fast, so the pull-ups are 0.5u x 1u (0.5u x 2u for the core's mirror gate, which must leak little into p while the core runs). The start-up injectors XMST1 and XMST2 see p at VDD and w at 0 V in pd, which costs about 0.9 nA of gate current at fast through the w discharge switch.
- pd_supply_current misses at fast: 41.6 nA against 10 nA (tt 2.4 nA, slow 0.5 nA, extracted core). A development copy with a supply ammeter per block gave, at fast: the pd buffer 3.9 nA, the vdl switch 0.3 nA, the core 2.2 nA (before each injector got its own switch, below), lpf_bias_dist 1.8 nA, each stage 4.5 nA, each of the three lpf_cmfb 5.0 nA and the replica with its kit cells about 3.7 nA. In each stage, pb is pulled to VDD and the diode XMB8 then feeds the NMOS bias leg XMB2 and XMB3 (4u x 16u at V_GS = 0). Each lpf_cmfb's tail diode follows the leakage of its own NMOS bias leg and its tails copy it four times. Both are the NMOS devices at V_GS = 0 that carry about 1 nA per 0.1 of W/L at ff, 70 C. The row was listed in signoff/pending until the changes under "Supply current in pd at fast" below.
- The held outputs draw the same NMOS leakage of the folds from vcm: 2.7 nA at tt, 0.3 nA at slow and 42.3 nA at fast (pd_current, vcm_current_na). Pulling the boosters' outputs (the NMOS cascode gates) to VSS in pd changed that current by 2 % at fast, so those two switches a stage were taken out again.
- With the injectors' drains joined behind one switch, p reached y1 through both injectors in pd and left the cascode XMPC1 at V_SG = 0, 0.5 nA at fast. Each injector now has its own switch.
- At slow the outputs' common mode reaches vcm only about 300 us after the supply ramp (C1 and C2 charge from 0 V through the common-mode loops), although the bias settles within 0.1 % by 151.5 us. pd_wake first stepped the input at 200 us and read the corner 3.6 % above the one after the wake. Its first step is now at 400 us. The wake itself starts from outputs held at vcm.
- The planted fault w_discharge_missing (development runs of pd_wake_long on a patched copy, core extracted from the patched layout) is caught at slow, where the core does not restart (the unit tail ends at 0.002 nA). At tt the leakage pull-down XMW brings w down within the run and the core wakes late but within the row (165.6 us to 10 %, 201.3 us to 0.1 %), and at fast it wakes at 48.0 and 68.3 us. After seconds in pd that pull-down arms the leg at tt and fast too, so slow is the corner where the missing switch matters.
- With the booster pull-downs gone, the start-up bench stopped at tt with 'timestep too small' 3.7 us into the supply ramp (node trim4). During the ramp the pd buffer's output floats up until VDD is near 0.3 V, so the vdl switch stays off and vdl stalls near 0.17 V, then catches up with VDD in a fraction of a microsecond. The bench now holds its step at 0.05 us, which ran through at tt. The other ramp benches ran at 0.1 us on the same netlist.

## Fold resize for the divided currents

The ECG mode divides every current of the signal path by about ten. At a tenth of its bias at fast (fold_rule), the NMOS fingers of the folds and of lpf_cmfb carry only 1.0 to 2.9 times their own V_GS = 0 current, and the cascode units 0.2 times. We resized the sinks, CM-control devices, booster mirrors, bleeders and every NMOS of lpf_cmfb as strings of short fingers, whose high V_T keeps the V_GS = 0 current low, and ran the sinks at IC 1.2 (strings of 14 fingers of 1u x 4u) for less noise. The cascodes kept their sizes (below). The resized fold met fold_gm, cmfb_loop, thd, supply_power and the calibrate rows without mismatch, but two of the ten mismatch samples of ac_response found no operating point at slow, so the resize was taken back and the stages, lpf_cmfb and the replica have their earlier sizes. The figures below are from the resized fold.

| Smallest ratio at a tenth of the bias, fast | Before | Resized |
|---|---|---|
| Sinks and bleeders | 1.5 | 14.3 |
| CM-control strings | 1.0 | 6.1 |
| lpf_cmfb | 1.0 | 6.1 |
| Booster mirrors | 2.5 | 10.7 |
| nc diode | 13.1 | 7.3 |
| Cascode units and boosted cascodes | 0.21 | 0.10 |

Output noise from 10 Hz to 10 kHz (noise bench, shares of the noise power from `.noise` with one summary point):

| Corner | Total | Pairs | PMOS loads | NMOS sinks | CM-control | Booster | Flicker share |
|---|---|---|---|---|---|---|---|
| tt, before | 98.3 uVrms | 63.3 (42 %) | 50.7 (27 %) | 40.2 (17 %) | 37.8 (15 %) | 6.2 (0.4 %) | 27 % |
| tt, resized | 95.0 uVrms | 63.3 (44 %) | 52.6 (31 %) | 31.9 (11 %) | 35.1 (14 %) | 3.1 (0.1 %) | 27 % |
| slow, before | 93.4 uVrms | 60.7 (42 %) | 47.5 (26 %) | 37.7 (16 %) | 36.3 (15 %) | 5.7 (0.4 %) | 27 % |
| slow, resized | 91.0 uVrms | 60.7 (44 %) | 50.1 (30 %) | 30.7 (11 %) | 33.6 (14 %) | 1.6 (0.0 %) | 28 % |
| fast, before | 106.5 uVrms | 66.7 (39 %) | 57.5 (29 %) | 45.0 (18 %) | 39.1 (13 %) | 7.1 (0.4 %) | 27 % |
| fast, resized | 100.2 uVrms | 66.7 (44 %) | 55.3 (30 %) | 33.3 (11 %) | 37.1 (14 %) | 6.4 (0.4 %) | 26 % |

Each group's figure is its own rms contribution with its share of the noise power. Thermal noise includes the share that PSP reports under igig. The rest (CMFB amplifiers, bias, resistors) is below 2 uVrms.

- A first cut made the cascode units (XMB2) and the boosted cascodes (XMK) meet the rule too, with 0.5u x 1u strings. Such a cascode needs about 0.3 V of V_GS at slow, so nc had to rise by the same amount and the booster output had almost no room below its PMOS pair. With the old nc diode the folding nodes fell to 0.07 V at tt, and with a weaker nc diode (64 fingers of 0.3u x 1u) or a 1u x 64u booster pair the noise bench found no operating point at slow. The cascodes keep their old sizes and the row review_fold_leakage_ratio is listed open. The nc stack and the booster need a new bias scheme before the ECG mode.
- CM strings of 28 fingers of 0.5u x 0.5u gave no operating point at slow either, although their V_GS = 0 current is lowest. The strings use 0.5u x 1u fingers.
- PMOS loads of 2u x 16u, or 2u x 24u with a four-unit cascode diode, gave no operating point of the noise bench at slow. The loads keep 2u x 8u, so their share of the noise is unchanged and the stretch row is still not met.
- With 12 CM strings of 27 fingers a side on the replica's cmc, the replica's CM loop had 52.5 deg of phase margin at tt and 46.6 deg at fast (cmfb_loop). The strings were cut to 18 fingers and the replica got ten sink units and eight CM strings a side, which gives 74.8 to 81.0 deg.
- The strings add several hundred MOS instances, and the calibrate bench took about 16 min a corner on this machine instead of about 8 min.
- With the resized fold, slow samples 2 and 9 of ac_response (10 mismatch samples) found no operating point: gmin and source stepping failed and the transient operating point stopped with 'timestep too small' at vcm. The cause was not found in the time available. Until it is, passband_gain cannot be judged at slow, which is why the resize was taken back.

## Power-down in the logic

- The first form of lpf_cal cleared the pd synchroniser with rst_n itself. After a rst_n pulse with pd_req still high, pd then rose on the same clock edge at which the search left reset, while cal_rst still held its reset value of 1 for one more cycle, so the precharge switches were closed for a cycle in pd (cocotb test test_reset_during_power_down). The synchroniser is now cleared by the synchronised reset, so pd_req reaches pd two cycles after the search has left reset, and the phase outputs are already driven by the search state when pd rises.
- The start-up bench had been held at a 0.05 us step, because at a 0.1 us cap gear stopped at tt while the gated logic supply caught up with VDD. With a free step it runs at tt, slow and fast (39.9 / 32.6 / 44.2 us to 10 %, 94.9 / 158.7 / 75.7 us to 0.1 %, development runs with the extracted core), so the cap was dropped.

## The first clean-clone CI with power-down

- In the first clean-clone CI after power-down was merged, calibrate stopped with 'timestep too small' at 491.5 us at slow, mismatch sample 3, inside trial 3, with KLU and steps up to 1 us. The same run ended normally without KLU, with KLU and a 0.5 us step cap, and with both changes, and all three read 10210.9 Hz at code 6. The bench keeps KLU and holds the step at 0.5 us.
- In the same run the noise bench at slow found its operating point only through the transient fallback and printed 66.6 uVrms against 93.4 before. The log showed a singular matrix at two unnamed nets of the extracted core, which in normal operation are defined only by leakage. With `.option rshunt=1e15` (1e15 Ohm from every node to ground) the operating point converges and the bench reads 93.4 uVrms at slow, as before power-down. 1e12 Ohm converged too, but it is about a tenth of the output nodes' own conductance and moved the model bench's AC corner at slow by 0.08 %, while 1e15 Ohm gives 10003 Hz at code 6, the figure without the shunt. The model bench's whole-circuit AC at code 16 fell back the same way at slow (52.7 Hz printed as the uncalibrated corner), so its deck got the same option, and the bench now fails if an operating point of the whole circuit falls back to a transient.
- The planted cal_en fault stopped the power bench with 'timestep too small' at vcm at tt with the 0.5 us step cap once power-down was merged, so the fault gave no figure and was not caught. At 0.25 us and at 0.1 us the patched copy reads 1.77 uW at tt. The cap was set to 0.25 us, which then stopped 3.2 us into the supply ramp at the crossing of tt transistors with bcs passives at 70 C (first crossings record with power-down); at 0.1 us that crossing reads 1.298 uW and tt 0.99 uW, so the cap is 0.1 us, as before the CI-time changes.
- The planted w discharge fault gave no figure at slow either, because the wake post stopped when the core never started. The post now gives both wake times as the length of the record after the release, which is longer than either limit, so the row fails with a figure.
- Without mismatch the calibrated corner at fast moved from 9924.4 to 9890.8 Hz at the same code 25 once power-down was merged, and the model bench's whole-circuit AC at that code agrees (9890.8 Hz). The replica's rows (replica_window, balance, fold_gm, node_cap) did not move, so the unit gm at code 25 moved for filter and replica alike, which shifts the corner inside its code step. Which power-down device in the core or the distribution causes the 0.34 % was not isolated.

## Second fold resize, with fewer fingers

We resized the NMOS side again, this time with as few series fingers as the rule allows. A string's ratio at a tenth of its bias is set by its V_GS there and by the V_T of its fingers, and at equal W/L a string of 1u x 14u fingers leaks about 1.6 times as much as one of 1u x 4u fingers. The sinks had the margin for that, so they moved from fourteen fingers to four at the same W/L and gm/ID (smallest ratio 14.3 before and 10.0 now, fold_rule at fast). The CM-control strings and lpf_cmfb's diodes carry only 5.25 nA a string and stay at eighteen 0.5u x 1u fingers, because every longer finger needs a lower W/L and more total length for the same ratio. The sizes were:

| Devices | First resize | Second resize |
|---|---|---|
| Sink units and the sink diode (stages and replica) | 14 x 1u x 4u | 4 x 1u x 14u (W/L 1/56, IC 1.2, gm/ID 18) |
| CM-control strings, lpf_cmfb x and ctl diodes | 18 x 0.5u x 1u | unchanged |
| lpf_cmfb self-cascode bottom and its copy | 27 x 0.5u x 1u | 18 x 0.5u x 1u |
| Booster mirrors, each half | 2 x 8 x 0.5u x 1u | 2 x 4 x 0.5u x 4u (W/L 1/64) |
| Bleeders | 3 x 7 x 0.3u x 8u | unchanged |
| MOS instances added to the whole circuit | about 790 | 519 |

Smallest ratio by group at a tenth of the bias (fold_rule, fast, schematic): sinks and bleeders 9.99, CM-control strings 5.59, lpf_cmfb 5.53, booster mirrors 8.74, nc diode 7.12, cascode units and boosted cascodes 0.099. The cascodes kept their sizes.

Output noise from 10 Hz to 10 kHz (noise bench, extracted core), each group's own rms contribution with its share of the noise power:

| Corner | Total | Pairs | PMOS loads | NMOS sinks and cascodes | CM-control | Booster | Flicker share |
|---|---|---|---|---|---|---|---|
| tt, present | 98.3 uVrms | 63.3 (42 %) | 50.7 (27 %) | 40.3 (17 %) | 37.8 (15 %) | 6.2 (0.4 %) | 27 % |
| tt, resized | 94.0 uVrms | 63.3 (45 %) | 51.2 (30 %) | 32.0 (12 %) | 34.4 (13 %) | 3.2 (0.1 %) | 26 % |
| slow, present | 93.4 uVrms | 60.7 (42 %) | 47.5 (26 %) | 37.7 (16 %) | 36.3 (15 %) | 5.7 (0.4 %) | 27 % |
| slow, resized | 89.7 uVrms | 60.7 (46 %) | 48.4 (29 %) | 30.7 (12 %) | 32.8 (13 %) | 1.6 (0.0 %) | 27 % |
| fast, present | 106.6 uVrms | 66.7 (39 %) | 57.5 (29 %) | 45.1 (18 %) | 39.0 (13 %) | 7.1 (0.4 %) | 27 % |
| fast, resized | 99.6 uVrms | 66.7 (45 %) | 54.5 (30 %) | 33.5 (11 %) | 36.6 (13 %) | 6.6 (0.4 %) | 26 % |

The pairs and the PMOS loads alone give 82.3 uVrms at tt, so the stretch limit of 80 uVrms cannot be met from the NMOS side. The loads have to be lowered in gm/ID, or the fold current cut, for that.

- ac_response at slow with 10 mismatch samples lost its operating point in samples 3, 5 and 7 with the first resize and in samples 5 and 10 with this one. Gmin and source stepping failed, and the transient operating point ended with the bias core in its zero-current state (iref at 0.27 V against 0.64 V, passband gain -107 dB). With cal_en low, lpf_bias_dist gates the replica and its lpf_cmfb, and the inner nodes of their NMOS strings (about 180 here, 270 in the first resize, against about 15 in the present circuit) are then held only by leakage far below 1e-15 S at ss and 0 C. The DC problem is then close to singular, and whether Newton converges turns on small details. With cal_en high all 20 samples of two seeds converged, and so did the present circuit with cal_en low. The failing samples also converged with either the replica or its lpf_cmfb at the present sizes, or with a 1 GOhm resistor to VSS on any one of the replica lpf_cmfb's nodes x, pt or nbs.
- A shunt on every node is no fix. With `.option rshunt=1e15` sample 3 of the first resize still failed. With 1e14 Ohm samples 5 and 10 converged, but sample 1, which converged without a shunt, failed. With 1e13 Ohm all ten samples converged (passband gain -0.065 to +0.207 dB at slow, -0.056 to +0.184 dB at tt, -0.047 to +0.156 dB at fast, and the AC corner about 0.013 % higher than without the shunt), but with a second seed two of ten samples at slow failed again. More gmin and source steps (itl1=1000, gminsteps=100, srcsteps=100) failed outright, and a 500 us transient operating point with a 10 us supply ramp stopped with 'timestep too small' after 7 min.
- The start-up bench found a second fault. At slow the unit tail (t_in, stage A's input pair) reached 10 % of its final value only at 271.9 us and 0.1 % at 285.9 us, against 200 and 250 us (32.6 and 158.7 us in the present circuit), while I_ref settled at 16.8 and 154.7 us as before. tt and fast read 47.9 / 169.0 us and 44.2 / 75.6 us. The cause was not traced. The tail's drain follows stage A's folding nodes, which wait for the sinks, and the sinks now need about 0.1 V more gate voltage at slow (0.31 against 0.19 V at 21 nA) on about the same gate area.
- Holding only the tops of the gated strings is not enough either. With 1 GOhm to VSS on each string top and fold node of the replica and on x, nbs, nms and pt of its lpf_cmfb, 19 of the 20 samples converged, but sample 8, which converges without them, failed. A fix has to define the inner nodes of the gated strings while cal_en is low, and it needs an enable of the opposite sense in the replica and an input on lpf_cmfb, which neither had at the time (the power-down switches below added both). With that and the start-up fault, the resize was taken back again, and the stages, lpf_cmfb and the replica keep their present sizes.
- The calibrate bench at tt, without mismatch, took 224 s with the present sizes and 414 s with this resize (`signoff sim signoff/lpf.toml calibrate --corner tt --samples 0`, wall time, other runs on the machine), and read 10044 and 10040 Hz at code 14. The run time nearly doubled, as with the first resize, although 519 MOS instances were added against about 790. 255 of them are in the three lpf_cmfb.
- The other benches held with the resize, without mismatch: calibrate 10040, 9997 and 9892 Hz at codes 14, 6 and 25 (tt, slow, fast), THD -61.4, -58.0 and -65.6 dBc, CMFB phase margin 82.0 / 84.3 / 77.0 deg at tt and 79.6 / 82.6 / 73.5 deg at fast (stage A / B / replica), fold_gm within 0.19 %, balance -0.42, -0.56 and -0.16 %, and power 0.990 uW at tt. ac_response met passband_gain at tt and fast in all ten samples (-0.056 to +0.184 dB, -0.047 to +0.157 dB). The model bench at tt put the model 0.29 % above the transistors.
- The cascodes' room is the booster pair's V_SG less the cascode's V_GS and the pair's saturation voltage, and it does not depend on nbl. At slow (ac_response operating point, sample 1) the pair's source sits at 0.489 V, the folding node at 0.157 V and the cascode gate at 0.311 V, so 0.178 V lie between the pair's source and the cascode gate. Sweeps of single strings with the kit models give about 0.29 V of V_GS at slow, at V_SB = 0, for the geometries tried that carry about five times their V_GS = 0 current at a tenth of 23 nA at fast (four 1u x 4u fingers, ratio 5.0, 0.29 V; four 0.5u x 1u fingers, ratio 4.5, 0.32 V). One 0.5u x 0.13u finger reaches ratio 15 but needs 0.43 V. The present cascode runs at 0.154 V. Even with the cascodes in their own p-well and the body on the source, that leaves about 0.04 V for the pair, below the 4 UT (94 mV at 0 C) it needs.
- One attempt was simulated on top of the resize: the boosted cascodes and the bias cascode unit as strings of four 1u x 4u fingers in their own p-well (body on the source, six strings for each replica cascode), and the nc diode as ten 0.5u x 16u fingers (W/L 1/320). fold_rule at fast gave 5.06 to 5.35 for the boosted cascodes and 4.15 to 4.25 for the bias cascode units, and fold_gm met its rows at tt (-0.25 / +0.04 %) and fast (-0.45 / +0.06 %). At slow the operating point failed and the replica's unit gm read 6e-6 uS. The booster pair needs a larger V_SG before the cascodes can meet the rule, so no further attempt was made from the NMOS side.

## Supply current in pd at fast

The supply current in pd was 41.6 nA at fast against 10 nA. We split it with an ammeter in the supply of every block of lpf and lpf_biquad, and with the terminal currents of every MOS of a development copy of pd_current at fast (schematic blocks, extracted core). The fix works block by block:

- lpf_cmfb has a pd port and a PMOS header (0.5u x 1u) that takes the tail diode, the six tails and their wells off VDD. lpf_biquad drives it with pd, and lpf drives the replica's lpf_cmfb with the inverse of en from two devices of its own, so that CMFB is off whenever the replica is.
- In both stages and in the replica a PMOS switch at the source of XMB8 opens the pc leg, and two short NMOS fingers in series at the sources of XMB3 and the bleeder open the NMOS leg below it. The replica's gate comes from its own inverter of en.
- The replica's three kit inverters became own inverters with a 0.3u x 0.13u PMOS and two 0.3u x 0.13u NMOS fingers in series (0.07 nA off at fast against about 1 nA for the kit cell).
- The pull-ups of the load, array and cascode gate lines are 0.15u x 0.5u. Such a PMOS leaks 67 pA at V_GS = 0 and 0.6 V at fast, about as much as the 0.5u x 1u before, and its gate passes 19 pA instead of 0.19 nA when on.
- pd_current's logic levels and the kit gate on comp run from a supply of their own at the same level, because they belong to the logic. vsup then carries the current of lpf alone. The logic supply gives 1.7 nA at fast, most of it the gate current of the vdl buffers' inputs held high while vdl is down.

Supply current in pd after the change (development runs of pd_current, extracted core): 0.67, 0.26 and 9.47 nA at tt, slow and fast. At fast the pd buffer takes 3.5 nA, the core 1.4 nA, lpf_bias_dist 1.2 nA, the replica with its inverters 1.9 nA, each stage 0.45 nA, the vdl switch 0.3 nA, the inverter of en for the replica's lpf_cmfb 0.1 nA and each lpf_cmfb 0.06 nA.

- A header with the wells left on VDD let pt fall with the header's output, and the tails' gates then passed 1 nA from their wells (gate current of 320 um2 at 1.3 V). The wells follow the header now.
- Pulling pc to VDD in pd, in place of the switch at XMB8, left 0.47 nA a stage through the NMOS leg and 0.19 nA through the pull-up's gate. With pb at VDD and the switch open, the PMOS gates on pc and nbl draw only their tunnelling current.
- Running the replica's chop and hold inverters from en opened the chopper's direct switches and the hold switches while the replica was off. The pair gates, op and on then floated, and ac_response at slow found no operating point (gmin and source stepping failed, and the transient fallback gave a gain of -116 dB at 100 Hz). Both inverters are on VDD, so those switches stay closed while the replica is off. That costs about 0.2 nA at fast.
- The new nodes between the series switches had no wiring load, and calibrate with mismatch stopped at the first time point of one sample at fast ('timestep too small', singular matrix at an internal node of a core resistor). A 1 fF wiring load on every new node, as every other node of the blocks has, cleared that sample, but another sample at fast then stopped the same way. Neither rshunt nor a larger gmin helped. Starting from the operating point at 0 V in place of uic ran that sample through, but the operating point at 0 V itself failed at tt without mismatch (gmin and source stepping failed, so the log carried a transient fallback). The supply ramp of calibrate now starts at 10 mV, which ran the failing sample through from uic.
- With the calibration path off, the DC operating point of ac_response failed in one or two of ten mismatch samples at slow, and the transient fallback settled with the bias core at its zero-current operating point. The AC run of calibrate had the same fault in two of four slow samples. The benches that solve the whole circuit's operating point (idle.inc, and calibrate's AC run) now give the bias core a nodeset near its running point. With it all ten slow samples of ac_response converged without gmin stepping.
- The held outputs still draw 34 nA from vcm at fast (2.8 nA at tt), through the NMOS sinks and CM fingers of the folds at V_GS = 0. That current belongs to the fold sizes, which the fold resize for the divided currents changes.
- In the first sign-off run after these changes (`make test` on 96d023a) two benches gave no figure at slow. The model bench's nested DC sweep put the first point of code 20 at 0 C at the bias core's zero-current operating point (gmin stepping after 50 Newton iterations), so the tanh fit failed. The blocks deck now allows 500 iterations a point (itl2), which kept every point at the running operating point at 0 and 27 C, at the cost of a longer 0 C run (9 min against 2 min on this machine). A nodeset in that deck held every sweep at 27 C for several times as long and was dropped. recalibrate stopped with 'timestep too small' at 413.6 us at slow with a free step; it now holds the step at 0.5 us as calibrate does, and reads +0.003 % at slow.

## Third fold resize

We resized the NMOS side a third time, now with the cascodes inside the fold rule. The sinks, CM-control strings, lpf_cmfb strings, booster mirrors and bleeders took the sizes of the second resize on the present templates, with the power-down switches kept. The cascodes became strings of short fingers, and the booster pair got the room for their larger V_GS from a lower W/L. The gated replica and its lpf_cmfb got a defined off state. The resize met the fold rule at fast, kept the supply current in pd under its present figure, and every one of the 30 ac_response samples found its operating point. The start-up bench at slow, the THD bench and the balance bench at slow failed, so the resize was taken back and the stages, lpf_cmfb and the replica keep their present sizes.

| Devices | Present | Third resize |
|---|---|---|
| Sink units and sink diodes, stages | 4u x 16u | 4 x 1u x 14u (W/L 1/56, IC 1.2) |
| Sink units and sink diode, replica | 2u x 8u, nine units a side | 4 x 1u x 14u, ten units a side |
| CM-control (stage A, stage B, replica a side) | 5, 4 and 12 fingers of 0.8u x 8u | 5, 4 and 8 strings of 18 x 0.5u x 1u |
| lpf_cmfb self-cascode bottom, x and ctl diodes | 0.8u x 8u fingers | strings of 18 x 0.5u x 1u |
| Booster mirrors, each half | 2 x 2u x 8u | 2 strings of 4 x 0.5u x 4u |
| Bleeders | 3 x 0.5u x 8u | 3 strings of 7 x 0.3u x 8u |
| Boosted cascodes XMK (replica) | 8u x 4u (2 x 8u x 4u) | 4 x 1u x 4u (six such strings in parallel) |
| Cascode unit XMB2 | 8u x 4u | 4 x 1u x 4u |
| nc diode | 5 x 0.5u x 1u | 11 x 0.3u x 8u (W/L 1/293) |
| Booster pair | 8u x 8u, IC 0.05 | 1u x 32u, IC 1.6, well on its source |
| MOS instances of lpf_stage_a, lpf_stage_b, lpf_cmfb, lpf_replica | 53, 49, 27, 89 | 156, 152, 119, 205 |

The sizes came from sweeps of single strings with the kit models, each at its own current (23 nA for a cascode) and, for a cascode, with its source at 0.15 V as on a folding node:

- A cascode of four 1u x 4u fingers carries 9.2 times its own V_GS = 0 current at a tenth of 23 nA at fast and needs 0.308 V of V_GS at slow, against 0.159 V for the present 8u x 4u. Four 1u x 1u fingers (5.3 times, 0.308 V) and four 2u x 4u fingers (4.6 times, 0.275 V) leave less margin on the ratio for about the same V_GS. Strings in parallel lower V_GS but also the ratio, because each string then carries less current.
- At 11.5 nA the present 8u x 8u pair has 0.345 V of V_SG at slow with its well on its source and 0.425 V with its well on VDD. A 1u x 32u pair gives 0.468, 0.407 and 0.356 V at slow, tt and fast with its well on its source. In the whole circuit at slow its V_SD was then 0.16 to 0.17 V (operating point of the fold_gm deck, booster source 0.585 V, cascode gates 0.414 to 0.425 V, folding nodes 0.134 V).
- The nc diode must stay about 0.15 V above the cascode unit's V_GS at every corner. A string of ten 0.3u x 8u fingers needs 0.140, 0.140 and 0.147 V more V_GS than the new cascode unit at slow, tt and fast, while strings of 0.5u x 16u fingers drift by about 30 mV from slow to fast. With eleven fingers the folding nodes sat at 0.134 V at slow and 0.178 V at fast (0.161 and 0.142 V before).

While en was low, the replica's NMOS gate lines (ib_rep, nc, bdp, bdn, gkp, gkn and cmc, which is also ctl of its lpf_cmfb) were tied to refn through 0.15u x 0.13u switches on enb, and NMOS switches on en opened the tops of the sink diode, the nc diode and the four mirror strings. In lpf_cmfb, pd tied ib and x to ctl and opened the tops of its three diode strings and of the ctl copy, with the switch gates on vdc, which a pull-down held low in pd. Every finger of a gated string was then on at refn's 0.33 V while no current flowed, because refn fed only gates.

| Figure (bench, corners) | Limit | Present | Third resize |
|---|---|---|---|
| Smallest ratio at a tenth of the bias: sinks and bleeders, CM-control, cascodes, nc diode, booster mirrors, lpf_cmfb (fold_rule, fast) | 5 | 1.51, 1.00, 0.21, 13.3, 2.52, 1.00 | 10.15, 6.17, 5.94, 37.2, 8.59, 5.71 |
| Supply current in pd (pd_current, fast) | 10 nA | 9.47 nA | 9.44 nA |
| Passband gain, 10 samples (ac_response, slow / tt / fast) | +-0.3 dB | not rerun | -0.065 to +0.203 / -0.057 to +0.180 / -0.048 to +0.152 dB |
| Start-up to 10 % and to 0.1 % (startup, slow) | 200 / 250 us | 32.6 / 158.7 us (earlier run) | 352.7 / 371.9 us |
| THD (thd, tt / slow / fast) | -45 dBc | -61.37 / -58.03 / -65.60 dBc | no figure |
| Output noise (noise, tt / slow / fast) | 80 uVrms, stretch | 98.2 / 93.3 / 106.5 uVrms | 94.3 / 89.9 / 99.9 uVrms |
| Stage A gm against the replica (fold_gm, tt / slow / fast) | +-0.5 % | 0.143 / 0.143 / 0.201 % | 0.144 / 0.159 / 0.123 % |
| Stage B gm against the replica (fold_gm, tt / slow / fast) | +-0.5 % | 0.013 / 0.008 / 0.066 % | 0.012 / 0.007 / 0.041 % |
| CMFB phase margin, stage A / B / replica (cmfb_loop, tt) | 60 deg | 86.5 / 87.5 / 79.5 deg | 81.7 / 84.1 / 76.4 deg |
| CMFB phase margin, stage A / B / replica (cmfb_loop, slow) | 60 deg | 87.4 / 88.0 / 83.3 deg | 83.5 / 85.3 / 79.9 deg |
| CMFB phase margin, stage A / B / replica (cmfb_loop, fast) | 60 deg | 86.4 / 87.5 / 77.9 deg | 79.0 / 82.3 / 72.0 deg |
| Balance error (balance, tt / slow / fast) | +-0.6 % | -0.396 / -0.550 / -0.122 % | -0.426 / -21.9 / -0.173 % |
| Calibrated corner, code, cycles, charge error (calibrate, tt, no mismatch) | 9.4 to 10.6 kHz, 400, 0.2 % | 10044 Hz, 14, 397.5, 0.150 % | 10122 Hz, 14, 397.5, 0.149 % |
| Wall time of that calibrate run, other runs on the machine | | 5.5 min | 16.0 min |
| Supply power (power, tt) | 1.3 uW | 0.99 uW (earlier run) | 0.984 uW |

Output noise from 10 Hz to 10 kHz, each group's own rms contribution with its share of the noise power (noise bench, split by `python3 -m lpf.noise_split`, whose sink group holds the cascodes XMK):

| Corner | Total | Pairs | PMOS loads | NMOS sinks and cascodes | CM-control | Booster | Flicker share |
|---|---|---|---|---|---|---|---|
| tt, present | 98.2 uVrms | 63.3 (41 %) | 50.6 (27 %) | 40.3 (17 %) | 37.7 (15 %) | 6.2 (0.4 %) | 27 % |
| tt, resized | 94.3 uVrms | 63.4 (45 %) | 51.1 (29 %) | 32.1 (12 %) | 34.5 (13 %) | 6.1 (0.4 %) | 26 % |
| slow, present | 93.3 uVrms | 60.7 (42 %) | 47.4 (26 %) | 37.7 (16 %) | 36.3 (15 %) | 5.7 (0.4 %) | 27 % |
| slow, resized | 89.9 uVrms | 60.8 (46 %) | 48.1 (29 %) | 30.8 (12 %) | 33.0 (13 %) | 5.6 (0.4 %) | 27 % |
| fast, present | 106.5 uVrms | 66.7 (39 %) | 57.4 (29 %) | 45.1 (18 %) | 39.0 (13 %) | 7.1 (0.4 %) | 27 % |
| fast, resized | 99.9 uVrms | 66.8 (45 %) | 54.9 (30 %) | 33.5 (11 %) | 36.5 (13 %) | 6.2 (0.4 %) | 26 % |

The figures of the present sizes were run on the same day, except where marked. The noise falls by 3.4 to 6.7 uVrms, from the sinks, cascodes and CM-control strings, while the pairs and loads alone still give 81 uVrms at tt.

Failures met on the way, and the three that stopped the resize:

- With the sizes ported alone, ac_response at slow lost its operating point in samples 1, 2 and 3 of the first five, as in both earlier resizes.
- NMOS followers on enb that lifted the replica's gate lines, with the diode and mirror strings returned to the switched node nsw, brought nine of ten slow samples through, but sample 4 fell back to the transient operating point and settled with the bias core at zero current (-146.5 dB). The lines reached only 0.69 to 0.80 V and nsw floated up to 0.61 V behind its open switch, so with the body effect the fingers above it were off again. That form drew 1.37 uA in pd at fast.
- PMOS pull-ups to VDD in their place drew 4.94 uA in pd at fast. It is gate current of NMOS held at VDD over channels at 0 V, 2.7 uA of it into ib_rep, whose replica sinks and diode carry about 1200 um2 of gate. The lines must sit near the bias levels, which is why they were then tied to refn, with the diodes opened at their tops so that the strings' nodes do not float up.
- With the ties to refn all ten slow samples converged by gmin stepping (-0.065 to +0.203 dB), but pd_current read 10.28 nA at fast. The booster pairs' wells on VDD (2u x 16u pairs then) took about 0.2 nA, and an own inverter of pd in lpf_cmfb with 0.3 um wide ties took 0.21 nA per lpf_cmfb, mostly gate current of the NMOS that pd holds on. The 1u x 32u pair gives the same V_SG with its well on its source, and the lpf_cmfb switches then took their gate from vdc. pd_current read 9.44 nA at fast.
- Start-up at slow reached 10 % only at 352.7 us and 0.1 % at 371.9 us. A development copy of the start-up bench with stage A's nodes saved shows the cause. From 60 to 350 us stage A's folding nodes sit at the input pairs' common source (about 1.0 V), so the pairs are in triode and the unit tail delivers 29.4 nA instead of 33.0 nA. The fixed sinks (63 nA) are below the pairs' current into each folding node (72 nA), and the CM-control strings stay off while the CMFB sees v1 below vcm. With its gate at 1.0 V the booster pair is off, its output sits at 0 V, and the cascodes stay off, so v1 charges from the PMOS loads alone (0.05 V at 60 us, 0.34 V at 350 us). Once v1 nears vcm, cma rises, the CM strings pull the folding nodes down and the booster takes over (t_in at 0.68 V by 450 us). The 0.47 V of V_SG that the new pair needs for the cascodes' room leaves it no input range above about 0.45 V of folding node at slow. The second resize showed a late tail too (285.9 us) with the present cascodes and booster. A fix needs the folding nodes held inside the booster's input range during start-up, for example by a fixed sink larger than the pairs' current or by a start-up path that lifts the cascode gates while the folding nodes are high. Neither was tried.
- The THD bench gave no figure. At tt and slow ngspice ran into signoff's 30 min limit for the bench (2.1 to 2.7 min with the present sizes), and at fast it stopped with 'timestep too small' at the first time point (singular matrix at an inner node of a core resistor, node vcm), the fault that the 10 mV supply start cleared in calibrate. Development runs of the THD deck with the blocks mixed place the two faults. With the present stages and the resized replica and lpf_cmfb the run at tt took 2.5 min, and at fast it stopped at the first time point as above. With the resized stages and the present replica and lpf_cmfb the runs at tt and fast passed the first time point but had not finished after 25 min. So the slow transient comes with the stages' strings, cascodes or booster, and the first-point stop with the replica's or lpf_cmfb's; neither was traced further. The calibrate run at tt took 2.9 times as long as with the present sizes (table), with 598 MOS instances added.
- The balance bench at slow read -21.9 % against 0.6 %. Its first trial, the 10 mV step at 300 us after the supply ramp, discharged C_cal by 150.0 mV against 193.5 mV of small-signal discharge, and the two halves moved unevenly (capn up 43 mV, capp down 5 mV in the first 30 us), so the replica's common mode moved with the trial. The small-step trials at 400 and 500 us gave 193.5 mV, as with the present sizes (193.3 mV). The cause was not traced. The late start-up at slow above may reach into the first window.
- The calibrated corner at tt moved from 10044 to 10122 Hz (+0.78 %) at the same code 14. replica_window and corner_match were not run, so the share of the replica's output conductance in that shift is not known.
- fold_rule's cascode group also matches lpf_cmfb's XMB2, so its minimum (5.71) is that of the lpf_cmfb self-cascode bottom. The cascodes themselves read 5.94 to 6.08 (XMB2) and 7.67 to 7.93 (XMK).

## CI on a two-core machine

CI must land on a machine that may have only two cores, within 120 minutes, so `make test` is held to 120 CPU-minutes and 30 minutes on eight cores with every row, sample, corner and fault. `.ci/run` prints make test's CPU time (GNU time, user and system of every process it waits for) beside its wall time, and lpf.cost splits it by bench and by the plan's groups. The counts come from `rusage all`, which every deck appends to rusage.txt, and the CPU time of each run from lpf.cpu_watch, which samples every ngspice process, because ngspice's own analysis time is wall time.

The table compares two clean-clone `.ci/run` runs with an empty HOME on the same eight-core machine on the same day, each with nothing else running. Before is 837ddbe, which adds the counts to 34c7d53 and takes the power bench's mean in its control block: make test took 307.2 CPU-minutes and 2625 s of wall time, and .ci/run 43.9 min. After is 2b26197: make test took 97.1 CPU-minutes and 800 s of wall time, and .ci/run 13.5 min. Both ended SIGNOFF PASS in both configurations. The counts are exact. 837ddbe has no CPU watch, so its times per bench are ngspice's own analysis time, a wall time, which on that run summed to about 7 % more than make test's CPU time. The times after are the CPU time of every ngspice process (lpf.cpu_watch).

CPU time depends on the machine and its load. A clean-clone run of 922a628, whose benches differ from those of 2b26197 only in the sources of tb/idle.inc, took 162.9 CPU-minutes earlier the same day on the machine of that time while other simulations ran beside it, with calibrate at 27 ms a time point against 16 ms here, and a run of 837ddbe on that machine took 225.8 CPU-minutes against 307.2 here. The before and after figures are therefore taken from runs on the same quiet machine, and the counts, which do not depend on the machine, hold the cuts in CI. Even so the machine's speed moved between the two: pd_wake, startup, replica_window and balance, whose counts did not change, took 1.8, 1.5, 1.4 and 1.3 times as long in the run of 837ddbe. At the speed of the run of 2b26197 that run would have taken some 200 to 240 CPU-minutes, as the 225.8 of the earlier machine suggests, so the cut is about 2.3 times and not 3.2.

| Bench | Runs | Analysis s before | CPU s after | Time points before | Time points after | Newton iterations before | Newton iterations after |
|---|---|---|---|---|---|---|---|
| calibrate | 15 | 6701 | 2055 | 260005 | 125665 | 746617 | 397765 |
| model (with the damping fault) | 6 | 7457 | 1201 | | | 792343 | 190608 |
| pd_wake | 3 | 1047 | 590 | 38945 | 38945 | 87134 | 87134 |
| pd_wake_long (with the w fault) | 6 | 1040 | 254 | 30545 | 8772 | 118678 | 38431 |
| pd_current | 3 | 690 | 25 | 4711 | 673 | 58531 | 2787 |
| recalibrate | 1 | 439 | 165 | 18082 | 7899 | 51031 | 23863 |
| thd | 3 | 385 | 213 | 20099 | 17090 | 48282 | 41735 |
| cmfb_loop | 3 | 327 | 120 | | | 19704 | 13908 |
| ac_response | 30 | 311 | 149 | | | 32249 | 21886 |
| replica_window | 3 | 246 | 173 | 10523 | 10523 | 27734 | 27734 |
| corner_match | 3 | 211 | 127 | 6348 | 6348 | 21723 | 18066 |
| power (with the cal_en fault) | 2 | 203 | 124 | 8209 | 8178 | 18239 | 18206 |
| balance | 3 | 198 | 155 | 9164 | 9164 | 24996 | 24996 |
| startup | 3 | 131 | 85 | 5601 | 5601 | 14177 | 14177 |
| fold_gm | 3 | 109 | 66 | | | 14060 | 7880 |
| noise | 3 | 62 | 19 | | | 3290 | 1794 |
| node_cap | 3 | 53 | 37 | | | 6568 | 4636 |
| supply_shift | 1 | 25 | 12 | | | 2777 | 1710 |

By the plan's groups, the run of 2b26197 spent 34.2 CPU-minutes on calibrate (allocation 45), 20.0 on the model bench (25), 14.5 on the power-down benches (12) and 28.4 on everything else, pytest, the logic flow and signoff itself (38); the run of 837ddbe 111.7, 124.3, 46.3 and 24.9 (its last share is the remainder after the analysis times above, so it is low). The cuts, each measured on its own:

- lpf has no clock pin, so lpf_cal's 1 MHz clock is now made inside the co-simulation (tb/lpf_cal_cosim.sv, its phase given by +clock_phase_ns). d_cosim advances the logic only on a converged step and hands an output on at once only if the step has passed the output's time by less than its delay. Otherwise it cuts the step back, and a step that the solver then rejects sends the logic back in time ('time reversal' in Icarus's shim). The delay is therefore 0.41 us, above the 0.2 us step cap and below half a clock period, and the phase puts the lines' edges 5.5 ns after each half microsecond, where the analog clock had them. A mark output that toggles with the lines and reaches its own bridge 50 ps later forces a short step into each switching. Without it the run at tt stopped with 'timestep too small' at 321.5 us, where trim3 rises.
- calibrate at tt took 8369 time points and 24412 iterations against 17396 and 47858, and recalibrate at slow 7899 and 22704 against 18082 and 49872. A 0.4 us cap gave 6989 points at tt, but the trial charge errors then lay up to 0.003 points from a 0.1 us run, against 0.0003 with 0.2 us. The posts now fail a log with any message of d_cosim or its shim that shows the two out of step (tests/cases/cosim_out_of_step.log).
- Codes and corners are the same at tt, slow, fast and three fast samples. The cycles to done read 397.504 everywhere against 397.509 to 397.519. In the old deck some lines switched 37 to 43 ns late where d_cosim recovered from a cut step, and that also moved recalibrate's two trial discharges by 0.108 mV (0.056 %, 37 ns of the 64 us window). The trial charge errors moved by up to 0.0003 points at tt and slow, where the old deck's own figures moved by up to 0.0006 with its step cap alone, and by up to 0.003 points at fast. Of these only trial 3 at tt is a row (0.14957 % before and after), and trial 1 of recalibrate (0.00253 against 0.00230 %).
- The model bench's block runs became index sweeps (entries in "CI time" above): 26785, 32656 and 34683 Newton iterations at tt, slow and fast against 157912, 178568 and 49866. The damping fault still fails model_agreement with 9.56, 9.39 and 9.53 % at tt, slow and fast (run of 922a628).
- pd_current held its step at 0.2 us. At slow that cap met a step at which Newton failed on every second or third point from 10 us on (481 rejected points), while 0.1, 0.5, 1, 2 and 4 us ran clean, so the cap is now 2 us (52310 against 862 iterations at slow). The pd current moved by 2.3 pA at tt, at ngspice's 1 pA abstol, about the point-to-point jitter of 1.1 pA rms.
- pd_wake_long's cap went from 0.1 to 0.5 us, and pd is driven without its 1 kOhm, behind which the run at slow stopped with 'timestep too small' at pd 3 ns into the wake edge at caps of 0.2, 0.4 and 1 us. The ready times moved by +0.84 us at tt and +0.95 us at fast. reltol=1e-5 alone moves them by 0.62 us, and a figure of this kind at fast moved by 4 us between caps of 0.1 and 0.5 us in the start-up bench, so we take these as the figure's own scatter. The w fault still fails pd_wake_long_settle at slow (399.995 us, the core never starts).
- pd_wake keeps its 0.1 us cap. Gear's damping on the 2 mV step adds about 0.12 %·(h/1 us)² to the corner read, so a 0.5 us cap (26560 against 87134 iterations) raised both step corners by 0.02 to 0.03 % and moved the shift at slow from -0.0021 to -0.0057 %, beyond that figure's 0.0001 % scatter. ngspice holds one cap for a whole run, so the 400 us before the first step cannot run at a larger one.
- `.option noopiter gminfactor=2` in tb/idle.inc, tb/unfolded.inc and tb/fold_gm.sp: ac_response's 30 runs took 21886 against 32249 iterations, cmfb_loop 13908 against 19704, fold_gm 7880 against 14060, every figure within the operating point's tolerance. The THD transient ends at 5 ms instead of 6 ms, with the same figures to 0.001 dB.
- Tried and dropped: KLU in replica_window and balance (5 % less CPU), a TSTEP of 0.5 us in corner_match (the difference moved by 0.02 %), and no step cap in the power bench, which still stopped with 'timestep too small' at vcm, 50.7 us into the run at tt transistors, wcs passives and 0 C and 33.1 us with the cal_en fault at tt.

On the clean clone of 2b26197 make test took 97.1 CPU-minutes, within its 120, and .ci/run 13.5 of 30 minutes on eight cores. A clean clone of 71373af pinned to two cores (taskset -c 0,1, so that signoff ran two jobs at a time) later the same morning did the same work, every count equal, in 166.2 CPU-minutes, and its .ci/run took 84.1 min, within the 120 minutes of a two-core machine. The THD deck at tt, run alone on an idle core during and after it, took 120 to 127 s against 67 s in the run of 2b26197, so the machine had slowed by about 1.8 and the work had not grown. The CPU budget thus holds on the machine's faster hours only and stays in signoff/pending. calibrate still takes about 8400 points a run against a floor of about 3300 that the 0.2 us cap sets over the 656 us run. Most of the rest are the 60 to 220 points at each of the 25 instants at which the logic lines switch, where the steps fall to 3 to 50 ps for 2 to 70 ns by truncation error (one tt run read point by point). We take the kit buffers on the lines and the comparator's regeneration to set them, but which device limits each step was not read. pd_wake keeps its 0.1 us cap for the whole 1250 us run, and the power-down benches stay over their share of 12 CPU-minutes (14.5 and 20.0 in the two runs).

The counts of calibrate at tt and of the model bench at tt are own rows (cost_calibrate_time_points, cost_model_newton_iterations), 25 % above the cut runs, so a bench whose cost creeps back fails CI on any machine.

## Starts that stopped

Three benches had stopped at their start, each with 'timestep too small' at vcm. The calibrate, power and THD benches held vcm at 0.35 V from t = 0 through 10 kOhm into its 36 um x 36 um cap_cmim, and the other references, the inputs and the logic levels at their final levels, while the supply stood at 10 mV (0 V in THD) and every device of lpf was off. vcm's edge, with a time constant of about 20 ns, then fell inside the first step of 0.1 us.

- The power deck of a5cb5d5 stopped 3.8 us into the ramp at tt transistors, wcs passives and 0 C, and still did with the present circuit. With the references, inputs and logic levels rising with the supply over the same 10 us, as they do on the chip, it runs through and reads 0.81546 uW. The same deck with the operating-point options of tb/idle.inc (noopiter, gminfactor=2) had run through with stepped references too (0.81548 uW), so those options only hid the stop. The power and THD benches now ramp their references (they set ramped_levels=1 for tb/idle.inc). The benches of tb/idle.inc that start from an operating point keep plain sources, because with the ramp's breakpoints in corner_match its step read at fast moved from -0.0205 to -0.0235 %. Power at tt reads 0.99023 uW as before and THD -61.373 and -65.603 dBc at tt and fast against -61.371 and -65.600 dBc.
- The calibrate stop at the first time point at fast did not come back in 54 mismatch samples of seeds 1 to 9 (samples 10001 to 90006, each run to 2 us), so its draw was not found again. In every sample the solver cut the first step from 0.1 us to about 1.25 ns and rejected 30 to 48 steps in the first 2 us, with vcm the node that moved. With the references and inputs rising with the supply the first 2 us of sample 90001 took 72 time points with 11 rejected, against 231 with 48. calibrate now ramps them, and reads the same codes, corners and charge errors at tt and fast (8371 and 8323 time points).
- The THD stop at fast came with the third fold resize, which was taken back, so it was not repeated. The THD deck ramps its references now as well.
- After these changes the calibrate bench at fast ran 24 mismatch samples of seed 7 (samples 70001 to 70024) and the run without mismatch, each to its end (`signoff sim signoff/lpf.toml calibrate --corner fast --samples 24 --seed 7` on 2b26197). Every run gave its figures, and no log holds 'timestep too small' or one of the out-of-step messages of d_cosim and its shim on which the post fails. The samples found codes 23 to 26 and calibrated to 9720.5 to 10162 Hz (sigma 119 Hz), in 8265 to 8543 time points a run. The crossings record on 922a628 (doc/records/crossings.md) has a figure for every bench at all six crossings, with supply_power 0.81546 uW at tt transistors, wcs passives and 0 C, where a5cb5d5 had stopped.
