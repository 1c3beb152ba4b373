* calibrate: supply ramp, trim search by the logic through d_cosim, then a 2 mV differential step
.include ../netlist/lpf_biquad.sp
.include ../netlist/lpf.sp

.param vdd=1.2
.param vcm_level=0.35
.param ref_level=0.2364
.param t_ready=250u
.param t_step=680u
.param step_level=0.002

* SUPPLY
vsup VDD 0 pwl(0 0 10u {vdd})
vgnd VSS 0 0

* BENCH REFERENCES
vcm_src vcm_drv 0 {vcm_level}
rcm vcm_drv vcm 10k
* The reference's own decoupling. Without it the slow start-up stopped with 'timestep too small' at vcm.
xcvcm vcm VSS cap_cmim w=36u l=36u
vstepp stepp_drv 0 {vcm_level + 0.005}
vstepn stepn_drv 0 {vcm_level - 0.005}
rstepp stepp_drv stepp 10k
rstepn stepn_drv stepn 10k
vrefp refp_drv 0 {0.45 + ref_level / 2}
vrefn refn_drv 0 {0.45 - ref_level / 2}
rrefp refp_drv refp 1k
rrefn refn_drv refn 1k

* SIGNAL STEP
* 2 mV, because at 10 mV the pairs' compression read the corner 1.0 to 1.5 % below the AC corner.
vinp inp_drv 0 pwl(0 {vcm_level} {t_step} {vcm_level} {t_step + 100n} {vcm_level + step_level / 2})
vinn inn_drv 0 pwl(0 {vcm_level} {t_step} {vcm_level} {t_step + 100n} {vcm_level - step_level / 2})
rinp inp_drv inp 10k
rinn inn_drv inn 10k

* CLOCK AND RESET
vclk clk 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
vrstn rst_n 0 pwl(0 0 {t_ready} 0 {t_ready + 5n} {vdd})

* CALIBRATION LOGIC
aclkin [rst_n clk comp] [d_rst_n d_clk d_comp] logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2}
alogic [d_rst_n d_clk d_comp] [d_t4 d_t3 d_t2 d_t1 d_t0 d_en d_rs d_ch d_cc d_sm d_done] lpf_cal_model
.model lpf_cal_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/lpf_cal_cosim.vvp"]
alogicout [d_t4 d_t3 d_t2 d_t1 d_t0 d_en d_rs d_ch d_cc d_sm d_done]
+ [l_t4 l_t3 l_t2 l_t1 l_t0 l_en l_rs l_ch l_cc l_sm done] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
rt0 l_t0 trim0 1k
rt1 l_t1 trim1 1k
rt2 l_t2 trim2 1k
rt3 l_t3 trim3 1k
rt4 l_t4 trim4 1k
ren l_en cal_en 1k
rrs l_rs cal_rst 1k
rch l_ch chop 1k
rcc l_cc comp_clk 1k
rsm l_sm cal_sample 1k

* DEVICE UNDER TEST
xdut VDD VSS inp inn outp outn vcm stepp stepn refp refn
+ trim0 trim1 trim2 trim3 trim4 cal_en cal_rst chop comp_clk cal_sample pd comp lpf
rpd pd VSS 1k

* NEXT STAGE
xloadp outp VSS cap_cmim w=11.5u l=11.5u
xloadn outn VSS cap_cmim w=11.5u l=11.5u

.option method=gear reltol=1e-4
.tran 0.2u 1080u uic
.control
save v(inp) v(inn) v(outp) v(outn) v(rst_n) v(done) v(cal_rst) v(chop) v(cal_sample) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) @n.xdut.xdist.xpsr.nsg13_lv_pmos[ids]
run
let replica_tail = abs(@n.xdut.xdist.xpsr.nsg13_lv_pmos[ids])
write calibrate.raw v(inp) v(inn) v(outp) v(outn) v(rst_n) v(done) v(cal_rst) v(chop) v(cal_sample) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) replica_tail
.endc
.end
