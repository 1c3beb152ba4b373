# Calibrated corner over mismatch samples

The calibrate bench at tt, slow and fast with 16 mismatch samples a corner, drawn with seed 2 (the sign-off run uses signoff's default seed), by `make monte-carlo` on a3489d3: `signoff sim signoff/lpf.toml calibrate --corner tt,slow,fast -j 4 --out build/records/monte_carlo --samples 16 --seed 2`. signoff numbers the samples from the seed on. Each corner is the calibrate bench's figure f3db_hz at the code that the logic found. The last column ends with signoff's netlist label of the run, which reads 'schematic' while any block of the deck is simulated from its schematic; `make monte-carlo` builds build/gds first, so lpf_bias_core is simulated from its extracted layout, as in the sign-off run.

| Corner | Samples run | Least (Hz) | Greatest (Hz) | Mean (Hz) | Sigma (Hz) | Outside 9.4 to 10.6 kHz |
|---|---|---|---|---|---|---|
| tt | 16 | 9687.0 | 10085.1 | 9952.1 | 132.1 | 0 |
| slow | 15 | 9788.7 | 10203.6 | 9989.7 | 104.9 | 0 |
| fast | 16 | 9622.1 | 10080.0 | 9889.3 | 125.2 | 0 |

1 of 48 sample runs failed.

| Corner | Sample | Code | Corner (Hz) | From 10 kHz (%) | Result |
|---|---|---|---|---|---|
| tt | 20001 | 13 | 10064.3 | +0.64 | inside 9.4 to 10.6 kHz, netlist not named |
| tt | 20002 | 13 | 10085.1 | +0.85 | inside 9.4 to 10.6 kHz, netlist not named |
| tt | 20003 | 13 | 9843.0 | -1.57 | inside 9.4 to 10.6 kHz, netlist not named |
| tt | 20004 | 14 | 10037.8 | +0.38 | inside 9.4 to 10.6 kHz, netlist not named |
| tt | 20005 | 14 | 9824.8 | -1.75 | inside 9.4 to 10.6 kHz, netlist not named |
| tt | 20006 | 14 | 9732.7 | -2.67 | inside 9.4 to 10.6 kHz, netlist not named |
| tt | 20007 | 15 | 10042.1 | +0.42 | inside 9.4 to 10.6 kHz, netlist not named |
| tt | 20008 | 15 | 10068.3 | +0.68 | inside 9.4 to 10.6 kHz, netlist not named |
| tt | 20009 | 12 | 9993.7 | -0.06 | inside 9.4 to 10.6 kHz, netlist not named |
| tt | 20010 | 15 | 10074.4 | +0.74 | inside 9.4 to 10.6 kHz, netlist not named |
| tt | 20011 | 15 | 9961.1 | -0.39 | inside 9.4 to 10.6 kHz, netlist not named |
| tt | 20012 | 15 | 9790.1 | -2.10 | inside 9.4 to 10.6 kHz, netlist not named |
| tt | 20013 | 16 | 9966.3 | -0.34 | inside 9.4 to 10.6 kHz, netlist not named |
| tt | 20014 | 15 | 10045.8 | +0.46 | inside 9.4 to 10.6 kHz, netlist not named |
| tt | 20015 | 15 | 9687.0 | -3.13 | inside 9.4 to 10.6 kHz, netlist not named |
| tt | 20016 | 14 | 10016.3 | +0.16 | inside 9.4 to 10.6 kHz, netlist not named |
| slow | 20001 | 5 | 10045.9 | +0.46 | inside 9.4 to 10.6 kHz, netlist not named |
| slow | 20002 | 5 | 10072.8 | +0.73 | inside 9.4 to 10.6 kHz, netlist not named |
| slow | 20003 | 5 | 9788.7 | -2.11 | inside 9.4 to 10.6 kHz, netlist not named |
| slow | 20004 | 6 | 9980.2 | -0.20 | inside 9.4 to 10.6 kHz, netlist not named |
| slow | 20005 | 5 | 10013.8 | +0.14 | inside 9.4 to 10.6 kHz, netlist not named |
| slow | 20006 | | | | failed: post.log lacks code, f3db_hz: post calibrate failed: the AC run's operating point came from ngspice's transient fallback |
| slow | 20007 | 7 | 9998.9 | -0.01 | inside 9.4 to 10.6 kHz, netlist not named |
| slow | 20008 | 7 | 9992.5 | -0.08 | inside 9.4 to 10.6 kHz, netlist not named |
| slow | 20009 | 4 | 9999.1 | -0.01 | inside 9.4 to 10.6 kHz, netlist not named |
| slow | 20010 | 7 | 10004.9 | +0.05 | inside 9.4 to 10.6 kHz, netlist not named |
| slow | 20011 | 7 | 9886.3 | -1.14 | inside 9.4 to 10.6 kHz, netlist not named |
| slow | 20012 | 6 | 9930.4 | -0.70 | inside 9.4 to 10.6 kHz, netlist not named |
| slow | 20013 | 7 | 10122.5 | +1.23 | inside 9.4 to 10.6 kHz, netlist not named |
| slow | 20014 | 6 | 10203.6 | +2.04 | inside 9.4 to 10.6 kHz, netlist not named |
| slow | 20015 | 6 | 9833.0 | -1.67 | inside 9.4 to 10.6 kHz, netlist not named |
| slow | 20016 | 6 | 9972.5 | -0.28 | inside 9.4 to 10.6 kHz, netlist not named |
| fast | 20001 | 24 | 9891.4 | -1.09 | inside 9.4 to 10.6 kHz, netlist not named |
| fast | 20002 | 24 | 9908.3 | -0.92 | inside 9.4 to 10.6 kHz, netlist not named |
| fast | 20003 | 24 | 9704.2 | -2.96 | inside 9.4 to 10.6 kHz, netlist not named |
| fast | 20004 | 25 | 9898.8 | -1.01 | inside 9.4 to 10.6 kHz, netlist not named |
| fast | 20005 | 24 | 9867.8 | -1.32 | inside 9.4 to 10.6 kHz, netlist not named |
| fast | 20006 | 25 | 9622.1 | -3.78 | inside 9.4 to 10.6 kHz, netlist not named |
| fast | 20007 | 25 | 10057.4 | +0.57 | inside 9.4 to 10.6 kHz, netlist not named |
| fast | 20008 | 26 | 9932.2 | -0.68 | inside 9.4 to 10.6 kHz, netlist not named |
| fast | 20009 | 22 | 10012.4 | +0.12 | inside 9.4 to 10.6 kHz, netlist not named |
| fast | 20010 | 26 | 9933.1 | -0.67 | inside 9.4 to 10.6 kHz, netlist not named |
| fast | 20011 | 26 | 9833.0 | -1.67 | inside 9.4 to 10.6 kHz, netlist not named |
| fast | 20012 | 25 | 9847.5 | -1.52 | inside 9.4 to 10.6 kHz, netlist not named |
| fast | 20013 | 26 | 10028.8 | +0.29 | inside 9.4 to 10.6 kHz, netlist not named |
| fast | 20014 | 25 | 10080.0 | +0.80 | inside 9.4 to 10.6 kHz, netlist not named |
| fast | 20015 | 25 | 9747.0 | -2.53 | inside 9.4 to 10.6 kHz, netlist not named |
| fast | 20016 | 25 | 9865.3 | -1.35 | inside 9.4 to 10.6 kHz, netlist not named |
