* power: mean supply current at code 10000 with the calibration path off, after a 10 us supply ramp
.include ../netlist/lpf_biquad.sp
.include ../netlist/lpf.sp
.include idle.inc
.param ramped_levels=1

.param vdd=1.2
.param supply_scale=1
.param vcm_level=0.35
.param ref_level=0.2364

* The supply ramps as at power-up, so no operating point is solved. It starts at 10 mV, as calibrate's does.
* The references, logic levels and inputs rise with the supply, as on the chip. Held at their levels from
* t = 0 against a supply of a few millivolts, vcm's RC edge cut the first steps to about a nanosecond, and at
* tt transistors, wcs passives and 0 C the run once stopped with 'timestep too small' at vcm 3.8 us into the ramp.
vsup VDD 0 pwl(0 10m 10u {vdd})
vinp inp_drv 0 pwl(0 0 10u {vcm_level})
vinn inn_drv 0 pwl(0 0 10u {vcm_level})

.option method=gear reltol=1e-4
* The step is held at 0.1 us. With the planted cal_en fault the free step and a 0.5 us cap stopped with
* 'timestep too small' at vcm about 34 us into the run at tt, and 0.25 us stopped 3.2 us into the ramp at tt
* transistors, bcs passives and 70 C.
.tran 1u 400u 0 0.1u uic
.control
* The mean is taken in the control block, because a .meas line beside it makes batch mode run the transient twice.
save i(vsup) v(VDD)
run
meas tran supply_current avg i(vsup) from=300u to=400u
meas tran supply_level avg v(VDD) from=300u to=400u
let power_uw = -supply_current * supply_level * 1e6
echo "power_uw = $&power_uw"
rusage all >> rusage.txt
.endc
.end
