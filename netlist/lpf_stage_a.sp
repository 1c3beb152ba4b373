* Expanded by netlist/make_stages.py from templates/lpf_stage_a.tpl; edit the template.
.subckt lpf_stage_a VDD VSS in_p in_n fb_p fb_n q_p q_n t_in t_fb t_q outp outn cmc ib_a vcm pd

* BIAS
XMB1a mb1_1 ib_a VSS VSS sg13_lv_nmos w=1u l=14u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sink unit diode, 21 nA, four 1u x 14u fingers in series (W/L 1/56), IC 1.2, gm/ID 18 against 28 at IC 0.1; 56 um2 for the offset
XMB1b mb1_2 ib_a mb1_1 VSS sg13_lv_nmos w=1u l=14u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XMB1c mb1_3 ib_a mb1_2 VSS sg13_lv_nmos w=1u l=14u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XMB1d ib_a ib_a mb1_3 VSS sg13_lv_nmos w=1u l=14u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XMB2a mb2_1 nc nbl VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode unit, four 1u x 4u fingers as XMK1, 9 times its V_GS = 0 current at a tenth of 23 nA at fast
XMB2b mb2_2 nc mb2_1 VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XMB2c mb2_3 nc mb2_2 VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XMB2d pc nc mb2_3 VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XMB3a mb3_1 ib_a nsw VSS sg13_lv_nmos w=1u l=14u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sink unit, same drain voltage as the output sinks
XMB3b mb3_2 ib_a mb3_1 VSS sg13_lv_nmos w=1u l=14u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XMB3c mb3_3 ib_a mb3_2 VSS sg13_lv_nmos w=1u l=14u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XMB3d nbl ib_a mb3_3 VSS sg13_lv_nmos w=1u l=14u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
* The bleeder keeps the PMOS stack conducting while nc is still low, so the bias cannot rest at
* zero. It adds about 2 nA to every PMOS load, which the sinks below are sized for. Its narrow
* long fingers take a tenth of a sink unit's current at the sink diode's V_GS.
XMB4a mb4_1 ib_a nsu1 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; start-up bleeder, three strings of seven 0.3u x 8u fingers, W/L 1/560
XMB4b mb4_2 ib_a mb4_1 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB4c mb4_3 ib_a mb4_2 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB4d mb4_4 ib_a mb4_3 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB4e mb4_5 ib_a mb4_4 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB4f mb4_6 ib_a mb4_5 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB4g pc ib_a mb4_6 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB5a mb5_1 ib_a nsu2 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; bleeder
XMB5b mb5_2 ib_a mb5_1 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB5c mb5_3 ib_a mb5_2 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB5d mb5_4 ib_a mb5_3 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB5e mb5_5 ib_a mb5_4 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB5f mb5_6 ib_a mb5_5 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB5g nsu1 ib_a mb5_6 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB6a mb6_1 ib_a nsw VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; bleeder
XMB6b mb6_2 ib_a mb6_1 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB6c mb6_3 ib_a mb6_2 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB6d mb6_4 ib_a mb6_3 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB6e mb6_5 ib_a mb6_4 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB6f mb6_6 ib_a mb6_5 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB6g nsu2 ib_a mb6_6 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB7 pb pb VDD VDD sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; PMOS load unit, diode, IC 0.4
XMB8 pc pc pbc VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; PMOS cascode unit, diode on XMB7, so the loads keep V_SD = V_SG
XMB9 ncl pb VDD VDD sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; PMOS load unit, 23 nA into the nc stack
XMB10 nc pc ncl VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; PMOS cascode unit
* A weak diode of eleven 0.3u x 8u fingers in series sets nc 0.14 to 0.15 V above the cascode
* unit's own V_GS at every corner, which puts the folding nodes there, whatever the NMOS V_T.
XMN1a mn1_1 nc VSS VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak diode, W/L 1/293
XMN1b mn1_2 nc mn1_1 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMN1c mn1_3 nc mn1_2 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMN1d mn1_4 nc mn1_3 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMN1e mn1_5 nc mn1_4 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMN1f mn1_6 nc mn1_5 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMN1g mn1_7 nc mn1_6 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMN1h mn1_8 nc mn1_7 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMN1i mn1_9 nc mn1_8 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMN1j mn1_10 nc mn1_9 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMN1k nc nc mn1_10 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger

