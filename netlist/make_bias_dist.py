"""Writes netlist/lpf_bias_dist.sp from the chosen sizes."""
import sys
from pathlib import Path

from mosline import mos, stack

P = dict(l=1.6, ib_l=7.5, bc_w=0.5, bc_l=8, bc_n=2)
unit_l = P["l"]

L = []
a = L.append
ext = L.extend
a(".subckt lpf_bias_dist VDD VSS iref cal_en pd t_in t_fb t_q t_int t_rep ib_a ib_b ib_rep ib_cma ib_cmb ib_cmr")
a("")
a("* INPUT DIODE")
a("* iref enters an NMOS diode closed through its cascode and a follower, so the mirror")
a("* devices keep about 8 UT of V_DS at fast, and every copy sees the diode's own V_DS.")
a(mos("XNC0", "iref", "iref", "nd0", "nd0", "nmos", 1, 2, "isolated cascode, IC 0.05, saturated as a diode"))
ext(stack("XND0", "nd0", "ng", "VSS", "VSS", "nmos", 4, 8, 4, "W/L 4/32, IC 0.18", "nd0"))
ext(stack("XNF", "VDD", "iref", "ng", "VSS", "nmos", 0.5, 0.13, 4, "follower, 0.13 um fingers for their high V_T", "nf"))
ext(stack("XNS", "ng", "ng", "VSS", "VSS", "nmos", 1, 8, 4, "follower load, quarter of the diode", "ns"))
a("")
a("* NMOS COPIES")
for k in range(1, 10):
    drain = "pan" if k < 9 else "pcn"
    ext(stack(f"XND{k}", f"nd{k}", "ng", "VSS", "VSS", "nmos", 4, 8, 4, "copy of the diode" if k < 5 else "copy for the cascode bias leg", f"nd{k}"))
    a(mos(f"XNC{k}", drain, "iref", f"nd{k}", f"nd{k}", "nmos", 1, 2, "copy of the cascode"))
a("")
a("* ARRAY DIODE AND CASCODE BIAS")
a("* Eight copies feed the array diode, 8 I_ref, because at 4 I_ref the gate line and the core in")
a("* series left the replica tail 7 % short 12 us after an 8 LSB code step.")
a(f"* A unit tail is a string of 17 fingers W=3u L={unit_l:g}u, W/L 3/{17 * unit_l:g}, IC 1.7 at 42 nA, 82 um2.")
def string(name, drain, count):
    return stack(name, drain, "pa", "VDD", "VDD", "pmos", 3, unit_l, count, f"string of {count} unit fingers", name[1:].lower())
for k in (1, 2, 3, 4):
    ext(string(f"XPD{k}", "yd", 17))
a(mos("XPDC1", "pa", "pc", "yd", "VDD", "pmos", 3, 1, "diode through its cascode"))
for k in (2, 3, 4):
    a(mos(f"XPDC{k}", "pa", "pc", "yd", "VDD", "pmos", 3, 1, "one cascode per string"))
ext(stack("XPB", "pc", "pc", "VDD", "VDD", "pmos", P["bc_w"], P["bc_l"], int(P["bc_n"]), "IC 3, leaves about 0.12 to 0.15 V across the array", "pb"))
a("")
a("* TAILS")
for name in ("t_in", "t_fb", "t_int"):
    ext(string(f"XPT{name[2:].upper()}", f"y{name[2:]}", 17))
    a(mos(f"XPC{name[2:].upper()}", name, "pc", f"y{name[2:]}", "VDD", "pmos", 3, 1, "cascode, IC 0.06, same density in every output"))
a("* t_q is a string of 12 fingers against 17, a ratio of 1.4167 (+0.17 %).")
ext(string("XPTQ", "yq", 12))
a(mos("XPCQ", "t_q", "pc", "yq", "VDD", "pmos", 4.24, 1, "cascode, same density as the unit"))
for k in range(1, 7):
    ext(string(f"XPTR{k}", "yr", 17))
for k in range(1, 7):
    a(mos(f"XPCR{k}", "yrc", "pcg", "yr", "VDD", "pmos", 3, 1, "cascode, one per replica unit"))
