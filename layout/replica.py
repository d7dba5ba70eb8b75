"""Replica bias generator layout"""
import os
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya  # noqa: E402
from kit import Layout, um  # noqa: E402

# Rails (um): vss along the bottom, vdda along the top, as the ring's, beside which the replica sits
# The devices need H of at least 42.
H = 74.4
VSS_Y, VSS_W = 0.0, 3.0
VDDA_W = 3.0
VDDA_Y = H - VDDA_W
WIDTH, LEFT = 253.0, 1.0

# Rows: npn centres and their escape pads, the channel's tracks, the top row's resistor heads
NPN_Y, NPN_PITCH = 8.6, 6.7
PAD_Y = NPN_Y + 4.1
TRACK_Y, PITCH, TRACK_W = 14.5, 0.7, 0.34
HEAD_T = 20.7

# Bent rppd as in the schematic: w, l of one stripe, bends
RESISTORS = {
    "r1": (1, 13.355, 1), "r2a": (1, 14.29, 9), "r2b": (1, 14.29, 9),
    "rsa": (1, 14.98, 17), "rsb": (1, 14.98, 17), "rge": (1, 11.845, 5),
    "rsu": (0.5, 15.94, 27), "rsw": (1, 14.16, 3), "rfs": (1, 14.51, 5),
    "rfr": (1, 14.51, 5), "rta": (1, 14.105, 1), "rf": (0.5, 6.11, 25)}
SPACE = 0.7

# Channel rows of the nets that run between devices
TRACKS = {"b": 0, "ge": 0, "fs": 0, "iref": 0,
          "x": 1, "o": 1, "refh": 1, "vbn": 1,
          "a": 2, "sb": 2, "coll": 2,
          "g": 3, "vbi": 3,
          "gd": 4, "fr": 4,
          "sa": 5, "da": 5,
          "s": 6, "ea": 6}

k = Layout()
top = k.cell("replica")
spans = defaultdict(list)


def rect(layer, x1, y1, x2, y2):
    k.box(top, layer, x1, y1, x2, y2)


def hline(layer, x1, x2, y, width=0.3):
    rect(layer, x1, y - width / 2, x2, y + width / 2)


def vline(layer, x, y1, y2, width=0.3):
    rect(layer, x - width / 2, y1, x + width / 2, y2)


def via(bottom, top_layer, x, y, n=2):
    k.via(top, bottom, top_layer, x, y, n, n)


def track(net):
    return TRACK_Y + PITCH * TRACKS[net]


# Bottom-row pins rise to their tracks on Metal2, top-row pins fall on Metal4, rail taps cross on Metal4
def rise(net, x, y):
    vline("Metal2", x, y, track(net))
    via("Metal2", "Metal3", x, track(net), 1)
    spans[net].append(x)


def fall(net, x, y):
    via("Metal1", "Metal4", x, y)
    vline("Metal4", x, track(net), y)
    via("Metal3", "Metal4", x, track(net), 1)
    spans[net].append(x)


def to_vss(x, y, bottom="Metal1"):
    via(bottom, "Metal4", x, y)
    vline("Metal4", x, VSS_Y + VSS_W / 2, y)
    via("Metal2", "Metal4", x, VSS_Y + VSS_W / 2)


def to_vdda(x, y, bottom="Metal1", layer="Metal4"):
    via(bottom, layer, x, y)
    vline(layer, x, y, VDDA_Y + VDDA_W / 2)
    if layer != "Metal2":
        via("Metal2", layer, x, VDDA_Y + VDDA_W / 2)


def npn(x, cell=None, span=0.0):
    """npn13G2 centred at (x, NPN_Y), base and collector up to PAD_Y on Metal1, emitter out to the right on
    Metal2; span is the emitter length that a cell of four adds."""
    k.place(top, cell or k.primitive("npn13G2"), x, NPN_Y)
    rect("Metal1", x - 2.35, NPN_Y - 1.26, x - 0.9, NPN_Y - 1.02)
    vline("Metal1", x - 2.2, NPN_Y - 1.26, PAD_Y + 0.3)
    rect("Metal1", x + span / 2 - 0.3, NPN_Y + 1.02, x + span / 2 + 0.3, PAD_Y + 0.3)
    rect("Metal2", x + span + 0.9, NPN_Y - 0.3, x + span + 2.35, NPN_Y + 0.3)
    return x - 2.2, x + span / 2, x + span + 2.2


