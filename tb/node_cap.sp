* node_cap: total capacitance of the C2 node and of the C_cal node, from the admittance at 1 to 3 MHz
.include unfolded.inc

.param vdd=1.2
.param vcm_level=0.35
.param ref_level=0.2364
.param inject_stage_a_v=0 inject_stage_a_i=0
.param inject_stage_b_v=0 inject_stage_b_i=0
.param inject_replica_v=0 inject_replica_i=0
.param drive_c2=0 drive_ccal=0

vsup VDD 0 {vdd}
idrive_c2 0 outp dc 0 ac {drive_c2}
idrive_ccal 0 capp dc 0 ac {drive_ccal}

.ac lin 5 1meg 3meg
.control
save v(outp) v(capp)
alterparam drive_c2=1
reset
run
let probe = v(outp)
write c2.raw probe
alterparam drive_c2=0
alterparam drive_ccal=1
rusage all >> rusage.txt
reset
run
let probe = v(capp)
write ccal.raw probe
rusage all >> rusage.txt
.endc
.end
