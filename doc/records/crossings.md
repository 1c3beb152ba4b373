# Corner crossings

Each block's shortest bench, run once at the crossings that the specification's ranges allow: slow transistors and cold with bcs passives at 1.08 V, fast transistors and hot at 1.08 V, and typical transistors against wcs and bcs passives at 0 C and 70 C (1.2 V). The corners are defined in tb/crossings.toml. Run by `make crossings` on a5cb5d5: `signoff sim tb/crossings.toml core_dc startup cmfb_loop ac_response thd power calibrate --corner ss_bcs_cold,ff_bcs_hot_low,tt_wcs_cold,tt_wcs_hot,tt_bcs_cold,tt_bcs_hot -j 4 --out build/records/crossings --samples 0`, without mismatch.

## Rows

The rows of signoff/lpf.toml, judged by signoff over the six crossings together, although most are signed off at tt, slow and fast only. Each line names the crossing where the row is worst.

- thd, met on the schematic: -57.9809 dBc (at most -45) at tt_wcs_cold; 6 values from -65.759 to -57.981
- bias_startup, met on the schematic: 49.6709 us (at most 200) at tt_wcs_cold; 6 values from 30.913 to 49.671
- supply_power, not measured: 1 of 6 runs gave no value: at tt_wcs_cold, ngspice: doAnalyses: TRAN:  Timestep too small; time = 3.82954e-06, timestep = 1.25e-19: trouble with node "vcm", run simulation(s) aborted; see build/records/crossings/spec/power/tt_wcs_cold/run.log
- function_typical, met on the schematic: 9865.38 Hz (at least 9400, at most 10600) at ff_bcs_hot_low; 6 values from 9865.4 to 10021
- function_corners, met on the schematic: 9865.38 Hz (at least 9400, at most 10600) at ff_bcs_hot_low; 6 values from 9865.4 to 10021
- calibration_cycles, met on the schematic: 397.519 cycles (at most 400) at tt_wcs_cold; 6 values from 397.51 to 397.52
- cmfb_stage_a_phase_margin, met on the schematic: 86.0827 deg (at least 60) at tt_bcs_cold; 6 values from 86.083 to 86.967
- cmfb_stage_b_phase_margin, met on the schematic: 87.1797 deg (at least 60) at tt_bcs_cold; 6 values from 87.18 to 87.918
- cmfb_replica_phase_margin, met on the schematic: 74.795 deg (at least 60) at tt_bcs_hot; 6 values from 74.795 to 83.413
- review_m1_vds, met: 8.46495 UT (at least 5) at ff_bcs_hot_low; 6 values from 8.4649 to 18.092
- review_vr_over_ut_ln4, measured: 1.3316 (no limit) at ss_bcs_cold; 6 values from 1.3082 to 1.3557
- review_trial_charge_error, met on the schematic: 0.182557 % (at most 0.2) at ff_bcs_hot_low; 6 values from 0.14569 to 0.18256
- review_t_ready, met on the schematic: 132.612 us (at most 250) at ss_bcs_cold; 6 values from 67.399 to 132.61

The figures of each bench at each crossing follow, as signoff printed them.

## ss_bcs_cold

- `thd ss_bcs_cold: thd_dbc=-61.64, fundamental_mv=9.9989`
- `startup ss_bcs_cold: settle_us=34.343, ready_us=132.61, iref_na=20.532, tail_na=40.956, replica_tail_na=245.73`
- `power ss_bcs_cold: supply_current=-8.1437e-07, power_uw=0.87952`
- `calibrate ss_bcs_cold: f3db_hz=10021, dc_gain=0.99997, code=26, cycles=397.52, trial2_charge_error_pct=0.083069, settle_error_pct=1.1446, trial3_charge_error_pct=0.14821, charge_error_pct=0.14821`
- `cmfb_loop ss_bcs_cold: pm_stage_a_deg=86.698, ugf_stage_a_hz=8755.3, pm_stage_b_deg=87.544, ugf_stage_b_hz=6858.7, pm_replica_deg=81.516, ugf_replica_hz=16043`
- `core_dc ss_bcs_cold: m1_vds_ut=18.092, vr_ut_ln4=1.3316, iref_na=20.532`
- `ac_response ss_bcs_cold: gain_100hz_db=-0.00026876, phase_100hz_deg=-0.67844, f3db_hz=11978`

## ff_bcs_hot_low

- `thd ff_bcs_hot_low: thd_dbc=-65.571, fundamental_mv=9.9972`
- `startup ff_bcs_hot_low: settle_us=35.942, ready_us=70.942, iref_na=25.704, tail_na=50.89, replica_tail_na=305.29`
- `power ff_bcs_hot_low: supply_current=-1.1694e-06, power_uw=1.2629`
- `calibrate ff_bcs_hot_low: f3db_hz=9865.4, dc_gain=0.99974, code=25, cycles=397.51, trial2_charge_error_pct=0.12911, settle_error_pct=1.3297, trial3_charge_error_pct=0.18256, charge_error_pct=0.18256`
- `cmfb_loop ff_bcs_hot_low: pm_stage_a_deg=86.389, ugf_stage_a_hz=8951.2, pm_stage_b_deg=87.502, ugf_stage_b_hz=7315.8, pm_replica_deg=77.972, ugf_replica_hz=19359`
- `core_dc ff_bcs_hot_low: m1_vds_ut=8.4649, vr_ut_ln4=1.3476, iref_na=25.703`
- `ac_response ff_bcs_hot_low: gain_100hz_db=-0.0018981, phase_100hz_deg=-0.69812, f3db_hz=11640`