a(mos("XPSR", "t_rep", "enb", "yrc", "VDD", "pmos", 0.6, 0.3, "series switch, small gate for little gate leakage when off"))
ext(stack("XNSR", "yrc", "enb", "VSS", "VSS", "nmos", 0.3, 0.13, 2, "pulls the switch's inner node low when off", "nsr"))
a("")
a("* BIAS CURRENTS")
for name in ("ib_a", "ib_b", "ib_cma", "ib_cmb", "ib_rep", "ib_cmr"):
    tag = name[3:]
    gated = name in ("ib_rep", "ib_cmr")
    ext(stack(f"XPI{tag.upper()}", f"yi{tag}", "pa", "VDD", "VDD", "pmos", 1, P["ib_l"], 3, "half a unit tail after the narrow-width shift", f"pi{tag}"))
    if gated:
        a(mos(f"XPCI{tag.upper()}", f"yic{tag}", "pcg", f"yi{tag}", "VDD", "pmos", 1.5, 1, "cascode"))
        a(mos(f"XPSI{tag.upper()}", name, "enb", f"yic{tag}", "VDD", "pmos", 0.3, 0.3, "series switch"))
        ext(stack(f"XNSI{tag.upper()}", f"yic{tag}", "enb", "VSS", "VSS", "nmos", 0.3, 0.13, 2, "pulls the inner node low when off", f"nsi{tag}"))
    else:
        a(mos(f"XPCI{tag.upper()}", name, "pc", f"yi{tag}", "VDD", "pmos", 1.5, 1, "cascode"))
a("")
a("* CALIBRATION ENABLE")
a("* With cal_en low the gated cascodes see VDD on their gates, the series switches open and")
a("* their inner nodes are pulled low, so each switch is off with about -0.4 V of V_SG.")
a("XIEN enb cal_en ven VSS sg13g2_inv_1")
a(mos("XPG1", "pcg", "enb", "pc", "VDD", "pmos", 1, 0.5, "passes pc while enabled"))
a(mos("XPG2", "pcg", "cal_en", "VDD", "VDD", "pmos", 0.15, 0.5, "parks the gated cascodes; a 1u x 0.5u gate tunnelled 0.19 nA in pd"))
a("")
a("* POWER-DOWN")
a("* pd lifts pa and pc to VDD, so every mirror finger sits at V_SG = 0 and every cascode below it is")
a("* reverse-driven, and opens the NMOS copies' drains, which would otherwise leak 1.6 nA each at fast.")
a(mos("XIPP", "pdb", "pd", "VDD", "VDD", "pmos", 0.5, 1, "own inverter; 0.3 um wide leaked 0.9 nA at fast, 0.5 um leaks 60 pA"))
a(mos("XIPN", "pdb", "pd", "VSS", "VSS", "nmos", 0.3, 0.13, "short fingers have the high V_T"))
a(mos("XPUA", "pa", "pdb", "VDD", "VDD", "pmos", 0.15, 0.5, "array gate to VDD, 70 pA against 170 nA when off; a 0.5u x 1u gate tunnelled 0.19 nA in pd"))
a(mos("XPUC", "pc", "pdb", "VDD", "VDD", "pmos", 0.15, 0.5, "cascode gate to VDD"))
ext(stack("XNSA", "pa", "pdb", "pan", "VSS", "nmos", 1, 0.13, 2, "carries 8 I_ref, two fingers for the stack effect in pd", "nsa"))
ext(stack("XNSC", "pc", "pdb", "pcn", "VSS", "nmos", 0.5, 0.13, 2, "carries I_ref", "nsc"))
a(mos("XPHE", "ven", "pd", "VDD", "VDD", "pmos", 0.5, 1, "supply of XIEN, which leaks 1 to 3 nA at fast"))
a("")
a("* WIRE LOAD")
a("XCW1 pa VSS cparasitic c=50f")
a("XCW2 pc VSS cparasitic c=30f")
a("XCW3 ng VSS cparasitic c=5f")
a("")
a(".ends lpf_bias_dist")
folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
(folder / "lpf_bias_dist.sp").write_text("* Typed out by netlist/make_bias_dist.py from its sizes; edit the script and run it again.\n" + "\n".join(L) + "\n")
