import os
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

LAYERS = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), m1=(8, 0), via1=(19, 0), m2=(10, 0), via2=(29, 0), m3=(30, 0),
              via3=(49, 0), m4=(50, 0), via4=(66, 0), m5=(67, 0), topvia1=(125, 0), tm1=(126, 0), mim=(36, 0),
              vmim=(129, 0), psd=(14, 0), nwell=(31, 0), nbl=(32, 0), sub=(40, 0), sal=(28, 0), polyres=(128, 0),
              extb=(111, 0), resmark=(52, 0))
TEXT = dict(m1=8, m2=10, m3=30, m4=50)


def _unit_length():
    """Length of one rppd unit (R_lsb) in um, read from the netlist that this layout must match."""
    lengths = set(re.findall(r"\brppd w=0\.5u l=([\d.]+)u", (ROOT / "netlist" / "lpf_bias_core.sp").read_text()))
    if len(lengths) != 1:
        raise SystemExit(f"netlist/lpf_bias_core.sp gives rppd unit lengths {sorted(lengths)}, not one")
    return float(lengths.pop())


RES_L = _unit_length()

top = gdstk.Cell("lpf_bias_core")


def snap(v):
    return round(v / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                            layer=number, datatype=datatype))


def label(text, x, y, layer):
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer], texttype=25))


def contacts(x0, y0, x1, y1, pitch=0.37):
    """0.16 um contacts centred in a box that already allows for the enclosure."""
    nx = int((x1 - x0 - 0.16) / pitch + 1e-6) + 1
    ny = int((y1 - y0 - 0.16) / pitch + 1e-6) + 1
    sx = x0 + (x1 - x0 - 0.16 - (nx - 1) * pitch) / 2
    sy = y0 + (y1 - y0 - 0.16 - (ny - 1) * pitch) / 2
    for i in range(nx):
        for j in range(ny):
            rect("cont", sx + i * pitch, sy + j * pitch, sx + i * pitch + 0.16, sy + j * pitch + 0.16)


