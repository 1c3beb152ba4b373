# lpf datasheet

lpf is a self-tuning second-order Butterworth gm-C low-pass with a 10 kHz corner, made for the anti-alias filter of a biopotential and body-sound channel. It is built on IHP SG13G2 from sg13_lv devices. The filter is a Tow-Thomas biquad of weak-inversion PMOS transconductors on cap_cmim integrating capacitors (10 pF a side). One Vittoz reference sets every unit gm through a single rppd resistor, which a 5-bit code trims. At start-up the calibration logic lpf_cal runs a successive-approximation search, in which a replica transconductor integrates a bench step onto C_cal for 64 clock periods and a comparator checks the result against a bench reference. The code is then frozen and the calibration path is powered down.

```
 inp/inn --[lpf_stage_a]--v1--[lpf_stage_b]--+-- outp/outn
            gm_in vin - gm_fb v2            |    gm_int v1, C2 = 10 pF a side
            - gm_q v1, C1 = 10 pF a side    |
                 ^ t_in t_fb t_q  ^ t_int   +-- both loops closed by lpf_cmfb
 [lpf_bias_core]--iref-->[lpf_bias_dist]--t_rep-->[lpf_replica]--C_cal 10 pF a side-->[lpf_comp]--comp
   ^ trim[4:0] (R = R0 + code R_lsb)                     ^ cal_rst chop hold               ^ sample clk
 [lpf_cal] SystemVerilog: trim[4:0] cal_en cal_rst chop comp_clk sample done pd ready   <- clk, rst_n, pd_req
```

A higher code gives a larger R and a lower corner. The reset code is 16 (10000). The bias core is drawn (below), and every other analog block is a schematic.

![Drawn bias core lpf_bias_core](lpf_bias_core.png)

## Ports

lpf, the analog macro:

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| inp, inn | input | differential input around vcm |
| outp, outn | output | differential output, for a load of 0.2 pF a side |
| vcm | input | common-mode reference, 0.35 V |
| cal_stepp, cal_stepn | input | calibration step, vcm + 5 mV and vcm - 5 mV, driven from at most 10 kOhm |
| cal_refp, cal_refn | input | calibration reference, 0.45 V + 118.2 mV and 0.45 V - 118.2 mV, driven from at most 1 kOhm |
| trim0 to trim4 | input | trim code from lpf_cal |
| cal_en, cal_rst, chop, comp_clk, cal_sample | input | calibration controls from lpf_cal |
| pd | input | power-down from lpf_cal, high: every current stops, the outputs are held at vcm and the trim code is kept |
| comp | output | comparator decision, 1 when the replica's gm is below target; held at 0 outside the compare phase |

Every digital input and comp pass through an sg13g2_buf_1 inside lpf. Every cell but pd's own buffer runs from a supply that pd opens.

lpf_cal, the calibration logic (rtl/lpf_cal.sv):

| Port | Direction | Function |
|---|---|---|
| clk | input | 1 MHz clock |
| rst_n | input | asynchronous reset, active low, released in step with clk by a two-stage synchroniser |
| comp | input | from lpf comp |
| pd_req | input | power-down request, asynchronous, through a two-stage synchroniser |
| trim[4:0] | output | trim code, 10000 during reset |
| cal_en | output | calibration path on, high from reset until done |
| cal_rst | output | precharge of C_cal to the reference (settle phase) |
| chop | output | chop of the replica, second half of the 64-cycle window |
| sample | output | compare phase, to lpf cal_sample |
| comp_clk | output | comparator clock, last cycle of each trial |
| done | output | search finished, code frozen |
| pd | output | to lpf pd, pd_req two cycles later; held low through reset |
| ready | output | code valid and bias settled: rises with done, or 250 cycles after pd falls |

The parameters INTEGRATE_CYCLES (64) and COMPARE_CYCLES (2) must stay at their defaults, because the bench reference is scaled to a 64-period window. READY_CYCLES (250) is the wake count after pd.

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | 0 | 27 | 70 | C |
| Clock clk | | 1 | | MHz |
| vcm | | 0.35 | | V |
| Load on outp and outn | | 0.2 | | pF a side |
| Source impedance of cal_refp and cal_refn | | | 1 | kOhm |
| Source impedance of cal_stepp and cal_stepn | | | 10 | kOhm |

The replica's step current flows into cal_refp and cal_refn through the precharge switches while cal_rst is high, so a reference of higher impedance moves the calibrated code. With 1 MOhm behind all four of these inputs the calibration fails: at tt the search ends at code 31 and the corner at 7.41 kHz (calibrate bench with the four resistors changed, development run on eb73363, extracted core). Every bench of the project drives these inputs through the resistances above.

