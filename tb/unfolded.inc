* The blocks of lpf wired as in lpf and lpf_biquad, with each common-mode loop opened by a probe between ctl and cmc
* Code 10000, calibration path in its integrate phase (cal_en high, cal_rst, chop and hold low).
vgnd VSS 0 0
vhigh logic_high 0 {vdd}
rt4 logic_high t4 1k
rt3 t3 VSS 1k
rt2 t2 VSS 1k
rt1 t1 VSS 1k
rt0 t0 VSS 1k
ren logic_high en 1k
rrs rst VSS 1k
rch ch VSS 1k
rsm smp VSS 1k
rck cclk VSS 1k
rpd pd VSS 1k

* REFERENCES
vcm_src vcm_drv 0 {vcm_level}
rcm vcm_drv vcm 10k
* The reference's own decoupling. Without it the slow start-up stopped with 'timestep too small' at vcm.
xcvcm vcm VSS cap_cmim w=36u l=36u
vstepp stepp_drv 0 {vcm_level}
vstepn stepn_drv 0 {vcm_level}
rstepp stepp_drv stepp 10k
rstepn stepn_drv stepn 10k
vrefp refp_drv 0 {0.45 + ref_level / 2}
vrefn refn_drv 0 {0.45 - ref_level / 2}
rrefp refp_drv refp 1k
rrefn refn_drv refn 1k
vinp inp_drv 0 {vcm_level}
vinn inn_drv 0 {vcm_level}
rinp inp_drv inp 10k
rinn inn_drv inn 10k

* BIAS
xcore VDD VSS t0 t1 t2 t3 t4 iref pd lpf_bias_core
xdist VDD VSS iref en pd t_in t_fb t_q t_int t_rep ib_a ib_b ib_rep ib_cma ib_cmb ib_cmr lpf_bias_dist

* FILTER
xa VDD VSS inp inn outp outn v1p v1n t_in t_fb t_q v1p v1n x_stage_a ib_a vcm pd lpf_stage_a
xb VDD VSS v1p v1n t_int outp outn x_stage_b ib_b vcm pd lpf_stage_b
xcma VDD VSS v1p v1n vcm vcm y_stage_a ib_cma pd lpf_cmfb
xcmb VDD VSS outp outn vcm vcm y_stage_b ib_cmb pd lpf_cmfb

* CALIBRATION PATH
xrep VDD VSS stepp stepn refp refn t_rep rst ch smp capp capn x_replica ib_rep en lpf_replica
xcmr VDD VSS capp capn refp refn y_replica ib_cmr pd lpf_cmfb
xcmp VDD VSS capp capn smp cclk q lpf_comp
xqload q_next q VDD VSS sg13g2_inv_1

* LOOP PROBES
vprobe_stage_a x_stage_a y_stage_a dc 0 ac {inject_stage_a_v}
iprobe_stage_a 0 x_stage_a dc 0 ac {inject_stage_a_i}
vprobe_stage_b x_stage_b y_stage_b dc 0 ac {inject_stage_b_v}
iprobe_stage_b 0 x_stage_b dc 0 ac {inject_stage_b_i}
vprobe_replica x_replica y_replica dc 0 ac {inject_replica_v}
iprobe_replica 0 x_replica dc 0 ac {inject_replica_i}

* CAPACITORS AS IN LPF
xc1p1 v1p VSS cap_cmim w=33.2u l=33.2u
xc1p2 v1p VSS cap_cmim w=33.2u l=33.2u
xc1p3 v1p VSS cap_cmim w=33.2u l=33.2u
xc1p4 v1p VSS cap_cmim w=33.2u l=33.2u
xc1p5 v1p VSS cap_cmim w=33.2u l=33.2u
xc1p6 v1p VSS cap_cmim w=33.2u l=33.2u
xc1n1 v1n VSS cap_cmim w=33.2u l=33.2u
xc1n2 v1n VSS cap_cmim w=33.2u l=33.2u
xc1n3 v1n VSS cap_cmim w=33.2u l=33.2u
xc1n4 v1n VSS cap_cmim w=33.2u l=33.2u
xc1n5 v1n VSS cap_cmim w=33.2u l=33.2u
xc1n6 v1n VSS cap_cmim w=33.2u l=33.2u
xc2p1 outp VSS cap_cmim w=33.2u l=33.2u
xc2p2 outp VSS cap_cmim w=33.2u l=33.2u
xc2p3 outp VSS cap_cmim w=33.2u l=33.2u
xc2p4 outp VSS cap_cmim w=33.2u l=33.2u
xc2p5 outp VSS cap_cmim w=33.2u l=33.2u
xc2p6 outp VSS cap_cmim w=33.2u l=33.2u
xc2n1 outn VSS cap_cmim w=33.2u l=33.2u
xc2n2 outn VSS cap_cmim w=33.2u l=33.2u
xc2n3 outn VSS cap_cmim w=33.2u l=33.2u
xc2n4 outn VSS cap_cmim w=33.2u l=33.2u
xc2n5 outn VSS cap_cmim w=33.2u l=33.2u
xc2n6 outn VSS cap_cmim w=33.2u l=33.2u
xccp1 capp VSS cap_cmim w=33.2u l=33.2u
xccp2 capp VSS cap_cmim w=33.2u l=33.2u
xccp3 capp VSS cap_cmim w=33.2u l=33.2u
xccp4 capp VSS cap_cmim w=33.2u l=33.2u
xccp5 capp VSS cap_cmim w=33.2u l=33.2u
xccp6 capp VSS cap_cmim w=33.2u l=33.2u
xccn1 capn VSS cap_cmim w=33.2u l=33.2u
xccn2 capn VSS cap_cmim w=33.2u l=33.2u
xccn3 capn VSS cap_cmim w=33.2u l=33.2u
xccn4 capn VSS cap_cmim w=33.2u l=33.2u
xccn5 capn VSS cap_cmim w=33.2u l=33.2u
xccn6 capn VSS cap_cmim w=33.2u l=33.2u
xcmatchp capp VSS cap_cmim w=12.2u l=12.2u
xcmatchn capn VSS cap_cmim w=12.2u l=12.2u
xhcp capp VSS vcm VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhcn capn VSS vcm VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOADS AS IN LPF
xw1p v1p VSS cparasitic c=25f
xw1n v1n VSS cparasitic c=25f
xw2p outp VSS cparasitic c=15f
xw2n outn VSS cparasitic c=15f
xwcp capp VSS cparasitic c=15f
xwcn capn VSS cparasitic c=15f

* NEXT STAGE
xloadp outp VSS cap_cmim w=11.5u l=11.5u
xloadn outn VSS cap_cmim w=11.5u l=11.5u

* OPERATING POINT
* Straight Newton iteration never converges from zero in this circuit, so it is skipped, and gmin is
* stepped by a factor of 2: about half the iterations of ngspice's default factor of 10.
.option noopiter gminfactor=2
