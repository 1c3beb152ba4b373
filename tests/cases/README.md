# Test cases

These inputs are written by the project for its own tests. The JSON files define signals with a known answer, which the tests turn into waveforms. The raw files are typed by hand: good_ascii.raw is a whole three-point transient, and cut_ascii.raw, garbled_header.raw and garbled_value.raw are copies of it with its last point removed, a header key misspelt and one number broken.

The flow_* files stand for the reports that flow/run.py reads: flow_route.json and flow_slack.log are whole and valid, and the others are cut, garbled, in the wrong format, or time no path.

rusage_two_blocks.txt is what ngspice's `rusage all >> rusage.txt` wrote for a small RC deck after a transient and again after a reset and an AC run, so it holds two blocks of solver counts.

cosim_out_of_step.log holds, one paragraph each, the messages that ngspice's d_cosim and its Icarus shim print when the logic has run out of step with the analog solver. The output-delay message was copied from a calibrate run with d_cosim's default delay, and the others are written after the formats in the two sources.
