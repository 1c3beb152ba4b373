* recalibrate: a new search started by an rst_n pulse from the long-off rest state, then a warm repeat
.include ../netlist/lpf_biquad.sp
.include ../netlist/lpf.sp

.param vdd=1.2
.param vcm_level=0.35
.param ref_level=0.2364
* code held at rest, the largest step up to the reset code
.param prev_code=0
.param t_wake=5u
* the minimum rst_n pulse for a new search, set by the replica's wake-up at slow
.param t_pulse=250u
* the warm repeat's pulse starts 10 us after done, which comes 2 synchroniser and 398 search cycles after release
.param t_again={t_wake + t_pulse + 410u}
.param t_stop={t_again + t_pulse + 80u}
* co-simulation output delay, longer than the largest time step and shorter than half a clock period
.param cosim_delay=0.41u

* SUPPLY
* The rest state is the operating point with the replica off. It converges at slow only with
* ngspice's default reltol, so the bench keeps it, and the post fails on a transient fallback.
vsup VDD 0 {vdd}
vgnd VSS 0 0

* BENCH REFERENCES
vcm_src vcm_drv 0 {vcm_level}
rcm vcm_drv vcm 10k
xcvcm vcm VSS cap_cmim w=36u l=36u
vstepp stepp_drv 0 {vcm_level + 0.005}
vstepn stepn_drv 0 {vcm_level - 0.005}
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

* CLOCK AND RESET
* The logic sits in reset from power-up, so the part sees an rst_n pulse from t_wake to
* t_wake + t_pulse, and a second one from t_again.
* The 1 MHz clock is made inside the co-simulation, as in the calibrate bench. The logic's reset reaches
* its lines one co-simulation delay after rst_n falls, so rst_n falls that much ahead of t_again.
vrstn rst_n 0 pwl(0 0 {t_wake + t_pulse} 0 {t_wake + t_pulse + 5n} {vdd}
+ {t_again - cosim_delay} {vdd} {t_again - cosim_delay + 5n} 0 {t_again + t_pulse} 0 {t_again + t_pulse + 5n} {vdd})

* CALIBRATION LOGIC
vpdreq pd_req 0 0
alogicin [rst_n comp pd_req] [d_rst_n d_comp d_pd_req] logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2}
* The delay, the clock's phase and the mark are those of the calibrate bench, for the same reasons.
alogic [d_rst_n d_comp d_pd_req] [d_t4 d_t3 d_t2 d_t1 d_t0 d_en d_rs d_ch d_cc d_sm d_done d_pd d_ready d_mark]
+ lpf_cal_model
.model lpf_cal_model d_cosim simulation="ivlng" delay={cosim_delay}
+ sim_args=["$ROOT/build/lpf_cal_cosim.vvp" "+clock_phase_ns=95.5"]
amarkdelay d_mark d_mark_late mark_delay
.model mark_delay d_buffer rise_delay=50p fall_delay=50p
amark [d_mark_late] [mark] logic_out
rmark mark 0 1meg
alogicout [d_t4 d_t3 d_t2 d_t1 d_t0 d_en d_rs d_ch d_cc d_sm d_done d_pd d_ready]
+ [l_t4 l_t3 l_t2 l_t1 l_t0 l_en l_rs l_ch l_cc l_sm done l_pd ready] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* REST STATE
* Until t_wake the part holds the previous search's code with cal_en and cal_rst low, as after
* done; the logic is already in reset, so at t_wake the part sees what an rst_n fall gives it.
vwake wake 0 pwl(0 0 {t_wake} 0 {t_wake + 2n} {vdd})
vp4 p4 0 {vdd * (floor(prev_code / 16) - 2 * floor(prev_code / 32))}
vp3 p3 0 {vdd * (floor(prev_code / 8) - 2 * floor(prev_code / 16))}
vp2 p2 0 {vdd * (floor(prev_code / 4) - 2 * floor(prev_code / 8))}
vp1 p1 0 {vdd * (floor(prev_code / 2) - 2 * floor(prev_code / 4))}
vp0 p0 0 {vdd * (prev_code - 2 * floor(prev_code / 2))}
xm4 m_t4 p4 l_t4 wake VDD VSS sg13g2_mux2_1
xm3 m_t3 p3 l_t3 wake VDD VSS sg13g2_mux2_1
xm2 m_t2 p2 l_t2 wake VDD VSS sg13g2_mux2_1
xm1 m_t1 p1 l_t1 wake VDD VSS sg13g2_mux2_1
xm0 m_t0 p0 l_t0 wake VDD VSS sg13g2_mux2_1
xmen m_en l_en wake VDD VSS sg13g2_and2_1
xmrs m_rs l_rs wake VDD VSS sg13g2_and2_1
rt0 m_t0 trim0 1k
rt1 m_t1 trim1 1k
rt2 m_t2 trim2 1k
rt3 m_t3 trim3 1k
rt4 m_t4 trim4 1k
ren m_en cal_en 1k
rrs m_rs cal_rst 1k
rch l_ch chop 1k
rcc l_cc comp_clk 1k
rsm l_sm cal_sample 1k

* DEVICE UNDER TEST
xdut VDD VSS inp inn outp outn vcm stepp stepn refp refn
+ trim0 trim1 trim2 trim3 trim4 cal_en cal_rst chop comp_clk cal_sample pd comp lpf
rpd l_pd pd 1k
xcompload comp_next comp VDD VSS sg13g2_inv_1

* NEXT STAGE
xloadp outp VSS cap_cmim w=11.5u l=11.5u
xloadn outn VSS cap_cmim w=11.5u l=11.5u

.option method=gear klu
* The step is held at 0.2 us as in calibrate. With a free step the run had stopped with 'timestep too
* small' inside the first search at slow.
.tran 1u {t_stop} 0 0.2u
.control
save v(rst_n) v(done) v(cal_en) v(cal_rst) v(cal_sample) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xdut.capp) v(xdut.capn)
run
write recalibrate.raw v(rst_n) v(done) v(cal_en) v(cal_rst) v(cal_sample) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xdut.capp) v(xdut.capn)
rusage all >> rusage.txt
.endc
.end
