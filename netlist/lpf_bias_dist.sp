* Typed out by netlist/make_bias_dist.py from its sizes; edit the script and run it again.
.subckt lpf_bias_dist VDD VSS iref cal_en pd t_in t_fb t_q t_int t_rep ib_a ib_b ib_rep ib_cma ib_cmb ib_cmr

* INPUT DIODE
* iref enters an NMOS diode closed through its cascode and a follower, so the mirror
* devices keep about 8 UT of V_DS at fast, and every copy sees the diode's own V_DS.
XNC0 iref iref nd0 nd0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; isolated cascode, IC 0.05, saturated as a diode
XND0a nd0_1 ng VSS VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; W/L 4/32, IC 0.18
XND0b nd0_2 ng nd0_1 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XND0c nd0_3 ng nd0_2 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XND0d nd0 ng nd0_3 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XNFa nf_1 iref ng VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; follower, 0.13 um fingers for their high V_T
XNFb nf_2 iref nf_1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XNFc nf_3 iref nf_2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XNFd VDD iref nf_3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XNSa ns_1 ng VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; follower load, quarter of the diode
XNSb ns_2 ng ns_1 VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XNSc ns_3 ng ns_2 VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XNSd ng ng ns_3 VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger

* NMOS COPIES
XND1a nd1_1 ng VSS VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of the diode
XND1b nd1_2 ng nd1_1 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XND1c nd1_3 ng nd1_2 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XND1d nd1 ng nd1_3 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XNC1 pan iref nd1 nd1 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of the cascode
XND2a nd2_1 ng VSS VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of the diode
XND2b nd2_2 ng nd2_1 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XND2c nd2_3 ng nd2_2 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XND2d nd2 ng nd2_3 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XNC2 pan iref nd2 nd2 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of the cascode
XND3a nd3_1 ng VSS VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of the diode
XND3b nd3_2 ng nd3_1 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XND3c nd3_3 ng nd3_2 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XND3d nd3 ng nd3_3 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XNC3 pan iref nd3 nd3 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of the cascode
XND4a nd4_1 ng VSS VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of the diode
XND4b nd4_2 ng nd4_1 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XND4c nd4_3 ng nd4_2 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XND4d nd4 ng nd4_3 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XNC4 pan iref nd4 nd4 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of the cascode
XND5a nd5_1 ng VSS VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy for the cascode bias leg
XND5b nd5_2 ng nd5_1 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XND5c nd5_3 ng nd5_2 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XND5d nd5 ng nd5_3 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XNC5 pan iref nd5 nd5 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of the cascode
XND6a nd6_1 ng VSS VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy for the cascode bias leg
XND6b nd6_2 ng nd6_1 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XND6c nd6_3 ng nd6_2 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XND6d nd6 ng nd6_3 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XNC6 pan iref nd6 nd6 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of the cascode
XND7a nd7_1 ng VSS VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy for the cascode bias leg
XND7b nd7_2 ng nd7_1 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XND7c nd7_3 ng nd7_2 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XND7d nd7 ng nd7_3 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XNC7 pan iref nd7 nd7 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of the cascode
XND8a nd8_1 ng VSS VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy for the cascode bias leg
XND8b nd8_2 ng nd8_1 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XND8c nd8_3 ng nd8_2 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XND8d nd8 ng nd8_3 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XNC8 pan iref nd8 nd8 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of the cascode
XND9a nd9_1 ng VSS VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy for the cascode bias leg
XND9b nd9_2 ng nd9_1 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XND9c nd9_3 ng nd9_2 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XND9d nd9 ng nd9_3 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series finger
XNC9 pcn iref nd9 nd9 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of the cascode

