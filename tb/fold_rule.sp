* fold_rule: the folds and lpf_cmfb at a tenth of their bias, every NMOS string against its own V_GS = 0 current
.include ../netlist/lpf_biquad.sp

.param vdd=1.2
.param vcm_level=0.35
.param ref_level=0.2364
.param scale=0.1

* SUPPLY AND REFERENCES
vsup VDD 0 {vdd}
vgnd VSS 0 0
vcm vcm 0 {vcm_level}
vinp inp 0 {vcm_level}
vinn inn 0 {vcm_level}
vstepp stepp 0 {vcm_level}
vstepn stepn 0 {vcm_level}
vrefp refp 0 {0.45 + ref_level / 2}
vrefn refn 0 {0.45 - ref_level / 2}

* TAILS AND BIAS CURRENTS
* Nominal currents (42 nA a unit tail, 21 nA a bias line) times scale. t_q is 17:12 of a unit.
it_in VDD t_in {42n * scale}
it_fb VDD t_fb {42n * scale}
it_q VDD t_q {42n * 17 / 12 * scale}
it_int VDD t_int {42n * scale}
it_rep VDD t_rep {6 * 42n * scale}
ib_a VDD ib_a {21n * scale}
ib_b VDD ib_b {21n * scale}
ib_cma VDD ib_cma {21n * scale}
ib_cmb VDD ib_cmb {21n * scale}
ib_rep VDD ib_rep {21n * scale}
ib_cmr VDD ib_cmr {21n * scale}

* REPLICA IN PRECHARGE
* cal_rst high ties C_cal to the references, which gives the replica a DC operating point.
vrst cal_rst 0 {vdd}
vchop chop 0 0
vhold hold 0 0
ven en 0 {vdd}
vpd pd 0 0

xbq VDD VSS inp inn outp outn vcm t_in t_fb t_q t_int ib_a ib_b ib_cma ib_cmb pd lpf_biquad
xrep VDD VSS stepp stepn refp refn t_rep cal_rst chop hold capp capn cmr ib_rep en lpf_replica
xcmr VDD VSS capp capn refp refn cmr ib_cmr pd lpf_cmfb
xccp capp VSS cap_cmim w=33.2u l=33.2u
xccn capn VSS cap_cmim w=33.2u l=33.2u

