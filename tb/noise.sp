* noise: differential output noise from 10 Hz to 10 kHz at code 10000, estimated from .noise
.include ../netlist/lpf_biquad.sp
.include ../netlist/lpf.sp
.include idle.inc

.param vdd=1.2
.param supply_scale=1
.param vcm_level=0.35
.param ref_level=0.2364

vsup VDD 0 {vdd}
vinp inp_drv 0 dc {vcm_level} ac 1
vinn inn_drv 0 dc {vcm_level}

* The drawn core has nodes that are defined only by leakage while it runs, and the operating point found
* them singular at slow and fell back to a transient. 1e15 Ohm from every node to ground removes that. It is
* 0.01 % of the output nodes' own conductance, and 1e12 Ohm already moved the model's AC corner by 0.08 %.
.option rshunt=1e15
.noise v(outp,outn) vinp dec 20 10 10k
.control
run
setplot noise2
let noise_uvrms = onoise_total * 1e6
print noise_uvrms
rusage all >> rusage.txt
.endc
.end
