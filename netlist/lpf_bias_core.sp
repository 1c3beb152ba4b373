* Typed out by netlist/make_bias_core.py from its sizes; edit the script and run it again.
.subckt lpf_bias_core VDD VSS trim0 trim1 trim2 trim3 trim4 iref pd

* PMOS MIRROR
XMP1a y1_1 p VDD VDD sg13_lv_pmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; W/L 3/24, IC 0.7, V_SG 0.31 V at fast leaves room for the cascode
XMP1b y1_2 p y1_1 VDD sg13_lv_pmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XMP1c y1 p y1_2 VDD sg13_lv_pmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XMP2a y2_1 p VDD VDD sg13_lv_pmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; W/L 3/24, IC 0.7, V_SG 0.31 V at fast leaves room for the cascode
XMP2b y2_2 p y2_1 VDD sg13_lv_pmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XMP2c y2 p y2_2 VDD sg13_lv_pmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XMP3a y3_1 p VDD VDD sg13_lv_pmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; W/L 3/24, IC 0.7, V_SG 0.31 V at fast leaves room for the cascode
XMP3b y3_2 p y3_1 VDD sg13_lv_pmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XMP3c y3 p y3_2 VDD sg13_lv_pmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XMPC1 x1 q y1 VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode, IC 0.02
XMPC2 p q y2 VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; diode through its cascode
XMPC3 iref q y3 VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; output cascode

* CASCODE BIAS
XMPQa q_1 q VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; W/L 0.5/32, IC 1.4, leaves about 4 UT across the mirror
XMPQb q_2 q q_1 VDD sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMPQc q_3 q q_2 VDD sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMPQd q q q_3 VDD sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMNQa nq_1 g VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; W/L 1/32, a quarter of M1, 5 nA
XMNQb nq_2 g nq_1 VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XMNQc nq_3 g nq_2 VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XMNQd qn g nq_3 VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger

* VITTOZ PAIR
* M1 and M2 sit in their own p-wells on nBuLay, each well tied to its own source.
XM1a m1_1 g VSS VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit W/L 4/32, IC 0.18, 128 um2 for the pair offset
XM1b m1_2 g m1_1 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XM1c m1_3 g m1_2 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XM1d d1 g m1_3 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XM21a m21_1 g s2 s2 sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one of four units
XM21b m21_2 g m21_1 s2 sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XM21c m21_3 g m21_2 s2 sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XM21d d2 g m21_3 s2 sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XM22a m22_1 g s2 s2 sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one of four units
XM22b m22_2 g m22_1 s2 sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XM22c m22_3 g m22_2 s2 sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XM22d d2 g m22_3 s2 sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XM23a m23_1 g s2 s2 sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one of four units
XM23b m23_2 g m23_1 s2 sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XM23c m23_3 g m23_2 s2 sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XM23d d2 g m23_3 s2 sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XM24a m24_1 g s2 s2 sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one of four units
XM24b m24_2 g m24_1 s2 sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XM24c m24_3 g m24_2 s2 sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XM24d d2 g m24_3 s2 sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger

* NMOS CASCODES AND LEVEL SHIFT
* M1's gate is driven from x1 through the follower XMF, so V_DS1 = V_GS1 + V_GS(XMF) - V_GS(XMN3),
* about 8 UT at fast. A diode through a plain cascode cannot exceed V_GS1, which is near 0.1 V there.
XMN3 x1 x1 d1 d1 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; isolated, IC 0.05, narrow so that it stays saturated as a diode
XMN41 pn x1 d2 d2 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; isolated, four of MN3 so that V_DS2 = V_DS1
XMN42 pn x1 d2 d2 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; isolated, four of MN3 so that V_DS2 = V_DS1
XMN43 pn x1 d2 d2 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; isolated, four of MN3 so that V_DS2 = V_DS1
XMN44 pn x1 d2 d2 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; isolated, four of MN3 so that V_DS2 = V_DS1
XMFa f_1 x1 g VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; follower, 0.13 um fingers for their high V_T, 0.22 V shift at fast
XMFb f_2 x1 f_1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMFc f_3 x1 f_2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMFd VDD x1 f_3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMSa s_1 g VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; follower load, a quarter of M1
XMSb s_2 g s_1 VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XMSc s_3 g s_2 VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XMSd g g s_3 VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger

