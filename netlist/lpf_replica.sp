.subckt lpf_replica VDD VSS stepp stepn refp refn t_rep cal_rst chop hold capp capn cmc ib_rep en

* CONTROL DECODE
* Own inverters, because every control line is low in pd and a kit inverter then leaked about 1 nA
* at fast through its NMOS. Two short NMOS fingers in series leak 0.07 nA. The chopper's direct switches
* and the hold switches stay closed while the replica is off, because with the pair gates or op and on
* floating the operating point of a bench with the replica off was not found.
XICHP chb chop VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small gate, which tunnels 0.03 nA when on in pd
XICHN chb chop chbs VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series pair of high-V_T fingers
XICHS chbs chop VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIHDP hb hold VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIHDN hb hold hbs VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIHDS hbs hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIENP enb en VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; on VDD, small gate, which tunnels 0.03 nA when on
XIENN enb en enbs VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIENS enbs en VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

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
XMB1d mb1_t ib_rep mb1_3 VSS sg13_lv_nmos w=1u l=14u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XMB2a mb2_1 nc nbl VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode unit as in lpf_stage_b
XMB2b mb2_2 nc mb2_1 VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XMB2c mb2_3 nc mb2_2 VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XMB2d pc nc mb2_3 VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XMB3a mb3_1 ib_rep nsw VSS sg13_lv_nmos w=1u l=14u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sink unit
XMB3b mb3_2 ib_rep mb3_1 VSS sg13_lv_nmos w=1u l=14u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XMB3c mb3_3 ib_rep mb3_2 VSS sg13_lv_nmos w=1u l=14u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XMB3d nbl ib_rep mb3_3 VSS sg13_lv_nmos w=1u l=14u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XMB4a mb4_1 ib_rep nsu1 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; start-up bleeder as in lpf_stage_b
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
XMB6a mb6_1 ib_rep nsw VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; bleeder
XMB6b mb6_2 ib_rep mb6_1 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB6c mb6_3 ib_rep mb6_2 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB6d mb6_4 ib_rep mb6_3 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB6e mb6_5 ib_rep mb6_4 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB6f mb6_6 ib_rep mb6_5 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB6g nsu2 ib_rep mb6_6 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMB7 pb pb VDD VDD sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; PMOS load unit diode
XMB8 pc pc pbc VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; PMOS cascode unit diode
XMB9 ncl pb VDD VDD sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; PMOS load unit into the nc stack
XMB10 nc pc ncl VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; PMOS cascode unit
XMN1a mn1_1 nc VSS VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak diode as in lpf_stage_b
XMN1b mn1_2 nc mn1_1 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMN1c mn1_3 nc mn1_2 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMN1d mn1_4 nc mn1_3 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMN1e mn1_5 nc mn1_4 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMN1f mn1_6 nc mn1_5 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMN1g mn1_7 nc mn1_6 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMN1h mn1_8 nc mn1_7 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMN1i mn1_9 nc mn1_8 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMN1j mn1_10 nc mn1_9 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XMN1k mn1_t nc mn1_10 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger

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
XMC2a mc2_1 cmc VSS VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.835p ad=0.835p ps=7.84u pd=7.84u ; CM control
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
XMK1a mk1_1 gkp fp VSS sg13_lv_nmos w=6u l=4u ng=6 as=1.29p ad=1.29p ps=9.58u pd=9.58u ; six cascode strings of stage B at 23 nA each
XMK1b mk1_2 gkp mk1_1 VSS sg13_lv_nmos w=6u l=4u ng=6 as=1.29p ad=1.29p ps=9.58u pd=9.58u ; series finger
XMK1c mk1_3 gkp mk1_2 VSS sg13_lv_nmos w=6u l=4u ng=6 as=1.29p ad=1.29p ps=9.58u pd=9.58u ; series finger
XMK1d op gkp mk1_3 VSS sg13_lv_nmos w=6u l=4u ng=6 as=1.29p ad=1.29p ps=9.58u pd=9.58u ; series finger
XMK2a mk2_1 gkn fn VSS sg13_lv_nmos w=6u l=4u ng=6 as=1.29p ad=1.29p ps=9.58u pd=9.58u ; as XMK1
XMK2b mk2_2 gkn mk2_1 VSS sg13_lv_nmos w=6u l=4u ng=6 as=1.29p ad=1.29p ps=9.58u pd=9.58u ; series finger
XMK2c mk2_3 gkn mk2_2 VSS sg13_lv_nmos w=6u l=4u ng=6 as=1.29p ad=1.29p ps=9.58u pd=9.58u ; series finger
XMK2d on gkn mk2_3 VSS sg13_lv_nmos w=6u l=4u ng=6 as=1.29p ad=1.29p ps=9.58u pd=9.58u ; series finger

