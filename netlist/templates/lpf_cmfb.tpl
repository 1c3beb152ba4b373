.subckt lpf_cmfb VDD VSS outp outn vrp vrn ctl ib pd

* BIAS
* NMOS current per um depends on W in weak inversion (a 2u finger carries half of an 8u one),
* so every NMOS ratio here is a count of equal fingers.
M XMB1 ib ib nbs VSS n 8 1 ng4 ; self-cascode top, IC 0.003, holds nbs near 2.5 UT
M XMB2 nbs ib VSS VSS n 3.2 8 ng4 ; self-cascode bottom, 4 fingers of 0.8u
M XMB3 pt ib nms VSS n 2 1 ; one finger of XMB1, 5.25 nA
M XMB4 nms ib VSS VSS n 0.8 8 ; one finger of XMB2, same VDS so DIBL cancels
M XMB5 pt pt vdc vdc p 10 8 ng5 ; tail diode, 0.5 nA/um, gm/gds 5000

* TAILS
M XMT1 sp1 pt vdc vdc p 8 8 ng4 ; 4.2 nA, VSD sat near 0.1 V at slow
M XMT2 sp2 pt vdc vdc p 8 8 ng4 ; 4.2 nA
M XMT3 sp3 pt vdc vdc p 4 8 ng2 ; 2.1 nA, centre pair at half weight
M XMT4 sn1 pt vdc vdc p 8 8 ng4 ; 4.2 nA
M XMT5 sn2 pt vdc vdc p 8 8 ng4 ; 4.2 nA
M XMT6 sn3 pt vdc vdc p 4 8 ng2 ; 2.1 nA

* SENSE, OUTP AGAINST VRP
* Three pairs offset by about +-n*UT*ln(15) keep the CM gain within 0.7 to 1.2 of its centre
* value over +-120 mV of outp - vrp. Wells go to each pair's source to save the body effect at 1.08 V.
M XMA1 x outp sp1 sp1 p 10 2 ; wide half, 15:1 with the narrow width gain, IC 0.003
M XMA2 ctl vrp sp1 sp1 p 0.5 2 ; narrow half
M XMA3 x outp sp2 sp2 p 0.5 2 ; narrow half
M XMA4 ctl vrp sp2 sp2 p 10 2 ; wide half
M XMA5 x outp sp3 sp3 p 2 2 ; centre pair, equal halves
M XMA6 ctl vrp sp3 sp3 p 2 2 ; centre pair

* SENSE, OUTN AGAINST VRN
M XMA7 x outn sn1 sn1 p 10 2 ; as XMA1
M XMA8 ctl vrn sn1 sn1 p 0.5 2 ; as XMA2
M XMA9 x outn sn2 sn2 p 0.5 2 ; as XMA3
M XMA10 ctl vrn sn2 sn2 p 10 2 ; as XMA4
M XMA11 x outn sn3 sn3 p 2 2 ; as XMA5
M XMA12 ctl vrn sn3 sn3 p 2 2 ; as XMA6

* OUTPUT
* ctl carries I_Y - 0.5*I_X, 5.25 nA at balance and up to 21 nA. Its diode is one 0.8u x 8u finger,
* the sink unit of the stages, so k such fingers on cmc copy k*5.25 nA at balance. Long narrow
* fingers keep the leakage at V_GS = 0 near 1 nA each at fast, where the NMOS V_T is 0.13 V.
M XMO1 x x VSS VSS n 1.6 8 ng2 ; I_X diode, two fingers
M XMO2 ctl x VSS VSS n 0.8 8 ; half copy of I_X, VDS within a few mV of XMO1
M XMO3 ctl ctl VSS VSS n 0.8 8 ; ctl diode, one finger

* POWER-DOWN
* The header takes the tails and the tail diode, wells included, off VDD. Left on VDD, pt sank to where
* the diode carried the bias leg's leakage, and at fast the tails then pushed about 5 nA into the NMOS
* diodes. With the wells on VDD, their gates tunnelled 1 nA from the wells once pt had fallen.
M XPH vdc pd VDD VDD p 0.5 1 ; drops 0.7 mV at tt when on, 0.06 nA off at fast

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
