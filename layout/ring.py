"""Ring oscillator core layout"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya  # noqa: E402
from kit import Layout, um  # noqa: E402

# Capacitors of every ring node (cap_cmim sides, um); spice/ring.spice gives the same sizes
FIXED_CAP = 4.5
RANGE_CAP = 7.1

# Rails, shared with the replica beside the ring (y of the lower edge and width, um)
VSS_RAIL_Y = 0.0
VDDA_RAIL_Y = 71.4
RAIL_WIDTH = 3.0
HEIGHT = VDDA_RAIL_Y + RAIL_WIDTH

# Stage pitch, and the inverters' room left of stage 0
PITCH = 28.0
CENTRE = PITCH / 2
LEFT = 10.0

# Rows of the stage (y of Activ's lower edge, or its upper edge in the flipped row E)
ROW_A = 3.6
ROW_C = 17.3
ROW_E = 24.8
EMITTER_Y = 26.3
NPN_LOW = 31.8
NPN_HIGH = NPN_LOW + 7.11
LOAD_Y = 64.5

# Buses of the tail (y of the centre line)
BAND_B = {"b3": 9.8, "b2": 10.6, "b1": 11.4, "b0": 12.2, "b0n": 13.0, "b1n": 13.8, "b2n": 14.6,
          "vctrl": 15.4, "vcm": 16.2}
BAND_D = {"vbn": 19.3, "ts": 20.1, "tp": 20.9, "ca": 21.7, "cb": 22.5}
BUS = 0.3

# Gate leads of row A and drain leads of row C (x in the left half; the right half mirrors them)
GATE_LEADS = {"b3": 4.2, "b2": 5.6, "b1": 10.95, "b0": 12.65, "vctrl": 8.3}
MIRROR_BUS = {"b3": "b3", "b2": "b2n", "b1": "b1n", "b0": "b0n", "vctrl": "vcm"}
CASCODE_DRAINS = [3.93, 10.13, 13.53]

# Node tracks, one a ring node. A track beside another node's couples to a phase 36 degrees away,
# and the two tracks at the band's edges would have had a supply there instead, so every track
# lies between two vdda shields.
NODES = ["op0", "op1", "op2", "op3", "op4", "on0", "on1", "on2", "on3", "on4"]
TRACK_Y = 43.3
TRACK_PITCH = 1.0
TRACKS = {name: TRACK_Y + TRACK_PITCH * (2 * index + 1) for index, name in enumerate(NODES)}
SHIELDS = [TRACK_Y + TRACK_PITCH * 2 * index for index in range(len(NODES) + 1)]
BAND_TOP = SHIELDS[-1] + 0.4

# Spines of the left half: output, primary input, secondary input (the right half mirrors them)
SPINE = {"out": 5.1, "primary": 9.6, "secondary": 8.2}
WIDE = 0.3

# Node connections of each stage: output, primary and secondary inputs of each half, crossed at the wrap
STAGES = [
    {"on": "on0", "op": "op0", "ip": "on4", "in": "op4", "sp": "on3", "sn": "op3"},
    {"on": "on1", "op": "op1", "ip": "op0", "in": "on0", "sp": "on4", "sn": "op4"},
    {"on": "on2", "op": "op2", "ip": "op1", "in": "on1", "sp": "op0", "sn": "on0"},
    {"on": "on3", "op": "op3", "ip": "op2", "in": "on2", "sp": "op1", "sn": "on1"},
    {"on": "on4", "op": "op4", "ip": "op3", "in": "on3", "sp": "op2", "sn": "on2"},
]

# Band-bit inverters: cell, bit, x of the A and Y pins inside the cell
STANDARD_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                              "gds", "sg13g2_stdcell.gds")
INVERTERS = [("sg13g2_inv_1", "b0", 0.47, 0.97), ("sg13g2_inv_2", "b1", 0.445, 1.23),
             ("sg13g2_inv_4", "b2", 1.24, 2.39)]

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                                "sg13g2.lyp")

kit = Layout()


def standard_cells(names):
    """Copies of kit standard cells."""
    library = pya.Layout()
    library.read(STANDARD_CELLS)
    cells = []
    for name in names:
        cells.append(kit.cell(name))
        cells[-1].copy_tree(library.cell(name))
    return cells


def mirrored(x):
    return PITCH - x


def box(cell, layer, x1, y1, x2, y2):
    kit.box(cell, layer, x1, y1, x2, y2)


def stack(cell, bottom, top, x, y):
    """Via stack with the inner metals padded to their minimum area."""
    kit.via(cell, bottom, top, x, y)
    order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    if bottom in order and top in order:
        for layer in order[order.index(bottom) + 1:order.index(top)]:
            box(cell, layer, x - 0.37, y - 0.1, x + 0.37, y + 0.1)


class Mos:
    """A kit MOS with its gates strapped on the far side from its sources."""

    def __init__(self, cell, model, width, fingers, x, y, flip=False):
        length = 1.0 if model == "nmosHV" else 0.13
        self.finger = width / fingers
        pitch = length + 0.38
        self.sign = -1 if flip else 1
        self.y = y
        device = kit.pcell(model, w=f"{width:g}u", l=f"{length:g}u", ng=fingers)
        kit.place(cell, device, x, y, mirror=flip)
        strips = [x + 0.15 + index * pitch for index in range(fingers + 1)]
        self.sources, self.drains = strips[0::2], strips[1::2]
        self.mid = self.at(self.finger / 2)

        # Strap the gates and contact them
        first, last = x + 0.34, x + 0.34 + (fingers - 1) * pitch + length
        centre = (first + last) / 2
        box(cell, "GatPoly", min(first, centre - 0.15), self.at(self.finger + 0.1),
            max(last, centre + 0.15), self.at(self.finger + 0.6))
        for index in range(fingers):
            kit.via(cell, "GatPoly", "Metal1", x + 0.34 + index * pitch + length / 2, self.at(self.finger + 0.35))
        self.gate = self.at(self.finger + 0.35)
        self.gate_span = (first - 0.1, last + 0.1)
        box(cell, "Metal1", first - 0.1, self.at(self.finger + 0.2), last + 0.1, self.at(self.finger + 0.5))

    def at(self, height):
        return self.y + self.sign * height

    def tie_sources(self, cell, to):
        """Run every source strip to the line at y = to."""
        for x in self.sources:
            box(cell, "Metal1", x - 0.08, self.y, x + 0.08, to)

    def strap_drains(self, cell, y=None):
        """Via1 on every drain strip and a Metal2 strap across them."""
        y = self.mid if y is None else y
        for x in self.drains:
            kit.via(cell, "Metal1", "Metal2", x, y)
        box(cell, "Metal2", self.drains[0] - 0.145, y - 0.1, self.drains[-1] + 0.145, y + 0.1)
        return y


def half_cell():
    """Left half of a stage: its output node's devices and the mirror-symmetric part of the tail."""
    cell = kit.cell("ring_half")
    npn = kit.primitive("npn13G2")
    out, primary, secondary = SPINE["out"], SPINE["primary"], SPINE["secondary"]

    # Place the pairs: primary row above the secondary row, outer and inner column
    outer, inner = CENTRE - 10.05, CENTRE - 3.35
    for y in (NPN_LOW, NPN_HIGH):
        for x in (outer, inner):
            kit.place(cell, npn, x, y)

        # Join collectors, bases and emitters of each row
        box(cell, "Metal1", outer - 0.925, y + 1.01, inner + 0.925, y + 1.25)
        box(cell, "Metal1", outer - 0.975, y - 1.26, inner + 0.975, y - 1.02)
        box(cell, "Metal2", outer + 0.9, y - 0.3, inner - 0.9, y + 0.3)

        # Reach the collectors from the output spine
        stack(cell, "Metal1", "Metal4", out, y + 1.13)
    stack(cell, "Metal1", "Metal4", primary, NPN_HIGH - 1.14)
    stack(cell, "Metal1", "Metal4", secondary, NPN_LOW - 1.14)

    # Degenerate the emitters
    emitter = kit.pcell("rppd", w="4u", l="1.16u")
    for x in (CENTRE - 5.5, CENTRE - 11.0):
        kit.place(cell, emitter, x, EMITTER_Y)
    top = EMITTER_Y + 1.44
    stack(cell, "Metal2", "Metal3", inner, NPN_HIGH)
    box(cell, "Metal3", inner - 0.15, top, inner + 0.15, NPN_HIGH)
    stack(cell, "Metal1", "Metal3", inner, top)
    stack(cell, "Metal2", "Metal3", CENTRE - 7.3, NPN_LOW)
    box(cell, "Metal3", CENTRE - 7.45, top, CENTRE - 7.15, NPN_LOW)
    stack(cell, "Metal1", "Metal3", CENTRE - 7.3, top)

    # Tie the primary resistor to the centre and take the secondary one down to ts
    bottom = EMITTER_Y - 0.28
    box(cell, "Metal1", CENTRE - 1.6, bottom - 0.15, CENTRE, bottom + 0.15)
    stack(cell, "Metal1", "Metal4", 6.0, bottom)
    box(cell, "Metal4", 5.85, BAND_D["ts"], 6.15, bottom)
    stack(cell, "Metal3", "Metal4", 6.0, BAND_D["ts"])

    # Load the output
    load = kit.pcell("rppd", w="4u", l="5.9u")
    kit.place(cell, load, out - 2.0, LOAD_Y)
    box(cell, "Metal1", out - 1.98, LOAD_Y + 6.03, out + 1.98, VDDA_RAIL_Y + 0.5)
    stack(cell, "Metal1", "Metal4", out, LOAD_Y - 0.28)

    # Run the spines: the output one reaches the edge, the inputs cross the track band
    box(cell, "Metal4", out - WIDE / 2, NPN_LOW + 1.13, out + WIDE / 2, HEIGHT)
    box(cell, "Metal4", primary - WIDE / 2, NPN_HIGH - 1.14, primary + WIDE / 2, BAND_TOP)
    box(cell, "Metal4", secondary - WIDE / 2, NPN_LOW - 1.14, secondary + WIDE / 2, BAND_TOP)

    # Slow the node: fixed capacitor over the load, range capacitor over the pairs, one top plate
    fixed = kit.pcell("cmim", w=f"{FIXED_CAP}u", l=f"{FIXED_CAP}u")
    ranged = kit.pcell("cmim", w=f"{RANGE_CAP}u", l=f"{RANGE_CAP}u")
    fixed_x, fixed_y = CENTRE - 7.0 - FIXED_CAP / 2, LOAD_Y - 0.3
    range_x, range_y = CENTRE - 7.0 - RANGE_CAP / 2, (NPN_LOW + NPN_HIGH - RANGE_CAP) / 2
    kit.place(cell, fixed, fixed_x, fixed_y)
    kit.place(cell, ranged, range_x, range_y)
    island = SHIELDS[0] - 2.0
    box(cell, "TopMetal1", range_x - 0.05, range_y - 0.05, range_x + RANGE_CAP + 0.05, range_y + RANGE_CAP + 0.05)
    box(cell, "TopMetal1", out - 0.85, range_y + RANGE_CAP, out + 0.85, fixed_y + FIXED_CAP / 2)
    kit.via(cell, "Metal4", "TopMetal1", out, island)

    # Tie the fixed capacitor's plate to vdda
    box(cell, "Metal5", 7.5, fixed_y + FIXED_CAP, 8.5, VDDA_RAIL_Y + 1.8)
    stack(cell, "Metal2", "Metal5", 8.0, VDDA_RAIL_Y + 1.4)

    # Switch the range capacitor's plate to vss through b3, and bleed it
    cap = 3.3
    kit.via(cell, "Metal4", "Metal5", cap, range_y - 0.3)
    switch = Mos(cell, "nmos", 8, 4, 2.4, ROW_A)
    switch.tie_sources(cell, VSS_RAIL_Y + RAIL_WIDTH)
    strap = switch.strap_drains(cell)
    box(cell, "Metal4", cap - WIDE / 2, strap, cap + WIDE / 2, range_y - 0.3)
    stack(cell, "Metal2", "Metal4", cap, strap)
    bleed = kit.pcell("rppd", w="0.5u", l="18.825u", b=1, ps="0.3u")
    kit.place(cell, bleed, 0.45, ROW_A + 0.2)
    box(cell, "Metal1", 0.47, VSS_RAIL_Y + RAIL_WIDTH - 0.1, 0.93, ROW_A - 0.1)
    kit.via(cell, "Metal1", "Metal2", 1.5, ROW_A - 0.08)
    box(cell, "Metal2", 1.355, ROW_A - 0.18, switch.drains[0] + 0.1, ROW_A + 0.02)
    box(cell, "Metal2", switch.drains[0] - 0.1, ROW_A - 0.18, switch.drains[0] + 0.1, strap)
    lead = GATE_LEADS["b3"]
    kit.via(cell, "Metal1", "Metal2", lead, switch.gate)
    box(cell, "Metal2", lead - 0.1, switch.gate, lead + 0.1, BAND_B["b3"] + 0.15)
    kit.via(cell, "Metal2", "Metal3", lead, BAND_B["b3"])

    # Switch the band units: lv switch under its hv cascode
    units = [(4, 5.14, 2.4, 6.82, "b2"), (2, 9.6, 8.6, 10.26, "b1"), (1, 11.4, 12.0, 12.06, "b0")]
    for count, switch_x, cascode_x, riser, bit in units:
        gate_x = GATE_LEADS[bit]
        switch = Mos(cell, "nmos", 4 * count, count, switch_x, ROW_A)
        switch.tie_sources(cell, VSS_RAIL_Y + RAIL_WIDTH)
        switch.strap_drains(cell)
        cascode = Mos(cell, "nmosHV", count, count, cascode_x, ROW_C)
        cascode.tie_sources(cell, ROW_C - 0.25)
        line_left = min(cascode.sources[0], riser) - 0.15
        line_right = max(cascode.sources[-1], riser) + 0.15
        box(cell, "Metal1", line_left, ROW_C - 0.55, line_right, ROW_C - 0.25)
        box(cell, "Metal2", riser - 0.1, switch.mid, riser + 0.1, ROW_C - 0.4)
        kit.via(cell, "Metal1", "Metal2", riser, ROW_C - 0.4)

        # Lead the switch gate up the bus band and the cascode drain up to the tail buses
        box(cell, "Metal1", min(switch.gate_span[0], gate_x - 0.15), switch.gate - 0.15,
            max(switch.gate_span[1], gate_x + 0.15), switch.gate + 0.15)
        kit.via(cell, "Metal1", "Metal2", gate_x, switch.gate)
        box(cell, "Metal2", gate_x - 0.1, switch.gate, gate_x + 0.1, BAND_B["vcm"] + 0.15)
        drain = cascode.strap_drains(cell)
        box(cell, "Metal2", cascode.drains[0] - 0.1, drain, cascode.drains[0] + 0.1, BAND_D["tp"] + 0.15)

    # Merge the thick oxide of the two halves' inner cascodes
    box(cell, "ThickGateOx", CENTRE - 0.2, ROW_C - 0.52, CENTRE, ROW_C + 1.52)

    # Join the cascode gates to the other half and to vbn
    box(cell, "Metal1", 2.64, ROW_C + 1.2, CENTRE, ROW_C + 1.5)
    kit.via(cell, "Metal1", "Metal2", 7.2, ROW_C + 1.35)
    box(cell, "Metal2", 7.1, ROW_C + 1.35, 7.3, BAND_D["vbn"])
    kit.via(cell, "Metal2", "Metal3", 7.2, BAND_D["vbn"])

    # Steer from vctrl: source to ca, drain to ts, each through Metal4
    steer = Mos(cell, "nmos", 10, 2, 7.88, ROW_A)
    steer.tie_sources(cell, ROW_A - 0.2)
    box(cell, "Metal1", steer.sources[0] - 0.08, ROW_A - 0.38, 9.2, ROW_A - 0.2)
    stack(cell, "Metal1", "Metal4", 9.05, ROW_A - 0.27)
    box(cell, "Metal4", 8.9, ROW_A - 0.27, 9.2, BAND_D["cb"] + 0.15)
    stack(cell, "Metal1", "Metal4", steer.drains[0], steer.mid)
    box(cell, "Metal4", steer.drains[0] - 0.15, steer.mid, steer.drains[0] + 0.15, BAND_D["tp"] + 0.15)
    lead = GATE_LEADS["vctrl"]
    kit.via(cell, "Metal1", "Metal2", lead, steer.gate)
    box(cell, "Metal1", lead - 0.15, steer.gate - 0.15, steer.gate_span[1], steer.gate + 0.15)
    box(cell, "Metal2", lead - 0.1, steer.gate, lead + 0.1, BAND_B["vcm"] + 0.15)

    # Tie the tail's second vss line down to the rail
    box(cell, "Metal4", 0.85, VSS_RAIL_Y + 1.5, 1.15, ROW_E + 0.5)
    stack(cell, "Metal2", "Metal4", 1.0, VSS_RAIL_Y + 1.5)
    stack(cell, "Metal1", "Metal4", 1.0, ROW_E + 0.5)
    return cell