## tt_wcs_cold

- `thd tt_wcs_cold: thd_dbc=-57.981, fundamental_mv=9.9962`
- `startup tt_wcs_cold: settle_us=49.671, ready_us=114.58, iref_na=16.522, tail_na=32.912, replica_tail_na=197.47`
- `power tt_wcs_cold: ngspice: doAnalyses: TRAN:  Timestep too small; time = 3.82954e-06, timestep = 1.25e-19: trouble with node "vcm", run simulation(s) aborted; see build/records/crossings/spec/power/tt_wcs_cold/run.log`
- `calibrate tt_wcs_cold: f3db_hz=9974.5, dc_gain=0.99995, code=6, cycles=397.52, trial2_charge_error_pct=-0.10219, settle_error_pct=-1.3398, trial3_charge_error_pct=-0.14569, charge_error_pct=0.14569`
- `cmfb_loop tt_wcs_cold: pm_stage_a_deg=86.857, ugf_stage_a_hz=6615.6, pm_stage_b_deg=87.752, ugf_stage_b_hz=5197.6, pm_replica_deg=83.413, ugf_replica_hz=10735`
- `core_dc tt_wcs_cold: m1_vds_ut=15.113, vr_ut_ln4=1.3082, iref_na=16.522`
- `ac_response tt_wcs_cold: gain_100hz_db=-0.00052953, phase_100hz_deg=-1.0201, f3db_hz=7975.5`

## tt_wcs_hot

- `thd tt_wcs_hot: thd_dbc=-62.129, fundamental_mv=9.9961`
- `startup tt_wcs_hot: settle_us=40.452, ready_us=86.952, iref_na=20.85, tail_na=41.555, replica_tail_na=249.34`
- `power tt_wcs_hot: supply_current=-8.7624e-07, power_uw=1.0515`
- `calibrate tt_wcs_hot: f3db_hz=9879.1, dc_gain=0.9999, code=6, cycles=397.52, trial2_charge_error_pct=-0.12147, settle_error_pct=-1.436, trial3_charge_error_pct=-0.16134, charge_error_pct=0.16134`
- `cmfb_loop tt_wcs_hot: pm_stage_a_deg=86.967, ugf_stage_a_hz=6040.9, pm_stage_b_deg=87.918, ugf_stage_b_hz=4722.1, pm_replica_deg=78.125, ugf_replica_hz=14743`
- `core_dc tt_wcs_hot: m1_vds_ut=10.02, vr_ut_ln4=1.3304, iref_na=20.85`
- `ac_response tt_wcs_hot: gain_100hz_db=-0.00099106, phase_100hz_deg=-1.033, f3db_hz=7872.9`

## tt_bcs_cold

- `thd tt_bcs_cold: thd_dbc=-61.582, fundamental_mv=9.9987`
- `startup tt_bcs_cold: settle_us=38.821, ready_us=94.28, iref_na=20.499, tail_na=40.846, replica_tail_na=245.08`
- `power tt_bcs_cold: supply_current=-8.3783e-07, power_uw=1.0054`
- `calibrate tt_bcs_cold: f3db_hz=9988.3, dc_gain=0.99994, code=26, cycles=397.51, trial2_charge_error_pct=0.098242, settle_error_pct=1.1438, trial3_charge_error_pct=0.15836, charge_error_pct=0.15836`
- `cmfb_loop tt_bcs_cold: pm_stage_a_deg=86.083, ugf_stage_a_hz=9869.5, pm_stage_b_deg=87.18, ugf_stage_b_hz=7753.2, pm_replica_deg=81.684, ugf_replica_hz=15868`
- `core_dc tt_bcs_cold: m1_vds_ut=15.505, vr_ut_ln4=1.3294, iref_na=20.499`
- `ac_response tt_bcs_cold: gain_100hz_db=-0.00047139, phase_100hz_deg=-0.68002, f3db_hz=11947`

## tt_bcs_hot

- `thd tt_bcs_hot: thd_dbc=-65.759, fundamental_mv=9.9985`
- `startup tt_bcs_hot: settle_us=30.913, ready_us=67.399, iref_na=25.939, tail_na=51.708, replica_tail_na=310.25`
- `power tt_bcs_hot: supply_current=-1.077e-06, power_uw=1.2924`
- `calibrate tt_bcs_hot: f3db_hz=9868.1, dc_gain=0.99989, code=26, cycles=397.51, trial2_charge_error_pct=0.11617, settle_error_pct=1.2482, trial3_charge_error_pct=0.17126, charge_error_pct=0.17126`
- `cmfb_loop tt_bcs_hot: pm_stage_a_deg=86.088, ugf_stage_a_hz=9221.5, pm_stage_b_deg=87.287, ugf_stage_b_hz=7186.7, pm_replica_deg=74.795, ugf_replica_hz=22045`
- `core_dc tt_bcs_hot: m1_vds_ut=10.427, vr_ut_ln4=1.3557, iref_na=25.939`
- `ac_response tt_bcs_hot: gain_100hz_db=-0.0008404, phase_100hz_deg=-0.68676, f3db_hz=11832`