Every figure below is given at three corners:

| Corner | Transistors | Passives | VDD | Temperature |
|---|---|---|---|---|
| tt | tt | typical | 1.2 V | 27 C |
| slow | ss | wcs | 1.08 V | 0 C |
| fast | ff | bcs | 1.32 V | 70 C |

## Use

1. Apply the supply, vcm and the bench references cal_stepp, cal_stepn, cal_refp and cal_refn, and run clk at 1 MHz. Hold rst_n low.
2. Release rst_n no earlier than t_ready = 250 us after the supply is good. This is the bias settling to 0.1 % at slow (151.4 us) with margin.
3. lpf_cal starts from code 10000 and decides the five bits from the MSB down. Each trial has a settle phase of 4, 22, 16, 12 and 12 cycles for bits 4 to 0, with cal_rst high, then a 64-cycle integration with chop high for its second half, then 2 compare cycles with sample high and one comp_clk pulse. A bit is cleared when comp is 1.
4. done rises 398 clock cycles after rst_n is released (396 cycles of search and 2 of reset synchronisation). cal_en then falls, the replica and comparator are off and the code is held.

Note that the trial codes move the filter's corner, so the output is not valid until done. A new calibration is started by holding rst_n low for at least 250 us. lpf_cal keeps cal_en asserted through reset, and the replica needs that time to wake from its rest state before trial 1.

## Power-down

lpf_cal takes pd_req and drives lpf pd two clock cycles later. In pd every current of lpf stops, the bias core included, stage A's outputs and the filter outputs are held at vcm, and the trim code is kept, so the part wakes without a new search. lpf_cal holds cal_en, cal_rst, chop, comp_clk and sample low while pd is high.

1. ready falls with pd. The output is not valid from then on.
2. When pd_req falls, pd falls two cycles later and the bias wakes. ready rises exactly 250 clock cycles after pd falls. The bias is within 0.1 % of its final value 188 us after pd falls at slow, the slowest corner, after a short or a long power-down.
3. A pd_req during a search stops it. The search starts again from code 10000 when the 250 cycles after pd's fall have passed, and done and ready follow 396 cycles later.
4. rst_n clears the request path, so the macro is powered through reset as at power-up. If pd_req is still high when rst_n is released, pd rises again once the search has left reset, and the search waits as in step 3.

A new search after a power-down is needed only when the temperature has moved by more than the drift budget since the last one.

| Figure | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| Supply current in pd | 0.67 nA | 0.26 nA | 9.47 nA | at most 10 nA | extracted core (pd_current) |
| Current from vcm in pd (held outputs) | 2.8 nA | 0.3 nA | 34.1 nA | | extracted core (pd_current) |
| Bias within 10 % after a 100 us pd | 48.8 us | 21.7 us | 60.5 us | at most 200 us | extracted core (pd_wake) |
| Bias within 0.1 % after a 100 us pd | 87.3 us | 187.8 us | 81.7 us | before ready, 250 us | extracted core (pd_wake) |
| Bias within 10 % after a long pd | 49.9 us | 24.0 us | 60.5 us | at most 200 us | extracted core (pd_wake_long) |
| Bias within 0.1 % after a long pd | 88.4 us | 186.1 us | 81.6 us | before ready, 250 us | extracted core (pd_wake_long) |
| Corner after the wake against before pd, code kept | +0.0001 % | -0.0021 % | -0.0022 % | within 0.3 % | extracted core (pd_wake) |

The figures come from `signoff run signoff/lpf.toml` inside `.ci/run` on a clean clone of f1366cc. A long pd is simulated from the rest state with the core's start-up sense node preset at VDD, as it is after seconds in pd. The corner is read from a 2 mV step at code 01110 before pd and after ready, and that read lies within 0.06 % of the AC corner (review_step_ac_corner). At fast pd's own kit buffer takes 3.5 nA of the supply current in pd, the core 1.4 nA, lpf_bias_dist 1.2 nA, the replica 1.9 nA, each stage 0.45 nA and each lpf_cmfb 0.06 nA (block ammeters in a development copy of pd_current). The bench drives pd, the kept code and the gate on comp from a logic supply of its own, which gives 1.4 nA at fast, mostly gate current of the gated buffers' inputs. The held outputs draw the NMOS sinks' leakage from vcm.

## Electrical characteristics

