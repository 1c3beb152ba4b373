# Corner crossings

Each block's shortest bench, run once at the crossings that the specification's ranges allow: slow transistors and cold with bcs passives at 1.08 V, fast transistors and hot at 1.08 V, and typical transistors against wcs and bcs passives at 0 C and 70 C (1.2 V). The corners are defined in tb/crossings.toml. Run by `make crossings` on 9c03d0e: `signoff sim tb/crossings.toml core_dc startup cmfb_loop ac_response thd power calibrate --corner ss_bcs_cold,ff_bcs_hot_low,tt_wcs_cold,tt_wcs_hot,tt_bcs_cold,tt_bcs_hot -j 4 --out build/records/crossings --samples 0`, without mismatch. The --out path was made relative to the project by hand after the run, which printed it as an absolute path.

## Rows

The rows of signoff/lpf.toml, judged by signoff over the six crossings together, although most are signed off at tt, slow and fast only. Each line names the crossing where the row is worst.

- thd, met on the schematic: -57.9929 dBc (at most -45) at tt_wcs_cold; 6 values from -65.768 to -57.993
- bias_startup, met on the schematic: 56.6989 us (at most 200) at tt_wcs_cold; 6 values from 27.959 to 56.699
- supply_power, met on the schematic: 1.29751 uW (at most 1.3) at tt_bcs_hot; 6 values from 0.81635 to 1.2975
- function_typical, met on the schematic: 9875.45 Hz (at least 9400, at most 10600) at tt_bcs_hot; 6 values from 9875.5 to 10022
- function_corners, met on the schematic: 9875.45 Hz (at least 9400, at most 10600) at tt_bcs_hot; 6 values from 9875.5 to 10022
- calibration_cycles, met on the schematic: 397.504 cycles (at most 400) at ss_bcs_cold; 6 values from 397.5 to 397.5
- cmfb_stage_a_phase_margin, met on the schematic: 86.0875 deg (at least 60) at tt_bcs_cold; 6 values from 86.088 to 86.969
- cmfb_stage_b_phase_margin, met on the schematic: 87.1846 deg (at least 60) at tt_bcs_cold; 6 values from 87.185 to 87.92
- cmfb_replica_phase_margin, met on the schematic: 74.829 deg (at least 60) at tt_bcs_hot; 6 values from 74.829 to 83.461
- review_m1_vds, met: 8.46968 UT (at least 5) at ff_bcs_hot_low; 6 values from 8.4697 to 18.093
- review_vr_over_ut_ln4, measured: 1.33214 (no limit) at ss_bcs_cold; 6 values from 1.3086 to 1.3562
- review_trial_charge_error, met on the schematic: 0.179521 % (at most 0.2) at ff_bcs_hot_low; 6 values from 0.14444 to 0.17952
- review_t_ready, met on the schematic: 113.091 us (at most 250) at ss_bcs_cold; 6 values from 73.861 to 113.09

The figures of each bench at each crossing follow, as signoff printed them.

## ss_bcs_cold

- `thd ss_bcs_cold: thd_dbc=-61.642, fundamental_mv=9.9989`
- `startup ss_bcs_cold: settle_us=27.959, ready_us=113.09, iref_na=20.54, tail_na=40.985, replica_tail_na=245.91`
- `power ss_bcs_cold: supply_current=-8.1602e-07, power_uw=0.8813`
- `calibrate ss_bcs_cold: f3db_hz=10022, dc_gain=0.99997, code=26, cycles=397.5, trial2_charge_error_pct=0.087442, settle_error_pct=1.1115, trial3_charge_error_pct=0.14866, charge_error_pct=0.14866`
- `cmfb_loop ss_bcs_cold: pm_stage_a_deg=86.703, ugf_stage_a_hz=8763.5, pm_stage_b_deg=87.55, ugf_stage_b_hz=6864.7, pm_replica_deg=81.569, ugf_replica_hz=16056`
- `core_dc ss_bcs_cold: m1_vds_ut=18.093, vr_ut_ln4=1.3321, iref_na=20.54`
- `ac_response ss_bcs_cold: gain_100hz_db=-0.00027602, phase_100hz_deg=-0.67795, f3db_hz=11986`

## ff_bcs_hot_low

- `thd ff_bcs_hot_low: thd_dbc=-65.604, fundamental_mv=9.9972`
- `startup ff_bcs_hot_low: settle_us=41.947, ready_us=74.147, iref_na=25.766, tail_na=51.039, replica_tail_na=306.19`
- `power ff_bcs_hot_low: supply_current=-1.1793e-06, power_uw=1.2737`
- `calibrate ff_bcs_hot_low: f3db_hz=9895.8, dc_gain=0.99974, code=25, cycles=397.5, trial2_charge_error_pct=0.12898, settle_error_pct=1.3009, trial3_charge_error_pct=0.17952, charge_error_pct=0.17952`
- `cmfb_loop ff_bcs_hot_low: pm_stage_a_deg=86.375, ugf_stage_a_hz=9011.2, pm_stage_b_deg=87.496, ugf_stage_b_hz=7361.2, pm_replica_deg=77.926, ugf_replica_hz=19533`
- `core_dc ff_bcs_hot_low: m1_vds_ut=8.4697, vr_ut_ln4=1.3492, iref_na=25.764`
- `ac_response ff_bcs_hot_low: gain_100hz_db=-0.0018916, phase_100hz_deg=-0.69612, f3db_hz=11672`