def via(kind, x, y):
    lower, upper = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4"), "via4": ("m4", "m5")}[kind]
    x, y = snap(x), snap(y)
    rect(kind, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(lower, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    rect(upper, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


# DEVICES
class Stack:
    """Gates in series along x on one Activ strip, with a gate bar on the side that faces the channel.

    edge is the Activ edge next to the bar; face is +1 for a bar above, -1 for a bar below.
    """

    def __init__(self, x, edge, w, l, n, face, every=False, gap=0.38):
        self.x, self.w, self.face = x, w, face
        self.length = 0.68 + n * l + (n - 1) * gap
        self.x1 = x + self.length
        self.lo, self.hi = (edge - w, edge) if face > 0 else (edge, edge + w)
        rect("activ", x, self.lo, self.x1, self.hi)
        gates = [x + 0.34 + k * (l + gap) for k in range(n)]
        for gx in gates:
            rect("poly", gx, self.lo - 0.18, gx + l, self.hi + 0.18)
        self.gx0, self.gx1 = gates[0], gates[-1] + l
        if self.gx1 - self.gx0 < 0.5:
            middle = (self.gx0 + self.gx1) / 2
            self.gx0, self.gx1 = middle - 0.25, middle + 0.25
        b0, b1 = (edge + 0.18, edge + 0.54) if face > 0 else (edge - 0.54, edge - 0.18)
        self.bar = (b0 + b1) / 2
        rect("poly", self.gx0, b0, self.gx1, b1)
        contacts(self.gx0 + 0.07, b0 + 0.07, self.gx1 - 0.07, b1 - 0.07, pitch=0.36)
        rect("m1", self.gx0, b0 + 0.05, self.gx1, b1 - 0.05)
        self.strips = [x + 0.15] + ([gx + l + gap / 2 for gx in gates[:-1]] if every else []) + [self.x1 - 0.15]
        for sx in self.strips:
            contacts(sx - 0.08, self.lo + 0.07, sx + 0.08, self.hi - 0.07)
            rect("m1", sx - 0.08, self.lo, sx + 0.08, self.hi)
            if w < 0.6:
                # a narrow strip alone is under the Metal1 area rule (M1.d), so it is widened away from the bar
                far = self.lo - 0.3 if face > 0 else self.hi + 0.3
                rect("m1", sx - 0.11, min(far, self.lo), sx + 0.11, max(far, self.hi))
        self.pin = edge - face * min(w, 1.0) / 2

    def strap(self, strip, y):
        """Metal1 from a strip to a tie strip at y."""
        sx = self.strips[strip]
        rect("m1", sx - 0.08, self.lo if y < self.lo else self.hi, sx + 0.08, y)

    def tie_gate(self, strip=0):
        """Gate bar to a strip in Metal1, for dummies and diodes."""
        sx = self.strips[strip]
        b0, b1 = self.bar - 0.13, self.bar + 0.13
        rect("m1", sx - 0.08, min(self.lo, b0), sx + 0.08, max(self.hi, b1))
        rect("m1", min(sx - 0.08, self.gx0), b0, max(sx + 0.08, self.gx1), b1)


def join_bars(a, b):
    rect("poly", a.gx1, a.bar - 0.18, b.gx0, a.bar + 0.18)
    rect("m1", a.gx1, a.bar - 0.13, b.gx0, a.bar + 0.13)


def tie(x0, y0, x1, y1, kind):
    """Substrate (p) or well (n) tie strip."""
    rect("activ", x0, y0, x1, y1)
    contacts(x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07, pitch=0.36)
    rect("m1", x0, y0, x1, y1)
    if kind == "p":
        rect("psd", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        rect("sub", x0, y0, x1, y1)


def isolate(x0, x1, ys):
    """Isolated p-wells between ys[0] and ys[-1], split by NWell walls of 1.05 um starting at ys[1:-1].

    The NWell ring and walls sit on one nBuLay and carry well ties; returns the Metal1 centre line of each wall.
    """
    ring = 1.05
    y0, y1 = ys[0], ys[-1]
    rect("nbl", x0 - 0.65, y0 - 0.65, x1 + 0.65, y1 + 0.65)
    walls = [(y0 - ring, y0)] + [(y, y + ring) for y in ys[1:-1]] + [(y1, y1 + ring)]
    rect("nwell", x0 - ring, y0 - ring, x0, y1 + ring)
    rect("nwell", x1, y0 - ring, x1 + ring, y1 + ring)
    a = ring - 0.24
    for side in (x0 - a, x1 + 0.24):
        rect("activ", side, y0 - a, side + 0.57, y1 + a)
        rect("m1", side, y0 - a, side + 0.57, y1 + a)
        contacts(side + 0.07, y0 - a + 0.07, side + 0.5, y1 + a - 0.07, pitch=0.36)
    for w0, w1 in walls:
        rect("nwell", x0, w0, x1, w1)
        rect("activ", x0 - a, w0 + 0.24, x1 + a, w1 - 0.24)
        rect("m1", x0 - a, w0 + 0.24, x1 + a, w1 - 0.24)
        contacts(x0 + 0.2, w0 + 0.31, x1 - 0.2, w1 - 0.31, pitch=0.36)
    return [(w0 + w1) / 2 for w0, w1 in walls]


def rppd(x, y):
    """One rppd unit, w 0.5 um, l RES_L, body from (x, y) upwards, as the kit's PCell draws it.

    Its pSD, EXTBlock and SalBlock are drawn once over the whole array by the caller.
    """
    h = RES_L
    rect("poly", x, y - 0.43, x + 0.5, y + h + 0.43)
    for c0 in (y - 0.36, y + h + 0.2):
        rect("cont", x + 0.07, c0, x + 0.43, c0 + 0.16)
    rect("m1", x + 0.02, y - 0.43, x + 0.48, y - 0.13)
    rect("m1", x + 0.02, y + h + 0.13, x + 0.48, y + h + 0.43)
    rect("polyres", x, y, x + 0.5, y + h)
    rect("resmark", x, y, x + 0.5, y + h)


def cmim(x, y, size):
    """cap_cmim of size x size um with its lower-left MIM corner at (x, y); TopMetal1 plate with Vmim cuts."""
    rect("mim", x, y, x + size, y + size)
    rect("m5", x - 0.6, y - 0.6, x + size + 0.6, y + size + 0.6)
    rect("tm1", x + 0.33, y + 0.33, x + size - 0.33, y + size - 0.33)
    count = int((size - 1.5 - 0.42) / 1.26) + 1
    for i in range(count):
        for j in range(count):
            cx, cy = x + 0.75 + i * 1.26, y + 0.75 + j * 1.26
            rect("vmim", cx, cy, cx + 0.42, cy + 0.42)


def stack_vias(x, y, top_layer):
    """Vias from Metal2 up to Metal5 or TopMetal1 at one point."""
    via("via2", x, y)
    via("via3", x, y)
    via("via4", x, y)
    rect("m3", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    rect("m4", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    if top_layer == "tm1":
        rect("m5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
        rect("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        rect("tm1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)


# WIRING
class Wiring:
    """Hand-placed wires: Metal2 stubs from device pins to Metal3 tracks of a channel, Metal4 trunks between channels.

    Every wire is claimed with its net, and the script stops where two nets would come closer than 0.21 um.
    """

    def __init__(self):
        self.shapes = []
        self.channels = []

    def claim(self, layer, net, x0, y0, x1, y1):
        for other_layer, other_net, a0, b0, a1, b1 in self.shapes:
            if other_layer == layer and other_net != net and x0 < a1 + 0.21 and a0 < x1 + 0.21 \
                    and y0 < b1 + 0.21 and b0 < y1 + 0.21:
                sys.exit(f"{layer} of {net} at ({x0:.2f}, {y0:.2f}) meets {other_net} at ({a0:.2f}, {b0:.2f})")
        self.shapes.append((layer, net, x0, y0, x1, y1))

    def channel(self, y0, nets):
        tracks = {net: y0 + 0.45 + k * 0.55 for k, net in enumerate(nets)}
        channel = dict(y0=y0, y1=y0 + 0.9 + (len(nets) - 1) * 0.55, tracks=tracks, span={})
        self.channels.append(channel)
        return channel

    def hook(self, channel, net, x, y, lower="via1"):
        ty = channel["tracks"][net]
        self.claim("m2", net, x - 0.145, min(y, ty) - 0.145, x + 0.145, max(y, ty) + 0.145)
        if lower:
            via(lower, x, y)
        rect("m2", x - 0.145, min(y, ty) - 0.145, x + 0.145, max(y, ty) + 0.145)
        via("via2", x, ty)
        low, high = channel["span"].get(net, (x, x))
        channel["span"][net] = (min(low, x), max(high, x))

    def finish(self, trunk_x):
        used = {}
        for channel in self.channels:
            for net in channel["span"]:
                used.setdefault(net, []).append(channel)
        trunks = {}
        for net, channels in used.items():
            if len(channels) > 1:
                trunks[net] = trunk_x + 0.6 * len(trunks)
        for channel in self.channels:
            for net, (low, high) in channel["span"].items():
                ty = channel["tracks"][net]
                high = max(high, low + 0.6)
                if net in trunks:
                    low, high = min(low, trunks[net]), max(high, trunks[net])
                    via("via3", trunks[net], ty)
                self.claim("m3", net, low - 0.145, ty - 0.145, high + 0.145, ty + 0.145)
                rect("m3", low - 0.145, ty - 0.145, high + 0.145, ty + 0.145)
        for net, x in trunks.items():
            ys = [c["tracks"][net] for c in used[net]]
            self.claim("m4", net, x - 0.145, min(ys) - 0.145, x + 0.145, max(ys) + 0.145)
            rect("m4", x - 0.145, min(ys) - 0.145, x + 0.145, max(ys) + 0.145)
        return trunks


wires = Wiring()

# TRIM RESISTOR
# Column 0 and column 68 are dummies tied to VSS; units 1 to 67 run as a serpentine, so every switch node
# (after 36, 52, 60, 64 and 66 units) lands on a bottom strap.
UNITS, PITCH = 67, 1.0
for column in range(UNITS + 2):
    rppd(column * PITCH, 0)
right = (UNITS + 1) * PITCH + 0.5
rect("psd", -0.18, -0.61, right + 0.18, RES_L + 0.61)
rect("extb", -0.18, -0.61, right + 0.18, RES_L + 0.61)
rect("extb", -0.2, 0, right + 0.2, RES_L)
rect("sal", -0.2, 0, right + 0.2, RES_L)
for k in range(1, UNITS):
    y0, y1 = (RES_L + 0.13, RES_L + 0.43) if k % 2 else (-0.43, -0.13)
    rect("m1", k * PITCH + 0.02, y0, (k + 1) * PITCH + 0.48, y1)
rect("m1", UNITS * PITCH + 0.02, RES_L + 0.13, (UNITS + 1) * PITCH + 0.48, RES_L + 0.43)
for x0, x1 in ((-0.7, 0.48), ((UNITS + 1) * PITCH + 0.02, (UNITS + 1) * PITCH + 1.2)):
    rect("m1", x0, -0.43, x1, -0.13)
    rect("m1", x0, RES_L + 0.13, x1, RES_L + 0.43)
    rect("m1", x0 if x0 < 0 else x1 - 0.5, -0.43, x0 + 0.5 if x0 < 0 else x1, RES_L + 0.43)

trims = wires.channel(-11.25, ["s2", "t", "t4", "t3", "t2", "t1", "VSS", "vdt",
                               "tb4", "tb3", "tb2", "tb1", "tb0", "trim4", "trim3", "trim2", "trim1", "trim0"])
wires.hook(trims, "VSS", 0.25, -0.28)
wires.hook(trims, "VSS", (UNITS + 1) * PITCH + 0.25, -0.28)
wires.hook(trims, "s2", PITCH + 0.25, -0.28)
nodes = {"t": 36, "t4": 52, "t3": 60, "t2": 64, "t1": 66}
for net, k in nodes.items():
    wires.hook(trims, net, k * PITCH + 0.75, -0.28)

# TRIM SWITCHES AND THEIR INVERTERS
edge = trims["y0"] - 0.84
tie(14.0, edge - 1.46, 70.0, edge - 1.1, "p")
wires.hook(trims, "VSS", 15.0, edge - 1.28)
chain = [("t", "t4"), ("t4", "t3"), ("t3", "t2"), ("t2", "t1"), ("t1", "VSS")]
for bit, (upper, lower) in zip((4, 3, 2, 1, 0), chain):
    x = 30.0 + (4 - bit) * 8.0
    switch = Stack(x, edge, 0.5, 0.13, 1, +1)
    for side, sx in ((-1, switch.strips[0]), (1, switch.strips[1])):
        rect("m1", sx, switch.lo, sx + side * 0.55, switch.hi)
    wires.hook(trims, upper, switch.strips[0] - 0.55, switch.pin)
    wires.hook(trims, lower, switch.strips[1] + 0.55, switch.pin)
    wires.hook(trims, f"tb{bit}", (switch.gx0 + switch.gx1) / 2, switch.bar)
    if lower == "VSS":
        switch.strap(1, edge - 1.1)

kit = gdstk.read_gds(str(KIT_CELLS))
inverter = next(cell for cell in kit.cells if cell.name == "sg13g2_inv_1")
row_y = edge - 1.28
for k, bit in enumerate((4, 3, 2, 1, 0)):
    x = 4.0 + k * 1.44
    top.add(gdstk.Reference(inverter, (x, snap(row_y))))
    wires.hook(trims, f"trim{bit}", x + 0.4675, row_y + 1.685)
    wires.hook(trims, f"tb{bit}", x + 0.97, row_y + 1.70)
rect("m1", 4.0 + 5 * 1.44, row_y - 0.22, 14.0, row_y + 0.22)
rect("m1", 4.0 + 5 * 1.44, row_y + 3.56, 13.0, row_y + 4.0)
wires.hook(trims, "vdt", 12.6, row_y + 3.78)

# VITTOZ PAIR
# M1 is split in two halves of two fingers in their own VSS wells above and below M2's well, with dummies at the
# other ends of their rows; M2's four units sit in one well tied to s2.
XA = 92.0
SHIFT = 0.45  # M2's rows, so that their centre meets the centroid of M1's two halves
inner0 = 1.05
ptap = inner0 + 0.62
tie(XA, ptap, XA + 34.72, ptap + 0.36, "p")
e1 = ptap + 0.36 + 0.6 + 4
dummy_low = Stack(XA, e1, 4, 8, 2, +1, every=True)
m1_low = Stack(XA + 17.66, e1, 4, 8, 2, +1)
for k in range(3):
    dummy_low.strap(k, ptap + 0.36)
dummy_low.tie_gate(0)
vit1 = wires.channel(e1 + 0.84, ["VSS", "m1_2", "d1", "g", "d2", "s2", "VDD"])
wall1 = (vit1["y0"] + vit1["y1"]) / 2 - 0.525
e2 = vit1["y1"] + 0.84
unit1 = Stack(XA + SHIFT, e2, 4, 8, 4, -1)
ptap2 = e2 + 4 + 0.6
tie(XA + SHIFT, ptap2, XA + SHIFT + 33.82, ptap2 + 0.36, "p")
e3 = ptap2 + 0.36 + 0.6 + 4
unit2 = Stack(XA + SHIFT, e3, 4, 8, 4, +1)
vit2 = wires.channel(e3 + 0.84, ["g", "s2", "d2"])
e4 = vit2["y1"] + 0.84
unit3 = Stack(XA + SHIFT, e4, 4, 8, 4, -1)
ptap3 = e4 + 4 + 0.6
tie(XA + SHIFT, ptap3, XA + SHIFT + 33.82, ptap3 + 0.36, "p")
e5 = ptap3 + 0.36 + 0.6 + 4
unit4 = Stack(XA + SHIFT, e5, 4, 8, 4, +1)
vit3 = wires.channel(e5 + 0.84, ["g", "d2", "s2", "m1_2", "VSS", "VDD"])
wall2 = (vit3["y0"] + vit3["y1"]) / 2 - 0.525
e6 = vit3["y1"] + 0.84
m1_high = Stack(XA, e6, 4, 8, 2, -1)
dummy_high = Stack(XA + 17.66, e6, 4, 8, 2, -1, every=True)
ptap4 = e6 + 4 + 0.6
tie(XA, ptap4, XA + 34.72, ptap4 + 0.36, "p")
inner1 = ptap4 + 0.36 + 0.62
for k in range(3):
    dummy_high.strap(k, ptap4)
dummy_high.tie_gate(0)
m1_high.strap(0, ptap4)
for unit in (unit1, unit3):
    unit.strap(0, unit.hi + 0.6)
for unit in (unit2, unit4):
    unit.strap(0, unit.lo - 0.6)
centres = isolate(XA - 0.62, XA + 34.72 + 0.62, [inner0, wall1, wall2, inner1])
top_of_vittoz = inner1 + 1.05

wires.hook(vit1, "VSS", dummy_low.strips[0], dummy_low.pin)
wires.hook(vit1, "m1_2", m1_low.strips[0], m1_low.pin)
wires.hook(vit1, "d1", m1_low.strips[1], m1_low.pin)
wires.hook(vit1, "g", m1_low.gx0 + 8.5, m1_low.bar)
wires.hook(vit1, "s2", unit1.strips[0], unit1.pin)
wires.hook(vit1, "d2", unit1.strips[1], unit1.pin)
wires.hook(vit1, "g", unit1.gx0 + 16.5, unit1.bar)
wires.hook(vit1, "VDD", XA + 5.0, centres[1])
for unit in (unit2, unit3):
    wires.hook(vit2, "s2", unit.strips[0], unit.pin)
    wires.hook(vit2, "d2", unit.strips[1], unit.pin)
    wires.hook(vit2, "g", unit.gx0 + 16.5, unit.bar)
wires.hook(vit3, "s2", unit4.strips[0], unit4.pin)
wires.hook(vit3, "d2", unit4.strips[1], unit4.pin)
wires.hook(vit3, "g", unit4.gx0 + 16.5, unit4.bar)
wires.hook(vit3, "VSS", m1_high.strips[0], m1_high.pin)
wires.hook(vit3, "m1_2", m1_high.strips[1], m1_high.pin)
wires.hook(vit3, "g", m1_high.gx0 + 8.5, m1_high.bar)
wires.hook(vit3, "VDD", XA + 5.0, centres[2])

# NMOS CASCODES, FOLLOWER, BIAS LEG AND START-UP PULL-DOWN
base = top_of_vittoz + 3.0
tie(XA, base, XA + 72.0, base + 0.36, "p")
en1 = base + 0.36 + 0.6 + 1
mnq = Stack(XA, en1, 1, 8, 4, +1)
ms = Stack(XA + 34.82, en1, 1, 8, 4, +1)
mf = Stack(XA + 69.64, en1, 0.5, 0.13, 4, +1)
join_bars(mnq, ms)
for device in (mnq, ms):
    device.strap(0, base + 0.36)
nmos = wires.channel(en1 + 0.84, ["VSS", "qn", "g", "x1", "VDD", "d1", "d2", "p", "w", "pn", "q", "pd", "pdb"])
wires.hook(nmos, "VSS", mnq.strips[0], mnq.pin)
wires.hook(nmos, "qn", mnq.strips[1], mnq.pin)
wires.hook(nmos, "g", mnq.gx0 + 16.0, mnq.bar)
wires.hook(nmos, "g", ms.strips[1], ms.pin)
wires.hook(nmos, "g", mf.strips[0], mf.pin)
wires.hook(nmos, "VDD", mf.strips[1], mf.pin)
wires.hook(nmos, "x1", (mf.gx0 + mf.gx1) / 2 + 0.1, mf.bar)

# power-down switches: pdb's own inverter, the w discharge and the series switches of M2's leg and the bias leg
tie(XA + 73.0, base, XA + 84.0, base + 0.36, "p")
rect("m1", XA + 71.5, base, XA + 73.5, base + 0.36)
min_ = Stack(XA + 74.0, en1, 0.3, 0.13, 1, +1)
mdw = Stack(XA + 76.0, en1, 0.5, 0.13, 1, +1)
msp = Stack(XA + 78.5, en1, 0.5, 0.13, 2, +1)
msq = Stack(XA + 81.5, en1, 0.5, 0.13, 2, +1)
join_bars(min_, mdw)
join_bars(msp, msq)
for device in (min_, mdw):
    device.strap(0, base + 0.36)
wires.hook(nmos, "pdb", min_.strips[1], min_.pin)
wires.hook(nmos, "w", mdw.strips[1], mdw.pin)
# the bar is drawn out to the left, because a single 0.13 um gate leaves no room for a third stub
rect("m1", min_.x - 0.75, min_.bar - 0.13, min_.gx0, min_.bar + 0.13)
wires.hook(nmos, "pd", min_.x - 0.6, min_.bar)
wires.hook(nmos, "pn", msp.strips[0], msp.pin)
wires.hook(nmos, "p", msp.strips[1], msp.pin)
wires.hook(nmos, "pdb", (msp.gx0 + msp.gx1) / 2, msp.bar)
wires.hook(nmos, "qn", msq.strips[0], msq.pin)
wires.hook(nmos, "q", msq.strips[1], msq.pin)

en2 = nmos["y1"] + 0.84
mw = Stack(XA, en2, 2, 8, 4, -1)
mw.tie_gate(0)
tie(XA, en2 + 2.6, XA + 33.82, en2 + 2.96, "p")
mw.strap(0, en2 + 2.6)
wires.hook(nmos, "VSS", mw.strips[0], mw.pin)
wires.hook(nmos, "w", mw.strips[1], mw.pin)

# isolated cascodes, XMN3 with its body at d1 and XMN41..44 with theirs at d2
ei = nmos["y1"] + 0.3 + 1.05 + 0.62 + 0.54
mn3_x = XA + 38.0
mn3 = Stack(mn3_x, ei, 1, 2, 1, -1)
tie(mn3_x, ei + 1.6, mn3.x1, ei + 1.96, "p")
mn3.strap(0, ei + 1.6)
ring3 = isolate(mn3_x - 0.62, mn3.x1 + 0.62, [ei - 0.54 - 0.62, ei + 1.96 + 0.62])
wires.hook(nmos, "d1", mn3.strips[0], mn3.pin)
wires.hook(nmos, "x1", mn3.strips[1], mn3.pin)
wires.hook(nmos, "x1", (mn3.gx0 + mn3.gx1) / 2, mn3.bar)
wires.hook(nmos, "VDD", mn3_x - 1.2, ring3[0])

mn4_x = mn3.x1 + 0.62 + 1.05 + 0.62 + 4.0
mn4 = Stack(mn4_x, ei, 1, 2, 4, -1, every=True)
tie(mn4_x, ei + 1.6, mn4.x1, ei + 1.96, "p")
for k in (0, 2, 4):
    mn4.strap(k, ei + 1.6)
ring4 = isolate(mn4_x - 0.62, mn4.x1 + 0.62, [ei - 0.54 - 0.62, ei + 1.96 + 0.62])
wires.hook(nmos, "d2", mn4.strips[0], mn4.pin)
wires.hook(nmos, "pn", mn4.strips[1], mn4.pin)
wires.hook(nmos, "pn", mn4.strips[3], mn4.pin)
wires.hook(nmos, "x1", mn4.gx0 + 4.9, mn4.bar)

# start-up sense capacitor, TopMetal1 plate on w
cap_x, cap_y = mn4.x1 + 6.0, nmos["y1"] + 4.5
cmim(cap_x, cap_y, 12.0)
rect("tm1", cap_x + 4.0, cap_y - 3.2, cap_x + 5.64, cap_y + 0.5)
stack_vias(cap_x + 4.82, cap_y - 2.4, "tm1")
wires.hook(nmos, "w", cap_x + 4.82, cap_y - 2.4, lower=None)
rect("m5", cap_x - 1.6, cap_y + 5.0, cap_x, cap_y + 6.0)
stack_vias(cap_x - 1.1, cap_y + 5.5, "m5")
wires.hook(nmos, "VSS", cap_x - 1.1, cap_y + 5.5, lower=None)
top_of_nmos = max(en2 + 2.96, ei + 1.96 + 0.62 + 1.05, cap_y + 12.6)

# PMOS MIRROR
# The three strings of XMP1..3 (A, B, C) form a 3 x 3 common-centroid square: row k holds finger k of every
# string, and the columns follow a Latin square, so each string has one finger in every row and column.
ROWS = [("A", "B", "C"), ("C", "A", "B"), ("B", "C", "A")]
STRING = {"A": "y1", "B": "y2", "C": "y3"}


def node(string, k):
    return "VDD" if k == 0 else (STRING[string] if k == 3 else f"{STRING[string]}_{k}")


COLUMN = 9.68
pbase = top_of_nmos + 4.0
ntap1 = pbase + 0.31
tie(XA, ntap1, XA + 3 * COLUMN, ntap1 + 0.36, "n")
ep1 = ntap1 + 0.36 + 0.6 + 3
row1 = [Stack(XA + c * COLUMN, ep1, 3, 8, 1, +1) for c in range(3)]
mir1 = wires.channel(ep1 + 0.84, ["VDD", "y1_1", "y2_1", "y3_1", "p", "y1_2", "y2_2", "y3_2"])
ep2 = mir1["y1"] + 0.84
row2 = [Stack(XA + c * COLUMN, ep2, 3, 8, 1, -1) for c in range(3)]
ntap2 = ep2 + 3 + 0.6
tie(XA, ntap2, XA + 3 * COLUMN + 2.0, ntap2 + 0.36, "n")
ep3 = ntap2 + 0.36 + 0.6 + 3
row3 = [Stack(XA + c * COLUMN, ep3, 3, 8, 1, +1) for c in range(3)]
for row in (row1, row2, row3):
    join_bars(row[0], row[1])
    join_bars(row[1], row[2])
for device, string in zip(row1, ROWS[0]):
    device.strap(0, ntap1 + 0.36)
    wires.hook(mir1, node(string, 1), device.strips[1], device.pin)
for device, string in zip(row2, ROWS[1]):
    wires.hook(mir1, node(string, 1), device.strips[0], device.pin)
    wires.hook(mir1, node(string, 2), device.strips[1], device.pin)
wires.hook(mir1, "VDD", row1[0].strips[0], row1[0].pin)
wires.hook(mir1, "p", row1[0].gx0 + 4.0, row1[0].bar)
wires.hook(mir1, "p", row2[1].gx0 + 4.0, row2[1].bar)
wires.hook(mir1, "VDD", XA + 3 * COLUMN + 1.5, ntap2 + 0.18)

mir2 = wires.channel(ep3 + 0.84, ["y1_2", "y2_2", "y3_2", "p", "y1", "y2", "y3", "x1", "iref", "q", "w", "VDD",
                                   "xs1", "xs2", "pd", "pdb", "vdt"])
for device, string in zip(row3, ROWS[2]):
    wires.hook(mir2, node(string, 2), device.strips[0], device.pin)
    wires.hook(mir2, node(string, 3), device.strips[1], device.pin)
wires.hook(mir2, "p", row3[2].gx0 + 4.0, row3[2].bar)

# cascodes, cascode bias leg, start-up sense and injectors, bars facing the channel from above
ep4 = mir2["y1"] + 0.84
pc = [Stack(XA + 1.0 + 2.0 * k, ep4, 4, 1, 1, -1) for k in range(3)]
pq = Stack(XA + 11.0, ep4, 0.5, 8, 4, -1)
sd = Stack(pq.x1 + 1.0, ep4, 0.5, 8, 4, -1)
st1 = Stack(sd.x1 + 1.5, ep4, 0.3, 4, 1, -1)
st2 = Stack(st1.x1 + 0.6, ep4, 0.3, 4, 1, -1)
msi1 = Stack(XA + 93.0, ep4, 0.5, 2, 1, -1)
msi2 = Stack(XA + 96.5, ep4, 0.5, 2, 1, -1)
mip = Stack(XA + 100.5, ep4, 0.5, 1, 1, -1)
mht = Stack(XA + 104.0, ep4, 0.5, 1, 1, -1)
mup = Stack(XA + 107.5, ep4, 0.5, 2, 1, -1)
muq = Stack(XA + 112.0, ep4, 0.5, 1, 1, -1)
for a, b in ((pc[0], pc[1]), (pc[1], pc[2]), (pc[2], pq), (pq, sd), (st1, st2), (msi1, msi2), (msi2, mip), (mip, mht),
             (mup, muq)):
    join_bars(a, b)
ntap3 = ep4 + 4 + 0.6
tie(XA, ntap3, st2.x1, ntap3 + 0.36, "n")
tie(XA + 92.5, ntap3, muq.x1, ntap3 + 0.36, "n")
rect("m1", st2.x1 - 0.3, ntap3, XA + 92.8, ntap3 + 0.36)
for device in (pq, sd, mip, mht, mup, muq):
    device.strap(0, ntap3)
for device, source, drain in ((pc[0], "y1", "x1"), (pc[1], "y2", "p"), (pc[2], "y3", "iref"),
                              (pq, "VDD", "q"), (sd, "VDD", "w"), (st1, "p", "xs1"), (st2, "y1", "xs2"), (msi1, "xs1", "x1"),
                              (msi2, "xs2", "x1"),
                              (mip, "VDD", "pdb"), (mht, "VDD", "vdt"), (mup, "VDD", "p"), (muq, "VDD", "q")):
    wires.hook(mir2, source, device.strips[0], device.pin)
    wires.hook(mir2, drain, device.strips[1], device.pin)
wires.hook(mir2, "q", pq.gx0 + 10.0, pq.bar)
wires.hook(mir2, "w", st1.gx0 + 2.0, st1.bar)
wires.hook(mir2, "pd", (mip.gx0 + mip.gx1) / 2, mip.bar)
wires.hook(mir2, "pdb", (mup.gx0 + mup.gx1) / 2, mup.bar)
for row, y0, y1 in ((row1, ep1 - 3.3, ep1 + 0.64), (row2, ep2 - 0.64, ep2 + 3.3), (row3, ep3 - 3.3, ep3 + 0.64)):
    rect("psd", row[0].x - 0.18, y0, row[-1].x1 + 0.18, y1)
rect("psd", pc[0].x - 0.18, ep4 - 0.64, muq.x1 + 0.18, ep4 + 4.3)
rect("nwell", XA - 0.6, ntap1 - 0.31, max(muq.x1, XA + 3 * COLUMN + 2.0) + 0.6, ntap3 + 0.67)

# PORTS AND TRUNKS
trunks = wires.finish(72.0)
for net in ("trim0", "trim1", "trim2", "trim3", "trim4"):
    label(net, wires.channels[0]["span"][net][0], trims["tracks"][net], "m3")
label("VDD", trunks["VDD"], mir2["tracks"]["VDD"], "m4")
label("VSS", trunks["VSS"], trims["tracks"]["VSS"], "m4")
label("iref", wires.channels[-1]["span"]["iref"][0], mir2["tracks"]["iref"], "m3")
label("pd", wires.channels[-1]["span"]["pd"][0], mir2["tracks"]["pd"], "m3")

if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/lpf_bias_core.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("lpf_bias_core", unit=1e-6, precision=1e-9)
    library.add(top, inverter)
    library.write_gds(str(out))
