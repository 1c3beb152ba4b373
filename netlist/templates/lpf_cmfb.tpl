.subckt lpf_cmfb VDD VSS outp outn vrp vrn ctl ib pd

* BIAS
* NMOS current per um depends on W in weak inversion (a 2u finger carries half of an 8u one),
* so every NMOS ratio here is a count of equal fingers or strings.
M XMB1 mb1_t ib nbs VSS n 8 1 ng4 ; self-cascode top, IC 0.003, holds nbs near 2.5 UT
M XMB2 nbs ib VSS VSS n 2 1 ng4 s18 ; self-cascode bottom, four ctl strings
M XMB3 pt ib nms VSS n 2 1 ; one finger of XMB1, 5.25 nA
M XMB4 nms ib VSS VSS n 0.5 1 s18 ; one string of XMB2, same VDS so DIBL cancels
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
* ctl carries I_Y - 0.5*I_X, 5.25 nA at balance and up to 21 nA. Its diode is one string of 18
* fingers of 0.5u x 1u (W/L 1/36), so k such strings on cmc copy k*5.25 nA at balance. Short
* fingers have a high V_T, so a string leaks about 80 pA at V_GS = 0 at fast against about 1 nA for
* a 0.8u x 8u finger, and still carries more than 5x that at a tenth of its current (0.5 nA).
* Longer strings would load cmc, whose gate area sets the replica loop's phase margin.
M XMO1 mo1_t x VSS VSS n 1 1 ng2 s18 ; I_X diode, two strings
M XMO2 mo2_t x VSS VSS n 0.5 1 s18 ; half copy of I_X, VDS within a few mV of XMO1
M XMO3 mo3_t ctl VSS VSS n 0.5 1 s18 ; ctl diode, one string, IC 0.2

* POWER-DOWN
* The header takes the tails and the tail diode, wells included, off VDD. Left on VDD, pt sank to where
* the diode carried the bias leg's leakage, and at fast the tails then pushed about 5 nA into the NMOS
* diodes. With the wells on VDD, their gates tunnelled 1 nA from the wells once pt had fallen.
M XPH vdc pd VDD VDD p 0.5 1 ; drops 0.7 mV at tt when on, 0.06 nA off at fast
* pd also ties ib and x to ctl and opens the tops of the diode strings, so the strings are on and their
* inner nodes defined while the tails are off. The replica ties ctl of its own lpf_cmfb to refn then.
* The switches take their gate from vdc, which a pull-down holds low in pd. An own inverter of pd and
* 0.3 um wide ties cost 0.21 nA an lpf_cmfb in pd at fast, most of it gate current of NMOS held on.
M XPDV vdc pd VSS VSS n 0.15 0.13 ; takes the header's 0.06 nA in pd
M XTB1 ib vdc mb1_t VSS n 0.5 0.13 ; self-cascode diode top, 0.2 mV at 21 nA when on
M XTO1 x vdc mo1_t VSS n 0.5 0.13 ; I_X diode top
M XTO2 ctl vdc mo2_t VSS n 0.5 0.13 ; half copy top, the same drop as XTO1
M XTO3 ctl vdc mo3_t VSS n 0.5 0.13 ; ctl diode top
M XRB ib pd ctl VSS n 0.15 0.13 ; tie, smallest gate for little gate current in pd
M XRX x pd ctl VSS n 0.15 0.13 ; tie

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
