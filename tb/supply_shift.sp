* supply_shift: corner at 0.9, 1.0 and 1.1 times the corner's supply with the code frozen at 10000
.include ../netlist/lpf_biquad.sp
.include ../netlist/lpf.sp
.include idle.inc

.param vdd=1.2
.param supply_scale=1
.param vcm_level=0.35
.param ref_level=0.2364

vsup VDD 0 {vdd * supply_scale}
vinp inp_drv 0 dc {vcm_level} ac 0.5
vinn inn_drv 0 dc {vcm_level} ac -0.5

.ac dec 20 100 100k
.control
* ngspice drops the save list at each reset, so it is given again after each one.
alterparam supply_scale=0.9
reset
save v(inp) v(inn) v(outp) v(outn)
run
write ac_low.raw v(inp) v(inn) v(outp) v(outn)
alterparam supply_scale=1.0
rusage all >> rusage.txt
reset
save v(inp) v(inn) v(outp) v(outn)
run
write ac_mid.raw v(inp) v(inn) v(outp) v(outn)
alterparam supply_scale=1.1
rusage all >> rusage.txt
reset
save v(inp) v(inn) v(outp) v(outn)
run
write ac_high.raw v(inp) v(inn) v(outp) v(outn)
rusage all >> rusage.txt
.endc
.end