def stage_cell(half):
    """One stage: two mirrored halves, the tail's asymmetric part, buses, tracks and rails."""
    cell = kit.cell("ring_stage")
    kit.place(cell, half, 0, 0)
    cell.insert(pya.CellInstArray(half.cell_index(), pya.Trans(2, True, um(PITCH), 0)))

    # Draw the rails, the buses that run the whole row and the node tracks
    for y in (VSS_RAIL_Y, VDDA_RAIL_Y):
        for layer in ("Metal1", "Metal2"):
            box(cell, layer, 0, y, PITCH, y + RAIL_WIDTH)
        for x in (3.0, 11.0, 17.0, 25.0):
            kit.via(cell, "Metal1", "Metal2", x, y + RAIL_WIDTH / 2, columns=6, rows=6)
    for y in list(BAND_B.values()) + [BAND_D["vbn"]]:
        box(cell, "Metal3", 0, y - BUS / 2, PITCH, y + BUS / 2)
    for name in ("ts", "tp", "ca", "cb"):
        y = BAND_D[name]
        box(cell, "Metal3", 1.8, y - BUS / 2, PITCH - 1.8, y + BUS / 2)
    for y in list(TRACKS.values()) + SHIELDS:
        box(cell, "Metal3", 0, y - WIDE / 2, PITCH, y + WIDE / 2)

    # Tie the shields to vdda
    box(cell, "Metal4", CENTRE - WIDE / 2, SHIELDS[0], CENTRE + WIDE / 2, VDDA_RAIL_Y + 1.5)
    stack(cell, "Metal2", "Metal4", CENTRE, VDDA_RAIL_Y + 1.5)
    for y in SHIELDS:
        kit.via(cell, "Metal3", "Metal4", CENTRE, y)

    # Tap the substrate under the vss rail
    tap = kit.primitive("ptap1")
    for x in (3.0, 10.0, 17.2, 24.2):
        kit.place(cell, tap, x, VSS_RAIL_Y + 1.1)

    # Land each half's leads on its own buses
    for bit, x in GATE_LEADS.items():
        if bit != "b3":
            kit.via(cell, "Metal2", "Metal3", x, BAND_B[bit])
            kit.via(cell, "Metal2", "Metal3", mirrored(x), BAND_B[MIRROR_BUS[bit]])
    for x in CASCODE_DRAINS:
        kit.via(cell, "Metal2", "Metal3", x, BAND_D["ts"])
        kit.via(cell, "Metal2", "Metal3", mirrored(x), BAND_D["tp"])
    stack(cell, "Metal3", "Metal4", 9.05, BAND_D["ca"])
    stack(cell, "Metal3", "Metal4", mirrored(9.05), BAND_D["cb"])
    stack(cell, "Metal3", "Metal4", 8.54, BAND_D["ts"])
    stack(cell, "Metal3", "Metal4", mirrored(8.54), BAND_D["tp"])

    # Sink the floors and the steering units in row E, gates down towards vbn, sources up to vss
    floors = [(2, 2.4, "cb"), (2, 5.86, "ca"), (1, 9.32, "ts"), (8, 14.5, "tp")]
    for count, x, net in floors:
        device = Mos(cell, "nmosHV", count, count, x, ROW_E, flip=True)
        device.tie_sources(cell, ROW_E + 0.3)
        device.strap_drains(cell)
        lead = device.drains[1] if count == 8 else device.drains[0]
        box(cell, "Metal2", lead - 0.1, BAND_D[net], lead + 0.1, device.mid)
        kit.via(cell, "Metal2", "Metal3", lead, BAND_D[net])
    box(cell, "Metal1", 0.7, ROW_E + 0.25, PITCH - 0.7, ROW_E + 0.75)
    gate = ROW_E - 1.35
    box(cell, "Metal1", 2.64, gate - 0.15, PITCH - 2.3, gate + 0.15)
    kit.via(cell, "Metal1", "Metal2", 12.5, gate)
    box(cell, "Metal2", 12.4, BAND_D["vbn"], 12.6, gate)
    kit.via(cell, "Metal2", "Metal3", 12.5, BAND_D["vbn"])

    # Spread the steering between ca and cb
    spread = kit.pcell("rppd", w="1u", l="0.68u", b=5, ps="0.3u")
    kit.place(cell, spread, 15.0, 19.8)
    for x, net in ((15.5, "ca"), (22.0, "cb")):
        kit.via(cell, "Metal1", "Metal2", x, 19.5)
        box(cell, "Metal2", x - 0.1, 19.5, x + 0.1, BAND_D[net])
        kit.via(cell, "Metal2", "Metal3", x, BAND_D[net])

    # Join the primary resistors to tp
    bottom = EMITTER_Y - 0.28
    stack(cell, "Metal1", "Metal4", CENTRE, bottom)
    box(cell, "Metal4", CENTRE - 0.15, BAND_D["tp"], CENTRE + 0.15, bottom)
    stack(cell, "Metal3", "Metal4", CENTRE, BAND_D["tp"])
    return cell


