* thd: 1 kHz, 20 mVpp differential at code 10000, logic idle, after a 10 us supply ramp
.include ../netlist/lpf_biquad.sp
.include ../netlist/lpf.sp
.include idle.inc

.param vdd=1.2
.param supply_scale=1
.param vcm_level=0.35
.param ref_level=0.2364

* The supply ramps from zero with uic, because the operating point failed at slow.
vsup VDD 0 pwl(0 0 10u {vdd})
vinp inp_drv 0 sin({vcm_level} 5m 1k)
vinn inn_drv 0 sin({vcm_level} -5m 1k)

.option method=gear reltol=1e-5 klu
* the post reads the last four periods, after 1 ms of settling
.tran 1u 5m 0 1u uic
.control
save v(outp) v(outn)
run
write thd.raw
rusage all >> rusage.txt
.endc
.end
