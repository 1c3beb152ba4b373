* pd_wake: 100 us power-down at code 01110, unit tail current through the wake and a 2 mV step before and after
.include ../netlist/lpf_biquad.sp
.include ../netlist/lpf.sp

.param vdd=1.2
.param vcm_level=0.35
.param ref_level=0.2364
.param step_level=0.002
.param t_before=400u
.param t_pd=650u
.param t_wake=750u
.param t_after=1000u

* SUPPLY AND LOGIC
* the logic holds the kept code from the same supply, every calibration line low, and pd for 100 us
vsup VDD 0 pwl(0 0 10u {vdd})
vgnd VSS 0 0
vpd pd_drv 0 pwl(0 0 {t_pd} 0 {t_pd + 10n} {vdd} {t_wake} {vdd} {t_wake + 10n} 0)
rpd pd_drv pd 1k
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

* REFERENCES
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

* SIGNAL SOURCE
* the same 2 mV step before pd and once ready has risen after it; the input returns to vcm during pd.
* At slow the outputs' common mode reaches vcm only about 300 us after the supply ramp, so the first step waits.
vinp inp_drv 0 pwl(0 {vcm_level} {t_before} {vcm_level} {t_before + 100n} {vcm_level + step_level / 2}
+ {t_pd + 10u} {vcm_level + step_level / 2} {t_pd + 10.1u} {vcm_level}
+ {t_after} {vcm_level} {t_after + 100n} {vcm_level + step_level / 2})
vinn inn_drv 0 pwl(0 {vcm_level} {t_before} {vcm_level} {t_before + 100n} {vcm_level - step_level / 2}
+ {t_pd + 10u} {vcm_level - step_level / 2} {t_pd + 10.1u} {vcm_level}
+ {t_after} {vcm_level} {t_after + 100n} {vcm_level - step_level / 2})
rinp inp_drv inp 10k
rinn inn_drv inn 10k

* DEVICE UNDER TEST
xdut VDD VSS inp inn outp outn vcm stepp stepn refp refn
+ trim0 trim1 trim2 trim3 trim4 cal_en cal_rst chop comp_clk cal_sample pd comp lpf
xcompload comp_next comp VDD VSS sg13g2_inv_1
xloadp outp VSS cap_cmim w=11.5u l=11.5u
xloadn outn VSS cap_cmim w=11.5u l=11.5u

.option method=gear reltol=1e-4
.tran 0.2u 1250u 0 0.1u uic
.control
* the unit tail is read in lpf_bias_dist's t_in cascode, as the startup bench reads it
save v(pd) v(inp) v(inn) v(outp) v(outn) @n.xdut.xdist.xpcin.nsg13_lv_pmos[ids]
run
let tail = abs(@n.xdut.xdist.xpcin.nsg13_lv_pmos[ids])
write pd_wake.raw v(pd) v(inp) v(inn) v(outp) v(outn) tail
rusage all >> rusage.txt
.endc
.end