* ARRAY DIODE AND CASCODE BIAS
* Eight copies feed the array diode, 8 I_ref, because at 4 I_ref the gate line and the core in
* series left the replica tail 7 % short 12 us after an 8 LSB code step.
* A unit tail is a string of 17 fingers W=3u L=1.6u, W/L 3/27.2, IC 1.7 at 42 nA, 82 um2.
XPD1a pd1_1 pa VDD VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; string of 17 unit fingers
XPD1b pd1_2 pa pd1_1 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD1c pd1_3 pa pd1_2 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD1d pd1_4 pa pd1_3 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD1e pd1_5 pa pd1_4 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD1f pd1_6 pa pd1_5 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD1g pd1_7 pa pd1_6 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD1h pd1_8 pa pd1_7 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD1i pd1_9 pa pd1_8 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD1j pd1_10 pa pd1_9 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD1k pd1_11 pa pd1_10 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD1l pd1_12 pa pd1_11 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD1m pd1_13 pa pd1_12 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD1n pd1_14 pa pd1_13 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD1o pd1_15 pa pd1_14 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD1p pd1_16 pa pd1_15 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD1q yd pa pd1_16 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD2a pd2_1 pa VDD VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; string of 17 unit fingers
XPD2b pd2_2 pa pd2_1 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD2c pd2_3 pa pd2_2 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD2d pd2_4 pa pd2_3 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD2e pd2_5 pa pd2_4 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD2f pd2_6 pa pd2_5 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD2g pd2_7 pa pd2_6 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD2h pd2_8 pa pd2_7 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD2i pd2_9 pa pd2_8 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD2j pd2_10 pa pd2_9 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD2k pd2_11 pa pd2_10 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD2l pd2_12 pa pd2_11 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD2m pd2_13 pa pd2_12 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD2n pd2_14 pa pd2_13 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD2o pd2_15 pa pd2_14 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD2p pd2_16 pa pd2_15 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD2q yd pa pd2_16 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD3a pd3_1 pa VDD VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; string of 17 unit fingers
XPD3b pd3_2 pa pd3_1 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD3c pd3_3 pa pd3_2 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD3d pd3_4 pa pd3_3 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD3e pd3_5 pa pd3_4 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD3f pd3_6 pa pd3_5 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD3g pd3_7 pa pd3_6 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD3h pd3_8 pa pd3_7 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD3i pd3_9 pa pd3_8 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD3j pd3_10 pa pd3_9 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD3k pd3_11 pa pd3_10 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD3l pd3_12 pa pd3_11 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD3m pd3_13 pa pd3_12 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD3n pd3_14 pa pd3_13 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD3o pd3_15 pa pd3_14 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD3p pd3_16 pa pd3_15 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD3q yd pa pd3_16 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD4a pd4_1 pa VDD VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; string of 17 unit fingers
XPD4b pd4_2 pa pd4_1 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD4c pd4_3 pa pd4_2 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD4d pd4_4 pa pd4_3 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD4e pd4_5 pa pd4_4 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD4f pd4_6 pa pd4_5 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD4g pd4_7 pa pd4_6 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD4h pd4_8 pa pd4_7 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD4i pd4_9 pa pd4_8 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD4j pd4_10 pa pd4_9 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD4k pd4_11 pa pd4_10 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD4l pd4_12 pa pd4_11 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD4m pd4_13 pa pd4_12 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD4n pd4_14 pa pd4_13 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD4o pd4_15 pa pd4_14 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD4p pd4_16 pa pd4_15 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPD4q yd pa pd4_16 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPDC1 pa pc yd VDD sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; diode through its cascode
XPDC2 pa pc yd VDD sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; one cascode per string
XPDC3 pa pc yd VDD sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; one cascode per string
XPDC4 pa pc yd VDD sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; one cascode per string
XPBa pb_1 pc VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; IC 3, leaves about 0.12 to 0.15 V across the array
XPBb pc pc pb_1 VDD sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger

