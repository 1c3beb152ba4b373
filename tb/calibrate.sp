* calibrate: supply ramp and trim search by the logic through d_cosim, then AC at the code it found
.include ../netlist/lpf_biquad.sp
.include ../netlist/lpf.sp
.include dut.inc

.param vdd=1.2
.param vcm_level=0.35
.param ref_level=0.2364
.param t_ready=250u
* done comes 397.5 cycles after the release, and the post reads the code 5 us later
.param t_stop={t_ready + 406u}
* set for the AC run by the control block
.param ac_hold=0
.param code=0
* co-simulation output delay, longer than the largest time step and shorter than half a clock period
.param cosim_delay=0.41u

* SUPPLY
* The DC value serves the AC run's operating point only. The ramp starts at 10 mV, because from exactly
* 0 V one mismatch sample at fast stopped at the first time point on a singular matrix at an internal node
* of a core resistor, and so did the operating point at 0 V in place of uic.
vsup VDD 0 dc {vdd} pwl(0 10m 10u {vdd})
vgnd VSS 0 0

* BENCH REFERENCES
* The references and inputs rise with the supply, as on the chip, and the AC run takes their dc values.
* Held at their levels from t = 0 against a supply of 10 mV, vcm's RC edge cut the first step from 0.1 us
* to about 1 ns, with some 40 rejected steps in the first 2 us at fast.
vcm_src vcm_drv 0 dc {vcm_level} pwl(0 0 10u {vcm_level})
rcm vcm_drv vcm 10k
* The reference's own decoupling. Without it the slow start-up stopped with 'timestep too small' at vcm.
xcvcm vcm VSS cap_cmim w=36u l=36u
vstepp stepp_drv 0 dc {vcm_level + 0.005} pwl(0 0 10u {vcm_level + 0.005})
vstepn stepn_drv 0 dc {vcm_level - 0.005} pwl(0 0 10u {vcm_level - 0.005})
rstepp stepp_drv stepp 10k
rstepn stepn_drv stepn 10k
vrefp refp_drv 0 dc {0.45 + ref_level / 2} pwl(0 0 10u {0.45 + ref_level / 2})
vrefn refn_drv 0 dc {0.45 - ref_level / 2} pwl(0 0 10u {0.45 - ref_level / 2})
rrefp refp_drv refp 1k
rrefn refn_drv refn 1k

* SIGNAL SOURCE
vinp inp_drv 0 dc {vcm_level} ac 0.5 pwl(0 0 10u {vcm_level})
vinn inn_drv 0 dc {vcm_level} ac -0.5 pwl(0 0 10u {vcm_level})
rinp inp_drv inp 10k
rinn inn_drv inn 10k

* CLOCK AND RESET
* The 1 MHz clock is made inside the co-simulation, because lpf has no clock pin and every edge of an
* analog clock is a breakpoint that the solver steps around.
vrstn rst_n 0 pwl(0 0 {t_ready} 0 {t_ready + 5n} {vdd})

* CALIBRATION LOGIC
* The AC run goes without the co-simulation, which cannot be started twice in one ngspice run.
.if (ac_hold == 0)
vpdreq pd_req 0 0
alogicin [rst_n comp pd_req] [d_rst_n d_comp d_pd_req] logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2}
* d_cosim passes an output change on directly only if it came within its delay before the end of the
* solver's step. Otherwise it cuts the step back, and a step that the solver then shortens or rejects
* sends the logic back in time, so the delay is longer than the largest step.
* The logic's clock rises 95.5 ns into each microsecond, and its lines start to switch one delay later,
* 5.5 ns after each half microsecond. The delay must stay below half a period, so that the first clock
* edge after the release of rst_n is the one whose lines switch half a period after the release. The logic
* samples comp 0.59 us after comp_clk rises on the lines, and before it falls there.
alogic [d_rst_n d_comp d_pd_req] [d_t4 d_t3 d_t2 d_t1 d_t0 d_en d_rs d_ch d_cc d_sm d_done d_pd d_ready d_mark]
+ lpf_cal_model
.model lpf_cal_model d_cosim simulation="ivlng" delay={cosim_delay}
+ sim_args=["$ROOT/build/lpf_cal_cosim.vvp" "+clock_phase_ns=95.5"]
* The mark toggles whenever the lines change and reaches its own bridge 50 ps after them, so the solver's
* first step into a switching of the lines is at most 50 ps. Without it the step there came from the long
* step before, and the run stopped with 'timestep too small' as trim3 rose at tt.
amarkdelay d_mark d_mark_late mark_delay
.model mark_delay d_buffer rise_delay=50p fall_delay=50p
amark [d_mark_late] [mark] logic_out
rmark mark 0 1meg
alogicout [d_t4 d_t3 d_t2 d_t1 d_t0 d_en d_rs d_ch d_cc d_sm d_done d_pd d_ready]
+ [l_t4 l_t3 l_t2 l_t1 l_t0 l_en l_rs l_ch l_cc l_sm done l_pd ready] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.endif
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

