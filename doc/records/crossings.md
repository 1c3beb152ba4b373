# Corner crossings

Each block's shortest bench, run once at the crossings that the specification's ranges allow: slow transistors and cold with bcs passives at 1.08 V, fast transistors and hot at 1.08 V, and typical transistors against wcs and bcs passives at 0 C and 70 C (1.2 V). The corners are defined in tb/crossings.toml. Run by `make crossings` on 3649d72-dirty: `signoff sim tb/crossings.toml core_dc startup cmfb_loop ac_response thd power calibrate --corner ss_bcs_cold,ff_bcs_hot_low,tt_wcs_cold,tt_wcs_hot,tt_bcs_cold,tt_bcs_hot -j 6 --out build/records/crossings --samples 0`, without mismatch.

## Rows

The rows of signoff/lpf.toml, judged by signoff over the six crossings together, although most are signed off at tt, slow and fast only. Each line names the crossing where the row is worst.

- thd, met on the schematic: -57.9844 dBc (at most -45) at tt_wcs_cold; 6 values from -65.759 to -57.984
- bias_startup, met on the schematic: 49.7692 us (at most 200) at tt_wcs_cold; 6 values from 31.102 to 49.769
- supply_power, met on the schematic: 1.29763 uW (at most 1.3) at tt_bcs_hot; 6 values from 0.81628 to 1.2976
- function_typical, met on the schematic: 9865.65 Hz (at least 9400, at most 10600) at ff_bcs_hot_low; 6 values from 9865.6 to 10020
- function_corners, met on the schematic: 9865.65 Hz (at least 9400, at most 10600) at ff_bcs_hot_low; 6 values from 9865.6 to 10020
- calibration_cycles, met on the schematic: 397.519 cycles (at most 400) at tt_wcs_cold; 6 values from 397.51 to 397.52
- cmfb_stage_a_phase_margin, met on the schematic: 86.0879 deg (at least 60) at tt_bcs_cold; 6 values from 86.088 to 86.969
- cmfb_stage_b_phase_margin, met on the schematic: 87.1849 deg (at least 60) at tt_bcs_cold; 6 values from 87.185 to 87.92
- cmfb_replica_phase_margin, met on the schematic: 74.8349 deg (at least 60) at tt_bcs_hot; 6 values from 74.835 to 83.454
- review_m1_vds, met: 8.46495 UT (at least 5) at ff_bcs_hot_low; 6 values from 8.4649 to 18.092
- review_vr_over_ut_ln4, measured: 1.3316 (no limit) at ss_bcs_cold; 6 values from 1.3082 to 1.3557
- review_trial_charge_error, met on the schematic: 0.182737 % (at most 0.2) at ff_bcs_hot_low; 6 values from 0.1459 to 0.18274
- review_t_ready, met on the schematic: 132.574 us (at most 250) at ss_bcs_cold; 6 values from 67.581 to 132.57

The figures of each bench at each crossing follow, as signoff printed them.

## ss_bcs_cold

- `thd ss_bcs_cold: thd_dbc=-61.636, fundamental_mv=9.9989`
- `startup ss_bcs_cold: settle_us=34.081, ready_us=132.57, iref_na=20.532, tail_na=40.956, replica_tail_na=245.73`
- `power ss_bcs_cold: supply_current=-8.1554e-07, power_uw=0.88079`
- `calibrate ss_bcs_cold: f3db_hz=10020, dc_gain=0.99997, code=26, cycles=397.52, trial2_charge_error_pct=0.083239, settle_error_pct=1.1448, trial3_charge_error_pct=0.14825, charge_error_pct=0.14825`
- `cmfb_loop ss_bcs_cold: pm_stage_a_deg=86.704, ugf_stage_a_hz=8757.2, pm_stage_b_deg=87.55, ugf_stage_b_hz=6859.9, pm_replica_deg=81.567, ugf_replica_hz=16050`
- `core_dc ss_bcs_cold: m1_vds_ut=18.092, vr_ut_ln4=1.3316, iref_na=20.532`
- `ac_response ss_bcs_cold: gain_100hz_db=-0.00027642, phase_100hz_deg=-0.67844, f3db_hz=11978`

## ff_bcs_hot_low

- `thd ff_bcs_hot_low: thd_dbc=-65.582, fundamental_mv=9.9972`
- `startup ff_bcs_hot_low: settle_us=35.888, ready_us=70.888, iref_na=25.704, tail_na=50.892, replica_tail_na=305.3`
- `power ff_bcs_hot_low: supply_current=-1.181e-06, power_uw=1.2755`
- `calibrate ff_bcs_hot_low: f3db_hz=9865.6, dc_gain=0.99974, code=25, cycles=397.51, trial2_charge_error_pct=0.12913, settle_error_pct=1.33, trial3_charge_error_pct=0.18274, charge_error_pct=0.18274`
- `cmfb_loop ff_bcs_hot_low: pm_stage_a_deg=86.385, ugf_stage_a_hz=8970.6, pm_stage_b_deg=87.501, ugf_stage_b_hz=7331.6, pm_replica_deg=77.945, ugf_replica_hz=19471`
- `core_dc ff_bcs_hot_low: m1_vds_ut=8.4649, vr_ut_ln4=1.3476, iref_na=25.703`
- `ac_response ff_bcs_hot_low: gain_100hz_db=-0.001909, phase_100hz_deg=-0.69809, f3db_hz=11640`

