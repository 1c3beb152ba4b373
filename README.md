# lpf: self-tuning 10 kHz gm-C anti-alias low-pass on SG13G2

lpf is a second-order Butterworth low-pass with a 10 kHz corner for the biopotential and body-sound channel of a wearable monitor chip. It is built from weak-inversion PMOS transconductors and cap_cmim integrating capacitors on IHP SG13G2 sg13_lv devices. One Vittoz reference biases every transconductor, so every unit gm is set by one trimmed rppd resistor. At start-up a replica transconductor measures gm/C against the bench clock, a StrongARM compares the result with a bench reference, and a 5-bit successive-approximation search in lpf_cal trims the resistor. The filter then runs with the code frozen and the calibration path powered down.

```
 inp/inn --[lpf_stage_a]--v1--[lpf_stage_b]--+-- outp/outn
            gm_in vin - gm_fb v2            |    gm_int v1, C2 = 10 pF a side
            - gm_q v1, C1 = 10 pF a side    |
                 ^ t_in t_fb t_q  ^ t_int   +-- both loops closed by lpf_cmfb
 [lpf_bias_core]--iref-->[lpf_bias_dist]--t_rep-->[lpf_replica]--C_cal 10 pF a side-->[lpf_comp]--comp
   ^ trim[4:0] (R = R0 + code R_lsb)                     ^ cal_rst chop hold               ^ sample clk
 [lpf_cal] SystemVerilog: trim[4:0] cal_en cal_rst chop comp_clk sample done pd ready   <- clk, rst_n, pd_req
```

## Results

Every figure below comes from one sign-off run, `signoff run signoff/lpf.toml` inside `make test` of `.ci/run` on a clean clone of commit f1366cc, at the corners tt (1.2 V, 27 C), slow (ss, wcs passives, 1.08 V, 0 C) and fast (ff, bcs passives, 1.32 V, 70 C), unless the row names another run. Every other row of the specification is met. The Source column says what was simulated. "Extracted core" means that lpf_bias_core is simulated from its extracted layout and every other block from its schematic (signoff labels such a run 'schematic', because some block is a schematic). "Model" means the Verilog-A model with parameters from block runs with the extracted core, made in the same bench. Rows that the specification states with mismatch give the range over the run's fixed-seed samples, and the others are without mismatch.