* CASCODE BOOST
* A PMOS-input amplifier on each side drives the NMOS cascode gate and holds the folding node at
* nbl, the drain voltage of the bias sink. Its gain of about 40 divides the share of pair gm lost
* into the folding node and the NMOS side's output conductance. With the cascode gates on nc the
* C_cal difference decayed 2.2 % (tt) to 3.7 % (fast) in a 64 us window with no step.
XBT1 bsp pb VDD VDD sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; booster tail, one PMOS load unit, 23 nA
XBA1 gkp fp bsp bsp sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; booster pair as in lpf_stage_b
XBA2 bdp nbl bsp bsp sg13_lv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XBA1
XBM1a bm1_1 bdp bm1 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mirror diode, upper of two strings of four 0.5u x 4u fingers
XBM1b bm1_2 bdp bm1_1 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM1c bm1_3 bdp bm1_2 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM1d bm1_t bdp bm1_3 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM2a bm2_1 bdp VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mirror diode, lower string
XBM2b bm2_2 bdp bm2_1 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM2c bm2_3 bdp bm2_2 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM2d bm1 bdp bm2_3 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM3a bm3_1 bdp bm2 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mirror output, two strings for gm/gds
XBM3b bm3_2 bdp bm3_1 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM3c bm3_3 bdp bm3_2 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM3d bm3_t bdp bm3_3 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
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
XBM5d bm5_t bdn bm5_3 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM6a bm6_1 bdn VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XBM2
XBM6b bm6_2 bdn bm6_1 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM6c bm6_3 bdn bm6_2 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM6d bm3 bdn bm6_3 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM7a bm7_1 bdn bm4 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XBM3
XBM7b bm7_2 bdn bm7_1 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM7c bm7_3 bdn bm7_2 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XBM7d bm7_t bdn bm7_3 VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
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
XIRSP rsb cal_rst VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small gate, which tunnels 0.03 nA when on in pd
XIRSN rsb cal_rst rsbs VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIRSS rsbs cal_rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSR1 capp cal_rst refp VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; L=0.5u: V_T 0.34 V at slow against 0.5 V at 0.13u
XSR2 capn cal_rst refn VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XSR1
XSR3 capp rsb refp VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; carries the upper half of the reference range
XSR4 capn rsb refn VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XSR3

* POWER-DOWN
* With en low the load gate line is parked at VDD. Left to itself it sinks to where the load
* diode carries the NMOS bias leakage, and at fast the loads then push about 19 nA a side.
XPDL pb en VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 70 pA at V_GS = 0 at fast against the load diode's 21 nA; a 0.5u x 1u gate tunnelled 0.18 nA when on
XPBC pbc enb pb VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; opens the pc leg, which drew 3 nA at fast through XMB8 with pb parked
XNSWa nsw_1 en VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; opens the NMOS leg too, two short fingers for the stack effect
XNSWb nsw en nsw_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger

* While en is low the gate lines of the NMOS strings are tied to refn, so every finger is on and
* every inner node has a defined state. Left low, those nodes were held only by leakage, and the
* operating point of a bench with the replica off failed in some mismatch samples at slow. Lines
* pulled to VDD drew 2.7 uA of gate current at fast, so the level is refn's 0.33 V. Switches at the
* tops of the diode and mirror strings open them then, so refn feeds only gates.
XTB1 ib_rep en mb1_t VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sink diode top, 0.2 mV at 21 nA when on
XTN1 nc en mn1_t VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak diode top
XTM1 bdp en bm1_t VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mirror diode top
XTM3 gkp en bm3_t VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mirror output top, inside the booster loop
XTM5 bdn en bm5_t VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XTM1
XTM7 gkn en bm7_t VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XTM3
XRI ib_rep enb refn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; tie to refn, smallest gate for little gate current in pd, short for its high V_T when off
XRN nc enb refn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as XRI
XRDP bdp enb refn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as XRI
XRDN bdn enb refn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as XRI
XRKP gkp enb refn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as XRI
XRKN gkn enb refn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as XRI
XRC cmc enb refn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; also ties ctl of the replica's lpf_cmfb, whose pd ties its own lines to ctl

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
XCW23 pbc VSS cparasitic c=1f
XCW24 nsw VSS cparasitic c=1f
XCW25 nsw_1 VSS cparasitic c=1f
XCW26 chb VSS cparasitic c=2f
XCW27 hb VSS cparasitic c=2f
XCW28 enb VSS cparasitic c=2f
XCW29 rsb VSS cparasitic c=2f
XCW30 chbs VSS cparasitic c=1f
XCW31 hbs VSS cparasitic c=1f
XCW32 enbs VSS cparasitic c=1f
XCW33 rsbs VSS cparasitic c=1f
XCW34 mb1_t VSS cparasitic c=1f
XCW35 mn1_t VSS cparasitic c=1f
XCW36 bm1_t VSS cparasitic c=1f
XCW37 bm3_t VSS cparasitic c=1f
XCW38 bm5_t VSS cparasitic c=1f
XCW39 bm7_t VSS cparasitic c=1f

.ends lpf_replica
