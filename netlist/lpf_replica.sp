.subckt lpf_replica VDD VSS stepp stepn refp refn t_rep cal_rst chop hold capp capn cmc ib_rep en

* CONTROL DECODE
xinvch chb chop VDD VSS sg13g2_inv_1
xinvhd hb hold VDD VSS sg13g2_inv_1

* INPUT CHOPPER
* NMOS alone passes the 0.35 V step levels with more than 0.5 V of gate drive.
XSI1 gp chb stepp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum switch, no DC current
XSI2 gp chop stepn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSI3 gn chb stepn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSI4 gn chop stepp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BIAS
XMB1a mb1_1 ib_rep VSS VSS sg13_lv_nmos w=1u l=14u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sink unit diode as in lpf_stage_b
XMB1b mb1_2 ib_rep mb1_1 VSS sg13_lv_nmos w=1u l=14u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XMB1c mb1_3 ib_rep mb1_2 VSS sg13_lv_nmos w=1u l=14u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XMB1d ib_rep ib_rep mb1_3 VSS sg13_lv_nmos w=1u l=14u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XMB2 pc nc nbl VSS sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; cascode unit
XMB3a mb3_1 ib_rep VSS VSS sg13_lv_nmos w=1u l=14u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sink unit
XMB3b mb3_2 ib_rep mb3_1 VSS sg13_lv_nmos w=1u l=14u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XMB3c mb3_3 ib_rep mb3_2 VSS sg13_lv_nmos w=1u l=14u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XMB3d nbl ib_rep mb3_3 VSS sg13_lv_nmos w=1u l=14u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XMB4a mb4_1 ib_rep nsu1 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; start-up bleeder
XMB4b mb4_2 ib_rep mb4_1 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB4c mb4_3 ib_rep mb4_2 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB4d mb4_4 ib_rep mb4_3 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB4e mb4_5 ib_rep mb4_4 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB4f mb4_6 ib_rep mb4_5 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB4g pc ib_rep mb4_6 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB5a mb5_1 ib_rep nsu2 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; bleeder
XMB5b mb5_2 ib_rep mb5_1 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB5c mb5_3 ib_rep mb5_2 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB5d mb5_4 ib_rep mb5_3 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB5e mb5_5 ib_rep mb5_4 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB5f mb5_6 ib_rep mb5_5 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB5g nsu1 ib_rep mb5_6 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB6a mb6_1 ib_rep VSS VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; bleeder
XMB6b mb6_2 ib_rep mb6_1 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB6c mb6_3 ib_rep mb6_2 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB6d mb6_4 ib_rep mb6_3 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB6e mb6_5 ib_rep mb6_4 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB6f mb6_6 ib_rep mb6_5 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB6g nsu2 ib_rep mb6_6 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB7 pb pb VDD VDD sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; PMOS load unit diode
XMB8 pc pc pb VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; PMOS cascode unit diode
XMB9 ncl pb VDD VDD sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; PMOS load unit into the nc stack
XMB10 nc pc ncl VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; PMOS cascode unit
XMN1 nc nc ns1 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak diode as in lpf_stage_b
XMN2 ns1 nc ns2 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3 ns2 nc ns3 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4 ns3 nc ns4 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN5 ns4 nc VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* INPUT PAIRS
* Six unit pairs exactly as the filter's, so gm_rep/C_cal is six times gm/C.
XMI1p da gp t_rep t_rep sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; unit pair of lpf_stage_b, 21 nA a side
XMI1n db gn t_rep t_rep sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI2p da gp t_rep t_rep sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI2n db gn t_rep t_rep sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI3p da gp t_rep t_rep sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI3n db gn t_rep t_rep sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI4p da gp t_rep t_rep sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI4n db gn t_rep t_rep sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI5p da gp t_rep t_rep sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI5n db gn t_rep t_rep sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI6p da gp t_rep t_rep sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI6n db gn t_rep t_rep sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* FOLDING
* Stage B's fold repeated six times, so the fold loses the same share of gm. Sixteen of
* the six times four CM strings a side became four fixed sink units. All 24 put about 3 pF on
* cmc and left the loop 59 deg of phase margin, and 12 strings a side still left 47 deg at fast.
XMS1a ms1_1 ib_rep VSS VSS sg13_lv_nmos w=10u l=14u ng=10 as=2.05p ad=2.05p ps=15.1u pd=15.1u ; ten sink units
XMS1b ms1_2 ib_rep ms1_1 VSS sg13_lv_nmos w=10u l=14u ng=10 as=2.05p ad=2.05p ps=15.1u pd=15.1u ; series finger
XMS1c ms1_3 ib_rep ms1_2 VSS sg13_lv_nmos w=10u l=14u ng=10 as=2.05p ad=2.05p ps=15.1u pd=15.1u ; series finger
XMS1d sa ib_rep ms1_3 VSS sg13_lv_nmos w=10u l=14u ng=10 as=2.05p ad=2.05p ps=15.1u pd=15.1u ; series finger
XMS2a ms2_1 ib_rep VSS VSS sg13_lv_nmos w=10u l=14u ng=10 as=2.05p ad=2.05p ps=15.1u pd=15.1u ; ten sink units
XMS2b ms2_2 ib_rep ms2_1 VSS sg13_lv_nmos w=10u l=14u ng=10 as=2.05p ad=2.05p ps=15.1u pd=15.1u ; series finger
XMS2c ms2_3 ib_rep ms2_2 VSS sg13_lv_nmos w=10u l=14u ng=10 as=2.05p ad=2.05p ps=15.1u pd=15.1u ; series finger
XMS2d sb ib_rep ms2_3 VSS sg13_lv_nmos w=10u l=14u ng=10 as=2.05p ad=2.05p ps=15.1u pd=15.1u ; series finger
XMC1a mc1_1 cmc VSS VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; CM control, eight strings like the lpf_cmfb ctl diode
XMC1b mc1_2 cmc mc1_1 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC1c mc1_3 cmc mc1_2 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC1d mc1_4 cmc mc1_3 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC1e mc1_5 cmc mc1_4 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC1f mc1_6 cmc mc1_5 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC1g mc1_7 cmc mc1_6 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC1h mc1_8 cmc mc1_7 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC1i mc1_9 cmc mc1_8 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC1j mc1_10 cmc mc1_9 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC1k mc1_11 cmc mc1_10 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC1l mc1_12 cmc mc1_11 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC1m mc1_13 cmc mc1_12 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC1n mc1_14 cmc mc1_13 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC1o mc1_15 cmc mc1_14 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC1p mc1_16 cmc mc1_15 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC1q mc1_17 cmc mc1_16 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC1r sa cmc mc1_17 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC2a mc2_1 cmc VSS VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; CM control, eight strings like the lpf_cmfb ctl diode
XMC2b mc2_2 cmc mc2_1 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC2c mc2_3 cmc mc2_2 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC2d mc2_4 cmc mc2_3 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC2e mc2_5 cmc mc2_4 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC2f mc2_6 cmc mc2_5 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC2g mc2_7 cmc mc2_6 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC2h mc2_8 cmc mc2_7 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC2i mc2_9 cmc mc2_8 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC2j mc2_10 cmc mc2_9 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC2k mc2_11 cmc mc2_10 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC2l mc2_12 cmc mc2_11 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC2m mc2_13 cmc mc2_12 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC2n mc2_14 cmc mc2_13 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC2o mc2_15 cmc mc2_14 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC2p mc2_16 cmc mc2_15 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC2q mc2_17 cmc mc2_16 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMC2r sb cmc mc2_17 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; series finger
XMK1 op gkp fp VSS sg13_lv_nmos w=16u l=4u ng=2 as=4.24p ad=4.24p ps=25.06u pd=25.06u ; two NMOS cascode units at 66 nA each, IC 0.03, small gate for a fast boost loop
XMK2 on gkn fn VSS sg13_lv_nmos w=16u l=4u ng=2 as=4.24p ad=4.24p ps=25.06u pd=25.06u ; as XMK1