* INPUT PAIRS
* in_p and the negative inputs fb_n, q_n feed the fold under outn, so outp rises with in_p.
XMI1 fn in_p t_in t_in sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 21 nA, IC 0.04, gm/ID 31, 40 um2 for matching and 1/f
XMI2 fp in_n t_in t_in sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as XMI1
XMF1 fp fb_p t_fb t_fb sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as XMI1
XMF2 fn fb_n t_fb t_fb sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as XMI1
XMQ1 fp q_p t_q t_q sg13_lv_pmos w=14.14u l=4u ng=2 as=3.747p ad=3.747p ps=22.27u pd=22.27u ; 29.7 nA, width scaled by sqrt(2) to keep IC and gm/ID
XMQ2 fn q_n t_q t_q sg13_lv_pmos w=14.14u l=4u ng=2 as=3.747p ad=3.747p ps=22.27u pd=22.27u ; as XMQ1

* FOLDING
* One cascode and load unit a side, as in lpf_stage_b. The booster below keeps the share of pair
* gm lost into this node, which carries three pairs, near stage B's. Three load units a side gave
* the same loss without the booster, but their larger fold currents raised the output offset
* to 16 mV in one mismatch sample, and the gm_fb pair's compression then lifted the DC gain 0.5 dB.
* The sink is three fixed units (63 nA) plus five CM strings on cmc, which copy about 29 nA at
* balance against the 32 nA needed.
XMS1a ms1_1 ib_a VSS VSS sg13_lv_nmos w=3u l=14u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u ; three sink units, sigma(dI) 0.8 % of 63 nA
XMS1b ms1_2 ib_a ms1_1 VSS sg13_lv_nmos w=3u l=14u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u ; series finger
XMS1c ms1_3 ib_a ms1_2 VSS sg13_lv_nmos w=3u l=14u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u ; series finger
XMS1d fp ib_a ms1_3 VSS sg13_lv_nmos w=3u l=14u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u ; series finger
XMS2a ms2_1 ib_a VSS VSS sg13_lv_nmos w=3u l=14u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u ; three sink units
XMS2b ms2_2 ib_a ms2_1 VSS sg13_lv_nmos w=3u l=14u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u ; series finger
XMS2c ms2_3 ib_a ms2_2 VSS sg13_lv_nmos w=3u l=14u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u ; series finger
XMS2d fn ib_a ms2_3 VSS sg13_lv_nmos w=3u l=14u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u ; series finger
XMC1a mc1_1 cmc VSS VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; CM control, five strings like the lpf_cmfb ctl diode
XMC1b mc1_2 cmc mc1_1 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC1c mc1_3 cmc mc1_2 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC1d mc1_4 cmc mc1_3 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC1e mc1_5 cmc mc1_4 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC1f mc1_6 cmc mc1_5 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC1g mc1_7 cmc mc1_6 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC1h mc1_8 cmc mc1_7 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC1i mc1_9 cmc mc1_8 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC1j mc1_10 cmc mc1_9 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC1k mc1_11 cmc mc1_10 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC1l mc1_12 cmc mc1_11 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC1m mc1_13 cmc mc1_12 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC1n mc1_14 cmc mc1_13 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC1o mc1_15 cmc mc1_14 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC1p mc1_16 cmc mc1_15 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC1q mc1_17 cmc mc1_16 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC1r fp cmc mc1_17 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC2a mc2_1 cmc VSS VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; CM control
XMC2b mc2_2 cmc mc2_1 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC2c mc2_3 cmc mc2_2 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC2d mc2_4 cmc mc2_3 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC2e mc2_5 cmc mc2_4 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC2f mc2_6 cmc mc2_5 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC2g mc2_7 cmc mc2_6 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC2h mc2_8 cmc mc2_7 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC2i mc2_9 cmc mc2_8 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC2j mc2_10 cmc mc2_9 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC2k mc2_11 cmc mc2_10 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC2l mc2_12 cmc mc2_11 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC2m mc2_13 cmc mc2_12 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC2n mc2_14 cmc mc2_13 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC2o mc2_15 cmc mc2_14 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC2p mc2_16 cmc mc2_15 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC2q mc2_17 cmc mc2_16 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMC2r fn cmc mc2_17 VSS sg13_lv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u ; series finger
XMK1a mk1_1 gkp fp VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NMOS cascode unit, four 1u x 4u fingers, V_GS 0.31 V at slow
XMK1b mk1_2 gkp mk1_1 VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XMK1c mk1_3 gkp mk1_2 VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XMK1d outp gkp mk1_3 VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XMK2a mk2_1 gkn fn VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NMOS cascode unit
XMK2b mk2_2 gkn mk2_1 VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XMK2c mk2_3 gkn mk2_2 VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XMK2d outn gkn mk2_3 VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger

