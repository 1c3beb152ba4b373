* Expanded by netlist/make_stages.py from templates/lpf_stage_a.tpl; edit the template.
.subckt lpf_stage_a VDD VSS in_p in_n fb_p fb_n q_p q_n t_in t_fb t_q outp outn cmc ib_a vcm pd

* BIAS
XMB1 ib_a ib_a VSS VSS sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sink unit diode, 21 nA, IC 0.10; 64 um2 so that the sinks, the largest offset source, match to 0.5 mV
XMB2 pc nc nbl VSS sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; cascode unit, IC 0.01
XMB3 nbl ib_a nsw VSS sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sink unit, same drain voltage as the output sinks
* The bleeder keeps the PMOS stack conducting while nc is still low, so the bias cannot rest at
* zero. It adds about 2 nA to every PMOS load, which the sinks below are sized for.
XMB4 pc ib_a nsu1 VSS sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; start-up bleeder, three series fingers
XMB5 nsu1 ib_a nsu2 VSS sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; bleeder
XMB6 nsu2 ib_a nsw VSS sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; bleeder
XMB7 pb pb VDD VDD sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; PMOS load unit, diode, IC 0.4
XMB8 pc pc pbc VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; PMOS cascode unit, diode on XMB7, so the loads keep V_SD = V_SG
XMB9 ncl pb VDD VDD sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; PMOS load unit, 23 nA into the nc stack
XMB10 nc pc ncl VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; PMOS cascode unit
* Five series fingers of 0.5u x 1u form one weak diode far below the cascode unit in
* strength. nc then sits far enough above the cascode's own V_GS to hold the folding nodes
* near 0.15 V at every corner, whatever the NMOS V_T.
XMN1 nc nc ns1 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak diode, segment 1
XMN2 ns1 nc ns2 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak diode, segment 2
XMN3 ns2 nc ns3 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak diode, segment 3
XMN4 ns3 nc ns4 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak diode, segment 4
XMN5 ns4 nc VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak diode, segment 5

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
* The sink is three fixed units (63 nA) plus five fingers on cmc, which copy about 29 nA at
* balance against the 32 nA needed.
XMS1 fp ib_a VSS VSS sg13_lv_nmos w=12u l=16u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u ; three sink units, sigma(dI) 0.8 % of 63 nA
XMS2 fn ib_a VSS VSS sg13_lv_nmos w=12u l=16u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u ; three sink units
XMC1 fp cmc VSS VSS sg13_lv_nmos w=4u l=8u ng=5 as=0.88p ad=0.88p ps=7u pd=7u ; CM control, five 0.8u x 8u fingers like the lpf_cmfb ctl diode
XMC2 fn cmc VSS VSS sg13_lv_nmos w=4u l=8u ng=5 as=0.88p ad=0.88p ps=7u pd=7u ; CM control
XMK1 outp gkp fp VSS sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; NMOS cascode unit
XMK2 outn gkn fn VSS sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; NMOS cascode unit

* CASCODE BOOST
* A PMOS-input amplifier on each side drives the NMOS cascode gate and holds the folding node at
* nbl, the drain voltage of the bias sink. Its gain of about 40 divides the share of pair gm lost
* into the folding node and the NMOS side's output conductance. With the cascode gates on nc the
* replica's C_cal difference decayed 2.2 % (tt) to 3.7 % (fast) in a 64 us window with no step.
XBT1 bsp pb VDD VDD sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; booster tail, one PMOS load unit, 23 nA
XBA1 gkp fp bsp bsp sg13_lv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; booster pair, 11.5 nA a device, IC 0.05, long for gm/gds
XBA2 bdp nbl bsp bsp sg13_lv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as XBA1
XBM1 bdp bdp bm1 VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror diode, upper of two series sink units
XBM2 bm1 bdp VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror diode, lower finger
XBM3 gkp bdp bm2 VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror output, two series fingers for gm/gds
XBM4 bm2 bdp VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror output, lower finger
XBT2 bsn pb VDD VDD sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; booster tail of the other side
XBA3 gkn fn bsn bsn sg13_lv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as XBA1
XBA4 bdn nbl bsn bsn sg13_lv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as XBA1
XBM5 bdn bdn bm3 VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XBM1
XBM6 bm3 bdn VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XBM2
XBM7 gkn bdn bm4 VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XBM3
XBM8 bm4 bdn VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XBM4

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