"Extracted core" means that lpf_bias_core is simulated from its extracted layout and every other block from its schematic. "Model" means the Verilog-A model (model/lpf_biquad.va), whose parameters the model bench fits from block runs with the extracted core at the same corner. "Sign-off run" is `signoff run signoff/lpf.toml` inside `.ci/run` on a clean clone of commit f1366cc, which ended SIGNOFF PASS, and the bench that gives the figure is named in parentheses. "Monte Carlo record" is doc/records/monte_carlo.md (`make monte-carlo` on a3489d3, 16 mismatch samples a corner with seed 2, of which slow sample 20006 gave no figure). Rows without a sample count are without mismatch. Where a row gives a minimum and a maximum over corners, the typical value is the tt figure. Corner errors are against 10 kHz.

### Corner before and after trim

| Corner | Code | Transistors | Error | Model | Error | Model against transistors |
|---|---|---|---|---|---|---|
| tt, after trim | 14 | 10044 Hz | +0.44 % | 10060 Hz | +0.60 % | +0.15 % |
| slow, after trim | 6 | 10003 Hz | +0.03 % | 10012 Hz | +0.12 % | +0.09 % |
| fast, after trim | 25 | 9891 Hz | -1.09 % | 9914 Hz | -0.86 % | +0.24 % |
| tt, before trim | 16 | 9628 Hz | -3.72 % | 9643 Hz | -3.57 % | +0.16 % |
| slow, before trim | 16 | 8001 Hz | -19.99 % | 8008 Hz | -19.92 % | +0.10 % |
| fast, before trim | 16 | 11707 Hz | +17.07 % | 11734 Hz | +17.34 % | +0.23 % |

The transistor corners after trim come from the calibrate bench, where the whole circuit finds its own code with lpf_cal and the same ngspice run then reads the AC corner at that code (sign-off run, extracted core). Every other figure of this table comes from the model bench of the same run: the model's search finds the same codes, and the bench compares the model's -3 dB corner with the whole circuit's AC corner at that code and at code 16 (extracted core), which agrees with the calibrate bench within 0.3 Hz (10044.2, 10003.0 and 9890.2 Hz against 10044.0, 10002.8 and 9890.5 Hz). model_agreement allows 3 %.

