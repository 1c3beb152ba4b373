* ac_response: differential gain of the filter at code 10000, logic idle
.include ../netlist/lpf_biquad.sp
.include ../netlist/lpf.sp
.include idle.inc

.param vdd=1.2
.param supply_scale=1
.param vcm_level=0.35
.param ref_level=0.2364

vsup VDD 0 {vdd}
vinp inp_drv 0 dc {vcm_level} ac 0.5
vinn inn_drv 0 dc {vcm_level} ac -0.5

.ac dec 20 10 1meg
.control
save v(inp) v(inn) v(outp) v(outn)
run
write ac.raw
rusage all >> rusage.txt
.endc
.end
