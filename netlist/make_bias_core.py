"""Writes netlist/lpf_bias_core.sp from the chosen sizes."""
import sys
from pathlib import Path

from mosline import mos, stack

P = dict(lu=88.7, n0=36, mw_w=2.0, nf=4, q_n=4, mst_w=0.3, mst_l=4, sw_w=0.5, cs=12, pu_w=0.5, pu_l=2)

L = []
a = L.append
ext = L.extend
a(".subckt lpf_bias_core VDD VSS trim0 trim1 trim2 trim3 trim4 iref pd")
a("")
a("* PMOS MIRROR")
for name, drain, tag in (("XMP1", "y1", "y1"), ("XMP2", "y2", "y2"), ("XMP3", "y3", "y3")):
    ext(stack(name, drain, "p", "VDD", "VDD", "pmos", 3, 8, 3, "W/L 3/24, IC 0.7, V_SG 0.31 V at fast leaves room for the cascode", tag))
a(mos("XMPC1", "x1", "q", "y1", "VDD", "pmos", 4, 1, "cascode, IC 0.02"))
a(mos("XMPC2", "p", "q", "y2", "VDD", "pmos", 4, 1, "diode through its cascode"))
a(mos("XMPC3", "iref", "q", "y3", "VDD", "pmos", 4, 1, "output cascode"))
a("")
a("* CASCODE BIAS")
ext(stack("XMPQ", "q", "q", "VDD", "VDD", "pmos", 0.5, 8, int(P["q_n"]), "W/L 0.5/32, IC 1.4, leaves about 4 UT across the mirror", "q"))
ext(stack("XMNQ", "qn", "g", "VSS", "VSS", "nmos", 1, 8, 4, "W/L 1/32, a quarter of M1, 5 nA", "nq"))
a("")
a("* VITTOZ PAIR")
a("* M1 and M2 sit in their own p-wells on nBuLay, each well tied to its own source.")
ext(stack("XM1", "d1", "g", "VSS", "VSS", "nmos", 4, 8, 4, "unit W/L 4/32, IC 0.18, 128 um2 for the pair offset", "m1"))
for k in range(1, 5):
    ext(stack(f"XM2{k}", "d2", "g", "s2", "s2", "nmos", 4, 8, 4, "one of four units", f"m2{k}"))
a("")
a("* NMOS CASCODES AND LEVEL SHIFT")
a("* M1's gate is driven from x1 through the follower XMF, so V_DS1 = V_GS1 + V_GS(XMF) - V_GS(XMN3),")
a("* about 8 UT at fast. A diode through a plain cascode cannot exceed V_GS1, which is near 0.1 V there.")
a(mos("XMN3", "x1", "x1", "d1", "d1", "nmos", 1, 2, "isolated, IC 0.05, narrow so that it stays saturated as a diode"))
for k in range(1, 5):
    a(mos(f"XMN4{k}", "pn", "x1", "d2", "d2", "nmos", 1, 2, "isolated, four of MN3 so that V_DS2 = V_DS1"))
