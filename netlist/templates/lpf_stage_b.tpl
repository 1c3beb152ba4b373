.subckt lpf_stage_b VDD VSS in_p in_n t_int outp outn cmc ib_b vcm pd

* BIAS
M XMB1 ib_b ib_b VSS VSS n 4 16 ; sink unit diode, 21 nA, IC 0.10; 64 um2 so that the sinks, the largest offset source, match to 0.5 mV
M XMB2 pc nc nbl VSS n 8 4 ; cascode unit, IC 0.01
M XMB3 nbl ib_b nsw VSS n 4 16 ; sink unit, same drain voltage as the output sinks
* The bleeder keeps the PMOS stack conducting while nc is still low, so the bias cannot rest at
* zero. It adds about 2 nA to every PMOS load, which the sinks below are sized for.
M XMB4 pc ib_b nsu1 VSS n 0.5 8 ; start-up bleeder, three series fingers
M XMB5 nsu1 ib_b nsu2 VSS n 0.5 8 ; bleeder
M XMB6 nsu2 ib_b nsw VSS n 0.5 8 ; bleeder
M XMB7 pb pb VDD VDD p 2 8 ; PMOS load unit, diode, IC 0.4
M XMB8 pc pc pbc VDD p 8 1 ; PMOS cascode unit, diode on XMB7, so the loads keep V_SD = V_SG
M XMB9 ncl pb VDD VDD p 2 8 ; PMOS load unit, 23 nA into the nc stack
M XMB10 nc pc ncl VDD p 8 1 ; PMOS cascode unit
* Five series fingers of 0.5u x 1u form one weak diode far below the cascode unit in
* strength. nc then sits far enough above the cascode's own V_GS to hold the folding nodes
* near 0.15 V at every corner, whatever the NMOS V_T.
M XMN1 nc nc ns1 VSS n 0.5 1 ; weak diode, segment 1
M XMN2 ns1 nc ns2 VSS n 0.5 1 ; weak diode, segment 2
M XMN3 ns2 nc ns3 VSS n 0.5 1 ; weak diode, segment 3
M XMN4 ns3 nc ns4 VSS n 0.5 1 ; weak diode, segment 4
M XMN5 ns4 nc VSS VSS n 0.5 1 ; weak diode, segment 5

* INPUT PAIR
M XMI1 fn in_p t_int t_int p 10 4 ; 21 nA, IC 0.04, gm/ID 31, 40 um2 for matching and 1/f
M XMI2 fp in_n t_int t_int p 10 4 ; as XMI1

* FOLDING
* The sink is one fixed unit plus four fingers on cmc, which copy about 23 nA at balance,
* the current that the load leaves.
M XMS1 fp ib_b VSS VSS n 4 16 ; sink unit, sigma(dI) 1.4 % of 21 nA
M XMS2 fn ib_b VSS VSS n 4 16 ; sink unit
M XMC1 fp cmc VSS VSS n 3.2 8 ng4 ; CM control, four 0.8u x 8u fingers like the lpf_cmfb ctl diode
M XMC2 fn cmc VSS VSS n 3.2 8 ng4 ; CM control
M XMK1 outp gkp fp VSS n 8 4 ; NMOS cascode unit, gm/gds 60
M XMK2 outn gkn fn VSS n 8 4 ; NMOS cascode unit, gm/gds 60

* CASCODE BOOST
* A PMOS-input amplifier on each side drives the NMOS cascode gate and holds the folding node at
* nbl, the drain voltage of the bias sink. Its gain of about 40 divides the share of pair gm lost
* into the folding node and the NMOS side's output conductance. With the cascode gates on nc the
* replica's C_cal difference decayed 2.2 % (tt) to 3.7 % (fast) in a 64 us window with no step.
M XBT1 bsp pb VDD VDD p 2 8 ; booster tail, one PMOS load unit, 23 nA
M XBA1 gkp fp bsp bsp p 8 8 ; booster pair, 11.5 nA a device, IC 0.05, long for gm/gds
M XBA2 bdp nbl bsp bsp p 8 8 ; as XBA1
M XBM1 bdp bdp bm1 VSS n 2 8 ; mirror diode, upper of two series sink units
M XBM2 bm1 bdp VSS VSS n 2 8 ; mirror diode, lower finger
M XBM3 gkp bdp bm2 VSS n 2 8 ; mirror output, two series fingers for gm/gds
M XBM4 bm2 bdp VSS VSS n 2 8 ; mirror output, lower finger
M XBT2 bsn pb VDD VDD p 2 8 ; booster tail of the other side
M XBA3 gkn fn bsn bsn p 8 8 ; as XBA1
M XBA4 bdn nbl bsn bsn p 8 8 ; as XBA1
M XBM5 bdn bdn bm3 VSS n 2 8 ; as XBM1
M XBM6 bm3 bdn VSS VSS n 2 8 ; as XBM2
M XBM7 gkn bdn bm4 VSS n 2 8 ; as XBM3
M XBM8 bm4 bdn VSS VSS n 2 8 ; as XBM4

* LOADS
M XML1 lp pb VDD VDD p 2 8 ; PMOS load unit, 23 nA
M XML2 ln pb VDD VDD p 2 8 ; PMOS load unit
M XMP1 outp pc lp VDD p 8 1 ; PMOS cascode unit, IC 0.01, gm/gds 1900
M XMP2 outn pc ln VDD p 8 1 ; PMOS cascode unit

* POWER-DOWN
* pd lifts pb, so every PMOS load, the booster tails and the nc stack stop, opens the pc leg, and holds the filter outputs at vcm.
M XPDP pdb pd VDD VDD p 0.5 1 ; own inverter; 0.3 um wide leaked 0.9 nA at fast, 0.5 um leaks 60 pA
M XPDN pdb pd VSS VSS n 0.3 0.13 ; short fingers have the high V_T
M XPUB pb pdb VDD VDD p 0.15 0.5 ; load gate to VDD, 70 pA against 23 nA when off; a 0.5u x 1u gate tunnelled 0.19 nA in pd
M XPBC pbc pd pb VDD p 0.5 1 ; opens the pc leg, which leaked 4 nA at fast through XMB8 into the NMOS leg and the PMOS gates on pc and nbl
M XNSW nsw pdb VSS VSS n 0.3 0.13 s2 ; opens the NMOS leg too, two short fingers for the stack effect
M XHP outp pd vcm VSS n 0.5 0.13 ; hold, 10 kOhm at slow, reverse-driven by vcm when off
M XHN outn pd vcm VSS n 0.5 0.13 ; hold

* WIRING
XCW1 fp VSS cparasitic c=3f
XCW2 fn VSS cparasitic c=3f
XCW3 lp VSS cparasitic c=2f
XCW4 ln VSS cparasitic c=2f
XCW5 pb VSS cparasitic c=5f
XCW6 ib_b VSS cparasitic c=5f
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

.ends lpf_stage_b
