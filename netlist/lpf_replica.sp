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
XMB1 ib_rep ib_rep VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sink unit diode as in lpf_stage_b
XMB2 pc nc nbl VSS sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; cascode unit
XMB3 nbl ib_rep nsw VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sink unit
XMB4 pc ib_rep nsu1 VSS sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; start-up bleeder
XMB5 nsu1 ib_rep nsu2 VSS sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; bleeder
XMB6 nsu2 ib_rep nsw VSS sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; bleeder
XMB7 pb pb VDD VDD sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; PMOS load unit diode
XMB8 pc pc pbc VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; PMOS cascode unit diode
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
* Stage B's fold repeated six times, so the fold loses the same share of gm. Three of the
* six times four CM fingers became fixed sink units, because 24 fingers put about 3 pF on cmc
* and left the loop 59 deg of phase margin.
XMS1 sa ib_rep VSS VSS sg13_lv_nmos w=18u l=8u ng=9 as=3.24p ad=3.24p ps=24.8u pd=24.8u ; nine sink units
XMS2 sb ib_rep VSS VSS sg13_lv_nmos w=18u l=8u ng=9 as=3.24p ad=3.24p ps=24.8u pd=24.8u ; nine sink units
XMC1 sa cmc VSS VSS sg13_lv_nmos w=9.6u l=8u ng=12 as=2.18p ad=2.18p ps=18.9u pd=18.9u ; CM control, 12 fingers of 0.8u x 8u
XMC2 sb cmc VSS VSS sg13_lv_nmos w=9.6u l=8u ng=12 as=2.18p ad=2.18p ps=18.9u pd=18.9u ; CM control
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

.ends lpf_replica
