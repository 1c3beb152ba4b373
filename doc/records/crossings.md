# Corner crossings

Each block's shortest bench, run once at the crossings that the specification's ranges allow: slow transistors and cold with bcs passives at 1.08 V, fast transistors and hot at 1.08 V, and typical transistors against wcs and bcs passives at 0 C and 70 C (1.2 V). The corners are defined in tb/crossings.toml. Run by `make crossings` on 922a628: `signoff sim tb/crossings.toml core_dc startup cmfb_loop ac_response thd power calibrate --corner ss_bcs_cold,ff_bcs_hot_low,tt_wcs_cold,tt_wcs_hot,tt_bcs_cold,tt_bcs_hot -j 5 --out build/records/crossings --samples 0`, without mismatch.

## Rows

The rows of signoff/lpf.toml, judged by signoff over the six crossings together, although most are signed off at tt, slow and fast only. Each line names the crossing where the row is worst.

- thd, met on the schematic: -57.981 dBc (at most -45) at tt_wcs_cold; 6 values from -65.757 to -57.981
- bias_startup, met on the schematic: 49.6709 us (at most 200) at tt_wcs_cold; 6 values from 30.913 to 49.671
- supply_power, met on the schematic: 1.29246 uW (at most 1.3) at tt_bcs_hot; 6 values from 0.81546 to 1.2925
- function_typical, met on the schematic: 9865.37 Hz (at least 9400, at most 10600) at ff_bcs_hot_low; 6 values from 9865.4 to 10021
- function_corners, met on the schematic: 9865.37 Hz (at least 9400, at most 10600) at ff_bcs_hot_low; 6 values from 9865.4 to 10021
- calibration_cycles, met on the schematic: 397.504 cycles (at most 400) at ss_bcs_cold; 6 values from 397.5 to 397.5
- cmfb_stage_a_phase_margin, met on the schematic: 86.0827 deg (at least 60) at tt_bcs_cold; 6 values from 86.083 to 86.967
- cmfb_stage_b_phase_margin, met on the schematic: 87.1796 deg (at least 60) at tt_bcs_cold; 6 values from 87.18 to 87.918
- cmfb_replica_phase_margin, met on the schematic: 74.7911 deg (at least 60) at tt_bcs_hot; 6 values from 74.791 to 83.422
- review_m1_vds, met: 8.46495 UT (at least 5) at ff_bcs_hot_low; 6 values from 8.4649 to 18.092
- review_vr_over_ut_ln4, measured: 1.3316 (no limit) at ss_bcs_cold; 6 values from 1.3082 to 1.3557
- review_trial_charge_error, met on the schematic: 0.182514 % (at most 0.2) at ff_bcs_hot_low; 6 values from 0.1454 to 0.18251
- review_t_ready, met on the schematic: 132.612 us (at most 250) at ss_bcs_cold; 6 values from 67.399 to 132.61
- cost_calibrate_time_points, met on the schematic: 8564 points (at most 10464) at tt_wcs_cold; 6 values from 7940 to 8564

The figures of each bench at each crossing follow, as signoff printed them.

## ss_bcs_cold

- `thd ss_bcs_cold: thd_dbc=-61.633, fundamental_mv=9.9989`
- `startup ss_bcs_cold: settle_us=34.343, ready_us=132.61, iref_na=20.532, tail_na=40.956, replica_tail_na=245.73`
- `power ss_bcs_cold: supply_current=-8.1436e-07, supply_level=1.08, power_uw=0.87951`
- `calibrate ss_bcs_cold: f3db_hz=10021, dc_gain=0.99997, code=26, cycles=397.5, trial2_charge_error_pct=0.082888, settle_error_pct=1.1474, trial3_charge_error_pct=0.14813, charge_error_pct=0.14813, time_points=8305, newton_iterations=24672`
- `cmfb_loop ss_bcs_cold: pm_stage_a_deg=86.698, ugf_stage_a_hz=8755.2, pm_stage_b_deg=87.544, ugf_stage_b_hz=6858.6, pm_replica_deg=81.529, ugf_replica_hz=16028`
- `core_dc ss_bcs_cold: m1_vds_ut=18.092, vr_ut_ln4=1.3316, iref_na=20.532`
- `ac_response ss_bcs_cold: gain_100hz_db=-0.00026879, phase_100hz_deg=-0.67844, f3db_hz=11978`

## ff_bcs_hot_low

- `thd ff_bcs_hot_low: thd_dbc=-65.574, fundamental_mv=9.9972`
- `startup ff_bcs_hot_low: settle_us=35.942, ready_us=70.942, iref_na=25.704, tail_na=50.89, replica_tail_na=305.29`
- `power ff_bcs_hot_low: supply_current=-1.1692e-06, supply_level=1.08, power_uw=1.2628`
- `calibrate ff_bcs_hot_low: f3db_hz=9865.4, dc_gain=0.99974, code=25, cycles=397.5, trial2_charge_error_pct=0.12912, settle_error_pct=1.328, trial3_charge_error_pct=0.18251, charge_error_pct=0.18251, time_points=7940, newton_iterations=22723`
- `cmfb_loop ff_bcs_hot_low: pm_stage_a_deg=86.389, ugf_stage_a_hz=8951.3, pm_stage_b_deg=87.502, ugf_stage_b_hz=7315.8, pm_replica_deg=77.972, ugf_replica_hz=19359`
- `core_dc ff_bcs_hot_low: m1_vds_ut=8.4649, vr_ut_ln4=1.3476, iref_na=25.703`
- `ac_response ff_bcs_hot_low: gain_100hz_db=-0.001898, phase_100hz_deg=-0.69812, f3db_hz=11640`