* START-UP
* While q is high the sense node w is held low by leakage and XMST1/XMST2 pull current into x1.
* Once the cascode bias leg conducts, XMSD lifts w to VDD and both injectors see V_SG < 0.
XMSDa sd_1 q VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sense, copy of XMPQ
XMSDb sd_2 q sd_1 VDD sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMSDc sd_3 q sd_2 VDD sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMSDd w q sd_3 VDD sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMWa w_1 VSS VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; leakage pull-down, twice the off current of XMNQ
XMWb w_2 VSS w_1 VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series finger
XMWc w_3 VSS w_2 VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series finger
XMWd w VSS w_3 VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series finger
* The sense node needs its own capacitor, otherwise the supply ramp couples it high through
* XMSD and the start-up never fires at slow, where the leakage pull-down is only pA.
XCS w VSS cap_cmim w=12u l=12u
XMST1 xs1 w p VDD sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, pulls the mirror gate down
XMST2 xs2 w y1 VDD sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; bypasses the cascode while q is high

* POWER-DOWN
* pd pulls the mirror and cascode gates to VDD, so every PMOS cascode is reverse-driven by the
* mirror above it, and opens the NMOS legs that hang from p and q. The injectors see w = 0 in pd,
* so their drain is opened too, and the leg fires again as pd falls.
XMIP pdb pd VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; own inverter; 0.3 um wide leaked 0.9 nA at fast, 0.5 um leaks 60 pA
XMIN pdb pd VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; short fingers have the high V_T
XMUP p pdb VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mirror gate to VDD, 30 pA (0.14 %) off at fast, its gate area kept small for the tunnelling in pd
XMUQ q pdb VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; cascode gate to VDD
XMSPa sp_1 pdb pn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; opens M2's leg, two fingers for the stack effect
XMSPb p pdb sp_1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMSQa sq_1 pdb qn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; opens the cascode bias leg
XMSQb q pdb sq_1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
* One switch an injector, because with a shared drain the two injectors would carry p onto y1 in pd.
XMSI1 x1 pd xs1 VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; injector switch, not narrower because 0.3 um leaks 15 times more
XMSI2 x1 pd xs2 VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMSI1
XMDW w pd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; discharges w, 0.2 pF, within 1 us
XMHT vdt pd VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; trim inverters' supply, which leak 1 to 3 nA each at fast