* PROBES (written by python3 -m lpf.fold_rule; do not edit by hand)
eza_xmb1d za_xmb1d 0 ib_a 0 1
eza_xmb1s za_xmb1s 0 VSS 0 1
eza_xmb1b za_xmb1b 0 VSS 0 1
xza_xmb1_0 za_xmb1d za_xmb1s za_xmb1s za_xmb1b sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
eza_xmb2d za_xmb2d 0 xbq.xa.pc 0 1
eza_xmb2s za_xmb2s 0 xbq.xa.nbl 0 1
eza_xmb2b za_xmb2b 0 VSS 0 1
xza_xmb2_0 za_xmb2d za_xmb2s za_xmb2s za_xmb2b sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
eza_xmb3d za_xmb3d 0 xbq.xa.nbl 0 1
eza_xmb3s za_xmb3s 0 xbq.xa.nsw 0 1
eza_xmb3b za_xmb3b 0 VSS 0 1
xza_xmb3_0 za_xmb3d za_xmb3s za_xmb3s za_xmb3b sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
eza_xmb6d za_xmb6d 0 xbq.xa.pc 0 1
eza_xmb6s za_xmb6s 0 xbq.xa.nsw 0 1
eza_xmb6b za_xmb6b 0 VSS 0 1
xza_xmb6_0 za_xmb6_1 za_xmb6s za_xmb6s za_xmb6b sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xza_xmb6_1 za_xmb6_2 za_xmb6s za_xmb6_1 za_xmb6b sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xza_xmb6_2 za_xmb6d za_xmb6s za_xmb6_2 za_xmb6b sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
eza_xmn5d za_xmn5d 0 xbq.xa.nc 0 1
eza_xmn5s za_xmn5s 0 VSS 0 1
eza_xmn5b za_xmn5b 0 VSS 0 1
xza_xmn5_0 za_xmn5_1 za_xmn5s za_xmn5s za_xmn5b sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xza_xmn5_1 za_xmn5_2 za_xmn5s za_xmn5_1 za_xmn5b sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xza_xmn5_2 za_xmn5_3 za_xmn5s za_xmn5_2 za_xmn5b sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xza_xmn5_3 za_xmn5_4 za_xmn5s za_xmn5_3 za_xmn5b sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xza_xmn5_4 za_xmn5d za_xmn5s za_xmn5_4 za_xmn5b sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
eza_xms1d za_xms1d 0 xbq.xa.fp 0 1
eza_xms1s za_xms1s 0 VSS 0 1
eza_xms1b za_xms1b 0 VSS 0 1
xza_xms1_0 za_xms1d za_xms1s za_xms1s za_xms1b sg13_lv_nmos w=12u l=16u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
eza_xms2d za_xms2d 0 xbq.xa.fn 0 1
eza_xms2s za_xms2s 0 VSS 0 1
eza_xms2b za_xms2b 0 VSS 0 1
xza_xms2_0 za_xms2d za_xms2s za_xms2s za_xms2b sg13_lv_nmos w=12u l=16u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
eza_xmc1d za_xmc1d 0 xbq.xa.fp 0 1
eza_xmc1s za_xmc1s 0 VSS 0 1
eza_xmc1b za_xmc1b 0 VSS 0 1
xza_xmc1_0 za_xmc1d za_xmc1s za_xmc1s za_xmc1b sg13_lv_nmos w=4u l=8u ng=5 as=0.88p ad=0.88p ps=7u pd=7u
eza_xmc2d za_xmc2d 0 xbq.xa.fn 0 1
eza_xmc2s za_xmc2s 0 VSS 0 1
eza_xmc2b za_xmc2b 0 VSS 0 1
xza_xmc2_0 za_xmc2d za_xmc2s za_xmc2s za_xmc2b sg13_lv_nmos w=4u l=8u ng=5 as=0.88p ad=0.88p ps=7u pd=7u
eza_xmk1d za_xmk1d 0 xbq.v1p 0 1
eza_xmk1s za_xmk1s 0 xbq.xa.fp 0 1
eza_xmk1b za_xmk1b 0 VSS 0 1
xza_xmk1_0 za_xmk1d za_xmk1s za_xmk1s za_xmk1b sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
eza_xmk2d za_xmk2d 0 xbq.v1n 0 1
eza_xmk2s za_xmk2s 0 xbq.xa.fn 0 1
eza_xmk2b za_xmk2b 0 VSS 0 1
xza_xmk2_0 za_xmk2d za_xmk2s za_xmk2s za_xmk2b sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
eza_xbm2d za_xbm2d 0 xbq.xa.bdp 0 1
eza_xbm2s za_xbm2s 0 VSS 0 1
eza_xbm2b za_xbm2b 0 VSS 0 1
xza_xbm2_0 za_xbm2_1 za_xbm2s za_xbm2s za_xbm2b sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xza_xbm2_1 za_xbm2d za_xbm2s za_xbm2_1 za_xbm2b sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
eza_xbm4d za_xbm4d 0 xbq.xa.gkp 0 1
eza_xbm4s za_xbm4s 0 VSS 0 1
eza_xbm4b za_xbm4b 0 VSS 0 1
xza_xbm4_0 za_xbm4_1 za_xbm4s za_xbm4s za_xbm4b sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xza_xbm4_1 za_xbm4d za_xbm4s za_xbm4_1 za_xbm4b sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
eza_xbm6d za_xbm6d 0 xbq.xa.bdn 0 1
eza_xbm6s za_xbm6s 0 VSS 0 1
eza_xbm6b za_xbm6b 0 VSS 0 1
xza_xbm6_0 za_xbm6_1 za_xbm6s za_xbm6s za_xbm6b sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xza_xbm6_1 za_xbm6d za_xbm6s za_xbm6_1 za_xbm6b sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
eza_xbm8d za_xbm8d 0 xbq.xa.gkn 0 1
eza_xbm8s za_xbm8s 0 VSS 0 1
eza_xbm8b za_xbm8b 0 VSS 0 1
xza_xbm8_0 za_xbm8_1 za_xbm8s za_xbm8s za_xbm8b sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xza_xbm8_1 za_xbm8d za_xbm8s za_xbm8_1 za_xbm8b sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ezb_xmb1d zb_xmb1d 0 ib_b 0 1
ezb_xmb1s zb_xmb1s 0 VSS 0 1
ezb_xmb1b zb_xmb1b 0 VSS 0 1
xzb_xmb1_0 zb_xmb1d zb_xmb1s zb_xmb1s zb_xmb1b sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
ezb_xmb2d zb_xmb2d 0 xbq.xb.pc 0 1
ezb_xmb2s zb_xmb2s 0 xbq.xb.nbl 0 1
ezb_xmb2b zb_xmb2b 0 VSS 0 1
xzb_xmb2_0 zb_xmb2d zb_xmb2s zb_xmb2s zb_xmb2b sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
ezb_xmb3d zb_xmb3d 0 xbq.xb.nbl 0 1
ezb_xmb3s zb_xmb3s 0 xbq.xb.nsw 0 1
ezb_xmb3b zb_xmb3b 0 VSS 0 1
xzb_xmb3_0 zb_xmb3d zb_xmb3s zb_xmb3s zb_xmb3b sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
ezb_xmb6d zb_xmb6d 0 xbq.xb.pc 0 1
ezb_xmb6s zb_xmb6s 0 xbq.xb.nsw 0 1
ezb_xmb6b zb_xmb6b 0 VSS 0 1
xzb_xmb6_0 zb_xmb6_1 zb_xmb6s zb_xmb6s zb_xmb6b sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xzb_xmb6_1 zb_xmb6_2 zb_xmb6s zb_xmb6_1 zb_xmb6b sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xzb_xmb6_2 zb_xmb6d zb_xmb6s zb_xmb6_2 zb_xmb6b sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
ezb_xmn5d zb_xmn5d 0 xbq.xb.nc 0 1
ezb_xmn5s zb_xmn5s 0 VSS 0 1
ezb_xmn5b zb_xmn5b 0 VSS 0 1
xzb_xmn5_0 zb_xmn5_1 zb_xmn5s zb_xmn5s zb_xmn5b sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xzb_xmn5_1 zb_xmn5_2 zb_xmn5s zb_xmn5_1 zb_xmn5b sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xzb_xmn5_2 zb_xmn5_3 zb_xmn5s zb_xmn5_2 zb_xmn5b sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xzb_xmn5_3 zb_xmn5_4 zb_xmn5s zb_xmn5_3 zb_xmn5b sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xzb_xmn5_4 zb_xmn5d zb_xmn5s zb_xmn5_4 zb_xmn5b sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
ezb_xms1d zb_xms1d 0 xbq.xb.fp 0 1
ezb_xms1s zb_xms1s 0 VSS 0 1
ezb_xms1b zb_xms1b 0 VSS 0 1
xzb_xms1_0 zb_xms1d zb_xms1s zb_xms1s zb_xms1b sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
ezb_xms2d zb_xms2d 0 xbq.xb.fn 0 1
ezb_xms2s zb_xms2s 0 VSS 0 1
ezb_xms2b zb_xms2b 0 VSS 0 1
xzb_xms2_0 zb_xms2d zb_xms2s zb_xms2s zb_xms2b sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
ezb_xmc1d zb_xmc1d 0 xbq.xb.fp 0 1
ezb_xmc1s zb_xmc1s 0 VSS 0 1
ezb_xmc1b zb_xmc1b 0 VSS 0 1
xzb_xmc1_0 zb_xmc1d zb_xmc1s zb_xmc1s zb_xmc1b sg13_lv_nmos w=3.2u l=8u ng=4 as=0.728p ad=0.728p ps=5.82u pd=5.82u
ezb_xmc2d zb_xmc2d 0 xbq.xb.fn 0 1
ezb_xmc2s zb_xmc2s 0 VSS 0 1
ezb_xmc2b zb_xmc2b 0 VSS 0 1
xzb_xmc2_0 zb_xmc2d zb_xmc2s zb_xmc2s zb_xmc2b sg13_lv_nmos w=3.2u l=8u ng=4 as=0.728p ad=0.728p ps=5.82u pd=5.82u
ezb_xmk1d zb_xmk1d 0 outp 0 1
ezb_xmk1s zb_xmk1s 0 xbq.xb.fp 0 1
ezb_xmk1b zb_xmk1b 0 VSS 0 1
xzb_xmk1_0 zb_xmk1d zb_xmk1s zb_xmk1s zb_xmk1b sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
ezb_xmk2d zb_xmk2d 0 outn 0 1
ezb_xmk2s zb_xmk2s 0 xbq.xb.fn 0 1
ezb_xmk2b zb_xmk2b 0 VSS 0 1
xzb_xmk2_0 zb_xmk2d zb_xmk2s zb_xmk2s zb_xmk2b sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
ezb_xbm2d zb_xbm2d 0 xbq.xb.bdp 0 1
ezb_xbm2s zb_xbm2s 0 VSS 0 1
ezb_xbm2b zb_xbm2b 0 VSS 0 1
xzb_xbm2_0 zb_xbm2_1 zb_xbm2s zb_xbm2s zb_xbm2b sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xzb_xbm2_1 zb_xbm2d zb_xbm2s zb_xbm2_1 zb_xbm2b sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ezb_xbm4d zb_xbm4d 0 xbq.xb.gkp 0 1
ezb_xbm4s zb_xbm4s 0 VSS 0 1
ezb_xbm4b zb_xbm4b 0 VSS 0 1
xzb_xbm4_0 zb_xbm4_1 zb_xbm4s zb_xbm4s zb_xbm4b sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xzb_xbm4_1 zb_xbm4d zb_xbm4s zb_xbm4_1 zb_xbm4b sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ezb_xbm6d zb_xbm6d 0 xbq.xb.bdn 0 1
ezb_xbm6s zb_xbm6s 0 VSS 0 1
ezb_xbm6b zb_xbm6b 0 VSS 0 1
xzb_xbm6_0 zb_xbm6_1 zb_xbm6s zb_xbm6s zb_xbm6b sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xzb_xbm6_1 zb_xbm6d zb_xbm6s zb_xbm6_1 zb_xbm6b sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ezb_xbm8d zb_xbm8d 0 xbq.xb.gkn 0 1
ezb_xbm8s zb_xbm8s 0 VSS 0 1
ezb_xbm8b zb_xbm8b 0 VSS 0 1
xzb_xbm8_0 zb_xbm8_1 zb_xbm8s zb_xbm8s zb_xbm8b sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xzb_xbm8_1 zb_xbm8d zb_xbm8s zb_xbm8_1 zb_xbm8b sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ezcma_xmb2d zcma_xmb2d 0 ib_cma 0 1
ezcma_xmb2s zcma_xmb2s 0 VSS 0 1
ezcma_xmb2b zcma_xmb2b 0 VSS 0 1
xzcma_xmb2_0 zcma_xmb2_1 zcma_xmb2s zcma_xmb2s zcma_xmb2b sg13_lv_nmos w=3.2u l=8u ng=4 as=0.728p ad=0.728p ps=5.82u pd=5.82u
xzcma_xmb2_1 zcma_xmb2d zcma_xmb2s zcma_xmb2_1 zcma_xmb2b sg13_lv_nmos w=8u l=1u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u
ezcma_xmb4d zcma_xmb4d 0 xbq.xcma.pt 0 1
ezcma_xmb4s zcma_xmb4s 0 VSS 0 1
ezcma_xmb4b zcma_xmb4b 0 VSS 0 1
xzcma_xmb4_0 zcma_xmb4_1 zcma_xmb4s zcma_xmb4s zcma_xmb4b sg13_lv_nmos w=0.8u l=8u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xzcma_xmb4_1 zcma_xmb4d zcma_xmb4s zcma_xmb4_1 zcma_xmb4b sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ezcma_xmo1d zcma_xmo1d 0 xbq.xcma.x 0 1
ezcma_xmo1s zcma_xmo1s 0 VSS 0 1
ezcma_xmo1b zcma_xmo1b 0 VSS 0 1
xzcma_xmo1_0 zcma_xmo1d zcma_xmo1s zcma_xmo1s zcma_xmo1b sg13_lv_nmos w=1.6u l=8u ng=2 as=0.424p ad=0.424p ps=3.46u pd=3.46u
ezcma_xmo2d zcma_xmo2d 0 xbq.cma 0 1
ezcma_xmo2s zcma_xmo2s 0 VSS 0 1
ezcma_xmo2b zcma_xmo2b 0 VSS 0 1
xzcma_xmo2_0 zcma_xmo2d zcma_xmo2s zcma_xmo2s zcma_xmo2b sg13_lv_nmos w=0.8u l=8u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
ezcma_xmo3d zcma_xmo3d 0 xbq.cma 0 1
ezcma_xmo3s zcma_xmo3s 0 VSS 0 1
ezcma_xmo3b zcma_xmo3b 0 VSS 0 1
xzcma_xmo3_0 zcma_xmo3d zcma_xmo3s zcma_xmo3s zcma_xmo3b sg13_lv_nmos w=0.8u l=8u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
ezcmb_xmb2d zcmb_xmb2d 0 ib_cmb 0 1
ezcmb_xmb2s zcmb_xmb2s 0 VSS 0 1
ezcmb_xmb2b zcmb_xmb2b 0 VSS 0 1
xzcmb_xmb2_0 zcmb_xmb2_1 zcmb_xmb2s zcmb_xmb2s zcmb_xmb2b sg13_lv_nmos w=3.2u l=8u ng=4 as=0.728p ad=0.728p ps=5.82u pd=5.82u
xzcmb_xmb2_1 zcmb_xmb2d zcmb_xmb2s zcmb_xmb2_1 zcmb_xmb2b sg13_lv_nmos w=8u l=1u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u
ezcmb_xmb4d zcmb_xmb4d 0 xbq.xcmb.pt 0 1
ezcmb_xmb4s zcmb_xmb4s 0 VSS 0 1
ezcmb_xmb4b zcmb_xmb4b 0 VSS 0 1
xzcmb_xmb4_0 zcmb_xmb4_1 zcmb_xmb4s zcmb_xmb4s zcmb_xmb4b sg13_lv_nmos w=0.8u l=8u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xzcmb_xmb4_1 zcmb_xmb4d zcmb_xmb4s zcmb_xmb4_1 zcmb_xmb4b sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ezcmb_xmo1d zcmb_xmo1d 0 xbq.xcmb.x 0 1
ezcmb_xmo1s zcmb_xmo1s 0 VSS 0 1
ezcmb_xmo1b zcmb_xmo1b 0 VSS 0 1
xzcmb_xmo1_0 zcmb_xmo1d zcmb_xmo1s zcmb_xmo1s zcmb_xmo1b sg13_lv_nmos w=1.6u l=8u ng=2 as=0.424p ad=0.424p ps=3.46u pd=3.46u
ezcmb_xmo2d zcmb_xmo2d 0 xbq.cmb 0 1
ezcmb_xmo2s zcmb_xmo2s 0 VSS 0 1
ezcmb_xmo2b zcmb_xmo2b 0 VSS 0 1
xzcmb_xmo2_0 zcmb_xmo2d zcmb_xmo2s zcmb_xmo2s zcmb_xmo2b sg13_lv_nmos w=0.8u l=8u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
ezcmb_xmo3d zcmb_xmo3d 0 xbq.cmb 0 1
ezcmb_xmo3s zcmb_xmo3s 0 VSS 0 1
ezcmb_xmo3b zcmb_xmo3b 0 VSS 0 1
xzcmb_xmo3_0 zcmb_xmo3d zcmb_xmo3s zcmb_xmo3s zcmb_xmo3b sg13_lv_nmos w=0.8u l=8u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
ezrep_xmb1d zrep_xmb1d 0 ib_rep 0 1
ezrep_xmb1s zrep_xmb1s 0 VSS 0 1
ezrep_xmb1b zrep_xmb1b 0 VSS 0 1
xzrep_xmb1_0 zrep_xmb1d zrep_xmb1s zrep_xmb1s zrep_xmb1b sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ezrep_xmb2d zrep_xmb2d 0 xrep.pc 0 1
ezrep_xmb2s zrep_xmb2s 0 xrep.nbl 0 1
ezrep_xmb2b zrep_xmb2b 0 VSS 0 1
xzrep_xmb2_0 zrep_xmb2d zrep_xmb2s zrep_xmb2s zrep_xmb2b sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
ezrep_xmb3d zrep_xmb3d 0 xrep.nbl 0 1
ezrep_xmb3s zrep_xmb3s 0 xrep.nsw 0 1
ezrep_xmb3b zrep_xmb3b 0 VSS 0 1
xzrep_xmb3_0 zrep_xmb3d zrep_xmb3s zrep_xmb3s zrep_xmb3b sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ezrep_xmb6d zrep_xmb6d 0 xrep.pc 0 1
ezrep_xmb6s zrep_xmb6s 0 xrep.nsw 0 1
ezrep_xmb6b zrep_xmb6b 0 VSS 0 1
xzrep_xmb6_0 zrep_xmb6_1 zrep_xmb6s zrep_xmb6s zrep_xmb6b sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xzrep_xmb6_1 zrep_xmb6_2 zrep_xmb6s zrep_xmb6_1 zrep_xmb6b sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xzrep_xmb6_2 zrep_xmb6d zrep_xmb6s zrep_xmb6_2 zrep_xmb6b sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
ezrep_xmn5d zrep_xmn5d 0 xrep.nc 0 1
ezrep_xmn5s zrep_xmn5s 0 VSS 0 1
ezrep_xmn5b zrep_xmn5b 0 VSS 0 1
xzrep_xmn5_0 zrep_xmn5_1 zrep_xmn5s zrep_xmn5s zrep_xmn5b sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xzrep_xmn5_1 zrep_xmn5_2 zrep_xmn5s zrep_xmn5_1 zrep_xmn5b sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xzrep_xmn5_2 zrep_xmn5_3 zrep_xmn5s zrep_xmn5_2 zrep_xmn5b sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xzrep_xmn5_3 zrep_xmn5_4 zrep_xmn5s zrep_xmn5_3 zrep_xmn5b sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xzrep_xmn5_4 zrep_xmn5d zrep_xmn5s zrep_xmn5_4 zrep_xmn5b sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
ezrep_xms1d zrep_xms1d 0 xrep.sa 0 1
ezrep_xms1s zrep_xms1s 0 VSS 0 1
ezrep_xms1b zrep_xms1b 0 VSS 0 1
xzrep_xms1_0 zrep_xms1d zrep_xms1s zrep_xms1s zrep_xms1b sg13_lv_nmos w=18u l=8u ng=9 as=3.24p ad=3.24p ps=24.8u pd=24.8u
ezrep_xms2d zrep_xms2d 0 xrep.sb 0 1
ezrep_xms2s zrep_xms2s 0 VSS 0 1
ezrep_xms2b zrep_xms2b 0 VSS 0 1
xzrep_xms2_0 zrep_xms2d zrep_xms2s zrep_xms2s zrep_xms2b sg13_lv_nmos w=18u l=8u ng=9 as=3.24p ad=3.24p ps=24.8u pd=24.8u
ezrep_xmc1d zrep_xmc1d 0 xrep.sa 0 1
ezrep_xmc1s zrep_xmc1s 0 VSS 0 1
ezrep_xmc1b zrep_xmc1b 0 VSS 0 1
xzrep_xmc1_0 zrep_xmc1d zrep_xmc1s zrep_xmc1s zrep_xmc1b sg13_lv_nmos w=9.6u l=8u ng=12 as=2.18p ad=2.18p ps=18.9u pd=18.9u
ezrep_xmc2d zrep_xmc2d 0 xrep.sb 0 1
ezrep_xmc2s zrep_xmc2s 0 VSS 0 1
ezrep_xmc2b zrep_xmc2b 0 VSS 0 1
xzrep_xmc2_0 zrep_xmc2d zrep_xmc2s zrep_xmc2s zrep_xmc2b sg13_lv_nmos w=9.6u l=8u ng=12 as=2.18p ad=2.18p ps=18.9u pd=18.9u
ezrep_xmk1d zrep_xmk1d 0 xrep.op 0 1
ezrep_xmk1s zrep_xmk1s 0 xrep.fp 0 1
ezrep_xmk1b zrep_xmk1b 0 VSS 0 1
xzrep_xmk1_0 zrep_xmk1d zrep_xmk1s zrep_xmk1s zrep_xmk1b sg13_lv_nmos w=16u l=4u ng=2 as=4.24p ad=4.24p ps=25.06u pd=25.06u
ezrep_xmk2d zrep_xmk2d 0 xrep.on 0 1
ezrep_xmk2s zrep_xmk2s 0 xrep.fn 0 1
ezrep_xmk2b zrep_xmk2b 0 VSS 0 1
xzrep_xmk2_0 zrep_xmk2d zrep_xmk2s zrep_xmk2s zrep_xmk2b sg13_lv_nmos w=16u l=4u ng=2 as=4.24p ad=4.24p ps=25.06u pd=25.06u
ezrep_xbm2d zrep_xbm2d 0 xrep.bdp 0 1
ezrep_xbm2s zrep_xbm2s 0 VSS 0 1
ezrep_xbm2b zrep_xbm2b 0 VSS 0 1
xzrep_xbm2_0 zrep_xbm2_1 zrep_xbm2s zrep_xbm2s zrep_xbm2b sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xzrep_xbm2_1 zrep_xbm2d zrep_xbm2s zrep_xbm2_1 zrep_xbm2b sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ezrep_xbm4d zrep_xbm4d 0 xrep.gkp 0 1
ezrep_xbm4s zrep_xbm4s 0 VSS 0 1
ezrep_xbm4b zrep_xbm4b 0 VSS 0 1
xzrep_xbm4_0 zrep_xbm4_1 zrep_xbm4s zrep_xbm4s zrep_xbm4b sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xzrep_xbm4_1 zrep_xbm4d zrep_xbm4s zrep_xbm4_1 zrep_xbm4b sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ezrep_xbm6d zrep_xbm6d 0 xrep.bdn 0 1
ezrep_xbm6s zrep_xbm6s 0 VSS 0 1
ezrep_xbm6b zrep_xbm6b 0 VSS 0 1
xzrep_xbm6_0 zrep_xbm6_1 zrep_xbm6s zrep_xbm6s zrep_xbm6b sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xzrep_xbm6_1 zrep_xbm6d zrep_xbm6s zrep_xbm6_1 zrep_xbm6b sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ezrep_xbm8d zrep_xbm8d 0 xrep.gkn 0 1
ezrep_xbm8s zrep_xbm8s 0 VSS 0 1
ezrep_xbm8b zrep_xbm8b 0 VSS 0 1
xzrep_xbm8_0 zrep_xbm8_1 zrep_xbm8s zrep_xbm8s zrep_xbm8b sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xzrep_xbm8_1 zrep_xbm8d zrep_xbm8s zrep_xbm8_1 zrep_xbm8b sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ezcmr_xmb2d zcmr_xmb2d 0 ib_cmr 0 1
ezcmr_xmb2s zcmr_xmb2s 0 VSS 0 1
ezcmr_xmb2b zcmr_xmb2b 0 VSS 0 1
xzcmr_xmb2_0 zcmr_xmb2_1 zcmr_xmb2s zcmr_xmb2s zcmr_xmb2b sg13_lv_nmos w=3.2u l=8u ng=4 as=0.728p ad=0.728p ps=5.82u pd=5.82u
xzcmr_xmb2_1 zcmr_xmb2d zcmr_xmb2s zcmr_xmb2_1 zcmr_xmb2b sg13_lv_nmos w=8u l=1u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u
ezcmr_xmb4d zcmr_xmb4d 0 xcmr.pt 0 1
ezcmr_xmb4s zcmr_xmb4s 0 VSS 0 1
ezcmr_xmb4b zcmr_xmb4b 0 VSS 0 1
xzcmr_xmb4_0 zcmr_xmb4_1 zcmr_xmb4s zcmr_xmb4s zcmr_xmb4b sg13_lv_nmos w=0.8u l=8u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xzcmr_xmb4_1 zcmr_xmb4d zcmr_xmb4s zcmr_xmb4_1 zcmr_xmb4b sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ezcmr_xmo1d zcmr_xmo1d 0 xcmr.x 0 1
ezcmr_xmo1s zcmr_xmo1s 0 VSS 0 1
ezcmr_xmo1b zcmr_xmo1b 0 VSS 0 1
xzcmr_xmo1_0 zcmr_xmo1d zcmr_xmo1s zcmr_xmo1s zcmr_xmo1b sg13_lv_nmos w=1.6u l=8u ng=2 as=0.424p ad=0.424p ps=3.46u pd=3.46u
ezcmr_xmo2d zcmr_xmo2d 0 cmr 0 1
ezcmr_xmo2s zcmr_xmo2s 0 VSS 0 1
ezcmr_xmo2b zcmr_xmo2b 0 VSS 0 1
xzcmr_xmo2_0 zcmr_xmo2d zcmr_xmo2s zcmr_xmo2s zcmr_xmo2b sg13_lv_nmos w=0.8u l=8u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
ezcmr_xmo3d zcmr_xmo3d 0 cmr 0 1
ezcmr_xmo3s zcmr_xmo3s 0 VSS 0 1
ezcmr_xmo3b zcmr_xmo3b 0 VSS 0 1
xzcmr_xmo3_0 zcmr_xmo3d zcmr_xmo3s zcmr_xmo3s zcmr_xmo3b sg13_lv_nmos w=0.8u l=8u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* END OF PROBES