## tt_wcs_cold

- `thd tt_wcs_cold: thd_dbc=-57.981, fundamental_mv=9.9962`
- `startup tt_wcs_cold: settle_us=49.671, ready_us=114.58, iref_na=16.522, tail_na=32.912, replica_tail_na=197.47`
- `power tt_wcs_cold: supply_current=-6.7955e-07, supply_level=1.2, power_uw=0.81546`
- `calibrate tt_wcs_cold: f3db_hz=9974.6, dc_gain=0.99995, code=6, cycles=397.5, trial2_charge_error_pct=-0.10211, settle_error_pct=-1.3411, trial3_charge_error_pct=-0.1454, charge_error_pct=0.1454, time_points=8564, newton_iterations=25232`
- `cmfb_loop tt_wcs_cold: pm_stage_a_deg=86.857, ugf_stage_a_hz=6615.6, pm_stage_b_deg=87.752, ugf_stage_b_hz=5197.5, pm_replica_deg=83.422, ugf_replica_hz=10726`
- `core_dc tt_wcs_cold: m1_vds_ut=15.113, vr_ut_ln4=1.3082, iref_na=16.522`
- `ac_response tt_wcs_cold: gain_100hz_db=-0.00052991, phase_100hz_deg=-1.0201, f3db_hz=7975.5`

## tt_wcs_hot

- `thd tt_wcs_hot: thd_dbc=-62.125, fundamental_mv=9.9961`
- `startup tt_wcs_hot: settle_us=40.452, ready_us=86.952, iref_na=20.85, tail_na=41.555, replica_tail_na=249.34`
- `power tt_wcs_hot: supply_current=-8.7628e-07, supply_level=1.2, power_uw=1.0515`
- `calibrate tt_wcs_hot: f3db_hz=9879.1, dc_gain=0.9999, code=6, cycles=397.5, trial2_charge_error_pct=-0.12105, settle_error_pct=-1.4368, trial3_charge_error_pct=-0.16118, charge_error_pct=0.16118, time_points=8236, newton_iterations=23814`
- `cmfb_loop tt_wcs_hot: pm_stage_a_deg=86.967, ugf_stage_a_hz=6040.9, pm_stage_b_deg=87.918, ugf_stage_b_hz=4722.1, pm_replica_deg=78.128, ugf_replica_hz=14740`
- `core_dc tt_wcs_hot: m1_vds_ut=10.02, vr_ut_ln4=1.3304, iref_na=20.85`
- `ac_response tt_wcs_hot: gain_100hz_db=-0.00099139, phase_100hz_deg=-1.033, f3db_hz=7872.9`

## tt_bcs_cold

- `thd tt_bcs_cold: thd_dbc=-61.585, fundamental_mv=9.9987`
- `startup tt_bcs_cold: settle_us=38.821, ready_us=94.28, iref_na=20.499, tail_na=40.846, replica_tail_na=245.08`
- `power tt_bcs_cold: supply_current=-8.3782e-07, supply_level=1.2, power_uw=1.0054`
- `calibrate tt_bcs_cold: f3db_hz=9988.4, dc_gain=0.99994, code=26, cycles=397.5, trial2_charge_error_pct=0.098126, settle_error_pct=1.1437, trial3_charge_error_pct=0.15831, charge_error_pct=0.15831, time_points=8437, newton_iterations=24693`
- `cmfb_loop tt_bcs_cold: pm_stage_a_deg=86.083, ugf_stage_a_hz=9869.5, pm_stage_b_deg=87.18, ugf_stage_b_hz=7753.3, pm_replica_deg=81.669, ugf_replica_hz=15884`
- `core_dc tt_bcs_cold: m1_vds_ut=15.505, vr_ut_ln4=1.3294, iref_na=20.499`
- `ac_response tt_bcs_cold: gain_100hz_db=-0.00047103, phase_100hz_deg=-0.68002, f3db_hz=11947`

## tt_bcs_hot

- `thd tt_bcs_hot: thd_dbc=-65.757, fundamental_mv=9.9985`
- `startup tt_bcs_hot: settle_us=30.913, ready_us=67.399, iref_na=25.939, tail_na=51.708, replica_tail_na=310.25`
- `power tt_bcs_hot: supply_current=-1.0771e-06, supply_level=1.2, power_uw=1.2925`
- `calibrate tt_bcs_hot: f3db_hz=9868.1, dc_gain=0.99989, code=26, cycles=397.5, trial2_charge_error_pct=0.11532, settle_error_pct=1.2467, trial3_charge_error_pct=0.1713, charge_error_pct=0.1713, time_points=8122, newton_iterations=23476`
- `cmfb_loop tt_bcs_hot: pm_stage_a_deg=86.088, ugf_stage_a_hz=9221.4, pm_stage_b_deg=87.287, ugf_stage_b_hz=7186.7, pm_replica_deg=74.791, ugf_replica_hz=22048`
- `core_dc tt_bcs_hot: m1_vds_ut=10.427, vr_ut_ln4=1.3557, iref_na=25.939`
- `ac_response tt_bcs_hot: gain_100hz_db=-0.00084042, phase_100hz_deg=-0.68676, f3db_hz=11832`