* CASCODE BOOST
* A PMOS-input amplifier on each side drives the NMOS cascode gate and holds the folding node at
* nbl, the drain voltage of the bias sink. Its gain of about 40 divides the share of pair gm lost
* into the folding node and the NMOS side's output conductance. With the cascode gates on nc the
* C_cal difference decayed 2.2 % (tt) to 3.7 % (fast) in a 64 us window with no step.
XBT1 bsp pb VDD VDD sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; booster tail, one PMOS load unit, 23 nA
XBA1 gkp fp bsp bsp sg13_lv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; booster pair, 11.5 nA a device, IC 0.05, long for gm/gds
XBA2 bdp nbl bsp bsp sg13_lv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as XBA1
XBM1a bm1_1 bdp bm1 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mirror diode, upper of two strings of four 0.5u x 4u fingers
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
XBA3 gkn fn bsn bsn sg13_lv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as XBA1
XBA4 bdn nbl bsn bsn sg13_lv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as XBA1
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
XML1 la pb VDD VDD sg13_lv_pmos w=12u l=8u ng=6 as=2.16p ad=2.16p ps=16.8u pd=16.8u ; six PMOS load units
XML2 lb pb VDD VDD sg13_lv_pmos w=12u l=8u ng=6 as=2.16p ad=2.16p ps=16.8u pd=16.8u ; six PMOS load units
XMP1 op pc lp VDD sg13_lv_pmos w=16u l=1u ng=2 as=4.24p ad=4.24p ps=25.06u pd=25.06u ; two PMOS cascode units at 66 nA each, IC 0.03, less junction and gate leakage on op
XMP2 on pc ln VDD sg13_lv_pmos w=16u l=1u ng=2 as=4.24p ad=4.24p ps=25.06u pd=25.06u ; as XMP1