def picture(gds, png):
    """Render the layout with its drawn device and routing layers."""
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    shown = {1, 5, 8, 10, 30, 50, 67, 126, 36}  # Activ, GatPoly, Metal1 to TopMetal1, MIM
    for layer in view.each_layer():
        layer.visible = layer.source_layer in shown and layer.source_datatype == 0
    view.zoom_fit()
    view.save_image(png, 1500, 760)
    print(f"wrote {png}")


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ring.gds"
    half = half_cell()
    stage = stage_cell(half)
    top = kit.cell("ring")
    right = LEFT + len(STAGES) * PITCH

    # Place the stages and connect each spine to its node's track.
    # Every node has one track across the whole row and three spines: the output spine of its own
    # stage, a primary spine in the next stage and a secondary spine two stages on. Spines of a kind
    # are alike in every stage and in both halves, and each crosses the whole band, so every node's
    # wire is the same metal whatever its stage, and the crossed wrap only moves a spine's via.
    spines = {"on": SPINE["out"], "ip": SPINE["primary"], "sp": SPINE["secondary"]}
    for index, nodes in enumerate(STAGES):
        x = LEFT + index * PITCH
        kit.place(top, stage, x, 0)
        for port, spine in spines.items():
            kit.via(top, "Metal3", "Metal4", x + spine, TRACKS[nodes[port]])
            other = {"on": "op", "ip": "in", "sp": "sn"}[port]
            kit.via(top, "Metal3", "Metal4", x + mirrored(spine), TRACKS[nodes[other]])

        # Bring the outputs to the upper edge
        for port, spine in (("on", SPINE["out"]), ("op", mirrored(SPINE["out"]))):
            kit.via(top, "Metal3", "Metal4", x + spine, HEIGHT - 0.3)
            kit.pin(top, nodes[port], "Metal3", x + spine - 0.3, HEIGHT - 0.6, x + spine + 0.3, HEIGHT)

    # Extend rails and buses over the inverters to the left edge
    for y in (VSS_RAIL_Y, VDDA_RAIL_Y):
        for layer in ("Metal1", "Metal2"):
            box(top, layer, 0, y, LEFT, y + RAIL_WIDTH)
    buses = dict(BAND_B, vbn=BAND_D["vbn"])
    for name, y in buses.items():
        box(top, "Metal3", 0, y - BUS / 2, LEFT, y + BUS / 2)
        if not name.endswith("n") or name == "vbn":
            kit.pin(top, name, "Metal3", 0, y - BUS / 2, 0.6, y + BUS / 2)
    kit.pin(top, "vss", "Metal2", 0, VSS_RAIL_Y, 1.0, VSS_RAIL_Y + RAIL_WIDTH)
    kit.pin(top, "vdda", "Metal2", 0, VDDA_RAIL_Y, 1.0, VDDA_RAIL_Y + RAIL_WIDTH)

    # Invert the band bits on vddl; A and Y lead up to the bit's bus and its complement's
    base = VSS_RAIL_Y + RAIL_WIDTH
    x = 1.0
    cells = standard_cells([name for name, _, _, _ in INVERTERS])
    for inverter, (name, bit, a_x, y_x) in zip(cells, INVERTERS):
        kit.place(top, inverter, x, base)
        kit.via(top, "Metal1", "Metal2", x + a_x, base + 1.685)
        box(top, "Metal2", x + a_x - 0.1, base + 1.685, x + a_x + 0.1, BAND_B[bit])
        kit.via(top, "Metal2", "Metal3", x + a_x, BAND_B[bit])
        kit.place(top, kit.pcell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1),
                  x + y_x, base + 1.69, rotation=90)
        box(top, "Metal2", x + y_x - 0.1, base + 1.69, x + y_x + 0.1, BAND_B[bit + "n"])
        kit.via(top, "Metal2", "Metal3", x + y_x, BAND_B[bit + "n"])
        x += kit.bbox(inverter)[2] - 0.24

    # Feed the inverters' rail from the vddl pin
    box(top, "Metal1", 0, base + 3.56, 1.0, base + 4.0)
    kit.via(top, "Metal1", "Metal2", 0.4, base + 3.78)
    kit.pin(top, "vddl", "Metal2", 0, base + 3.5, 0.8, base + 4.06)
    kit.write(top, path)
    print(f"wrote {path}: {right:.1f} x {HEIGHT:.1f} um")
    if len(sys.argv) > 2:
        picture(path, sys.argv[2])


if __name__ == "__main__":
    main()