* TAILS
XPTINa ptin_1 pa VDD VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; string of 17 unit fingers
XPTINb ptin_2 pa ptin_1 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTINc ptin_3 pa ptin_2 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTINd ptin_4 pa ptin_3 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTINe ptin_5 pa ptin_4 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTINf ptin_6 pa ptin_5 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTINg ptin_7 pa ptin_6 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTINh ptin_8 pa ptin_7 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTINi ptin_9 pa ptin_8 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTINj ptin_10 pa ptin_9 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTINk ptin_11 pa ptin_10 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTINl ptin_12 pa ptin_11 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTINm ptin_13 pa ptin_12 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTINn ptin_14 pa ptin_13 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTINo ptin_15 pa ptin_14 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTINp ptin_16 pa ptin_15 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTINq yin pa ptin_16 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPCIN t_in pc yin VDD sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; cascode, IC 0.06, same density in every output
XPTFBa ptfb_1 pa VDD VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; string of 17 unit fingers
XPTFBb ptfb_2 pa ptfb_1 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTFBc ptfb_3 pa ptfb_2 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTFBd ptfb_4 pa ptfb_3 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTFBe ptfb_5 pa ptfb_4 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTFBf ptfb_6 pa ptfb_5 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTFBg ptfb_7 pa ptfb_6 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTFBh ptfb_8 pa ptfb_7 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTFBi ptfb_9 pa ptfb_8 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTFBj ptfb_10 pa ptfb_9 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTFBk ptfb_11 pa ptfb_10 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTFBl ptfb_12 pa ptfb_11 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTFBm ptfb_13 pa ptfb_12 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTFBn ptfb_14 pa ptfb_13 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTFBo ptfb_15 pa ptfb_14 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTFBp ptfb_16 pa ptfb_15 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTFBq yfb pa ptfb_16 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPCFB t_fb pc yfb VDD sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; cascode, IC 0.06, same density in every output
XPTINTa ptint_1 pa VDD VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; string of 17 unit fingers
XPTINTb ptint_2 pa ptint_1 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTINTc ptint_3 pa ptint_2 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTINTd ptint_4 pa ptint_3 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTINTe ptint_5 pa ptint_4 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTINTf ptint_6 pa ptint_5 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTINTg ptint_7 pa ptint_6 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTINTh ptint_8 pa ptint_7 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTINTi ptint_9 pa ptint_8 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTINTj ptint_10 pa ptint_9 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTINTk ptint_11 pa ptint_10 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTINTl ptint_12 pa ptint_11 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTINTm ptint_13 pa ptint_12 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTINTn ptint_14 pa ptint_13 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTINTo ptint_15 pa ptint_14 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTINTp ptint_16 pa ptint_15 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTINTq yint pa ptint_16 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPCINT t_int pc yint VDD sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; cascode, IC 0.06, same density in every output
* t_q is a string of 12 fingers against 17, a ratio of 1.4167 (+0.17 %).
XPTQa ptq_1 pa VDD VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; string of 12 unit fingers
XPTQb ptq_2 pa ptq_1 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTQc ptq_3 pa ptq_2 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTQd ptq_4 pa ptq_3 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTQe ptq_5 pa ptq_4 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTQf ptq_6 pa ptq_5 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTQg ptq_7 pa ptq_6 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTQh ptq_8 pa ptq_7 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTQi ptq_9 pa ptq_8 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTQj ptq_10 pa ptq_9 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTQk ptq_11 pa ptq_10 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTQl yq pa ptq_11 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPCQ t_q pc yq VDD sg13_lv_pmos w=4.24u l=1u ng=1 as=1.442p ad=1.442p ps=9.16u pd=9.16u ; cascode, same density as the unit
XPTR1a ptr1_1 pa VDD VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; string of 17 unit fingers
XPTR1b ptr1_2 pa ptr1_1 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR1c ptr1_3 pa ptr1_2 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR1d ptr1_4 pa ptr1_3 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR1e ptr1_5 pa ptr1_4 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR1f ptr1_6 pa ptr1_5 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR1g ptr1_7 pa ptr1_6 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR1h ptr1_8 pa ptr1_7 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR1i ptr1_9 pa ptr1_8 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR1j ptr1_10 pa ptr1_9 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR1k ptr1_11 pa ptr1_10 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR1l ptr1_12 pa ptr1_11 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR1m ptr1_13 pa ptr1_12 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR1n ptr1_14 pa ptr1_13 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR1o ptr1_15 pa ptr1_14 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR1p ptr1_16 pa ptr1_15 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR1q yr pa ptr1_16 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR2a ptr2_1 pa VDD VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; string of 17 unit fingers
XPTR2b ptr2_2 pa ptr2_1 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR2c ptr2_3 pa ptr2_2 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR2d ptr2_4 pa ptr2_3 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR2e ptr2_5 pa ptr2_4 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR2f ptr2_6 pa ptr2_5 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR2g ptr2_7 pa ptr2_6 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR2h ptr2_8 pa ptr2_7 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR2i ptr2_9 pa ptr2_8 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR2j ptr2_10 pa ptr2_9 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR2k ptr2_11 pa ptr2_10 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR2l ptr2_12 pa ptr2_11 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR2m ptr2_13 pa ptr2_12 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR2n ptr2_14 pa ptr2_13 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR2o ptr2_15 pa ptr2_14 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR2p ptr2_16 pa ptr2_15 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR2q yr pa ptr2_16 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR3a ptr3_1 pa VDD VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; string of 17 unit fingers
XPTR3b ptr3_2 pa ptr3_1 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR3c ptr3_3 pa ptr3_2 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR3d ptr3_4 pa ptr3_3 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR3e ptr3_5 pa ptr3_4 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR3f ptr3_6 pa ptr3_5 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR3g ptr3_7 pa ptr3_6 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR3h ptr3_8 pa ptr3_7 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR3i ptr3_9 pa ptr3_8 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR3j ptr3_10 pa ptr3_9 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR3k ptr3_11 pa ptr3_10 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR3l ptr3_12 pa ptr3_11 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR3m ptr3_13 pa ptr3_12 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR3n ptr3_14 pa ptr3_13 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR3o ptr3_15 pa ptr3_14 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR3p ptr3_16 pa ptr3_15 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR3q yr pa ptr3_16 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR4a ptr4_1 pa VDD VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; string of 17 unit fingers
XPTR4b ptr4_2 pa ptr4_1 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR4c ptr4_3 pa ptr4_2 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR4d ptr4_4 pa ptr4_3 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR4e ptr4_5 pa ptr4_4 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR4f ptr4_6 pa ptr4_5 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR4g ptr4_7 pa ptr4_6 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR4h ptr4_8 pa ptr4_7 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR4i ptr4_9 pa ptr4_8 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR4j ptr4_10 pa ptr4_9 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR4k ptr4_11 pa ptr4_10 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR4l ptr4_12 pa ptr4_11 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR4m ptr4_13 pa ptr4_12 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR4n ptr4_14 pa ptr4_13 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR4o ptr4_15 pa ptr4_14 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR4p ptr4_16 pa ptr4_15 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR4q yr pa ptr4_16 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR5a ptr5_1 pa VDD VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; string of 17 unit fingers
XPTR5b ptr5_2 pa ptr5_1 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR5c ptr5_3 pa ptr5_2 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR5d ptr5_4 pa ptr5_3 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR5e ptr5_5 pa ptr5_4 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR5f ptr5_6 pa ptr5_5 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR5g ptr5_7 pa ptr5_6 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR5h ptr5_8 pa ptr5_7 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR5i ptr5_9 pa ptr5_8 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR5j ptr5_10 pa ptr5_9 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR5k ptr5_11 pa ptr5_10 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR5l ptr5_12 pa ptr5_11 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR5m ptr5_13 pa ptr5_12 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR5n ptr5_14 pa ptr5_13 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR5o ptr5_15 pa ptr5_14 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR5p ptr5_16 pa ptr5_15 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR5q yr pa ptr5_16 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR6a ptr6_1 pa VDD VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; string of 17 unit fingers
XPTR6b ptr6_2 pa ptr6_1 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR6c ptr6_3 pa ptr6_2 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR6d ptr6_4 pa ptr6_3 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR6e ptr6_5 pa ptr6_4 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR6f ptr6_6 pa ptr6_5 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR6g ptr6_7 pa ptr6_6 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR6h ptr6_8 pa ptr6_7 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR6i ptr6_9 pa ptr6_8 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR6j ptr6_10 pa ptr6_9 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR6k ptr6_11 pa ptr6_10 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR6l ptr6_12 pa ptr6_11 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR6m ptr6_13 pa ptr6_12 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR6n ptr6_14 pa ptr6_13 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR6o ptr6_15 pa ptr6_14 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR6p ptr6_16 pa ptr6_15 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPTR6q yr pa ptr6_16 VDD sg13_lv_pmos w=3u l=1.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series finger
XPCR1 yrc pcg yr VDD sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; cascode, one per replica unit
XPCR2 yrc pcg yr VDD sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; cascode, one per replica unit
XPCR3 yrc pcg yr VDD sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; cascode, one per replica unit
XPCR4 yrc pcg yr VDD sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; cascode, one per replica unit
XPCR5 yrc pcg yr VDD sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; cascode, one per replica unit
XPCR6 yrc pcg yr VDD sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; cascode, one per replica unit
XPSR t_rep enb yrc VDD sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; series switch, small gate for little gate leakage when off
XNSRa nsr_1 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pulls the switch's inner node low when off
XNSRb yrc enb nsr_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger

