* balance: one calibration trial with the 10 mV step against two trials whose +-0.5 mV steps keep the replica small-signal
.param vdd=1.2
.param vcm_level=0.35
.param ref_level=0.2364
.param t_open=300u
.param step_level=0.01 small_level=0.0005
.param t_small=400u t_back=500u

* The part powers up from a supply ramp, because an operating point at slow converges to a
* half-started bias. The window opens after t_ready.
vsup VDD 0 pwl(0 0 10u {vdd})
vgnd VSS 0 0

* CODE 10000
vhigh logic_high 0 {vdd}
rt4 logic_high t4 1k
rt3 t3 VSS 1k
rt2 t2 VSS 1k
rt1 t1 VSS 1k
rt0 t0 VSS 1k
ren logic_high en 1k
rpd pd VSS 1k

* WINDOWS
* As lpf_cal places them: cal_rst falls at t_open, the chop comes 32 us later and the hold 64 us
* later. Trials with the small step and its reverse open at t_small and t_back, each after
* 30 us of precharge.
vrst rst_drv 0 pwl(0 {vdd} {t_open} {vdd} {t_open + 5n} 0 {t_open + 70u} 0 {t_open + 70u + 5n} {vdd}
+ {t_small} {vdd} {t_small + 5n} 0 {t_small + 70u} 0 {t_small + 70u + 5n} {vdd} {t_back} {vdd} {t_back + 5n} 0)
vch ch_drv 0 pwl(0 0 {t_open + 32u} 0 {t_open + 32u + 5n} {vdd} {t_open + 70u} {vdd} {t_open + 70u + 5n} 0
+ {t_small + 32u} 0 {t_small + 32u + 5n} {vdd} {t_small + 70u} {vdd} {t_small + 70u + 5n} 0
+ {t_back + 32u} 0 {t_back + 32u + 5n} {vdd})
vsm smp_drv 0 pwl(0 0 {t_open + 64u} 0 {t_open + 64u + 5n} {vdd} {t_open + 70u} {vdd} {t_open + 70u + 5n} 0
+ {t_small + 64u} 0 {t_small + 64u + 5n} {vdd} {t_small + 70u} {vdd} {t_small + 70u + 5n} 0
+ {t_back + 64u} 0 {t_back + 64u + 5n} {vdd})
rrs rst_drv rst 1k
rch ch_drv ch 1k
rsm smp_drv smp 1k
rck cclk VSS 1k

* REFERENCES AND STEP
vcm_src vcm_drv 0 {vcm_level}
rcm vcm_drv vcm 10k
vstepp stepp_drv 0 pwl(0 {vcm_level + step_level / 2} {t_open + 68u} {vcm_level + step_level / 2} {t_open + 68u + 5n} {vcm_level + small_level / 2}
+ {t_small + 68u} {vcm_level + small_level / 2} {t_small + 68u + 5n} {vcm_level - small_level / 2})
vstepn stepn_drv 0 pwl(0 {vcm_level - step_level / 2} {t_open + 68u} {vcm_level - step_level / 2} {t_open + 68u + 5n} {vcm_level - small_level / 2}
+ {t_small + 68u} {vcm_level - small_level / 2} {t_small + 68u + 5n} {vcm_level + small_level / 2})
rstepp stepp_drv stepp 10k
rstepn stepn_drv stepn 10k
vrefp refp_drv 0 {0.45 + ref_level / 2}
vrefn refn_drv 0 {0.45 - ref_level / 2}
rrefp refp_drv refp 1k
rrefn refn_drv refn 1k

* BIAS
xcore VDD VSS t0 t1 t2 t3 t4 iref pd lpf_bias_core
xdist VDD VSS iref en pd t_in t_fb t_q t_int t_rep ib_a ib_b ib_rep ib_cma ib_cmb ib_cmr lpf_bias_dist

* CALIBRATION PATH AS IN LPF
xrep VDD VSS stepp stepn refp refn t_rep rst ch smp capp capn cmr ib_rep en lpf_replica
xcmr VDD VSS capp capn refp refn cmr ib_cmr pd lpf_cmfb
xcmp VDD VSS capp capn smp cclk q lpf_comp
xqload qb q VDD VSS sg13g2_inv_1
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
xwcp capp VSS cparasitic c=15f
xwcn capn VSS cparasitic c=15f
xwtr t_rep VSS cparasitic c=10f
xwcr cmr VSS cparasitic c=5f

* THE IDLE FILTER'S SHARE OF THE BIAS
xa VDD VSS vcm vcm v1p v1n v1p v1n t_in t_fb t_q v1p v1n cma ib_a vcm pd lpf_stage_a
xb VDD VSS v1p v1n t_int outp outn cmb ib_b vcm pd lpf_stage_b
xcma VDD VSS v1p v1n vcm vcm cma ib_cma pd lpf_cmfb
xcmb VDD VSS outp outn vcm vcm cmb ib_cmb pd lpf_cmfb
xc1p v1p VSS cap_cmim w=81u l=81u
xc1n v1n VSS cap_cmim w=81u l=81u
xc2p outp VSS cap_cmim w=81u l=81u
xc2n outn VSS cap_cmim w=81u l=81u

.option method=gear reltol=1e-4
* As in replica_window, where a step of up to 0.5 us stopped with 'timestep too small' in the supply ramp at tt.
.tran 0.25u {t_back + 66u} uic
.control
save v(capp) v(capn) v(rst) v(ch) v(smp)
run
write balance.raw v(capp) v(capn) v(rst) v(ch) v(smp)
rusage all >> rusage.txt
.endc
.end
