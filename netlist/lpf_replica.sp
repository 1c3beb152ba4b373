.subckt lpf_replica VDD VSS stepp stepn refp refn t_rep cal_rst chop hold capp capn cmc ib_rep en

* CONTROL DECODE
xinvch chb chop VDD VSS sg13g2_inv_1
xnordir dir chop hold VDD VSS sg13g2_nor2_1
xnorswp swp chb hold VDD VSS sg13g2_nor2_1

* INPUT CHOPPER
* NMOS alone passes the 0.35 V step levels with more than 0.5 V of gate drive.
XSI1 gp chb stepp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum switch, no DC current
XSI2 gp chop stepn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSI3 gn chb stepn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSI4 gn chop stepp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BIAS
XMB1 ib_rep ib_rep VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sink unit diode as in lpf_stage_b
XMB2 pc nc nbl VSS sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; cascode unit
XMB3 nbl ib_rep VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sink unit
XMB4 pc ib_rep nsu1 VSS sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; start-up bleeder
XMB5 nsu1 ib_rep nsu2 VSS sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; bleeder
XMB6 nsu2 ib_rep VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; bleeder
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
XMI1p fn gp t_rep t_rep sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; unit pair of lpf_stage_b, 21 nA a side
XMI1n fp gn t_rep t_rep sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI2p fn gp t_rep t_rep sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI2n fp gn t_rep t_rep sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI3p fn gp t_rep t_rep sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI3n fp gn t_rep t_rep sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI4p fn gp t_rep t_rep sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI4n fp gn t_rep t_rep sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI5p fn gp t_rep t_rep sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI5n fp gn t_rep t_rep sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI6p fn gp t_rep t_rep sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI6n fp gn t_rep t_rep sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* FOLDING
* Stage B's fold repeated six times, so the fold loses the same share of gm. Three of the
* six times four CM fingers became fixed sink units, because 24 fingers put about 3 pF on cmc
* and left the loop 59 deg of phase margin.
XMS1 fp ib_rep VSS VSS sg13_lv_nmos w=18u l=8u ng=9 as=3.24p ad=3.24p ps=24.8u pd=24.8u ; nine sink units
XMS2 fn ib_rep VSS VSS sg13_lv_nmos w=18u l=8u ng=9 as=3.24p ad=3.24p ps=24.8u pd=24.8u ; nine sink units
XMC1 fp cmc VSS VSS sg13_lv_nmos w=9.6u l=8u ng=12 as=2.18p ad=2.18p ps=18.9u pd=18.9u ; CM control, 12 fingers of 0.8u x 8u
XMC2 fn cmc VSS VSS sg13_lv_nmos w=9.6u l=8u ng=12 as=2.18p ad=2.18p ps=18.9u pd=18.9u ; CM control
XMK1 op nc fp VSS sg13_lv_nmos w=48u l=4u ng=6 as=8.16p ad=8.16p ps=50.0u pd=50.0u ; six NMOS cascode units
XMK2 on nc fn VSS sg13_lv_nmos w=48u l=4u ng=6 as=8.16p ad=8.16p ps=50.0u pd=50.0u ; six NMOS cascode units

* LOADS
XML1 lp pb VDD VDD sg13_lv_pmos w=12u l=8u ng=6 as=2.16p ad=2.16p ps=16.8u pd=16.8u ; six PMOS load units
XML2 ln pb VDD VDD sg13_lv_pmos w=12u l=8u ng=6 as=2.16p ad=2.16p ps=16.8u pd=16.8u ; six PMOS load units
XMP1 op pc lp VDD sg13_lv_pmos w=48u l=1u ng=6 as=8.16p ad=8.16p ps=50.0u pd=50.0u ; six PMOS cascode units
XMP2 on pc ln VDD sg13_lv_pmos w=48u l=1u ng=6 as=8.16p ad=8.16p ps=50.0u pd=50.0u ; six PMOS cascode units

* OUTPUT CHOPPER AND HOLD
* op rises with gp, so it goes to capn while the step is direct and to capp once chopped.
XSO1 capn dir op VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; direct
XSO2 capp dir on VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSO3 capp swp op VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; chopped
XSO4 capn swp on VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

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

.ends lpf_replica
