* cmfb_loop: loop gain of each common-mode loop by voltage and current injection at its probe
.include unfolded.inc

.param vdd=1.2
.param vcm_level=0.35
.param ref_level=0.2364
.param inject_stage_a_v=0 inject_stage_a_i=0
.param inject_stage_b_v=0 inject_stage_b_i=0
.param inject_replica_v=0 inject_replica_i=0

vsup VDD 0 {vdd}

.ac dec 20 1 100meg
.control
save v(x_stage_a) v(y_stage_a) v(x_stage_b) v(y_stage_b) v(x_replica) v(y_replica)
+ i(vprobe_stage_a) i(vprobe_stage_b) i(vprobe_replica)
alterparam inject_stage_a_v=1
reset
run
write stage_a_v.raw v(x_stage_a) v(y_stage_a)
alterparam inject_stage_a_v=0
alterparam inject_stage_a_i=1
rusage all >> rusage.txt
reset
run
write stage_a_i.raw i(vprobe_stage_a)
alterparam inject_stage_a_i=0
alterparam inject_stage_b_v=1
rusage all >> rusage.txt
reset
run
write stage_b_v.raw v(x_stage_b) v(y_stage_b)
alterparam inject_stage_b_v=0
alterparam inject_stage_b_i=1
rusage all >> rusage.txt
reset
run
write stage_b_i.raw i(vprobe_stage_b)
alterparam inject_stage_b_i=0
alterparam inject_replica_v=1
rusage all >> rusage.txt
reset
run
write replica_v.raw v(x_replica) v(y_replica)
alterparam inject_replica_v=0
alterparam inject_replica_i=1
rusage all >> rusage.txt
reset
run
write replica_i.raw i(vprobe_replica)
rusage all >> rusage.txt
.endc
.end
