* Expanded by netlist/make_stages.py from templates/lpf_cmfb.tpl; edit the template.
.subckt lpf_cmfb VDD VSS outp outn vrp vrn ctl ib pd

* BIAS
* NMOS current per um depends on W in weak inversion (a 2u finger carries half of an 8u one),
* so every NMOS ratio here is a count of equal fingers or strings.
XMB1 mb1_t ib nbs VSS sg13_lv_nmos w=8u l=1u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u ; self-cascode top, IC 0.003, holds nbs near 2.5 UT
XMB2a mb2_1 ib VSS VSS sg13_lv_nmos w=2u l=1u ng=4 as=0.455p ad=0.455p ps=4.32u pd=4.32u ; self-cascode bottom, four ctl strings
XMB2b mb2_2 ib mb2_1 VSS sg13_lv_nmos w=2u l=1u ng=4 as=0.455p ad=0.455p ps=4.32u pd=4.32u ; series finger
XMB2c mb2_3 ib mb2_2 VSS sg13_lv_nmos w=2u l=1u ng=4 as=0.455p ad=0.455p ps=4.32u pd=4.32u ; series finger
XMB2d mb2_4 ib mb2_3 VSS sg13_lv_nmos w=2u l=1u ng=4 as=0.455p ad=0.455p ps=4.32u pd=4.32u ; series finger
XMB2e mb2_5 ib mb2_4 VSS sg13_lv_nmos w=2u l=1u ng=4 as=0.455p ad=0.455p ps=4.32u pd=4.32u ; series finger
XMB2f mb2_6 ib mb2_5 VSS sg13_lv_nmos w=2u l=1u ng=4 as=0.455p ad=0.455p ps=4.32u pd=4.32u ; series finger
XMB2g mb2_7 ib mb2_6 VSS sg13_lv_nmos w=2u l=1u ng=4 as=0.455p ad=0.455p ps=4.32u pd=4.32u ; series finger
XMB2h mb2_8 ib mb2_7 VSS sg13_lv_nmos w=2u l=1u ng=4 as=0.455p ad=0.455p ps=4.32u pd=4.32u ; series finger
XMB2i mb2_9 ib mb2_8 VSS sg13_lv_nmos w=2u l=1u ng=4 as=0.455p ad=0.455p ps=4.32u pd=4.32u ; series finger
XMB2j mb2_10 ib mb2_9 VSS sg13_lv_nmos w=2u l=1u ng=4 as=0.455p ad=0.455p ps=4.32u pd=4.32u ; series finger
XMB2k mb2_11 ib mb2_10 VSS sg13_lv_nmos w=2u l=1u ng=4 as=0.455p ad=0.455p ps=4.32u pd=4.32u ; series finger
XMB2l mb2_12 ib mb2_11 VSS sg13_lv_nmos w=2u l=1u ng=4 as=0.455p ad=0.455p ps=4.32u pd=4.32u ; series finger
XMB2m mb2_13 ib mb2_12 VSS sg13_lv_nmos w=2u l=1u ng=4 as=0.455p ad=0.455p ps=4.32u pd=4.32u ; series finger
XMB2n mb2_14 ib mb2_13 VSS sg13_lv_nmos w=2u l=1u ng=4 as=0.455p ad=0.455p ps=4.32u pd=4.32u ; series finger
XMB2o mb2_15 ib mb2_14 VSS sg13_lv_nmos w=2u l=1u ng=4 as=0.455p ad=0.455p ps=4.32u pd=4.32u ; series finger
XMB2p mb2_16 ib mb2_15 VSS sg13_lv_nmos w=2u l=1u ng=4 as=0.455p ad=0.455p ps=4.32u pd=4.32u ; series finger
XMB2q mb2_17 ib mb2_16 VSS sg13_lv_nmos w=2u l=1u ng=4 as=0.455p ad=0.455p ps=4.32u pd=4.32u ; series finger
XMB2r nbs ib mb2_17 VSS sg13_lv_nmos w=2u l=1u ng=4 as=0.455p ad=0.455p ps=4.32u pd=4.32u ; series finger
XMB3 pt ib nms VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one finger of XMB1, 5.25 nA
XMB4a mb4_1 ib VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one string of XMB2, same VDS so DIBL cancels
XMB4b mb4_2 ib mb4_1 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMB4c mb4_3 ib mb4_2 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMB4d mb4_4 ib mb4_3 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMB4e mb4_5 ib mb4_4 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMB4f mb4_6 ib mb4_5 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMB4g mb4_7 ib mb4_6 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMB4h mb4_8 ib mb4_7 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMB4i mb4_9 ib mb4_8 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMB4j mb4_10 ib mb4_9 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMB4k mb4_11 ib mb4_10 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMB4l mb4_12 ib mb4_11 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMB4m mb4_13 ib mb4_12 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMB4n mb4_14 ib mb4_13 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMB4o mb4_15 ib mb4_14 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMB4p mb4_16 ib mb4_15 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMB4q mb4_17 ib mb4_16 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMB4r nms ib mb4_17 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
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
* ctl carries I_Y - 0.5*I_X, 5.25 nA at balance and up to 21 nA. Its diode is one string of 18
* fingers of 0.5u x 1u (W/L 1/36), so k such strings on cmc copy k*5.25 nA at balance. Short
* fingers have a high V_T, so a string leaks about 80 pA at V_GS = 0 at fast against about 1 nA for
* a 0.8u x 8u finger, and still carries more than 5x that at a tenth of its current (0.5 nA).
* Longer strings would load cmc, whose gate area sets the replica loop's phase margin.
XMO1a mo1_1 x VSS VSS sg13_lv_nmos w=1u l=1u ng=2 as=0.265p ad=0.265p ps=2.56u pd=2.56u ; I_X diode, two strings
XMO1b mo1_2 x mo1_1 VSS sg13_lv_nmos w=1u l=1u ng=2 as=0.265p ad=0.265p ps=2.56u pd=2.56u ; series finger
XMO1c mo1_3 x mo1_2 VSS sg13_lv_nmos w=1u l=1u ng=2 as=0.265p ad=0.265p ps=2.56u pd=2.56u ; series finger
XMO1d mo1_4 x mo1_3 VSS sg13_lv_nmos w=1u l=1u ng=2 as=0.265p ad=0.265p ps=2.56u pd=2.56u ; series finger
XMO1e mo1_5 x mo1_4 VSS sg13_lv_nmos w=1u l=1u ng=2 as=0.265p ad=0.265p ps=2.56u pd=2.56u ; series finger
XMO1f mo1_6 x mo1_5 VSS sg13_lv_nmos w=1u l=1u ng=2 as=0.265p ad=0.265p ps=2.56u pd=2.56u ; series finger
XMO1g mo1_7 x mo1_6 VSS sg13_lv_nmos w=1u l=1u ng=2 as=0.265p ad=0.265p ps=2.56u pd=2.56u ; series finger
XMO1h mo1_8 x mo1_7 VSS sg13_lv_nmos w=1u l=1u ng=2 as=0.265p ad=0.265p ps=2.56u pd=2.56u ; series finger
XMO1i mo1_9 x mo1_8 VSS sg13_lv_nmos w=1u l=1u ng=2 as=0.265p ad=0.265p ps=2.56u pd=2.56u ; series finger
XMO1j mo1_10 x mo1_9 VSS sg13_lv_nmos w=1u l=1u ng=2 as=0.265p ad=0.265p ps=2.56u pd=2.56u ; series finger
XMO1k mo1_11 x mo1_10 VSS sg13_lv_nmos w=1u l=1u ng=2 as=0.265p ad=0.265p ps=2.56u pd=2.56u ; series finger
XMO1l mo1_12 x mo1_11 VSS sg13_lv_nmos w=1u l=1u ng=2 as=0.265p ad=0.265p ps=2.56u pd=2.56u ; series finger
XMO1m mo1_13 x mo1_12 VSS sg13_lv_nmos w=1u l=1u ng=2 as=0.265p ad=0.265p ps=2.56u pd=2.56u ; series finger
XMO1n mo1_14 x mo1_13 VSS sg13_lv_nmos w=1u l=1u ng=2 as=0.265p ad=0.265p ps=2.56u pd=2.56u ; series finger
XMO1o mo1_15 x mo1_14 VSS sg13_lv_nmos w=1u l=1u ng=2 as=0.265p ad=0.265p ps=2.56u pd=2.56u ; series finger
XMO1p mo1_16 x mo1_15 VSS sg13_lv_nmos w=1u l=1u ng=2 as=0.265p ad=0.265p ps=2.56u pd=2.56u ; series finger
XMO1q mo1_17 x mo1_16 VSS sg13_lv_nmos w=1u l=1u ng=2 as=0.265p ad=0.265p ps=2.56u pd=2.56u ; series finger
XMO1r mo1_t x mo1_17 VSS sg13_lv_nmos w=1u l=1u ng=2 as=0.265p ad=0.265p ps=2.56u pd=2.56u ; series finger
XMO2a mo2_1 x VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half copy of I_X, VDS within a few mV of XMO1
XMO2b mo2_2 x mo2_1 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO2c mo2_3 x mo2_2 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO2d mo2_4 x mo2_3 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO2e mo2_5 x mo2_4 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO2f mo2_6 x mo2_5 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO2g mo2_7 x mo2_6 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO2h mo2_8 x mo2_7 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO2i mo2_9 x mo2_8 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO2j mo2_10 x mo2_9 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO2k mo2_11 x mo2_10 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO2l mo2_12 x mo2_11 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO2m mo2_13 x mo2_12 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO2n mo2_14 x mo2_13 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO2o mo2_15 x mo2_14 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO2p mo2_16 x mo2_15 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO2q mo2_17 x mo2_16 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO2r mo2_t x mo2_17 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO3a mo3_1 ctl VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; ctl diode, one string, IC 0.2
XMO3b mo3_2 ctl mo3_1 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO3c mo3_3 ctl mo3_2 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO3d mo3_4 ctl mo3_3 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO3e mo3_5 ctl mo3_4 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO3f mo3_6 ctl mo3_5 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO3g mo3_7 ctl mo3_6 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO3h mo3_8 ctl mo3_7 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO3i mo3_9 ctl mo3_8 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO3j mo3_10 ctl mo3_9 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO3k mo3_11 ctl mo3_10 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO3l mo3_12 ctl mo3_11 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO3m mo3_13 ctl mo3_12 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO3n mo3_14 ctl mo3_13 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO3o mo3_15 ctl mo3_14 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO3p mo3_16 ctl mo3_15 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO3q mo3_17 ctl mo3_16 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger
XMO3r mo3_t ctl mo3_17 VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series finger

