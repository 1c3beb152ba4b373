* pd_wake_long: wake from a long power-down, unit tail current after pd falls at code 01110
.include ../netlist/lpf_biquad.sp
.include ../netlist/lpf.sp

.param vdd=1.2
.param vcm_level=0.35
.param ref_level=0.2364
.param t_wake=50u

* SUPPLY AND LOGIC
* pd is held from power-up, so every node starts from rest, and falls once the supply has settled
vsup VDD 0 pwl(0 0 10u {vdd})
vgnd VSS 0 0
* pd is driven without the 1k of the other lines. Behind 1k the pd node stopped the run with 'timestep too
* small' 3 ns into the falling edge at slow once the step was held at 0.5 us.
vpd pd 0 pwl(0 0 10u {vdd} {t_wake} {vdd} {t_wake + 10n} 0)
rt4 trim4 VSS 1k
rt3 VDD trim3 1k
rt2 VDD trim2 1k
rt1 VDD trim1 1k
rt0 trim0 VSS 1k
ren cal_en VSS 1k
rrs cal_rst VSS 1k
rch chop VSS 1k
rcc comp_clk VSS 1k
rsm cal_sample VSS 1k

* START-UP SENSE PRESET
* After seconds in pd the only node that the rest state does not stand for is the core's sense node w,
* which sat at VDD while the core ran. It is set to VDD after the ramp and let go 30 us before the wake.
vpreset preset 0 pwl(0 0 12u 0 12.01u 1 20u 1 20.01u 0)
spreset VDD xdut.xcore.w preset 0 swpreset
.model swpreset sw vt=0.5 vh=0.1 ron=1k roff=1e12

* REFERENCES AND SIGNAL SOURCE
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

* DEVICE UNDER TEST
xdut VDD VSS inp inn outp outn vcm stepp stepn refp refn
+ trim0 trim1 trim2 trim3 trim4 cal_en cal_rst chop comp_clk cal_sample pd comp lpf
xcompload comp_next comp VDD VSS sg13g2_inv_1
xloadp outp VSS cap_cmim w=11.5u l=11.5u
xloadn outn VSS cap_cmim w=11.5u l=11.5u

.option method=gear reltol=1e-4
* The step is held at 0.5 us. The wake times then stay within the 0.7 us by which a tenfold tighter
* reltol moves them at the former 0.1 us.
.tran 0.5u 450u 0 0.5u uic
.control
save v(pd) v(xdut.xcore.w) @n.xdut.xdist.xpcin.nsg13_lv_pmos[ids]
run
let tail = abs(@n.xdut.xdist.xpcin.nsg13_lv_pmos[ids])
write pd_wake_long.raw v(pd) v(xdut.xcore.w) tail
rusage all >> rusage.txt
.endc
.end