## tt_wcs_cold

- `thd tt_wcs_cold: thd_dbc=-57.993, fundamental_mv=9.9962`
- `startup tt_wcs_cold: settle_us=56.699, ready_us=107.4, iref_na=16.528, tail_na=32.933, replica_tail_na=197.6`
- `power tt_wcs_cold: supply_current=-6.8029e-07, power_uw=0.81635`
- `calibrate tt_wcs_cold: f3db_hz=9975, dc_gain=0.99994, code=6, cycles=397.5, trial2_charge_error_pct=-0.10413, settle_error_pct=-1.3057, trial3_charge_error_pct=-0.14444, charge_error_pct=0.14444`
- `cmfb_loop tt_wcs_cold: pm_stage_a_deg=86.861, ugf_stage_a_hz=6620.3, pm_stage_b_deg=87.755, ugf_stage_b_hz=5201, pm_replica_deg=83.461, ugf_replica_hz=10725`
- `core_dc tt_wcs_cold: m1_vds_ut=15.114, vr_ut_ln4=1.3086, iref_na=16.528`
- `ac_response tt_wcs_cold: gain_100hz_db=-0.00053218, phase_100hz_deg=-1.0195, f3db_hz=7980.1`

## tt_wcs_hot

- `thd tt_wcs_hot: thd_dbc=-62.141, fundamental_mv=9.9961`
- `startup tt_wcs_hot: settle_us=48.978, ready_us=93.678, iref_na=20.865, tail_na=41.597, replica_tail_na=249.59`
- `power tt_wcs_hot: supply_current=-8.7993e-07, power_uw=1.0559`
- `calibrate tt_wcs_hot: f3db_hz=9885.5, dc_gain=0.99991, code=6, cycles=397.5, trial2_charge_error_pct=-0.123, settle_error_pct=-1.4078, trial3_charge_error_pct=-0.16017, charge_error_pct=0.16017`
- `cmfb_loop tt_wcs_hot: pm_stage_a_deg=86.969, ugf_stage_a_hz=6050.5, pm_stage_b_deg=87.92, ugf_stage_b_hz=4730.2, pm_replica_deg=78.147, ugf_replica_hz=14773`
- `core_dc tt_wcs_hot: m1_vds_ut=10.021, vr_ut_ln4=1.331, iref_na=20.865`
- `ac_response tt_wcs_hot: gain_100hz_db=-0.00099265, phase_100hz_deg=-1.0319, f3db_hz=7881.9`

## tt_bcs_cold

- `thd tt_bcs_cold: thd_dbc=-61.591, fundamental_mv=9.9986`
- `startup tt_bcs_cold: settle_us=45.413, ready_us=89.813, iref_na=20.506, tail_na=40.871, replica_tail_na=245.23`
- `power tt_bcs_cold: supply_current=-8.3896e-07, power_uw=1.0068`
- `calibrate tt_bcs_cold: f3db_hz=9988.6, dc_gain=0.99994, code=26, cycles=397.5, trial2_charge_error_pct=0.10126, settle_error_pct=1.1161, trial3_charge_error_pct=0.15769, charge_error_pct=0.15769`
- `cmfb_loop tt_bcs_cold: pm_stage_a_deg=86.088, ugf_stage_a_hz=9876.6, pm_stage_b_deg=87.185, ugf_stage_b_hz=7758.5, pm_replica_deg=81.694, ugf_replica_hz=15914`
- `core_dc tt_bcs_cold: m1_vds_ut=15.506, vr_ut_ln4=1.3298, iref_na=20.507`
- `ac_response tt_bcs_cold: gain_100hz_db=-0.00047557, phase_100hz_deg=-0.67959, f3db_hz=11954`

## tt_bcs_hot

- `thd tt_bcs_hot: thd_dbc=-65.768, fundamental_mv=9.9985`
- `startup tt_bcs_hot: settle_us=36.961, ready_us=73.861, iref_na=25.956, tail_na=51.755, replica_tail_na=310.53`
- `power tt_bcs_hot: supply_current=-1.0813e-06, power_uw=1.2975`
- `calibrate tt_bcs_hot: f3db_hz=9875.5, dc_gain=0.99989, code=26, cycles=397.5, trial2_charge_error_pct=0.11828, settle_error_pct=1.228, trial3_charge_error_pct=0.1706, charge_error_pct=0.1706`
- `cmfb_loop tt_bcs_hot: pm_stage_a_deg=86.091, ugf_stage_a_hz=9234.9, pm_stage_b_deg=87.29, ugf_stage_b_hz=7198.4, pm_replica_deg=74.829, ugf_replica_hz=22096`
- `core_dc tt_bcs_hot: m1_vds_ut=10.428, vr_ut_ln4=1.3562, iref_na=25.956`
- `ac_response tt_bcs_hot: gain_100hz_db=-0.0008454, phase_100hz_deg=-0.68613, f3db_hz=11842`