* POWER-DOWN
* The header takes the tails and the tail diode, wells included, off VDD. Left on VDD, pt sank to where
* the diode carried the bias leg's leakage, and at fast the tails then pushed about 5 nA into the NMOS
* diodes. With the wells on VDD, their gates tunnelled 1 nA from the wells once pt had fallen.
XPH vdc pd VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drops 0.7 mV at tt when on, 0.06 nA off at fast
* pd also ties ib and x to ctl and opens the tops of the diode strings, so the strings are on and their
* inner nodes defined while the tails are off. The replica ties ctl of its own lpf_cmfb to refn then.
* The switches take their gate from vdc, which a pull-down holds low in pd. An own inverter of pd and
* 0.3 um wide ties cost 0.21 nA an lpf_cmfb in pd at fast, most of it gate current of NMOS held on.
XPDV vdc pd VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; takes the header's 0.06 nA in pd
XTB1 ib vdc mb1_t VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; self-cascode diode top, 0.2 mV at 21 nA when on
XTO1 x vdc mo1_t VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; I_X diode top
XTO2 ctl vdc mo2_t VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half copy top, the same drop as XTO1
XTO3 ctl vdc mo3_t VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; ctl diode top
XRB ib pd ctl VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; tie, smallest gate for little gate current in pd
XRX x pd ctl VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; tie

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
XCW11 mb1_t VSS cparasitic c=1f
XCW12 mo1_t VSS cparasitic c=1f
XCW13 mo2_t VSS cparasitic c=1f
XCW14 mo3_t VSS cparasitic c=1f

.ends lpf_cmfb