| Row | Limit | tt | slow | fast | Bench | Source |
|---|---|---|---|---|---|---|
| Corner after calibration | 9.4 to 10.6 kHz | 10044 Hz (code 14) | 10003 Hz (code 6) | 9891 Hz (code 25) | calibrate | extracted core |
| Corner after calibration, 4 mismatch samples a corner | 9.4 to 10.6 kHz | 9898 to 10026 Hz | 9837 to 9976 Hz | 9777 to 10046 Hz | calibrate | extracted core |
| Model corner at the model's calibrated code (2) | | 10056 Hz (code 14) | 10012 Hz (code 6) | 9911 Hz (code 25) | model | model |
| AC corner of the whole circuit at that code | | 10044 Hz | 10003 Hz | 9890 Hz | model | extracted core |
| Model corner against the transistors (2) | at most 3 % | +0.12 % | +0.09 % | +0.21 % | model | model, extracted core |
| Corner drift from 0 to 70 C, code found at 27 C (stretch) (2) | at most 6 % | 0.50 % | 0.42 % | 0.90 % | model | model |
| Corner before calibration, code 10000 (2) | (recorded) | 9652 Hz model, 9628 Hz transistors | 8011 Hz model, 8001 Hz transistors | 11730 Hz model, 11707 Hz transistors | model | model, extracted core |
| Corner before calibration, code 10000, 10 mismatch samples | (recorded) | 9313 to 9861 Hz | 7705 to 8218 Hz | 11397 to 11916 Hz | ac_response | extracted core |
| Final corner error over the trim range (quantization.csv) (2) | (recorded) | -1.38 to +1.47 % | -1.11 to +1.73 % | -1.66 to +1.24 % | model | model |
| Step corner against AC corner, code 01110 | +-0.3 % | -0.039 % | -0.054 % | -0.022 % | corner_match | extracted core |
| Cycles from rst_n release to done | at most 400 | 397.5 | 397.5 | 397.5 | calibrate | extracted core |
| Charge error of trials 2 and 3 from bias settling | at most 0.2 % (tt) | 0.15 % | 0.13 % | 0.18 % | calibrate | extracted core |
| Trial 1 charge error after a 250 us rst_n pulse from the rest state (2) | +-0.2 % (slow) | | +0.002 % | | recalibrate | extracted core |
| Passband gain at 100 Hz, code 10000, 10 mismatch samples | 0 +- 0.3 dB | -0.060 to +0.189 dB | -0.069 to +0.214 dB | -0.049 to +0.160 dB | ac_response | extracted core |
| THD at 20 mVpp differential, 1 kHz | at most -45 dBc | -61.4 dBc | -58.0 dBc | -65.6 dBc | thd | extracted core |
| Corner shift over 0.9 to 1.1 vdd, code frozen | at most 3 % (tt) | 0.15 % | | | supply_shift | extracted core |
| Bias within 10 % after a 10 us ramp | at most 200 us | 40.2 us | 32.2 us | 44.3 us | startup | extracted core |
| Bias within 0.1 %, sets t_ready = 250 us | at most 250 us | 95.2 us | 158.8 us | 75.8 us | startup | extracted core |
| Supply power, calibration path off, code 10000 | at most 1.3 uW (tt) | 0.99 uW | | | power | extracted core |
| Supply power, calibration path off, calibrated code (1) | (recorded) | 1.03 uW (code 14) | 0.89 uW (code 6) | 1.37 uW (code 25) | power | extracted core |
| CMFB phase margin, stage A / B / replica | at least 60 deg | 86.5 / 87.5 / 79.6 | 87.4 / 88.1 / 83.4 | 86.4 / 87.5 / 77.9 | cmfb_loop | extracted core |
| Supply current in pd, from power-up (2) | at most 10 nA (own row) | 0.68 nA | 0.26 nA | 9.47 nA | pd_current | extracted core |
| Bias within 10 % / 0.1 % after a 100 us pd | 200 us / 250 us (own rows) | 48.8 / 87.3 us | 21.7 / 187.8 us | 60.5 / 81.7 us | pd_wake | extracted core |
| Bias within 10 % / 0.1 % after a long pd, w preset at VDD (2) | 200 us / 250 us (own rows) | 50.2 / 89.2 us | 23.7 / 186.3 us | 60.6 / 82.6 us | pd_wake_long | extracted core |
| Corner after the wake against before pd, code 01110 kept | +-0.3 % (own row) | +0.0001 % | -0.0021 % | -0.0022 % | pd_wake | extracted core |
| Replica C_cal difference lost over the window, no step | +-0.3 % | 0.054 % | 0.027 % | 0.225 % | replica_window | extracted core |
| C_cal step at the chop, no step | +-0.12 mV | -0.002 mV | -0.002 mV | -0.004 mV | replica_window | extracted core |
| Stage A / B gm per unit pair against the replica's | +-0.5 % | 0.14 / 0.01 % | 0.14 / 0.01 % | 0.20 / 0.07 % | fold_gm | extracted core |
| 10 mV trial against the small-signal discharge, less the compression | +-0.6 % | -0.40 % | -0.55 % | -0.12 % | balance | extracted core |
| C_cal node against C2 node | +-0.5 % | +0.01 % | +0.06 % | -0.06 % | node_cap | extracted core |
| Vittoz M1 V_DS / UT | at least 5 | 13.1 | 17.7 | 8.4 | core_dc | extracted core |
| Output noise 10 Hz to 10 kHz, estimate from .noise (stretch) | at most 80 uVrms | 98.3 | 93.4 | 106.6 | noise | extracted core |
| NMOS current over its own V_GS = 0 current at a tenth of the bias, smallest (stretch) | at least 5 (own row) | | | 0.21 | fold_rule | schematic |
| Logic bench, failed tests of 28 | 0 | 0 | | | logic_tb | RTL |
| Reset test, unknown output bits | 0 | 0 | | | logic_reset | RTL |
| Routed lpf_cal: DRC violations / worst setup / worst hold slack at slow and fast, 5 % derate | 0 / at least 0 / at least 0 | 0 / 798.8 ns / 0.094 ns | | | logic_flow | OpenROAD flow |

(1) `signoff sim signoff/lpf.toml power --corner C --at code=N` on 96d023a, one run a corner.

(2) `.ci/run` on a clean clone of 922a628, after the cuts of the model bench and the power-down benches (doc/design_notes.md, "CI on a two-core machine").

The planted faults are each caught in the same run: cal_en tied high (supply_power, 1.77 uW at tt), one finger missing from the damping tail string (model_agreement, 9.4 to 9.6 % against 3 %), the comparator's sense inverted in lpf_cal (logic_bench, 28 of 28 tests fail), the core's w discharge switch left out of the netlist and the layout (pd_wake_long_settle, the core stays off at slow), and, in the core's own configuration, the isolated cascodes' wells strapped to their drains (LVS).