* BIAS CURRENTS
XPIAa pia_1 pa VDD VDD sg13_lv_pmos w=1u l=7.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half a unit tail after the narrow-width shift
XPIAb pia_2 pa pia_1 VDD sg13_lv_pmos w=1u l=7.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XPIAc yia pa pia_2 VDD sg13_lv_pmos w=1u l=7.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XPCIA ib_a pc yia VDD sg13_lv_pmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; cascode
XPIBa pib_1 pa VDD VDD sg13_lv_pmos w=1u l=7.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half a unit tail after the narrow-width shift
XPIBb pib_2 pa pib_1 VDD sg13_lv_pmos w=1u l=7.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XPIBc yib pa pib_2 VDD sg13_lv_pmos w=1u l=7.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XPCIB ib_b pc yib VDD sg13_lv_pmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; cascode
XPICMAa picma_1 pa VDD VDD sg13_lv_pmos w=1u l=7.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half a unit tail after the narrow-width shift
XPICMAb picma_2 pa picma_1 VDD sg13_lv_pmos w=1u l=7.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XPICMAc yicma pa picma_2 VDD sg13_lv_pmos w=1u l=7.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XPCICMA ib_cma pc yicma VDD sg13_lv_pmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; cascode
XPICMBa picmb_1 pa VDD VDD sg13_lv_pmos w=1u l=7.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half a unit tail after the narrow-width shift
XPICMBb picmb_2 pa picmb_1 VDD sg13_lv_pmos w=1u l=7.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XPICMBc yicmb pa picmb_2 VDD sg13_lv_pmos w=1u l=7.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XPCICMB ib_cmb pc yicmb VDD sg13_lv_pmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; cascode
XPIREPa pirep_1 pa VDD VDD sg13_lv_pmos w=1u l=7.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half a unit tail after the narrow-width shift
XPIREPb pirep_2 pa pirep_1 VDD sg13_lv_pmos w=1u l=7.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XPIREPc yirep pa pirep_2 VDD sg13_lv_pmos w=1u l=7.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XPCIREP yicrep pcg yirep VDD sg13_lv_pmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; cascode
XPSIREP ib_rep enb yicrep VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series switch
XNSIREPa nsirep_1 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pulls the inner node low when off
XNSIREPb yicrep enb nsirep_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger
XPICMRa picmr_1 pa VDD VDD sg13_lv_pmos w=1u l=7.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half a unit tail after the narrow-width shift
XPICMRb picmr_2 pa picmr_1 VDD sg13_lv_pmos w=1u l=7.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XPICMRc yicmr pa picmr_2 VDD sg13_lv_pmos w=1u l=7.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XPCICMR yiccmr pcg yicmr VDD sg13_lv_pmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; cascode
XPSICMR ib_cmr enb yiccmr VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series switch
XNSICMRa nsicmr_1 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pulls the inner node low when off
XNSICMRb yiccmr enb nsicmr_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; series finger