ext(stack("XMF", "VDD", "x1", "g", "VSS", "nmos", 0.5, 0.13, int(P["nf"]), "follower, 0.13 um fingers for their high V_T, 0.22 V shift at fast", "f"))
ext(stack("XMS", "g", "g", "VSS", "VSS", "nmos", 1, 8, 4, "follower load, a quarter of M1", "s"))
a("")
a("* START-UP")
a("* While q is high the sense node w is held low by leakage and XMST1/XMST2 pull current into x1.")
a("* Once the cascode bias leg conducts, XMSD lifts w to VDD and both injectors see V_SG < 0.")
ext(stack("XMSD", "w", "q", "VDD", "VDD", "pmos", 0.5, 8, int(P["q_n"]), "sense, copy of XMPQ", "sd"))
ext(stack("XMW", "w", "VSS", "VSS", "VSS", "nmos", P["mw_w"], 8, 4, "leakage pull-down, twice the off current of XMNQ", "w"))
a("* The sense node needs its own capacitor, otherwise the supply ramp couples it high through")
a("* XMSD and the start-up never fires at slow, where the leakage pull-down is only pA.")
a(f"XCS w VSS cap_cmim w={P['cs']:g}u l={P['cs']:g}u")
a(mos("XMST1", "xs1", "w", "p", "VDD", "pmos", P["mst_w"], P["mst_l"], "weak, pulls the mirror gate down"))
a(mos("XMST2", "xs2", "w", "y1", "VDD", "pmos", P["mst_w"], P["mst_l"], "bypasses the cascode while q is high"))
a("")
a("* POWER-DOWN")
a("* pd pulls the mirror and cascode gates to VDD, so every PMOS cascode is reverse-driven by the")
a("* mirror above it, and opens the NMOS legs that hang from p and q. The injectors see w = 0 in pd,")
a("* so their drain is opened too, and the leg fires again as pd falls.")
a(mos("XMIP", "pdb", "pd", "VDD", "VDD", "pmos", 0.5, 1, "own inverter; 0.3 um wide leaked 0.9 nA at fast, 0.5 um leaks 60 pA"))
a(mos("XMIN", "pdb", "pd", "VSS", "VSS", "nmos", 0.3, 0.13, "short fingers have the high V_T"))
a(mos("XMUP", "p", "pdb", "VDD", "VDD", "pmos", P["pu_w"], P["pu_l"], "mirror gate to VDD, 30 pA (0.14 %) off at fast, its gate area kept small for the tunnelling in pd"))
a(mos("XMUQ", "q", "pdb", "VDD", "VDD", "pmos", 0.5, 1, "cascode gate to VDD"))
ext(stack("XMSP", "p", "pdb", "pn", "VSS", "nmos", P["sw_w"], 0.13, 2, "opens M2's leg, two fingers for the stack effect", "sp"))
ext(stack("XMSQ", "q", "pdb", "qn", "VSS", "nmos", P["sw_w"], 0.13, 2, "opens the cascode bias leg", "sq"))
a("* One switch an injector, because with a shared drain the two injectors would carry p onto y1 in pd.")
a(mos("XMSI1", "x1", "pd", "xs1", "VDD", "pmos", 0.5, 2, "injector switch, not narrower because 0.3 um leaks 15 times more"))
a(mos("XMSI2", "x1", "pd", "xs2", "VDD", "pmos", 0.5, 2, "as XMSI1"))
a(mos("XMDW", "w", "pd", "VSS", "VSS", "nmos", P["sw_w"], 0.13, "discharges w, 0.2 pF, within 1 us"))
a(mos("XMHT", "vdt", "pd", "VDD", "VDD", "pmos", 0.5, 1, "trim inverters' supply, which leak 1 to 3 nA each at fast"))
a("")
a("* TRIM RESISTOR")
a("* The segments sit at the bottom, largest first, so the gate leakage of a closed switch")
a("* (0.1 nA at fast) flows through few units. At the top it bent the steps by 0.4 LSB.")
segments = [(4, 16), (3, 8), (2, 4), (1, 2), (0, 1)]
node = "s2"
count = 0
for u in range(int(P["n0"])):
    nxt = f"r0u_{u+1}" if u < int(P["n0"]) - 1 else "t"
    count += 1
    a(f"XR{count} {node} {nxt} VSS rppd w=0.5u l={P['lu']:g}u b=0" + (" ; unit of R_lsb, R0 is 36 units" if u == 0 else " ; R0 unit"))
    node = nxt
for bit, units in segments:
    top = node
    for u in range(units):
        nxt = f"r{bit}_{u+1}" if u < units - 1 else (f"t{bit}" if bit > 0 else "VSS")
        count += 1
        a(f"XR{count} {node} {nxt} VSS rppd w=0.5u l={P['lu']:g}u b=0" + (f" ; segment of {units}" if u == 0 else " ; segment unit"))
        node = nxt
    a(mos(f"XMT{bit}", top, f"tb{bit}", node, "VSS", "nmos", P["sw_w"], 0.13, "R_on 1.8 kOhm at slow, 40 pA off at fast"))
    a(f"XI{bit} tb{bit} trim{bit} vdt VSS sg13g2_inv_1")
a("")
a(".ends lpf_bias_core")
folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
(folder / "lpf_bias_core.sp").write_text("* Typed out by netlist/make_bias_core.py from its sizes; edit the script and run it again.\n" + "\n".join(L) + "\n")