* CASCODE BOOST
* A PMOS-input amplifier on each side drives the NMOS cascode gate and holds the folding node at
* nbl, the drain voltage of the bias sink. Its gain of about 40 divides the share of pair gm lost
* into the folding node and the NMOS side's output conductance. With the cascode gates on nc the
* replica's C_cal difference decayed 2.2 % (tt) to 3.7 % (fast) in a 64 us window with no step.
XBT1 bsp pb VDD VDD sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; booster tail, one PMOS load unit, 23 nA
XBA1 gkp fp bsp bsp sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; booster pair, 11.5 nA a device, W/L 1/32 for 0.47 V of V_SG at slow, 0.18 V above the cascode's V_GS
XBA2 bdp nbl bsp bsp sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XBA1
XBM1a bm1_1 bdp bm1 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mirror diode, upper of two strings of four 0.5u x 4u fingers (W/L 1/64 in all)
XBM1b bm1_2 bdp bm1_1 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM1c bm1_3 bdp bm1_2 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM1d bdp bdp bm1_3 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM2a bm2_1 bdp VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mirror diode, lower string
XBM2b bm2_2 bdp bm2_1 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM2c bm2_3 bdp bm2_2 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM2d bm1 bdp bm2_3 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM3a bm3_1 bdp bm2 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mirror output, two strings for gm/gds
XBM3b bm3_2 bdp bm3_1 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM3c bm3_3 bdp bm3_2 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM3d gkp bdp bm3_3 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM4a bm4_1 bdp VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mirror output, lower string
XBM4b bm4_2 bdp bm4_1 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM4c bm4_3 bdp bm4_2 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM4d bm2 bdp bm4_3 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBT2 bsn pb VDD VDD sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; booster tail of the other side
XBA3 gkn fn bsn bsn sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XBA1
XBA4 bdn nbl bsn bsn sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XBA1
XBM5a bm5_1 bdn bm3 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XBM1
XBM5b bm5_2 bdn bm5_1 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM5c bm5_3 bdn bm5_2 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM5d bdn bdn bm5_3 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM6a bm6_1 bdn VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XBM2
XBM6b bm6_2 bdn bm6_1 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM6c bm6_3 bdn bm6_2 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM6d bm3 bdn bm6_3 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM7a bm7_1 bdn bm4 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XBM3
XBM7b bm7_2 bdn bm7_1 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM7c bm7_3 bdn bm7_2 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM7d gkn bdn bm7_3 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM8a bm8_1 bdn VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XBM4
XBM8b bm8_2 bdn bm8_1 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM8c bm8_3 bdn bm8_2 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM8d bm4 bdn bm8_3 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger

* LOADS
XML1 lp pb VDD VDD sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; PMOS load unit, 23 nA
XML2 ln pb VDD VDD sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; PMOS load unit
XMP1 outp pc lp VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; PMOS cascode unit, IC 0.01, gm/gds 1900
XMP2 outn pc ln VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; PMOS cascode unit

* POWER-DOWN
* pd lifts pb, so every PMOS load, the booster tails and the nc stack stop, opens the pc leg, and holds stage A's outputs at vcm.
XPDP pdb pd VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; own inverter; 0.3 um wide leaked 0.9 nA at fast, 0.5 um leaks 60 pA
XPDN pdb pd VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; short fingers have the high V_T
XPUB pb pdb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; load gate to VDD, 70 pA against 23 nA when off; a 0.5u x 1u gate tunnelled 0.19 nA in pd
XPBC pbc pd pb VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; opens the pc leg, which leaked 4 nA at fast through XMB8 into the NMOS leg and the PMOS gates on pc and nbl
XNSWa nsw_1 pdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; opens the NMOS leg too, two short fingers for the stack effect
XNSWb nsw pdb nsw_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XHP outp pd vcm VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; hold, 10 kOhm at slow, reverse-driven by vcm when off
XHN outn pd vcm VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; hold

* WIRING
XCW1 fp VSS cparasitic c=4f
XCW2 fn VSS cparasitic c=4f
XCW3 lp VSS cparasitic c=2f
XCW4 ln VSS cparasitic c=2f
XCW5 pb VSS cparasitic c=5f
XCW6 ib_a VSS cparasitic c=5f
XCW7 nsu1 VSS cparasitic c=1f
XCW8 nbl VSS cparasitic c=1f
XCW9 pc VSS cparasitic c=5f
XCW10 nc VSS cparasitic c=5f
XCW11 gkp VSS cparasitic c=2f
XCW12 gkn VSS cparasitic c=2f
XCW13 bsp VSS cparasitic c=1f
XCW14 bsn VSS cparasitic c=1f
XCW15 pbc VSS cparasitic c=1f
XCW16 nsw VSS cparasitic c=1f
XCW17 nsw_1 VSS cparasitic c=1f

.ends lpf_stage_a