def mos(kind, x, y, w, l, ng=1):
    """MOS PCell with its active area's corner at (x, y); returns its stripes and its gates' outer edges."""
    k.place(top, k.pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng), x, y)
    pitch = l + 0.38
    stripes = [x + 0.15 + i * pitch for i in range(ng + 1)]
    return stripes, (x + 0.34, x + 0.34 + (ng - 1) * pitch + l)


def resistor(name, x, y, flip=False):
    """Bent rppd from x with its heads at y, turned heads up by flip; returns the heads' x."""
    w, l, bends = RESISTORS[name]
    cell = k.pcell("rppd", w=f"{w}u", l=f"{l}u", b=bends, ps=f"{SPACE}u")
    last = bends * (w + SPACE)
    if flip:
        k.place(top, cell, x + last + w, y - 0.28, rotation=180)
    else:
        k.place(top, cell, x, y + 0.28)
    return x + w / 2, x + last + w / 2


def pmos_row(x, count, w, l, ng):
    """hv pmos side by side in one NWell, sources joined above to vdda and the ntaps."""
    y = HEAD_T + 0.95
    pitch = ng * (l + 0.38) + 1.24
    devices = [mos("pmosHV", x + i * pitch, y, w, l, ng) for i in range(count)]
    height = w / ng
    right = devices[-1][0][-1] + 0.15
    for stripes, _ in devices:
        for source in stripes[::2]:
            vline("Metal1", source, y + height, y + height + 0.8, 0.16)
    hline("Metal1", x, right, y + height + 0.75, 0.7)
    # Keep the ntaps 1 um inside the NWell, where the deck's generated nBuLay covers their own (NBL.a)
    taps = int((right - x - 2.82) // 3) + 1
    for tap in range(taps):
        k.place(top, k.pcell("ntap1", w="1u", l="1u"),
                round(x + 0.7 + (right - x - 2.4) / max(taps - 1, 1) * tap, 2), y + height + 1.0)
    rect("NWell", x - 0.62, y - 0.62, right + 0.62, y + height + 3.3)
    to_vdda(x + 1.0, y + height + 0.75, "Metal1", "Metal2")
    to_vdda(right - 1.0, y + height + 0.75, "Metal1", "Metal2")
    return y, devices


# Place the bandgap diodes, eight around one, and tie the eight on a Metal1 bus
bus = PAD_Y + 0.9
for i in range(9):
    base, collector, emitter = npn(3.6 + NPN_PITCH * i)
    vline("Metal2", emitter, VSS_Y + VSS_W, NPN_Y + 0.3)
    if i == 4:
        hline("Metal1", base, collector, PAD_Y)
        via("Metal1", "Metal2", collector, PAD_Y)
        rise("a", collector, PAD_Y)
    else:
        vline("Metal1", base, PAD_Y, bus + 0.15)
        vline("Metal1", collector, PAD_Y, bus + 0.15)
hline("Metal1", 3.6 - 2.35, 3.6 + 8 * NPN_PITCH + 0.3, bus)
via("Metal1", "Metal2", 26.0, bus)
rise("x", 26.0, bus)

# Place the start-up npn, four emitters in the PCell, which passes the deck
base, collector, emitter = npn(63.9, k.pcell("npn13G2", Nx=4), span=5.55)
vline("Metal2", emitter, VSS_Y + VSS_W, NPN_Y + 0.3)
via("Metal1", "Metal2", base, PAD_Y)
rise("a", base, PAD_Y)
via("Metal1", "Metal2", collector, PAD_Y)
rise("s", collector, PAD_Y)

# Place the start-up switch, its gate contacted below and brought up on its left
(source, drain), (gate_left, gate_right) = mos("nmos", 75.0, 6.0, 1, 0.13)
vline("Metal1", drain, VSS_Y + VSS_W, 6.5)
vline("Metal1", source, 6.5, PAD_Y + 0.3)
via("Metal1", "Metal2", source, PAD_Y)
rise("g", source, PAD_Y)
rect("GatPoly", gate_left, 5.2, gate_right, 5.9)
rect("GatPoly", 73.85, 5.2, gate_right, 5.6)
via("GatPoly", "Metal1", 74.0, 5.4, 1)
vline("Metal1", 74.0, 5.25, PAD_Y + 0.3)
via("Metal1", "Metal2", 74.0, PAD_Y)
rise("s", 74.0, PAD_Y)

# Place the pair that holds the diode nodes equal, emitters joined
for x, net_base, net_collector in ((80.5, "sa", "g"), (87.2, "sb", "gd")):
    base, collector, emitter = npn(x)
    via("Metal1", "Metal2", base, PAD_Y)
    rise(net_base, base, PAD_Y)
    via("Metal1", "Metal2", collector, PAD_Y)
    rise(net_collector, collector, PAD_Y)
hline("Metal2", 80.5 + 2.2, 87.2 - 0.9, NPN_Y, 0.6)
rise("ge", emitter, NPN_Y)

# Place the reference mirror, gates strapped above
(nd_source, nd_drain), _ = mos("nmosHV", 92.5, 6.0, 2, 4)
(nm_source, nm_drain), _ = mos("nmosHV", 98.6, 6.0, 2, 4)
rect("GatPoly", 92.84, 8.1, 102.94, 9.0)
via("GatPoly", "Metal1", 95.0, 8.65, 1)
for source in (nd_source, nm_source):
    vline("Metal1", source, VSS_Y + VSS_W, 6.5)
vline("Metal1", 95.0, 8.5, 9.65)
vline("Metal1", nd_drain, 7.5, PAD_Y + 0.3)
hline("Metal1", 95.0 - 0.15, nd_drain, 9.5)
via("Metal1", "Metal2", nd_drain, PAD_Y)
rise("o", nd_drain, PAD_Y)
vline("Metal1", nm_drain, 7.5, PAD_Y + 0.3)
via("Metal1", "Metal2", nm_drain, PAD_Y)
rise("refh", nm_drain, PAD_Y)

# Place the half-stage: npn with its base at vdda, degeneration on its side, four tail units
base, collector, emitter = npn(108.2)
via("Metal1", "Metal2", collector, PAD_Y)
rise("coll", collector, PAD_Y)
to_vdda(base, PAD_Y)
k.place(top, k.pcell("rppd", w="4u", l="8.1u"), 120.6, NPN_Y - 2.0, rotation=90)
hline("Metal2", emitter, 112.22, NPN_Y, 0.6)
via("Metal1", "Metal2", 112.22, NPN_Y)
stripes, (gate_left, gate_right) = mos("nmosHV", 122.5, 6.0, 4, 1, 4)
for source in stripes[::2]:
    vline("Metal1", source, VSS_Y + VSS_W, 6.5)
for drain in stripes[1::2]:
    vline("Metal1", drain, 6.5, 7.75)
hline("Metal1", 120.73, stripes[3] + 0.15, 7.6)
rect("GatPoly", gate_left, 5.0, 129.15, 5.9)
via("GatPoly", "Metal1", 129.0, 5.3, 1)
vline("Metal1", 129.0, 5.15, PAD_Y + 0.3)
via("Metal1", "Metal2", 129.0, PAD_Y)
rise("vbi", 129.0, PAD_Y)

# Place the followers of the collector and the reference
for x, net_base, net_emitter in ((134.0, "coll", "fs"), (140.7, "refh", "fr")):
    base, collector, emitter = npn(x)
    via("Metal1", "Metal2", base, PAD_Y)
    rise(net_base, base, PAD_Y)
    to_vdda(collector, PAD_Y)
    rise(net_emitter, emitter, NPN_Y)

# Place the error amplifier, two devices a side in ABBA order, emitters joined
for x, net_base, net_collector in ((148.0, "fs", "da"), (154.7, "fr", "vbi"), (161.4, "fr", "vbi"),
                                   (168.1, "fs", "da")):
    base, collector, emitter = npn(x)
    via("Metal1", "Metal2", base, PAD_Y)
    rise(net_base, base, PAD_Y)
    via("Metal1", "Metal2", collector, PAD_Y)
    rise(net_collector, collector, PAD_Y)
hline("Metal2", 148.0 + 0.9, emitter, NPN_Y, 0.6)
rise("ea", emitter, NPN_Y)

# Place the filter resistor, heads up under the channel
inner, outer = resistor("rf", 172.5, PAD_Y, flip=True)
via("Metal1", "Metal2", inner, PAD_Y)
rise("vbi", inner, PAD_Y)
via("Metal1", "Metal2", outer, PAD_Y)
rise("vbn", outer, PAD_Y)

# Place the pump reference sink, two strings of five joined at iref in the middle
# Abut the units' ThickGateOx, which must merge when closer than 0.86 um (TGO.e).
units = [mos("nmosHV", 205.0 + 2.22 * j, 6.0, 1, 1)[0] for j in range(10)]
vline("Metal1", units[0][0], VSS_Y + VSS_W, 6.5)
vline("Metal1", units[-1][1], VSS_Y + VSS_W, 6.5)
for (_, right), (left, _) in zip(units, units[1:]):
    vline("Metal1", right, 6.5, 7.75, 0.16)
    vline("Metal1", left, 6.5, 7.75, 0.16)
    hline("Metal1", right - 0.08, left + 0.08, 7.6)
rect("GatPoly", 204.25, 5.0, units[-1][1] - 0.19, 5.9)
via("GatPoly", "Metal1", 204.4, 5.3, 1)
vline("Metal1", 204.4, 5.15, PAD_Y + 0.15)
hline("Metal1", outer, 204.55, PAD_Y)
iref_x = (units[4][1] + units[5][0]) / 2
via("Metal1", "Metal2", iref_x, 7.6, 1)
rise("iref", iref_x, 7.6)

# Place r1 and the Vbe resistors
head_b, head_x = resistor("r1", 1.0, HEAD_T)
fall("b", head_b, HEAD_T)
fall("x", head_x, HEAD_T)
head_a, ground = resistor("r2a", 4.6, HEAD_T)
fall("a", head_a, HEAD_T)
to_vss(ground, HEAD_T)
head_b, ground = resistor("r2b", 22.0, HEAD_T)
fall("b", head_b, HEAD_T)
to_vss(ground, HEAD_T)

# Place the amplifier's mirror and the three sources: ph pg | m1 m2 m3
y, ((ph, _), (pg, _), (m1, _), (m2, _), (m3, _)) = pmos_row(41.2, 5, 20, 1, 2)
rect("GatPoly", ph[0] + 0.19, HEAD_T - 0.35, pg[-1] - 0.19, y - 0.1)
rect("GatPoly", m1[0] + 0.19, HEAD_T - 0.35, m3[-1] - 0.19, y - 0.1)
vline("Metal1", ph[1], HEAD_T, y + 0.3)
via("GatPoly", "Metal1", ph[1], HEAD_T)
fall("gd", ph[1], HEAD_T)
fall("g", pg[1], y + 0.5)
via("GatPoly", "Metal1", m1[0], HEAD_T)
fall("g", m1[0], HEAD_T)
fall("a", m1[1], y + 0.5)
fall("b", m2[1], y + 0.5)
fall("o", m3[1], y + 0.5)

# Place the level shifters, each in its own NWell tied to its source
for x, net_gate, net_source in ((63.6, "a", "sa"), (67.8, "b", "sb")):
    y = HEAD_T + 1.2
    (source, drain), (gate_left, gate_right) = mos("pmos", x, y, 4, 0.5)
    rect("GatPoly", gate_left, HEAD_T - 0.35, gate_right, y - 0.1)
    via("GatPoly", "Metal1", (gate_left + gate_right) / 2, HEAD_T)
    fall(net_gate, (gate_left + gate_right) / 2, HEAD_T)
    k.place(top, k.pcell("ntap1", w="1u", l="1u"), x - 0.65, y + 4.6)
    rect("NWell", x - 0.9, y - 0.31, x + 1.49, y + 5.85)
    vline("Metal1", source, y + 4.0, y + 5.1, 0.16)
    hline("Metal1", x - 0.7, source + 0.08, y + 5.1, 0.6)
    fall(net_source, x - 0.5, y + 5.1)
    vline("Metal1", drain, y - 0.5, y, 0.16)
    hline("Metal1", drain - 0.08, x + 2.0, y - 0.35)
    to_vss(x + 2.0, y - 0.35)

# Place the shifters' pull-ups and the amplifier's tail resistor
head_sa, supply = resistor("rsa", 71.0, HEAD_T)
fall("sa", head_sa, HEAD_T)
to_vdda(supply, HEAD_T, "Metal1", "Metal2")
head_sb, supply = resistor("rsb", 101.8, HEAD_T)
fall("sb", head_sb, HEAD_T)
to_vdda(supply, HEAD_T, "Metal1", "Metal2")
head_ge, ground = resistor("rge", 132.9, HEAD_T)
hline("Metal1", head_ge - 0.8, head_ge, HEAD_T)
fall("ge", head_ge - 0.8, HEAD_T)
to_vss(ground, HEAD_T)

# Place the start-up resistor and the swing reference
head_s, supply = resistor("rsu", 143.5, HEAD_T)
fall("s", head_s, HEAD_T)
to_vdda(supply, HEAD_T, "Metal1", "Metal2")
head_refh, supply = resistor("rsw", 177.6, HEAD_T)
fall("refh", head_refh, HEAD_T)
to_vdda(supply, HEAD_T, "Metal1", "Metal2")

# Place five ring loads in series, joined head to head
loads = k.pcell("rppd", w="4u", l="5.9u")
top_y = HEAD_T + 0.28 + 5.9 + 0.28
for i in range(5):
    k.place(top, loads, 185.0 + 5.0 * i, HEAD_T + 0.28)
for i in range(4):
    y = HEAD_T if i % 2 == 0 else top_y
    hline("Metal1", 185.0 + 5.0 * i + 3.9, 185.0 + 5.0 * (i + 1) + 0.1, y)
to_vdda(187.0, top_y, "Metal1", "Metal2")
fall("coll", 207.0, HEAD_T)

# Place the follower loads and the amplifier's tail
for x, net in ((210.6, "fs"), (221.0, "fr")):
    head, ground = resistor("r" + net, x, HEAD_T)
    fall(net, head, HEAD_T)
    to_vss(ground, HEAD_T)
head_ea, ground = resistor("rta", 231.4, HEAD_T)
fall("ea", head_ea, HEAD_T)
to_vss(ground, HEAD_T)

# Place the amplifier's load mirror, drains joined below the gates
y, ((pa, _), (pb, _)) = pmos_row(235.6, 2, 20, 0.5, 4)
rect("GatPoly", pa[0] + 0.19, HEAD_T - 0.35, pb[-1] - 0.19, y - 0.1)
for stripes in (pa, pb):
    for drain in stripes[1::2]:
        vline("Metal1", drain, y - 0.5, y, 0.16)
    hline("Metal1", stripes[1] - 0.08, stripes[3] + 0.08, y - 0.35)
vline("Metal1", pa[2], HEAD_T, y - 0.35, 0.7)
via("GatPoly", "Metal1", pa[2], HEAD_T)
fall("da", pa[2], HEAD_T)
fall("vbi", pb[1], y + 0.5)

# Lay the capacitors over the devices, bottom plates down to their tracks, top plates to the rails
CAP_Y = VSS_Y + VSS_W + 1.4


def capacitor(x, y, w, l, net, tap_x, strip, rail_y):
    k.place(top, k.pcell("cmim", w=f"{w}u", l=f"{l}u"), x, y)
    via("Metal3", "Metal5", tap_x, track(net))
    spans[net].append(tap_x)
    via("Metal2", "TopMetal1", strip, rail_y)
    vline("TopMetal1", strip, min(rail_y, y + l / 2), max(rail_y, y + l / 2), 2.0)


capacitor(2.0, 16.0, 10, 10, "g", 8.0, 7.0, VDDA_Y + VDDA_W / 2)
for i in range(4):
    capacitor(14.0 + 51.2 * i, CAP_Y, 50, 32, "vbn", 209.0, 24.0 + 51.2 * i, VSS_Y + VSS_W / 2)
capacitor(219.6, CAP_Y + 1.0, 30, 30, "vbi", 226.0, 224.6, VSS_Y + VSS_W / 2)

# Draw the channel's tracks, vbn and iref out to the right edge
spans["vbn"].append(WIDTH - LEFT - 0.3)
spans["iref"].append(WIDTH - LEFT - 0.3)
for net, xs in spans.items():
    hline("Metal3", min(xs) - 0.3, max(xs) + 0.3, track(net), TRACK_W)

# Check that tracks sharing a row keep apart
for row in set(TRACKS.values()):
    ends = sorted((min(spans[net]), max(spans[net]), net) for net in TRACKS if TRACKS[net] == row)
    for (_, right, net), (left, _, other) in zip(ends, ends[1:]):
        if left - right < 1.0:
            raise SystemExit(f"tracks {net} and {other} overlap in row {row}")

# Shift the devices off the left edge, then draw the rails with substrate taps under vss
top.transform(pya.Trans(um(LEFT), 0))
for y, width in ((VSS_Y, VSS_W), (VDDA_Y, VDDA_W)):
    rect("Metal1", 0, y, WIDTH, y + width)
    rect("Metal2", 0, y, WIDTH, y + width)
    for x in range(3, int(WIDTH) - 2, 6):
        k.via(top, "Metal1", "Metal2", x, y + width / 2, 2, int(width / 0.41) - 1)
for x in range(6, int(WIDTH) - 2, 12):
    k.place(top, k.primitive("ptap1"), x - 0.39, VSS_Y + 0.4)

# Label the ports
k.pin(top, "vss", "Metal1", 0, VSS_Y, WIDTH, VSS_Y + VSS_W)
k.pin(top, "vdda", "Metal1", 0, VDDA_Y, WIDTH, VDDA_Y + VDDA_W)
for net in ("vbn", "iref"):
    k.pin(top, net, "Metal3", WIDTH - 2.0, track(net) - TRACK_W / 2, WIDTH, track(net) + TRACK_W / 2)

path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/replica.gds"
k.write(top, path)
print(f"replica: {WIDTH:g} x {H:g} um written to {path}")