.control
op
* RATIOS
let r_a_xmb1 = abs(@n.xbq.xa.xmb1.nsg13_lv_nmos[ids]) / abs(@n.xza_xmb1_0.nsg13_lv_nmos[ids])
let r_a_xmb2 = abs(@n.xbq.xa.xmb2.nsg13_lv_nmos[ids]) / abs(@n.xza_xmb2_0.nsg13_lv_nmos[ids])
let r_a_xmb3 = abs(@n.xbq.xa.xmb3.nsg13_lv_nmos[ids]) / abs(@n.xza_xmb3_0.nsg13_lv_nmos[ids])
let r_a_xmb6 = abs(@n.xbq.xa.xmb6.nsg13_lv_nmos[ids]) / abs(@n.xza_xmb6_0.nsg13_lv_nmos[ids])
let r_a_xmn5 = abs(@n.xbq.xa.xmn5.nsg13_lv_nmos[ids]) / abs(@n.xza_xmn5_0.nsg13_lv_nmos[ids])
let r_a_xms1 = abs(@n.xbq.xa.xms1.nsg13_lv_nmos[ids]) / abs(@n.xza_xms1_0.nsg13_lv_nmos[ids])
let r_a_xms2 = abs(@n.xbq.xa.xms2.nsg13_lv_nmos[ids]) / abs(@n.xza_xms2_0.nsg13_lv_nmos[ids])
let r_a_xmc1 = abs(@n.xbq.xa.xmc1.nsg13_lv_nmos[ids]) / abs(@n.xza_xmc1_0.nsg13_lv_nmos[ids])
let r_a_xmc2 = abs(@n.xbq.xa.xmc2.nsg13_lv_nmos[ids]) / abs(@n.xza_xmc2_0.nsg13_lv_nmos[ids])
let r_a_xmk1 = abs(@n.xbq.xa.xmk1.nsg13_lv_nmos[ids]) / abs(@n.xza_xmk1_0.nsg13_lv_nmos[ids])
let r_a_xmk2 = abs(@n.xbq.xa.xmk2.nsg13_lv_nmos[ids]) / abs(@n.xza_xmk2_0.nsg13_lv_nmos[ids])
let r_a_xbm2 = abs(@n.xbq.xa.xbm2.nsg13_lv_nmos[ids]) / abs(@n.xza_xbm2_0.nsg13_lv_nmos[ids])
let r_a_xbm4 = abs(@n.xbq.xa.xbm4.nsg13_lv_nmos[ids]) / abs(@n.xza_xbm4_0.nsg13_lv_nmos[ids])
let r_a_xbm6 = abs(@n.xbq.xa.xbm6.nsg13_lv_nmos[ids]) / abs(@n.xza_xbm6_0.nsg13_lv_nmos[ids])
let r_a_xbm8 = abs(@n.xbq.xa.xbm8.nsg13_lv_nmos[ids]) / abs(@n.xza_xbm8_0.nsg13_lv_nmos[ids])
let r_b_xmb1 = abs(@n.xbq.xb.xmb1.nsg13_lv_nmos[ids]) / abs(@n.xzb_xmb1_0.nsg13_lv_nmos[ids])
let r_b_xmb2 = abs(@n.xbq.xb.xmb2.nsg13_lv_nmos[ids]) / abs(@n.xzb_xmb2_0.nsg13_lv_nmos[ids])
let r_b_xmb3 = abs(@n.xbq.xb.xmb3.nsg13_lv_nmos[ids]) / abs(@n.xzb_xmb3_0.nsg13_lv_nmos[ids])
let r_b_xmb6 = abs(@n.xbq.xb.xmb6.nsg13_lv_nmos[ids]) / abs(@n.xzb_xmb6_0.nsg13_lv_nmos[ids])
let r_b_xmn5 = abs(@n.xbq.xb.xmn5.nsg13_lv_nmos[ids]) / abs(@n.xzb_xmn5_0.nsg13_lv_nmos[ids])
let r_b_xms1 = abs(@n.xbq.xb.xms1.nsg13_lv_nmos[ids]) / abs(@n.xzb_xms1_0.nsg13_lv_nmos[ids])
let r_b_xms2 = abs(@n.xbq.xb.xms2.nsg13_lv_nmos[ids]) / abs(@n.xzb_xms2_0.nsg13_lv_nmos[ids])
let r_b_xmc1 = abs(@n.xbq.xb.xmc1.nsg13_lv_nmos[ids]) / abs(@n.xzb_xmc1_0.nsg13_lv_nmos[ids])
let r_b_xmc2 = abs(@n.xbq.xb.xmc2.nsg13_lv_nmos[ids]) / abs(@n.xzb_xmc2_0.nsg13_lv_nmos[ids])
let r_b_xmk1 = abs(@n.xbq.xb.xmk1.nsg13_lv_nmos[ids]) / abs(@n.xzb_xmk1_0.nsg13_lv_nmos[ids])
let r_b_xmk2 = abs(@n.xbq.xb.xmk2.nsg13_lv_nmos[ids]) / abs(@n.xzb_xmk2_0.nsg13_lv_nmos[ids])
let r_b_xbm2 = abs(@n.xbq.xb.xbm2.nsg13_lv_nmos[ids]) / abs(@n.xzb_xbm2_0.nsg13_lv_nmos[ids])
let r_b_xbm4 = abs(@n.xbq.xb.xbm4.nsg13_lv_nmos[ids]) / abs(@n.xzb_xbm4_0.nsg13_lv_nmos[ids])
let r_b_xbm6 = abs(@n.xbq.xb.xbm6.nsg13_lv_nmos[ids]) / abs(@n.xzb_xbm6_0.nsg13_lv_nmos[ids])
let r_b_xbm8 = abs(@n.xbq.xb.xbm8.nsg13_lv_nmos[ids]) / abs(@n.xzb_xbm8_0.nsg13_lv_nmos[ids])
let r_cma_xmb2 = abs(@n.xbq.xcma.xmb2.nsg13_lv_nmos[ids]) / abs(@n.xzcma_xmb2_0.nsg13_lv_nmos[ids])
let r_cma_xmb4 = abs(@n.xbq.xcma.xmb4.nsg13_lv_nmos[ids]) / abs(@n.xzcma_xmb4_0.nsg13_lv_nmos[ids])
let r_cma_xmo1 = abs(@n.xbq.xcma.xmo1.nsg13_lv_nmos[ids]) / abs(@n.xzcma_xmo1_0.nsg13_lv_nmos[ids])
let r_cma_xmo2 = abs(@n.xbq.xcma.xmo2.nsg13_lv_nmos[ids]) / abs(@n.xzcma_xmo2_0.nsg13_lv_nmos[ids])
let r_cma_xmo3 = abs(@n.xbq.xcma.xmo3.nsg13_lv_nmos[ids]) / abs(@n.xzcma_xmo3_0.nsg13_lv_nmos[ids])
let r_cmb_xmb2 = abs(@n.xbq.xcmb.xmb2.nsg13_lv_nmos[ids]) / abs(@n.xzcmb_xmb2_0.nsg13_lv_nmos[ids])
let r_cmb_xmb4 = abs(@n.xbq.xcmb.xmb4.nsg13_lv_nmos[ids]) / abs(@n.xzcmb_xmb4_0.nsg13_lv_nmos[ids])
let r_cmb_xmo1 = abs(@n.xbq.xcmb.xmo1.nsg13_lv_nmos[ids]) / abs(@n.xzcmb_xmo1_0.nsg13_lv_nmos[ids])
let r_cmb_xmo2 = abs(@n.xbq.xcmb.xmo2.nsg13_lv_nmos[ids]) / abs(@n.xzcmb_xmo2_0.nsg13_lv_nmos[ids])
let r_cmb_xmo3 = abs(@n.xbq.xcmb.xmo3.nsg13_lv_nmos[ids]) / abs(@n.xzcmb_xmo3_0.nsg13_lv_nmos[ids])
let r_rep_xmb1 = abs(@n.xrep.xmb1.nsg13_lv_nmos[ids]) / abs(@n.xzrep_xmb1_0.nsg13_lv_nmos[ids])
let r_rep_xmb2 = abs(@n.xrep.xmb2.nsg13_lv_nmos[ids]) / abs(@n.xzrep_xmb2_0.nsg13_lv_nmos[ids])
let r_rep_xmb3 = abs(@n.xrep.xmb3.nsg13_lv_nmos[ids]) / abs(@n.xzrep_xmb3_0.nsg13_lv_nmos[ids])
let r_rep_xmb6 = abs(@n.xrep.xmb6.nsg13_lv_nmos[ids]) / abs(@n.xzrep_xmb6_0.nsg13_lv_nmos[ids])
let r_rep_xmn5 = abs(@n.xrep.xmn5.nsg13_lv_nmos[ids]) / abs(@n.xzrep_xmn5_0.nsg13_lv_nmos[ids])
let r_rep_xms1 = abs(@n.xrep.xms1.nsg13_lv_nmos[ids]) / abs(@n.xzrep_xms1_0.nsg13_lv_nmos[ids])
let r_rep_xms2 = abs(@n.xrep.xms2.nsg13_lv_nmos[ids]) / abs(@n.xzrep_xms2_0.nsg13_lv_nmos[ids])
let r_rep_xmc1 = abs(@n.xrep.xmc1.nsg13_lv_nmos[ids]) / abs(@n.xzrep_xmc1_0.nsg13_lv_nmos[ids])
let r_rep_xmc2 = abs(@n.xrep.xmc2.nsg13_lv_nmos[ids]) / abs(@n.xzrep_xmc2_0.nsg13_lv_nmos[ids])
let r_rep_xmk1 = abs(@n.xrep.xmk1.nsg13_lv_nmos[ids]) / abs(@n.xzrep_xmk1_0.nsg13_lv_nmos[ids])
let r_rep_xmk2 = abs(@n.xrep.xmk2.nsg13_lv_nmos[ids]) / abs(@n.xzrep_xmk2_0.nsg13_lv_nmos[ids])
let r_rep_xbm2 = abs(@n.xrep.xbm2.nsg13_lv_nmos[ids]) / abs(@n.xzrep_xbm2_0.nsg13_lv_nmos[ids])
let r_rep_xbm4 = abs(@n.xrep.xbm4.nsg13_lv_nmos[ids]) / abs(@n.xzrep_xbm4_0.nsg13_lv_nmos[ids])
let r_rep_xbm6 = abs(@n.xrep.xbm6.nsg13_lv_nmos[ids]) / abs(@n.xzrep_xbm6_0.nsg13_lv_nmos[ids])
let r_rep_xbm8 = abs(@n.xrep.xbm8.nsg13_lv_nmos[ids]) / abs(@n.xzrep_xbm8_0.nsg13_lv_nmos[ids])
let r_cmr_xmb2 = abs(@n.xcmr.xmb2.nsg13_lv_nmos[ids]) / abs(@n.xzcmr_xmb2_0.nsg13_lv_nmos[ids])
let r_cmr_xmb4 = abs(@n.xcmr.xmb4.nsg13_lv_nmos[ids]) / abs(@n.xzcmr_xmb4_0.nsg13_lv_nmos[ids])
let r_cmr_xmo1 = abs(@n.xcmr.xmo1.nsg13_lv_nmos[ids]) / abs(@n.xzcmr_xmo1_0.nsg13_lv_nmos[ids])
let r_cmr_xmo2 = abs(@n.xcmr.xmo2.nsg13_lv_nmos[ids]) / abs(@n.xzcmr_xmo2_0.nsg13_lv_nmos[ids])
let r_cmr_xmo3 = abs(@n.xcmr.xmo3.nsg13_lv_nmos[ids]) / abs(@n.xzcmr_xmo3_0.nsg13_lv_nmos[ids])
write fold_rule.raw r_a_xmb1 r_a_xmb2 r_a_xmb3 r_a_xmb6 r_a_xmn5 r_a_xms1 r_a_xms2 r_a_xmc1 r_a_xmc2 r_a_xmk1 r_a_xmk2 r_a_xbm2 r_a_xbm4 r_a_xbm6 r_a_xbm8 r_b_xmb1 r_b_xmb2 r_b_xmb3 r_b_xmb6 r_b_xmn5 r_b_xms1 r_b_xms2 r_b_xmc1 r_b_xmc2 r_b_xmk1 r_b_xmk2 r_b_xbm2 r_b_xbm4 r_b_xbm6 r_b_xbm8 r_cma_xmb2 r_cma_xmb4 r_cma_xmo1 r_cma_xmo2 r_cma_xmo3 r_cmb_xmb2 r_cmb_xmb4 r_cmb_xmo1 r_cmb_xmo2 r_cmb_xmo3 r_rep_xmb1 r_rep_xmb2 r_rep_xmb3 r_rep_xmb6 r_rep_xmn5 r_rep_xms1 r_rep_xms2 r_rep_xmc1 r_rep_xmc2 r_rep_xmk1 r_rep_xmk2 r_rep_xbm2 r_rep_xbm4 r_rep_xbm6 r_rep_xbm8 r_cmr_xmb2 r_cmr_xmb4 r_cmr_xmo1 r_cmr_xmo2 r_cmr_xmo3
* END OF RATIOS
rusage all >> rusage.txt
.endc
.end
