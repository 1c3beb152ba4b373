# Calibrated corner over mismatch samples

The calibrate bench at tt, slow and fast with 16 mismatch samples a corner, drawn with seed 2 (the sign-off run uses signoff's default seed), by `make monte-carlo` on 178c4fa: `signoff sim signoff/lpf.toml calibrate --corner tt,slow,fast -j 8 --out build/records/monte_carlo --samples 16 --seed 2`. signoff numbers the samples from the seed on. Each corner is the calibrate bench's figure f3db_hz at the code that the logic found. The last column ends with signoff's netlist label of the run, which reads 'schematic' while any block of the deck is simulated from its schematic; `make monte-carlo` builds build/gds first, so lpf_bias_core is simulated from its extracted layout, as in the sign-off run.

| Corner | Samples run | Least (Hz) | Greatest (Hz) | Mean (Hz) | Sigma (Hz) | Outside 9.4 to 10.6 kHz |
|---|---|---|---|---|---|---|
| tt | 16 | 9727.5 | 10078.3 | 9938.2 | 99.4 | 0 |
| slow | 16 | 9659.5 | 10119.6 | 9924.4 | 124.4 | 0 |
| fast | 16 | 9619.0 | 10077.6 | 9882.1 | 116.0 | 0 |

0 of 48 sample runs failed.

| Corner | Sample | Code | Corner (Hz) | From 10 kHz (%) | Result |
|---|---|---|---|---|---|
| tt | 20001 | 14 | 9871.3 | -1.29 | inside 9.4 to 10.6 kHz, schematic |
| tt | 20002 | 13 | 10019.7 | +0.20 | inside 9.4 to 10.6 kHz, schematic |
| tt | 20003 | 12 | 10078.3 | +0.78 | inside 9.4 to 10.6 kHz, schematic |
| tt | 20004 | 14 | 9971.0 | -0.29 | inside 9.4 to 10.6 kHz, schematic |
| tt | 20005 | 14 | 9864.5 | -1.35 | inside 9.4 to 10.6 kHz, schematic |
| tt | 20006 | 14 | 9727.5 | -2.73 | inside 9.4 to 10.6 kHz, schematic |
| tt | 20007 | 15 | 10001.8 | +0.02 | inside 9.4 to 10.6 kHz, schematic |
| tt | 20008 | 16 | 9838.9 | -1.61 | inside 9.4 to 10.6 kHz, schematic |
| tt | 20009 | 12 | 10017.4 | +0.17 | inside 9.4 to 10.6 kHz, schematic |
| tt | 20010 | 15 | 10036.0 | +0.36 | inside 9.4 to 10.6 kHz, schematic |
| tt | 20011 | 15 | 9932.6 | -0.67 | inside 9.4 to 10.6 kHz, schematic |
| tt | 20012 | 14 | 9993.3 | -0.07 | inside 9.4 to 10.6 kHz, schematic |
| tt | 20013 | 16 | 9963.3 | -0.37 | inside 9.4 to 10.6 kHz, schematic |
| tt | 20014 | 15 | 10026.8 | +0.27 | inside 9.4 to 10.6 kHz, schematic |
| tt | 20015 | 14 | 9877.5 | -1.23 | inside 9.4 to 10.6 kHz, schematic |
| tt | 20016 | 15 | 9791.9 | -2.08 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20001 | 6 | 9816.5 | -1.84 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20002 | 5 | 10000.1 | +0.00 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20003 | 4 | 10068.5 | +0.69 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20004 | 6 | 9899.1 | -1.01 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20005 | 5 | 10059.9 | +0.60 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20006 | 6 | 9659.5 | -3.41 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20007 | 7 | 9951.0 | -0.49 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20008 | 8 | 9728.7 | -2.71 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20009 | 4 | 10027.2 | +0.27 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20010 | 7 | 9958.9 | -0.41 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20011 | 7 | 9852.1 | -1.48 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20012 | 6 | 9934.5 | -0.66 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20013 | 7 | 10119.6 | +1.20 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20014 | 7 | 9941.7 | -0.58 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20015 | 6 | 9826.1 | -1.74 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20016 | 6 | 9947.2 | -0.53 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20001 | 24 | 9909.4 | -0.91 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20002 | 23 | 10033.2 | +0.33 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20003 | 23 | 9905.6 | -0.94 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20004 | 24 | 10024.4 | +0.24 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20005 | 24 | 9902.3 | -0.98 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20006 | 25 | 9619.0 | -3.81 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20007 | 26 | 9853.3 | -1.47 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20008 | 27 | 9765.4 | -2.35 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20009 | 23 | 9851.3 | -1.49 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20010 | 25 | 10077.6 | +0.78 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20011 | 25 | 9983.2 | -0.17 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20012 | 25 | 9850.3 | -1.50 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20013 | 27 | 9863.0 | -1.37 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20014 | 26 | 9896.4 | -1.04 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20015 | 25 | 9738.3 | -2.62 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20016 | 25 | 9840.4 | -1.60 | inside 9.4 to 10.6 kHz, schematic |
