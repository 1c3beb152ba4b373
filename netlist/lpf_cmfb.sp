* Expanded by netlist/make_stages.py from templates/lpf_cmfb.tpl; edit the template.
.subckt lpf_cmfb VDD VSS outp outn vrp vrn ctl ib pd

* BIAS
* NMOS current per um depends on W in weak inversion (a 2u finger carries half of an 8u one),
* so every NMOS ratio here is a count of equal fingers.
XMB1 ib ib nbs VSS sg13_lv_nmos w=8u l=1u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u ; self-cascode top, IC 0.003, holds nbs near 2.5 UT
XMB2 nbs ib VSS VSS sg13_lv_nmos w=3.2u l=8u ng=4 as=0.728p ad=0.728p ps=5.82u pd=5.82u ; self-cascode bottom, 4 fingers of 0.8u
XMB3 pt ib nms VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one finger of XMB1, 5.25 nA
XMB4 nms ib VSS VSS sg13_lv_nmos w=0.8u l=8u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; one finger of XMB2, same VDS so DIBL cancels
XMB5 pt pt vdc vdc sg13_lv_pmos w=10u l=8u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u ; tail diode, 0.5 nA/um, gm/gds 5000

* TAILS
XMT1 sp1 pt vdc vdc sg13_lv_pmos w=8u l=8u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u ; 4.2 nA, VSD sat near 0.1 V at slow
XMT2 sp2 pt vdc vdc sg13_lv_pmos w=8u l=8u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u ; 4.2 nA
XMT3 sp3 pt vdc vdc sg13_lv_pmos w=4u l=8u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u ; 2.1 nA, centre pair at half weight
XMT4 sn1 pt vdc vdc sg13_lv_pmos w=8u l=8u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u ; 4.2 nA
XMT5 sn2 pt vdc vdc sg13_lv_pmos w=8u l=8u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u ; 4.2 nA
XMT6 sn3 pt vdc vdc sg13_lv_pmos w=4u l=8u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u ; 2.1 nA

* SENSE, OUTP AGAINST VRP
* Three pairs offset by about +-n*UT*ln(15) keep the CM gain within 0.7 to 1.2 of its centre
* value over +-120 mV of outp - vrp. Wells go to each pair's source to save the body effect at 1.08 V.
XMA1 x outp sp1 sp1 sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; wide half, 15:1 with the narrow width gain, IC 0.003
XMA2 ctl vrp sp1 sp1 sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; narrow half
XMA3 x outp sp2 sp2 sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; narrow half
XMA4 ctl vrp sp2 sp2 sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; wide half
XMA5 x outp sp3 sp3 sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; centre pair, equal halves
XMA6 ctl vrp sp3 sp3 sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; centre pair

* SENSE, OUTN AGAINST VRN
XMA7 x outn sn1 sn1 sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as XMA1
XMA8 ctl vrn sn1 sn1 sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMA2
XMA9 x outn sn2 sn2 sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMA3
XMA10 ctl vrn sn2 sn2 sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as XMA4
XMA11 x outn sn3 sn3 sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMA5
XMA12 ctl vrn sn3 sn3 sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMA6

* OUTPUT
* ctl carries I_Y - 0.5*I_X, 5.25 nA at balance and up to 21 nA. Its diode is one 0.8u x 8u finger,
* the sink unit of the stages, so k such fingers on cmc copy k*5.25 nA at balance. Long narrow
* fingers keep the leakage at V_GS = 0 near 1 nA each at fast, where the NMOS V_T is 0.13 V.
XMO1 x x VSS VSS sg13_lv_nmos w=1.6u l=8u ng=2 as=0.424p ad=0.424p ps=3.46u pd=3.46u ; I_X diode, two fingers
XMO2 ctl x VSS VSS sg13_lv_nmos w=0.8u l=8u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; half copy of I_X, VDS within a few mV of XMO1
XMO3 ctl ctl VSS VSS sg13_lv_nmos w=0.8u l=8u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; ctl diode, one finger

* POWER-DOWN
* The header takes the tails and the tail diode, wells included, off VDD. Left on VDD, pt sank to where
* the diode carried the bias leg's leakage, and at fast the tails then pushed about 5 nA into the NMOS
* diodes. With the wells on VDD, their gates tunnelled 1 nA from the wells once pt had fallen.
XPH vdc pd VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drops 0.7 mV at tt when on, 0.06 nA off at fast

* WIRING
XCW1 pt VSS cparasitic c=3f
XCW2 x VSS cparasitic c=3f
XCW3 ctl VSS cparasitic c=5f
XCW4 sp1 VSS cparasitic c=1f
XCW5 sp2 VSS cparasitic c=1f
XCW6 sp3 VSS cparasitic c=1f
XCW7 sn1 VSS cparasitic c=1f
XCW8 sn2 VSS cparasitic c=1f
XCW9 sn3 VSS cparasitic c=1f
XCW10 vdc VSS cparasitic c=2f

.ends lpf_cmfb