The drawn core alone passes its own configuration, `signoff run signoff/lpf_bias_core.toml` in the same `.ci/run`: KLayout DRC without a violation, netgen LVS of Magic's extraction with 158 devices and 9 ports matched, and core_startup at 24.0, 23.5 and 23.0 us at tt, slow and fast (at most 200 us). The own rule check (`make layout-rules`) found no LU.b and no wide-metal spacing violation on the redrawn core (development run).

The whole circuit calibrates itself at every corner, and every calibrated mismatch sample lies within 9.4 to 10.6 kHz. Without mismatch the calibrated corner lies within 10 kHz +-1 % at tt and slow and 1.1 % low at fast, where the corner at code 25 moved 0.34 % lower, for filter and replica alike, when power-down was added (design notes). Every binding row is met at every corner with its samples, the model agrees with the transistors within 0.22 %, and the logic passes its bench, reset test and flow. The power-down draws at most 9.5 nA from the supply (fast), wakes within 0.1 % before ready rises at every corner and keeps the corner within 0.003 %. Not met: CI's CPU budget for a 2-core machine on the machine's slower hours (make test 97.1 CPU-minutes in one run and 166.2 in another, against 120), the noise stretch row, and the fold rule of the ECG mode (stretch until that mode is added; three resizes were taken back, the third because of its start-up and balance at slow and a THD bench that gave no figure, design notes). The Monte Carlo record (doc/records/monte_carlo.md, `make monte-carlo` on a3489d3, 16 samples a corner with seed 2, extracted core) puts 47 of the 48 calibrated samples within 9622 to 10204 Hz, with sigma 132, 105 and 125 Hz at tt, slow and fast. Slow sample 20006 gave no figure, because its AC run's operating point fell back to the bias core's zero current, and calibrate's AC run has shunted every node with 1e15 Ohm since (design notes). In the crossings record (doc/records/crossings.md, `make crossings` on 922a628, extracted core) every bench gives its figures and every row is met at all six crossings. The calibrated corner lies from 9865 to 10021 Hz and the supply power is at most 1.29 uW (tt transistors, bcs passives, 70 C). signoff/pending lists what is still not met, with its reason. doc/datasheet.md gives the figures as a datasheet, with the response, the corner against code and the Monte Carlo histogram as plots.

## Running it

```
make          # installs the Python packages, builds the logic for d_cosim and runs the calibrate bench at tt, printing the code and the corner
make layout   # writes build/gds/lpf_bias_core.gds from layout/lpf_bias_core.py
make model    # compiles model/lpf_biquad.va with OpenVAF into build/lpf_biquad.osdi
make test     # pytest, then the sign-off runs of signoff/lpf.toml and signoff/lpf_bias_core.toml side by side, then the open items
```

`make tables` regenerates the gm/ID tables (build/tables) from which the devices were sized, and `make review-r1` and `make review-r5` repeat the review runs R1 (replica offset) and R5 (Vittoz pair offset) and write doc/records/r1.md and r5.md. `make layout-rules` measures LU.b and the wide-metal spacing on the drawn core. `make monte-carlo` records the calibrated corner over 16 mismatch samples a corner, and `make crossings` each block's shortest bench at the crossings of tb/crossings.toml, in doc/records (neither is part of CI).

## Sign-off

The project needs the `signoff` command, which judges every locked row of signoff/lpf.limits.toml and the project's own rows through signoff/lpf.toml, and the drawn core alone (DRC, LVS and core_startup) through signoff/lpf_bias_core.toml. Only a last line of SIGNOFF PASS is signed off. A row that fails and stands in signoff/pending ends the run SIGNOFF OPEN. Both configurations end SIGNOFF PASS; the stretch rows print their misses as notes. `make test` runs the two configurations side by side. `.ci/run` on a clean clone of 2b26197 with an empty HOME took 13.5 min on the 8 cores of the machine at hand with nothing else running, make test 800 s of wall time and 97.1 CPU-minutes (spec group of lpf.toml 651 s, its faults 146 s), and both configurations ended SIGNOFF PASS. On a clean clone of 71373af pinned to 2 cores later the same morning, .ci/run took 84.1 min and make test 166.2 CPU-minutes for the same solver counts, again with both configurations at SIGNOFF PASS; the machine itself had slowed by about 1.8 (the THD deck at tt, alone on an idle core, took 120 to 127 s against 67 s in the first run). A machine with 2 cores needs make test within 120 CPU-minutes, so CI time stands in signoff/pending. .ci/run prints make test's CPU time and its split by bench and group, and own rows hold the time points of calibrate and the Newton iterations of the model bench at tt. `signoff sim signoff/lpf.toml BENCH --corner tt` runs one bench at one corner while designing.

