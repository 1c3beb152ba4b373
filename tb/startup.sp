* startup: 10 us supply ramp at the reset code, reference, unit tail and replica tail currents
.include ../netlist/lpf_biquad.sp
.include ../netlist/lpf.sp

.param vdd=1.2
.param vcm_level=0.35
.param ref_level=0.2364

* SUPPLY AND RESET CODE
* the logic holds code 10000 with cal_en asserted while in reset, powered from the same supply
vsup VDD 0 pwl(0 0 10u {vdd})
vgnd VSS 0 0
rt4 VDD trim4 1k
rt3 trim3 VSS 1k
rt2 trim2 VSS 1k
rt1 trim1 VSS 1k
rt0 trim0 VSS 1k
ren VDD cal_en 1k
rrs VDD cal_rst 1k
rch chop VSS 1k
rcc comp_clk VSS 1k
rsm cal_sample VSS 1k
rpd pd VSS 1k

* REFERENCES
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
vinp inp_drv 0 {vcm_level}
vinn inn_drv 0 {vcm_level}
rinp inp_drv inp 10k
rinn inn_drv inn 10k

* DEVICE UNDER TEST
xdut VDD VSS inp inn outp outn vcm stepp stepn refp refn
+ trim0 trim1 trim2 trim3 trim4 cal_en cal_rst chop comp_clk cal_sample pd comp lpf
xcompload comp_next comp VDD VSS sg13g2_inv_1
xloadp outp VSS cap_cmim w=11.5u l=11.5u
xloadn outn VSS cap_cmim w=11.5u l=11.5u

.option method=gear reltol=1e-4
.tran 0.5u 800u uic
.control
* I_ref is read in lpf_bias_dist's input device, because the drawn core's extraction renumbers the core's own.
save @n.xdut.xdist.xnc0.nsg13_lv_nmos[ids] @n.xdut.xdist.xpcin.nsg13_lv_pmos[ids] @n.xdut.xdist.xpsr.nsg13_lv_pmos[ids]
run
let iref = abs(@n.xdut.xdist.xnc0.nsg13_lv_nmos[ids])
let tail = abs(@n.xdut.xdist.xpcin.nsg13_lv_pmos[ids])
let replica = abs(@n.xdut.xdist.xpsr.nsg13_lv_pmos[ids])
write startup.raw iref tail replica
rusage all >> rusage.txt
.endc
.end
