* fold_gm: short-circuit output current per unit pair of each transconductor at DC, outputs held
.param vdd=1.2
.param vcm_level=0.35
.param ref_level=0.2364
.param drive_in=0 drive_fb=0 drive_q=0 drive_int=0 drive_rep=0

vsup VDD 0 {vdd}
vgnd VSS 0 0

* CODE 10000, INTEGRATE PHASE
vhigh logic_high 0 {vdd}
rt4 logic_high t4 1k
rt3 t3 VSS 1k
rt2 t2 VSS 1k
rt1 t1 VSS 1k
rt0 t0 VSS 1k
ren logic_high en 1k
rpd pd VSS 1k
rrs rst VSS 1k
rch ch VSS 1k
rsm smp VSS 1k
rck cclk VSS 1k

* REFERENCES
vcm_src vcm_drv 0 {vcm_level}
rcm vcm_drv vcm 10k
vrefp refp_drv 0 {0.45 + ref_level / 2}
vrefn refn_drv 0 {0.45 - ref_level / 2}
rrefp refp_drv refp 1k
rrefn refn_drv refn 1k

* INPUTS
* Each differential input carries half of a 1 V AC signal a side in its own run.
vinp inp 0 dc {vcm_level} ac {drive_in / 2}
vinn inn 0 dc {vcm_level} ac {-drive_in / 2}
vfbp fbp 0 dc {vcm_level} ac {drive_fb / 2}
vfbn fbn 0 dc {vcm_level} ac {-drive_fb / 2}
vqp qp 0 dc {vcm_level} ac {drive_q / 2}
vqn qn 0 dc {vcm_level} ac {-drive_q / 2}
vintp intp 0 dc {vcm_level} ac {drive_int / 2}
vintn intn 0 dc {vcm_level} ac {-drive_int / 2}
vstepp stepp 0 dc {vcm_level} ac {drive_rep / 2}
vstepn stepn 0 dc {vcm_level} ac {-drive_rep / 2}

* OUTPUTS HELD
* The stages at vcm, the replica at the middle of the reference, where C_cal sits in a window.
vouta_p v1p 0 {vcm_level}
vouta_n v1n 0 {vcm_level}
voutb_p outp 0 {vcm_level}
voutb_n outn 0 {vcm_level}
vrep_p capp 0 0.45
vrep_n capn 0 0.45

* BIAS
xcore VDD VSS t0 t1 t2 t3 t4 iref pd lpf_bias_core
xdist VDD VSS iref en pd t_in t_fb t_q t_int t_rep ib_a ib_b ib_rep ib_cma ib_cmb ib_cmr lpf_bias_dist

* TRANSCONDUCTORS
xa VDD VSS inp inn fbp fbn qp qn t_in t_fb t_q v1p v1n cma ib_a vcm pd lpf_stage_a
xb VDD VSS intp intn t_int outp outn cmb ib_b vcm pd lpf_stage_b
xcma VDD VSS v1p v1n vcm vcm cma ib_cma pd lpf_cmfb
xcmb VDD VSS outp outn vcm vcm cmb ib_cmb pd lpf_cmfb
xrep VDD VSS stepp stepn refp refn t_rep rst ch smp capp capn cmr ib_rep en lpf_replica
xcmr VDD VSS capp capn refp refn cmr ib_cmr pd lpf_cmfb

.ac lin 1 1 1
* OPERATING POINT
* Straight Newton iteration never converges from zero in this circuit, so it is skipped, and gmin is
* stepped by a factor of 2: about half the iterations of ngspice's default factor of 10.
.option noopiter gminfactor=2

.control
save i(vouta_p) i(vouta_n) i(voutb_p) i(voutb_n) i(vrep_p) i(vrep_n)
alterparam drive_in=1
reset
run
let gm_in = real(i(vouta_p) - i(vouta_n))
set gm_in = "$&gm_in"
alterparam drive_in=0
alterparam drive_fb=1
rusage all >> rusage.txt
reset
run
let gm_fb = real(i(vouta_n) - i(vouta_p))
set gm_fb = "$&gm_fb"
alterparam drive_fb=0
alterparam drive_q=1
rusage all >> rusage.txt
reset
run
let gm_q = real(i(vouta_n) - i(vouta_p))
set gm_q = "$&gm_q"
alterparam drive_q=0
alterparam drive_int=1
rusage all >> rusage.txt
reset
run
let gm_int = real(i(voutb_p) - i(voutb_n))
set gm_int = "$&gm_int"
alterparam drive_int=0
alterparam drive_rep=1
rusage all >> rusage.txt
reset
run
let gm_rep = real(i(vrep_n) - i(vrep_p))
set gm_rep = "$&gm_rep"
let unit = $gm_rep / 6
let in_pct = 100 * ($gm_in / unit - 1)
let fb_pct = 100 * ($gm_fb / unit - 1)
let q_pct = 100 * ($gm_q / (sqrt(2) * unit) - 1)
let int_pct = 100 * ($gm_int / unit - 1)
let unit_us = 1e6 * unit
echo "gm_unit_replica_us = $&unit_us"
* stage A's figure is its pair farthest from the replica
let stage_a_pct = in_pct
if abs(fb_pct) > abs(stage_a_pct)
  let stage_a_pct = fb_pct
end
if abs(q_pct) > abs(stage_a_pct)
  let stage_a_pct = q_pct
end
echo "stage_a_in_pct = $&in_pct"
echo "stage_a_fb_pct = $&fb_pct"
echo "stage_a_q_pct = $&q_pct"
echo "stage_a_pct = $&stage_a_pct"
echo "stage_b_pct = $&int_pct"
rusage all >> rusage.txt
.endc
.end