### Electrical table

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Corner after trim | tt, 16 samples | 9687 | 10044 | 10085 | Hz | 9400 to 10600 | extracted core, typ from the sign-off run (calibrate), min and max from the Monte Carlo record |
| Corner after trim | slow, 15 samples | 9789 | 10003 | 10204 | Hz | 9400 to 10600 | as above |
| Corner after trim | fast, 16 samples | 9622 | 9891 | 10080 | Hz | 9400 to 10600 | as above |
| Corner after trim | 4 samples a corner | 9778 | | 10046 | Hz | 9400 to 10600 | extracted core, sign-off run (calibrate) |
| Corner before trim | tt, code 16, 10 samples | 9313 | 9628 | 9861 | Hz | | extracted core, sign-off run (ac_response; typ without mismatch from the model bench's whole-circuit AC) |
| Corner before trim | slow, code 16, 10 samples | 7705 | 8001 | 8218 | Hz | | as above |
| Corner before trim | fast, code 16, 10 samples | 11397 | 11707 | 11916 | Hz | | as above |
| Final corner error over the trim range | a part whose gm is scaled, each corner | -1.62 | | +1.70 | % | | model, sign-off run (model, quantization.csv) |
| Corner drift, 0 to 70 C | code found at 27 C, each corner | 0.41 | 0.51 | 0.91 | % | at most 6 (stretch) | model, sign-off run (model) |
| Passband gain at 100 Hz | code 16, 10 samples a corner | -0.069 | | +0.214 | dB | 0 +- 0.3 | extracted core, sign-off run (ac_response) |
| Corner shift over 1.08 to 1.32 V | tt, code 16 frozen | | 0.15 | | % | at most 3 | extracted core, sign-off run (supply_shift) |
| Supply power, calibration path off | tt, code 16 | | 0.99 | | uW | at most 1.3 | extracted core, sign-off run (power) |
| Supply power, calibration path off | calibrated code | 0.89 (slow) | 1.03 (tt) | 1.37 (fast) | uW | | extracted core, `signoff sim signoff/lpf.toml power --corner C --at code=N` on 96d023a, one run a corner |
| THD | 20 mVpp differential, 1 kHz, code 16 | -65.6 | -61.4 | -58.0 | dBc | at most -45 | extracted core, sign-off run (thd) |
| Output noise, 10 Hz to 10 kHz, estimate from .noise | code 16 | 93.3 | 98.2 | 106.5 | uVrms | at most 80 (stretch) | extracted core, sign-off run (noise) |
| Start-up, bias within 10 % | 10 us supply ramp | 32.2 | 40.2 | 44.3 | us | at most 200 | extracted core, sign-off run (startup) |
| Start-up, bias within 0.1 % | 10 us supply ramp | 75.8 | 95.2 | 158.8 | us | at most 250 | extracted core, sign-off run (startup) |
| t_ready, supply good to rst_n release | | 250 | | | us | | set from the slow start-up above |
| Calibration, rst_n release to done | each corner | | 397.5 | | cycles | at most 400 | extracted core, sign-off run (calibrate) |
| Minimum rst_n pulse for a new calibration | from the rest state | 250 | | | us | | extracted core, sign-off run (recalibrate) |
| CMFB phase margin | three loops, each corner | 77.9 | | 88.0 | deg | at least 60 | extracted core, sign-off run (cmfb_loop) |
| Supply current in pd | each corner | 0.26 (slow) | 0.67 (tt) | 9.47 (fast) | nA | at most 10 (own row) | extracted core, sign-off run (pd_current) |
| Wake from pd, bias within 0.1 % | short and long pd, each corner | 81.6 | | 187.8 | us | before ready, 250 us | extracted core, sign-off run (pd_wake, pd_wake_long) |

The calibrate bench releases rst_n half a clock period before a rising edge, so it counts 397.5 periods to done. With a 250 us rst_n pulse from the rest state, trial 1 of the new search differs from a warm repeat by +0.003 % in charge at slow (recalibrate, limit +-0.2 %). The drawn core alone starts in 24.0, 23.5 and 23.0 us at tt, slow and fast (core_startup of `signoff run signoff/lpf_bias_core.toml` in the same `.ci/run`, extracted core). The final corner error over the trim range is the model's corner at each code times the gm scale of a part that keeps that code, for every scale that keeps a code from 0 to 31, so it contains the quantization and each corner's own offset. The logic passes its cocotb bench (28 tests), its Icarus reset test (no unknown output bit) and the OpenROAD flow at 1 MHz with a 5 % derate (no DRC violation, worst setup slack 798.8 ns and worst hold slack 0.094 ns over the slow and fast Liberty corners), all in the sign-off run.

We note the following limitations:
- Supply power at fast with the calibrated code (1.37 uW) is above 1.3 uW. The specification states that row at tt only.
- The output noise estimate misses the stretch limit of 80 uVrms at every corner.
- The held outputs draw 34 nA from vcm in pd at fast.
- Without mismatch the calibrated corner at fast lies 1.1 % below 10 kHz, against +-1 % at tt and slow. It moved 0.34 % lower at the same code when power-down was added, for filter and replica alike.
- In the crossings record (doc/records/crossings.md, `make crossings` on a5cb5d5) every row is met at the six crossings but supply_power at tt transistors, wcs passives and 0 C, where the power bench stopped 3.8 us into its supply ramp and gave no figure (design notes). The supply power reaches 1.29 uW at tt transistors, bcs passives, 1.2 V, 70 C, at code 16, and the calibrated corner lies from 9865 to 10021 Hz.

## Curves

The calibrated response at each corner's code is shown below. The AC corners read from these curves are 10044, 10003 and 9891 Hz at tt, slow and fast. They come from the corner_match bench with the extracted core, run at the codes of the sign-off run, on b6d7fb8 (`signoff sim signoff/lpf.toml corner_match --corner tt --at code=14 -j 1 --out build/doc/response_tt`, and likewise slow at code 6 and fast at code 25). The plot was made by `python3 doc/plots.py response --tt build/doc/response_tt/spec/corner_match/tt_code_14.0 --slow build/doc/response_slow/spec/corner_match/slow_code_6.0 --fast build/doc/response_fast/spec/corner_match/fast_code_25.0`.

![Calibrated frequency response](plots/response.png)

The corner against the trim code at each corner comes from the model, from the model bench of the sign-off run on b6d7fb8 (`python3 doc/plots.py corner_code --tt RUN/tt --slow RUN/slow --fast RUN/fast`, where RUN is the bench's run folder build/signoff/lpf/spec/model). The transistors agree with it at the codes in the table above.

![Corner against trim code](plots/corner_code.png)

The calibrated corner over the Monte Carlo record (`make monte-carlo` on a3489d3) lies within 9622 to 10204 Hz for 47 of its 48 samples, with sigma 132, 105 and 125 Hz at tt, slow and fast. Slow sample 20006 gave no figure, because its AC run's operating point fell back to the bias core's zero current before calibrate's AC run got its node shunt (design notes). The plot was made by `python3 doc/plots.py monte_carlo doc/records/monte_carlo.md`.

![Calibrated corner over mismatch samples](plots/monte_carlo.png)