* AC HOLD
* In the AC run the logic lines are held at the code found and the calibration controls low, as the
* logic leaves them after done.
.if (ac_hold == 1)
vh4 h4 0 {vdd * code_bit(code, 16)}
vh3 h3 0 {vdd * code_bit(code, 8)}
vh2 h2 0 {vdd * code_bit(code, 4)}
vh1 h1 0 {vdd * code_bit(code, 2)}
vh0 h0 0 {vdd * code_bit(code, 1)}
rh4 h4 l_t4 1
rh3 h3 l_t3 1
rh2 h2 l_t2 1
rh1 h1 l_t1 1
rh0 h0 l_t0 1
rhen l_en VSS 1
rhrs l_rs VSS 1
rhch l_ch VSS 1
rhcc l_cc VSS 1
rhsm l_sm VSS 1
rhpd l_pd VSS 1
.endif

* DEVICE UNDER TEST
xdut VDD VSS inp inn outp outn vcm stepp stepn refp refn
+ trim0 trim1 trim2 trim3 trim4 cal_en cal_rst chop comp_clk cal_sample pd comp lpf
rpd l_pd pd 1k

* NEXT STAGE
xloadp outp VSS cap_cmim w=11.5u l=11.5u
xloadn outn VSS cap_cmim w=11.5u l=11.5u

.option method=gear reltol=1e-4 klu
* The step is held at 0.2 us. With 0.4 us steps the replica tail's trial figures lay up to 0.003 percentage
* points from those with 0.1 us steps, and with 0.2 us within 0.0003. With steps up to 1 us one mismatch
* sample at slow had stopped with 'timestep too small' inside trial 3.
.tran 1u {t_stop} 0 0.2u uic
.control
save v(vdd) v(rst_n) v(done) v(cal_rst) v(chop) v(cal_sample) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) @n.xdut.xdist.xpsr.nsg13_lv_pmos[ids]
run
let replica_tail = abs(@n.xdut.xdist.xpsr.nsg13_lv_pmos[ids])
write calibrate.raw v(rst_n) v(done) v(cal_rst) v(chop) v(cal_sample) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) replica_tail

* AC at the code on the trim lines as the search ends
let last = length(time) - 1
let half = v(vdd)[last] / 2
let found = 16 * (v(trim4)[last] gt half) + 8 * (v(trim3)[last] gt half) + 4 * (v(trim2)[last] gt half) + 2 * (v(trim1)[last] gt half) + (v(trim0)[last] gt half)
alterparam code=$&found
alterparam ac_hold=1
rusage all >> rusage.txt
reset

* ngspice's default reltol, because with 1e-4 the operating point does not converge at slow
option reltol=1e-3
* Every node shunted with 1e15 Ohm, as in the noise bench, because at slow one mismatch sample's operating point
* fell back to a transient that settled at the bias core's zero current. It is set after the reset, which drops it.
option rshunt=1e15
save v(inp) v(inn) v(outp) v(outn) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(cal_en)
op
write calibrate_op.raw v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(cal_en)
ac dec 100 10 100k
write calibrate_ac.raw v(inp) v(inn) v(outp) v(outn)
rusage all >> rusage.txt
.endc
.end