## Design

- **Bias.** lpf_bias_core is a Vittoz reference with a unit and a 4x isolated NMOS (W/L 4/32 per unit), each body tied to its own source, so I_ref = n UT ln4 / R. NMOS cascodes and a level-shifting follower hold M1 at 8.5 UT or more, a cascoded PMOS mirror forces equal branches, and a start-up leg injects current only while the loop is off. R is 36 + code units of rppd (w 0.5 um, l 88.7 um), about 2.35 MOhm at code 16 with R_lsb = 45.2 kOhm. lpf_bias_dist copies I_ref into one array of cascoded PMOS tails (17 fingers of 3u x 1.6u per unit tail, t_q at 17:12) driven by a diode at 8 I_ref, and gates the replica's currents with cal_en.
- **Filter.** Each stage is a fully differential folded cascode with PMOS input pairs of 10u x 4u at 21 nA per device (unit gm 0.63 uS), wells tied to the common source. Stage A sums the input, feedback and damping pairs (damping tail at sqrt 2), stage B has one pair. Input and output common mode is vcm = 0.35 V. Each stage's common mode is held by an lpf_cmfb amplifier, three offset PMOS pairs per side so that its sense stays linear over +-150 mV.
- **Calibration.** lpf_replica is six unit pairs on a six-fold copy of stage B's fold, with NMOS switches that precharge C_cal, chop the step and the outputs at cycle 32 and hold the result. While cal_en is low, lpf_bias_dist gates the replica's tail and bias currents and the replica parks its load gate at VDD. lpf_comp samples C_cal only in the compare phase. lpf_cal runs 64 integrate and 2 compare cycles per bit from the reset code 10000, after 4, 22, 16, 12 and 12 settle cycles for the five trials. The first trial keeps the reset code, so its settle cycles went to the 8 and 4 LSB steps, whose bias chain needs about 20 us. done is asserted 396 cycles plus two cycles of reset synchronisation after rst_n.
- **Power-down.** pd stops every current of lpf, the core included. In the core it pulls the mirror and cascode gates to VDD, opens the NMOS legs below them with series switches, discharges the start-up sense node w and opens each start-up injector with its own series switch, so the start-up leg is silent in pd and armed at release. lpf_bias_dist pulls its gate lines to VDD and opens its NMOS copies. Each stage and the replica park the load gate line at VDD and open their pc and NMOS bias legs with series switches, each lpf_cmfb takes its tails and their wells off VDD with a header, and each stage holds its outputs (v1 and the filter outputs) at vcm through NMOS switches, whose counterparts sit on C_cal's nodes for the node match. The kit cells except pd's own buffer, and lpf_comp, run from a supply that a PMOS switch opens in pd, because each cell leaks 1 to 3.6 nA at fast, and the replica's control inverters are own devices with two short NMOS fingers in series. At fast pd's buffer takes 3.5 of the 9.5 nA. The held outputs draw 34 nA from vcm at fast (2.8 nA at tt) through the folds' NMOS sinks at V_GS = 0.
- **Model.** model/lpf_biquad.va is the Tow-Thomas of the signal path as four tanh transconductors (gm vl tanh(v / vl)) on the two integrating nodes, with each node's capacitance and output conductance. The model bench (lpf/model.py, a command bench of signoff) simulates lpf_bias_core, lpf_bias_dist, both stages with their CMFB and the replica through signoff's header and netlist at the corner being judged, at 0, 27 and 70 C. Nested DC sweeps give, for every code 0 to 31, stage B's unit gm and tanh range, both stages' output conductance and the replica's current at the 10 mV step; AC admittance at 1 to 3 MHz gives the v1, output and C_cal node capacitances. It searches the code as the logic would (the largest code whose replica discharges C_cal by 236.4 mV in 64 us), runs the compiled model at every code and temperature, and runs the whole transistor circuit in AC at the found code and at code 16. It prints the model's corner against the transistors', the drift from 0 to 70 C at the code found at 27 C, the corner at code 16, and the range of the final error over the trim range (quantization.csv in its run folder).
- **Logic verification.** tb/logic/test_lpf_cal.py is a self-checking cocotb bench of lpf_cal on Icarus, with a comparator that answers from the ideal trim law R = (36 + code) R_lsb. Its 28 tests cover target codes 0 and 31, targets 0.05 % either side of every bit boundary at both ends of the range, a recalibration by a 250 us rst_n pulse, rst_n inside trial 3, the cycles to done, the held code after done, every trial's phase timing, pd after done (the code is kept and ready rises exactly 250 cycles after pd falls), pd_req inside trial 3 (the search stops, waits for the wake count and starts again from 10000) and rst_n during pd. tb/lpf_cal_reset.sv resets lpf_cal with its inputs at X and then known, and counts unknown output bits. flow/ takes lpf_cal through the stock OpenROAD-flow-scripts flow on ihp-sg13g2 at 1 MHz with a 5 % derate, at the slow and fast Liberty corners.

