* Self-tuning 10 kHz gm-C low-pass with its bias, replica, comparator and C_cal
.subckt lpf VDD VSS inp inn outp outn vcm cal_stepp cal_stepn cal_refp cal_refn
+ trim0 trim1 trim2 trim3 trim4 cal_en cal_rst chop comp_clk cal_sample pd comp

* LOGIC INTERFACE
* Every cell but pd's runs from vdl, which pd opens, because a kit cell leaks 1 to 3.6 nA at fast.
xbpd pdi pd VDD VSS sg13g2_buf_1
xbt0 tr0 trim0 vdl VSS sg13g2_buf_1
xbt1 tr1 trim1 vdl VSS sg13g2_buf_1
xbt2 tr2 trim2 vdl VSS sg13g2_buf_1
xbt3 tr3 trim3 vdl VSS sg13g2_buf_1
xbt4 tr4 trim4 vdl VSS sg13g2_buf_1
xben en cal_en vdl VSS sg13g2_buf_1
xbrs rst cal_rst vdl VSS sg13g2_buf_1
xbch ch chop vdl VSS sg13g2_buf_1
xbck cclk comp_clk vdl VSS sg13g2_buf_1
xbsm smp cal_sample vdl VSS sg13g2_buf_1
xbq comp q vdl VSS sg13g2_buf_1

* GATED SUPPLY
* vdl also feeds the comparator, whose nine kit cells are idle whenever pd is high. The replica stays on
* VDD, because its precharge PMOS would close onto refp and refn with its supply down. The cap carries
* the comparator's decision current.
xhdl vdl pdi VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 5 kOhm at slow, 0.4 nA in pd at fast
xcdl vdl VSS cap_cmim w=25u l=25u

* BIAS
xcore VDD VSS tr0 tr1 tr2 tr3 tr4 iref pdi lpf_bias_core
xdist VDD VSS iref en pdi t_in t_fb t_q t_int t_rep ib_a ib_b ib_rep ib_cma ib_cmb ib_cmr lpf_bias_dist

* FILTER
xfilter VDD VSS inp inn outp outn vcm t_in t_fb t_q t_int ib_a ib_b ib_cma ib_cmb pdi lpf_biquad

* CALIBRATION PATH
* the replica is held off C_cal whenever the comparator samples it
xrep VDD VSS cal_stepp cal_stepn cal_refp cal_refn t_rep rst ch smp capp capn cmr ib_rep en lpf_replica
xcmr VDD VSS capp capn cal_refp cal_refn cmr ib_cmr enb lpf_cmfb
xcmp vdl VSS capp capn smp cclk q lpf_comp

* REPLICA CMFB ENABLE
* en low, in pd too, takes the replica's CMFB off its header.
xienp enb en VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small gate, which tunnels 0.03 nA when on in pd
xienn enb en ens VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two short fingers in series, 0.07 nA off at fast
xiens ens en VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* C_CAL, six cells a side as C2
xccp1 capp VSS cap_cmim w=33.2u l=33.2u
xccp2 capp VSS cap_cmim w=33.2u l=33.2u
xccp3 capp VSS cap_cmim w=33.2u l=33.2u
xccp4 capp VSS cap_cmim w=33.2u l=33.2u
xccp5 capp VSS cap_cmim w=33.2u l=33.2u
xccp6 capp VSS cap_cmim w=33.2u l=33.2u
xccn1 capn VSS cap_cmim w=33.2u l=33.2u
xccn2 capn VSS cap_cmim w=33.2u l=33.2u
xccn3 capn VSS cap_cmim w=33.2u l=33.2u
xccn4 capn VSS cap_cmim w=33.2u l=33.2u
xccn5 capn VSS cap_cmim w=33.2u l=33.2u
xccn6 capn VSS cap_cmim w=33.2u l=33.2u

* C_CAL MATCH
xhcp capp VSS vcm VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; counterpart of stage B's hold switch on C2, gate low as that one is
xhcn capn VSS vcm VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xhcp
* stands for the 0.2 pF next-stage load and the feedback-pair gates that C2's node carries
xcmatchp capp VSS cap_cmim w=12.2u l=12.2u
xcmatchn capn VSS cap_cmim w=12.2u l=12.2u

* WIRE LOADS
xwcp capp VSS cparasitic c=15f
xwcn capn VSS cparasitic c=15f
xwir iref VSS cparasitic c=10f
xwtr t_rep VSS cparasitic c=10f
xwti t_in VSS cparasitic c=10f
xwtf t_fb VSS cparasitic c=10f
xwtq t_q VSS cparasitic c=10f
xwtn t_int VSS cparasitic c=10f
xwcr cmr VSS cparasitic c=5f
xwenb enb VSS cparasitic c=2f
xwens ens VSS cparasitic c=1f

.ends lpf