* CALIBRATION ENABLE
* With cal_en low the gated cascodes see VDD on their gates, the series switches open and
* their inner nodes are pulled low, so each switch is off with about -0.4 V of V_SG.
XIEN enb cal_en ven VSS sg13g2_inv_1
XPG1 pcg enb pc VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; passes pc while enabled
XPG2 pcg cal_en VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; parks the gated cascodes; a 1u x 0.5u gate tunnelled 0.19 nA in pd

* POWER-DOWN
* pd lifts pa and pc to VDD, so every mirror finger sits at V_SG = 0 and every cascode below it is
* reverse-driven, and opens the NMOS copies' drains, which would otherwise leak 1.6 nA each at fast.
XIPP pdb pd VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; own inverter; 0.3 um wide leaked 0.9 nA at fast, 0.5 um leaks 60 pA
XIPN pdb pd VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; short fingers have the high V_T
XPUA pa pdb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; array gate to VDD, 70 pA against 170 nA when off; a 0.5u x 1u gate tunnelled 0.19 nA in pd
XPUC pc pdb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; cascode gate to VDD
XNSAa nsa_1 pdb pan VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries 8 I_ref, two fingers for the stack effect in pd
XNSAb pa pdb nsa_1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series finger
XNSCa nsc_1 pdb pcn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; carries I_ref
XNSCb pc pdb nsc_1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XPHE ven pd VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; supply of XIEN, which leaks 1 to 3 nA at fast

* WIRE LOAD
XCW1 pa VSS cparasitic c=50f
XCW2 pc VSS cparasitic c=30f
XCW3 ng VSS cparasitic c=5f

.ends lpf_bias_dist
