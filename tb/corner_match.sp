* corner_match: corner from a differential step and from AC at one fixed code, calibration path off
.include ../netlist/lpf_biquad.sp
.include ../netlist/lpf.sp
.include idle.inc

.param vdd=1.2
.param supply_scale=1
.param vcm_level=0.35
.param ref_level=0.2364
.param code=14
.param step_level=0.002
.param t_step=20u

vsup VDD 0 {vdd}
vinp inp_drv 0 dc {vcm_level} ac 0.5 pwl(0 {vcm_level} {t_step} {vcm_level} {t_step + 100n} {vcm_level + step_level / 2})
vinn inn_drv 0 dc {vcm_level} ac -0.5 pwl(0 {vcm_level} {t_step} {vcm_level} {t_step + 100n} {vcm_level - step_level / 2})

.option method=gear
.control
save v(inp) v(inn) v(outp) v(outn)
op
ac dec 100 10 1meg
write corner_ac.raw
* ngspice's default reltol, because with the calibrate bench's 1e-4 the operating point does not
* converge at slow.
tran 0.2u 420u
write corner_step.raw
rusage all >> rusage.txt
.endc
.end