* TRIM RESISTOR
* The segments sit at the bottom, largest first, so the gate leakage of a closed switch
* (0.1 nA at fast) flows through few units. At the top it bent the steps by 0.4 LSB.
XR1 s2 r0u_1 VSS rppd w=0.5u l=88.7u b=0 ; unit of R_lsb, R0 is 36 units
XR2 r0u_1 r0u_2 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR3 r0u_2 r0u_3 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR4 r0u_3 r0u_4 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR5 r0u_4 r0u_5 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR6 r0u_5 r0u_6 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR7 r0u_6 r0u_7 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR8 r0u_7 r0u_8 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR9 r0u_8 r0u_9 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR10 r0u_9 r0u_10 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR11 r0u_10 r0u_11 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR12 r0u_11 r0u_12 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR13 r0u_12 r0u_13 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR14 r0u_13 r0u_14 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR15 r0u_14 r0u_15 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR16 r0u_15 r0u_16 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR17 r0u_16 r0u_17 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR18 r0u_17 r0u_18 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR19 r0u_18 r0u_19 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR20 r0u_19 r0u_20 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR21 r0u_20 r0u_21 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR22 r0u_21 r0u_22 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR23 r0u_22 r0u_23 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR24 r0u_23 r0u_24 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR25 r0u_24 r0u_25 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR26 r0u_25 r0u_26 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR27 r0u_26 r0u_27 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR28 r0u_27 r0u_28 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR29 r0u_28 r0u_29 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR30 r0u_29 r0u_30 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR31 r0u_30 r0u_31 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR32 r0u_31 r0u_32 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR33 r0u_32 r0u_33 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR34 r0u_33 r0u_34 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR35 r0u_34 r0u_35 VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR36 r0u_35 t VSS rppd w=0.5u l=88.7u b=0 ; R0 unit
XR37 t r4_1 VSS rppd w=0.5u l=88.7u b=0 ; segment of 16
XR38 r4_1 r4_2 VSS rppd w=0.5u l=88.7u b=0 ; segment unit
XR39 r4_2 r4_3 VSS rppd w=0.5u l=88.7u b=0 ; segment unit
XR40 r4_3 r4_4 VSS rppd w=0.5u l=88.7u b=0 ; segment unit
XR41 r4_4 r4_5 VSS rppd w=0.5u l=88.7u b=0 ; segment unit
XR42 r4_5 r4_6 VSS rppd w=0.5u l=88.7u b=0 ; segment unit
XR43 r4_6 r4_7 VSS rppd w=0.5u l=88.7u b=0 ; segment unit
XR44 r4_7 r4_8 VSS rppd w=0.5u l=88.7u b=0 ; segment unit
XR45 r4_8 r4_9 VSS rppd w=0.5u l=88.7u b=0 ; segment unit
XR46 r4_9 r4_10 VSS rppd w=0.5u l=88.7u b=0 ; segment unit
XR47 r4_10 r4_11 VSS rppd w=0.5u l=88.7u b=0 ; segment unit
XR48 r4_11 r4_12 VSS rppd w=0.5u l=88.7u b=0 ; segment unit
XR49 r4_12 r4_13 VSS rppd w=0.5u l=88.7u b=0 ; segment unit
XR50 r4_13 r4_14 VSS rppd w=0.5u l=88.7u b=0 ; segment unit
XR51 r4_14 r4_15 VSS rppd w=0.5u l=88.7u b=0 ; segment unit
XR52 r4_15 t4 VSS rppd w=0.5u l=88.7u b=0 ; segment unit
XMT4 t tb4 t4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; R_on 1.8 kOhm at slow, 40 pA off at fast
XI4 tb4 trim4 vdt VSS sg13g2_inv_1
XR53 t4 r3_1 VSS rppd w=0.5u l=88.7u b=0 ; segment of 8
XR54 r3_1 r3_2 VSS rppd w=0.5u l=88.7u b=0 ; segment unit
XR55 r3_2 r3_3 VSS rppd w=0.5u l=88.7u b=0 ; segment unit
XR56 r3_3 r3_4 VSS rppd w=0.5u l=88.7u b=0 ; segment unit
XR57 r3_4 r3_5 VSS rppd w=0.5u l=88.7u b=0 ; segment unit
XR58 r3_5 r3_6 VSS rppd w=0.5u l=88.7u b=0 ; segment unit
XR59 r3_6 r3_7 VSS rppd w=0.5u l=88.7u b=0 ; segment unit
XR60 r3_7 t3 VSS rppd w=0.5u l=88.7u b=0 ; segment unit
XMT3 t4 tb3 t3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; R_on 1.8 kOhm at slow, 40 pA off at fast
XI3 tb3 trim3 vdt VSS sg13g2_inv_1
XR61 t3 r2_1 VSS rppd w=0.5u l=88.7u b=0 ; segment of 4
XR62 r2_1 r2_2 VSS rppd w=0.5u l=88.7u b=0 ; segment unit
XR63 r2_2 r2_3 VSS rppd w=0.5u l=88.7u b=0 ; segment unit
XR64 r2_3 t2 VSS rppd w=0.5u l=88.7u b=0 ; segment unit
XMT2 t3 tb2 t2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; R_on 1.8 kOhm at slow, 40 pA off at fast
XI2 tb2 trim2 vdt VSS sg13g2_inv_1
XR65 t2 r1_1 VSS rppd w=0.5u l=88.7u b=0 ; segment of 2
XR66 r1_1 t1 VSS rppd w=0.5u l=88.7u b=0 ; segment unit
XMT1 t2 tb1 t1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; R_on 1.8 kOhm at slow, 40 pA off at fast
XI1 tb1 trim1 vdt VSS sg13g2_inv_1
XR67 t1 VSS VSS rppd w=0.5u l=88.7u b=0 ; segment of 1
XMT0 t1 tb0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; R_on 1.8 kOhm at slow, 40 pA off at fast
XI0 tb0 trim0 vdt VSS sg13g2_inv_1

.ends lpf_bias_core