## Ports of lpf

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| inp, inn | input | differential input around vcm |
| outp, outn | output | differential output, loaded by the next stage (0.2 pF a side) |
| vcm | input | common-mode reference, 0.35 V |
| cal_stepp, cal_stepn | input | calibration step, vcm +- 5 mV, driven from at most 10 kOhm |
| cal_refp, cal_refn | input | calibration reference, 0.45 V +- 118.2 mV (236.4 mV for a 10 mV step), driven from at most 1 kOhm |
| trim0 to trim4 | input | trim code from lpf_cal |
| cal_en, cal_rst, chop, comp_clk, cal_sample | input | calibration controls from lpf_cal (cal_sample holds the replica and connects the comparator) |
| pd | input | power-down from lpf_cal, high: every current stops, the outputs are held at vcm and the trim code is kept |
| comp | output | comparator decision, 1 when the replica's gm is below target; held at 0 outside the compare phase |

Every digital line passes through a kit standard cell (sg13g2_buf_1) inside lpf. Every cell but pd's own buffer runs from a supply that pd opens. rst_n may be released only t_ready = 250 us after the supply is good, and calibration ends 398 cycles of the 1 MHz clock later. A new calibration is started by holding rst_n low for at least 250 us. The replica is off after done, and it wakes from its rest state during that pulse, because lpf_cal asserts cal_en throughout reset.

lpf_cal takes the power-down request pd_req, asynchronous, through a two-stage synchroniser and drives pd and ready. In pd it holds cal_en, cal_rst, chop, comp_clk and sample low and keeps the trim code, so a part wakes without a new search. ready falls with pd and with rst_n, rises with done after a search, and rises exactly 250 clock cycles after pd falls when the code is kept. A pd_req during a search stops it, and the search starts again from 10000 once the 250 cycles have passed. Reset clears the request path, so the macro is powered through reset and its bias has settled when the search starts. A new search is needed after pd only when the temperature has moved by more than the drift budget since the last one.

## Files

| Folder | Contents |
|---|---|
| netlist/ | one subcircuit a file. lpf_bias_core and lpf_bias_dist are typed out by make_bias_core.py and make_bias_dist.py beside them, the stages and lpf_cmfb are expanded from netlist/templates by make_stages.py, and the rest is written by hand |
| rtl/ | lpf_cal.sv |
| tb/ | ngspice testbenches, the d_cosim wrapper lpf_cal_cosim.sv, the cocotb bench of lpf_cal (tb/logic/) and its Icarus reset test |
| lpf/ | Python: gm/ID tables, raw-file reader, corner, THD, settling and loop-gain measurements, the post scripts of the benches, the model bench (model.py), the runners of the logic benches, review runs and records, the probe writer of the fold-rule bench (fold_rule.py) and the noise split by device group (noise_split.py) |
| model/ | lpf_biquad.va, the Verilog-A filter model |
| flow/ | OpenROAD-flow-scripts configuration, SDC and run script for lpf_cal on ihp-sg13g2 |
| signoff/ | lpf.toml, the copied locked limits, pending |
| tests/ | pytest; cases/ (own inputs), faults/ (planted faults), review/ (review-run patches) |
| layout/ | lpf_bias_core.py (gdstk), rules.py (own rule check), picture.py (doc/lpf_bias_core.png) |
| doc/ | datasheet.md, design_review.rst, design_notes.md, records/, plots.py and plots/ (the datasheet's curves), lpf_bias_core.png |

## Tools

ngspice 45 with d_cosim (simulation="ivlng"), Icarus Verilog 13, OpenVAF, Yosys, OpenROAD with OpenROAD-flow-scripts (FLOW_HOME, /opt/orfs/flow by default), the IHP SG13G2 kit under PDK_ROOT and `signoff` come with the machine image. Magic, netgen and KLayout come with the image too, for the drawn core. Python 3 with numpy, pytest, gdstk, cocotb and matplotlib is installed from requirements.txt by make itself (the stamp build/requirements.stamp), so `make` and `make test` need no other set-up. matplotlib serves only doc/plots.py, which CI does not run.
