.subckt lpf_comp VDD VSS inp inn sample clk q

* CONTROL
* The sample switches open while clk is high, so the comparator decides on the charge held
* on its gates. Kept closed, their on-resistance mismatch turned the 0.2 V tail kick into
* several mV of offset. The tail waits for swb, so the switches are open before it conducts.
XIS sampleb sample VDD VSS sg13g2_inv_1
XSW sw sampleb clk VDD VSS sg13g2_nor2_1
XISW swb sw VDD VSS sg13g2_inv_1
XIC clkb clk swb VDD VSS sg13g2_nand2_1

* The preamplifier resets release before its tail conducts. Released together, the
* resets' threshold mismatch set the starting point of dp and dn, 0.4 mV sigma.
XIR rst clk VDD VSS sg13g2_inv_1

* SAMPLE SWITCHES
XMSP1 gp sw inp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, settles the input gates well within 1 us
XMSP2 gp swb inp VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, pairs the NMOS injection
XMSN1 gn sw inn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMSP1
XMSN2 gn swb inn VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XMSP2

* The gates float while sample = 0, so they are shorted together to clear the last
* trial's difference before they are reconnected to C_cal.
XMEQ1 gp sampleb gn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
XMEQ2 gp sample gn VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum

* PREAMPLIFIER
* A dynamic preamplifier ahead of the latch, as in a double-tail comparator. In a plain
* StrongARM the NMOS latch pair's offset reached the input almost unattenuated.
XMT1 tail clkb VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 4 uA, so dp and dn ramp over tens of ns and the latch fires mid-ramp
XM1 dp gp tail VDD sg13_lv_pmos w=40u l=2.5u ng=4 as=8.2p ad=6.8p ps=52u pd=42u ; WL=100 um2: sigma(VT) 0.22 mV, gm/ID near 20
XM2 dn gn tail VDD sg13_lv_pmos w=40u l=2.5u ng=4 as=8.2p ad=6.8p ps=52u pd=42u ; as XM1
XMR1 dp rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
XMR2 dn rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum

* LATCH
* op and on are held high until dp and dn rise, the side released first falls.
XMT2 tail2 clk VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, so op and on stay up until the preamplifier has gained
XM7 op dp VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; holds op high until dp nears VDD - VT, WL=16 um2 as a quarter of its offset reaches the input
XM8 on dn VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; as XM7
XM3 op on VDD VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; WL=8 um2
XM4 on op VDD VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XM3
XM5 op on tail2 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; weak against XM7, WL=32 um2, 0.3 of its offset reaches the input
XM6 on op tail2 VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XM5

* OUTPUT LATCH
* The inverters give both latch outputs the same load whatever the SR latch holds,
* which removes a memory offset of about 0.3 mV seen with the SR latch on them directly.
* Outside the compare phase sampleb holds the latch at q = 0. Left free, it came out of the
* supply ramp at its balance point at one crossing and drew 44 uA with its output buffer.
XIP opb op VDD VSS sg13g2_inv_1
XIN onb on VDD VSS sg13g2_inv_1
XLS qb onb q VDD VSS sg13g2_nor2_1
XLR q opb qb sampleb VDD VSS sg13g2_nor3_1

* WIRING
XCW1 gp VSS cparasitic c=3f
XCW2 gn VSS cparasitic c=3f
XCW3 tail VSS cparasitic c=2f
XCW4 dp VSS cparasitic c=2f
XCW5 dn VSS cparasitic c=2f
XCW10 tail2 VSS cparasitic c=2f
XCW6 op VSS cparasitic c=2f
XCW7 on VSS cparasitic c=2f
XCW8 opb VSS cparasitic c=1f
XCW9 onb VSS cparasitic c=1f

.ends lpf_comp
