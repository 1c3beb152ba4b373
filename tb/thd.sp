* thd: 1 kHz, 20 mVpp differential at code 10000, logic idle, after a 10 us supply ramp
.include ../netlist/lpf_biquad.sp
.include ../netlist/lpf.sp
.include idle.inc
.param ramped_levels=1

.param vdd=1.2
.param supply_scale=1
.param vcm_level=0.35
.param ref_level=0.2364

* The supply ramps from zero with uic, because the operating point failed at slow.
vsup VDD 0 pwl(0 0 10u {vdd})
* The references and the input's common mode rise with the supply, as on the chip.
vin_cm in_cm 0 pwl(0 0 10u {vcm_level})
vinp inp_drv in_cm sin(0 5m 1k)
vinn inn_drv in_cm sin(0 -5m 1k)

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
