* Bench around lpf with the logic idle at a fixed code (10000 unless code is set): supply, references, the signal source and the next stage
vgnd VSS 0 0
* A bench that ramps the supply sets ramped_levels=1 after this file, so that the references and logic
* levels rise with it as on the chip. The others keep plain sources, because a ramp's breakpoints moved
* corner_match's step read.
.param ramped_levels=0
.if (ramped_levels == 1)
vcm_src vcm_drv 0 pwl(0 0 10u {vcm_level})
.else
vcm_src vcm_drv 0 {vcm_level}
.endif
rcm vcm_drv vcm 10k
* The reference's own decoupling. Without it the slow start-up stopped with 'timestep too small' at vcm.
xcvcm vcm VSS cap_cmim w=36u l=36u
.if (ramped_levels == 1)
vstepp stepp_drv 0 pwl(0 0 10u {vcm_level + 0.005})
vstepn stepn_drv 0 pwl(0 0 10u {vcm_level - 0.005})
.else
vstepp stepp_drv 0 {vcm_level + 0.005}
vstepn stepn_drv 0 {vcm_level - 0.005}
.endif
rstepp stepp_drv stepp 10k
rstepn stepn_drv stepn 10k
.if (ramped_levels == 1)
vrefp refp_drv 0 pwl(0 0 10u {0.45 + ref_level / 2})
vrefn refn_drv 0 pwl(0 0 10u {0.45 - ref_level / 2})
.else
vrefp refp_drv 0 {0.45 + ref_level / 2}
vrefn refn_drv 0 {0.45 - ref_level / 2}
.endif
rrefp refp_drv refp 1k
rrefn refn_drv refn 1k

* LOGIC LEVELS
.include dut.inc
.param code=16
.if (ramped_levels == 1)
vt4 t4_drv 0 pwl(0 0 10u {vdd * supply_scale * code_bit(code, 16)})
vt3 t3_drv 0 pwl(0 0 10u {vdd * supply_scale * code_bit(code, 8)})
vt2 t2_drv 0 pwl(0 0 10u {vdd * supply_scale * code_bit(code, 4)})
vt1 t1_drv 0 pwl(0 0 10u {vdd * supply_scale * code_bit(code, 2)})
vt0 t0_drv 0 pwl(0 0 10u {vdd * supply_scale * code_bit(code, 1)})
.else
vt4 t4_drv 0 {vdd * supply_scale * code_bit(code, 16)}
vt3 t3_drv 0 {vdd * supply_scale * code_bit(code, 8)}
vt2 t2_drv 0 {vdd * supply_scale * code_bit(code, 4)}
vt1 t1_drv 0 {vdd * supply_scale * code_bit(code, 2)}
vt0 t0_drv 0 {vdd * supply_scale * code_bit(code, 1)}
.endif
rt4 t4_drv trim4 1k
rt3 t3_drv trim3 1k
rt2 t2_drv trim2 1k
rt1 t1_drv trim1 1k
rt0 t0_drv trim0 1k
ren cal_en VSS 1k
rrs cal_rst VSS 1k
rch chop VSS 1k
rcc comp_clk VSS 1k
rsm cal_sample VSS 1k
rpd pd VSS 1k

* SIGNAL SOURCE
rinp inp_drv inp 10k
rinn inn_drv inn 10k

* DEVICE UNDER TEST
xdut VDD VSS inp inn outp outn vcm stepp stepn refp refn
+ trim0 trim1 trim2 trim3 trim4 cal_en cal_rst chop comp_clk cal_sample pd comp lpf
xcompload comp_next comp VDD VSS sg13g2_inv_1

* NEXT STAGE
xloadp outp VSS cap_cmim w=11.5u l=11.5u
xloadn outn VSS cap_cmim w=11.5u l=11.5u

* OPERATING POINT
* Straight Newton iteration never converges from zero in this circuit, so it is skipped, and gmin is
* stepped by a factor of 2: about half the iterations of ngspice's default factor of 10.
.option noopiter gminfactor=2
