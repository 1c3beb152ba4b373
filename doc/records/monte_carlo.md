# Calibrated corner over mismatch samples

The calibrate bench at tt, slow and fast with 16 mismatch samples a corner, drawn with seed 2 (the sign-off run uses signoff's default seed), by `make monte-carlo` on 3bea6f0: `signoff sim signoff/lpf.toml calibrate --corner tt,slow,fast -j 8 --out build/records/monte_carlo --samples 16 --seed 2` (the --out path was made relative to the project by hand after the run, which printed it as an absolute path). signoff numbers the samples from the seed on. Each corner is the calibrate bench's figure f3db_hz at the code that the logic found. The last column ends with signoff's netlist label of the run, which reads 'schematic' while any block of the deck is simulated from its schematic; `make monte-carlo` builds build/gds first, so lpf_bias_core is simulated from its extracted layout, as in the sign-off run. (This sentence replaced, by hand, the generator's earlier one, which said that the column named the netlist of the core; the run folder had been removed, and lpf/records.py now writes this sentence.) This record was written from those runs by `python3 -m lpf.records monte_carlo --read-only` with lpf/records.py of e09a157.

| Corner | Samples run | Least (Hz) | Greatest (Hz) | Mean (Hz) | Sigma (Hz) | Outside 9.4 to 10.6 kHz |
|---|---|---|---|---|---|---|
| tt | 16 | 9540.3 | 10256.9 | 9936.4 | 185.5 | 0 |
| slow | 16 | 9725.0 | 10230.0 | 9993.0 | 138.6 | 0 |
| fast | 16 | 9562.8 | 10237.1 | 9897.7 | 162.7 | 0 |

0 of 48 sample runs failed.

| Corner | Sample | Code | Corner (Hz) | From 10 kHz (%) | Result |
|---|---|---|---|---|---|
| tt | 20001 | 12 | 10072.4 | +0.72 | inside 9.4 to 10.6 kHz, schematic |
| tt | 20002 | 14 | 10256.9 | +2.57 | inside 9.4 to 10.6 kHz, schematic |
| tt | 20003 | 16 | 9540.3 | -4.60 | inside 9.4 to 10.6 kHz, schematic |
| tt | 20004 | 16 | 9953.9 | -0.46 | inside 9.4 to 10.6 kHz, schematic |
| tt | 20005 | 13 | 9913.6 | -0.86 | inside 9.4 to 10.6 kHz, schematic |
| tt | 20006 | 12 | 10167.2 | +1.67 | inside 9.4 to 10.6 kHz, schematic |
| tt | 20007 | 16 | 9784.6 | -2.15 | inside 9.4 to 10.6 kHz, schematic |
| tt | 20008 | 15 | 9687.4 | -3.13 | inside 9.4 to 10.6 kHz, schematic |
| tt | 20009 | 15 | 9851.7 | -1.48 | inside 9.4 to 10.6 kHz, schematic |
| tt | 20010 | 15 | 9965.1 | -0.35 | inside 9.4 to 10.6 kHz, schematic |
| tt | 20011 | 14 | 9969.5 | -0.30 | inside 9.4 to 10.6 kHz, schematic |
| tt | 20012 | 14 | 10000.1 | +0.00 | inside 9.4 to 10.6 kHz, schematic |
| tt | 20013 | 15 | 10184.9 | +1.85 | inside 9.4 to 10.6 kHz, schematic |
| tt | 20014 | 14 | 9971.2 | -0.29 | inside 9.4 to 10.6 kHz, schematic |
| tt | 20015 | 14 | 9812.8 | -1.87 | inside 9.4 to 10.6 kHz, schematic |
| tt | 20016 | 14 | 9851.2 | -1.49 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20001 | 4 | 10077.3 | +0.77 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20002 | 6 | 10230.0 | +2.30 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20003 | 7 | 9725.0 | -2.75 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20004 | 7 | 10074.5 | +0.74 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20005 | 5 | 9894.6 | -1.05 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20006 | 4 | 10186.1 | +1.86 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20007 | 7 | 10003.9 | +0.04 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20008 | 6 | 9844.6 | -1.55 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20009 | 6 | 10003.1 | +0.03 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20010 | 7 | 9921.3 | -0.79 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20011 | 5 | 10093.0 | +0.93 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20012 | 6 | 9957.3 | -0.43 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20013 | 7 | 10110.4 | +1.10 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20014 | 6 | 9940.0 | -0.60 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20015 | 5 | 10039.6 | +0.40 | inside 9.4 to 10.6 kHz, schematic |
| slow | 20016 | 6 | 9787.6 | -2.12 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20001 | 23 | 9931.2 | -0.69 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20002 | 25 | 10048.3 | +0.48 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20003 | 27 | 9562.8 | -4.37 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20004 | 27 | 9955.9 | -0.44 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20005 | 24 | 9824.2 | -1.76 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20006 | 23 | 9992.5 | -0.07 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20007 | 27 | 9713.9 | -2.86 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20008 | 25 | 9684.6 | -3.15 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20009 | 25 | 9919.3 | -0.81 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20010 | 26 | 9848.6 | -1.51 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20011 | 24 | 10068.8 | +0.69 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20012 | 25 | 9792.6 | -2.07 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20013 | 25 | 10237.1 | +2.37 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20014 | 25 | 9904.4 | -0.96 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20015 | 24 | 9905.1 | -0.95 | inside 9.4 to 10.6 kHz, schematic |
| fast | 20016 | 24 | 9973.8 | -0.26 | inside 9.4 to 10.6 kHz, schematic |