* FOLD CHOPPER
* The chop swaps the pair drains, the sinks and the loads between the two folding branches,
* where both sides sit at the same voltage, and leaves each output on its own C_cal half. An
* output chopper moved the op/on node capacitance between halves 118 mV apart and took
* 3.1 mV off the C_cal difference at each chop.
XSD1 fn chb da VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; direct, 126 nA at 0.15 V
XSD2 fp chb db VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSD3 fp chop da VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; chopped
XSD4 fn chop db VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSS1 fp chb sa VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; direct, 250 nA at 0.15 V
XSS2 fn chb sb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSS3 fn chop sa VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; chopped
XSS4 fp chop sb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSL1 lp chop la VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; direct, 132 nA near VDD - 0.4 V
XSL2 ln chop lb VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSL3 ln chb la VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; chopped
XSL4 lp chb lb VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* HOLD
* op rises with gp in the direct phase and always drives capn.
XSO1 capn hb op VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; opens at the window's end
XSO2 capp hb on VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PRECHARGE
* The replica keeps driving its step current through these switches, so their on-resistance
* sets the start voltage. A minimum NMOS alone left capp 18 mV short of refp at slow, where
* refp leaves it under 0.1 V of overdrive. Terminals stay at 0.33 to 0.62 V, so both devices
* see at least 0.38 V of reverse gate drive when off.
xinvrs rsb cal_rst VDD VSS sg13g2_inv_1
XSR1 capp cal_rst refp VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; L=0.5u: V_T 0.34 V at slow against 0.5 V at 0.13u
XSR2 capn cal_rst refn VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XSR1
XSR3 capp rsb refp VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; carries the upper half of the reference range
XSR4 capn rsb refn VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XSR3

* POWER-DOWN
* With en low the load gate line is parked at VDD. Left to itself it sinks to where the load
* diode carries the NMOS bias leakage, and at fast the loads then push about 19 nA a side.
XPDL pb en VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.073 nA/um at V_GS = 0 at fast (pmos_fast_l1 table), 37 pA against the load diode's 21 nA

* WIRING
XCW1 fp VSS cparasitic c=10f
XCW2 fn VSS cparasitic c=10f
XCW3 lp VSS cparasitic c=5f
XCW4 ln VSS cparasitic c=5f
XCW5 op VSS cparasitic c=10f
XCW6 on VSS cparasitic c=10f
XCW7 gp VSS cparasitic c=5f
XCW8 gn VSS cparasitic c=5f
XCW9 pb VSS cparasitic c=5f
XCW10 pc VSS cparasitic c=5f
XCW11 nc VSS cparasitic c=5f
XCW12 ib_rep VSS cparasitic c=5f
XCW13 da VSS cparasitic c=3f
XCW14 db VSS cparasitic c=3f
XCW15 sa VSS cparasitic c=3f
XCW16 sb VSS cparasitic c=3f
XCW17 la VSS cparasitic c=2f
XCW18 lb VSS cparasitic c=2f
XCW19 gkp VSS cparasitic c=2f
XCW20 gkn VSS cparasitic c=2f
XCW21 bsp VSS cparasitic c=1f
XCW22 bsn VSS cparasitic c=1f

.ends lpf_replica
