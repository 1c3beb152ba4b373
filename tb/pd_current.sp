* pd_current: supply current with pd asserted from power-up, logic idle at code 01110
.include ../netlist/lpf_biquad.sp
.include ../netlist/lpf.sp

.param vdd=1.2
.param vcm_level=0.35
.param ref_level=0.2364

* SUPPLY AND LOGIC
* The logic holds pd and the kept code from its own supply, at the same level, and every other line low.
* Its gate on comp is on that supply too, so vsup carries the current of lpf alone.
vsup VDD 0 pwl(0 0 10u {vdd})
vlogic VLOGIC 0 pwl(0 0 10u {vdd})
vgnd VSS 0 0
rpd VLOGIC pd 1k
rt4 trim4 VSS 1k
rt3 VLOGIC trim3 1k
rt2 VLOGIC trim2 1k
rt1 VLOGIC trim1 1k
rt0 trim0 VSS 1k
ren cal_en VSS 1k
rrs cal_rst VSS 1k
rch chop VSS 1k
rcc comp_clk VSS 1k
rsm cal_sample VSS 1k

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
xcompload comp_next comp VLOGIC VSS sg13g2_inv_1
xloadp outp VSS cap_cmim w=11.5u l=11.5u
xloadn outn VSS cap_cmim w=11.5u l=11.5u

.option method=gear reltol=1e-4
* The step is held at 2 us, because the mean of an idle current needs no finer grid and at a 0.2 us cap
* Newton failed on every second or third step at slow, 20 iterations a point.
.tran 0.5u 200u 0 2u uic
.control
save i(vsup) i(vcm_src) i(vlogic)
run
* The figure is the mean over the last 80 us. A record whose two halves of that window differ by more than
* 10 % of the mean, and by more than 0.1 nA (1 % of the limit), is still moving and prints no figure, so the
* row fails. At slow the sub-nA current still falls through the window, so the mean reads a little high.
let supply = -i(vsup)
let reference = i(vcm_src)
let logic = -i(vlogic)
meas tran early avg supply from=120u to=160u
meas tran late avg supply from=160u to=200u
meas tran mean avg supply from=120u to=200u
meas tran vcm_mean avg reference from=120u to=200u
meas tran logic_mean avg logic from=120u to=200u
if abs(early - late) > 0.1 * abs(mean) & abs(early - late) > 0.1e-9
  echo "pd_current: the supply current still moves between 120 and 200 us, so no figure is printed"
else
  let pd_current_na = mean * 1e9
  let vcm_current_na = vcm_mean * 1e9
  let logic_current_na = logic_mean * 1e9
  echo "pd_current_na = $&pd_current_na"
  echo "vcm_current_na = $&vcm_current_na"
  echo "logic_current_na = $&logic_current_na"
end
rusage all >> rusage.txt
.endc
.end