## tt_wcs_cold

- `thd tt_wcs_cold: thd_dbc=-57.984, fundamental_mv=9.9962`
- `startup tt_wcs_cold: settle_us=49.769, ready_us=114.32, iref_na=16.522, tail_na=32.912, replica_tail_na=197.47`
- `power tt_wcs_cold: supply_current=-6.8023e-07, power_uw=0.81628`
- `calibrate tt_wcs_cold: f3db_hz=9974.6, dc_gain=0.99994, code=6, cycles=397.52, trial2_charge_error_pct=-0.10234, settle_error_pct=-1.34, trial3_charge_error_pct=-0.1459, charge_error_pct=0.1459`
- `cmfb_loop tt_wcs_cold: pm_stage_a_deg=86.861, ugf_stage_a_hz=6616.2, pm_stage_b_deg=87.756, ugf_stage_b_hz=5197.8, pm_replica_deg=83.454, ugf_replica_hz=10725`
- `core_dc tt_wcs_cold: m1_vds_ut=15.113, vr_ut_ln4=1.3082, iref_na=16.522`
- `ac_response tt_wcs_cold: gain_100hz_db=-0.00053316, phase_100hz_deg=-1.0201, f3db_hz=7975.5`

## tt_wcs_hot

- `thd tt_wcs_hot: thd_dbc=-62.13, fundamental_mv=9.9961`
- `startup tt_wcs_hot: settle_us=40.977, ready_us=86.977, iref_na=20.85, tail_na=41.553, replica_tail_na=249.33`
- `power tt_wcs_hot: supply_current=-8.8011e-07, power_uw=1.0561`
- `calibrate tt_wcs_hot: f3db_hz=9878.7, dc_gain=0.9999, code=6, cycles=397.52, trial2_charge_error_pct=-0.12144, settle_error_pct=-1.4361, trial3_charge_error_pct=-0.1614, charge_error_pct=0.1614`
- `cmfb_loop tt_wcs_hot: pm_stage_a_deg=86.969, ugf_stage_a_hz=6043.2, pm_stage_b_deg=87.92, ugf_stage_b_hz=4724.5, pm_replica_deg=78.153, ugf_replica_hz=14757`
- `core_dc tt_wcs_hot: m1_vds_ut=10.02, vr_ut_ln4=1.3304, iref_na=20.85`
- `ac_response tt_wcs_hot: gain_100hz_db=-0.00099615, phase_100hz_deg=-1.033, f3db_hz=7872.7`

## tt_bcs_cold

- `thd tt_bcs_cold: thd_dbc=-61.58, fundamental_mv=9.9986`
- `startup tt_bcs_cold: settle_us=38.79, ready_us=94.203, iref_na=20.499, tail_na=40.846, replica_tail_na=245.08`
- `power tt_bcs_cold: supply_current=-8.388e-07, power_uw=1.0066`
- `calibrate tt_bcs_cold: f3db_hz=9988.1, dc_gain=0.99994, code=26, cycles=397.51, trial2_charge_error_pct=0.098224, settle_error_pct=1.1439, trial3_charge_error_pct=0.15848, charge_error_pct=0.15848`
- `cmfb_loop tt_bcs_cold: pm_stage_a_deg=86.088, ugf_stage_a_hz=9870.6, pm_stage_b_deg=87.185, ugf_stage_b_hz=7753.7, pm_replica_deg=81.699, ugf_replica_hz=15901`
- `core_dc tt_bcs_cold: m1_vds_ut=15.505, vr_ut_ln4=1.3294, iref_na=20.499`
- `ac_response tt_bcs_cold: gain_100hz_db=-0.00047684, phase_100hz_deg=-0.68002, f3db_hz=11947`

## tt_bcs_hot

- `thd tt_bcs_hot: thd_dbc=-65.759, fundamental_mv=9.9984`
- `startup tt_bcs_hot: settle_us=31.102, ready_us=67.581, iref_na=25.939, tail_na=51.707, replica_tail_na=310.24`
- `power tt_bcs_hot: supply_current=-1.0814e-06, power_uw=1.2976`
- `calibrate tt_bcs_hot: f3db_hz=9867.8, dc_gain=0.99989, code=26, cycles=397.51, trial2_charge_error_pct=0.116, settle_error_pct=1.2482, trial3_charge_error_pct=0.17134, charge_error_pct=0.17134`
- `cmfb_loop tt_bcs_hot: pm_stage_a_deg=86.092, ugf_stage_a_hz=9225.2, pm_stage_b_deg=87.291, ugf_stage_b_hz=7190.7, pm_replica_deg=74.835, ugf_replica_hz=22074`
- `core_dc tt_bcs_hot: m1_vds_ut=10.427, vr_ut_ln4=1.3557, iref_na=25.939`
- `ac_response tt_bcs_hot: gain_100hz_db=-0.00084789, phase_100hz_deg=-0.68678, f3db_hz=11831`
