import pya

# device sizes: kind, w and l in um, fingers
SIZES = {
    "xsw_0": ("nmos", 2, 0.13, 1),
    "xsw_1": ("nmos", 4, 0.13, 1),
    "xsw_3a": ("nmos", 4, 0.13, 1),
    "xsw_3b": ("nmos", 4, 0.13, 1),
    "xnref": ("nmos", 8, 0.52, 4),
    "xnref_off": ("nmos", 0.5, 0.13, 1),
    "xpcopy": ("nmos", 8, 0.52, 4),
    "xpref": ("pmos", 16, 0.52, 4),
    "xpref_off": ("pmos", 0.5, 0.13, 1),
    "xs1_ps": ("pmos", 56, 0.52, 14),
    "xs1_p1": ("pmos", 4, 0.13, 1),
    "xs1_p2": ("pmos", 4, 0.13, 1),
    "xs1_pf": ("pmos", 0.3, 0.13, 1),
    "xs1_n2": ("nmos", 2, 0.13, 1),
    "xs1_n1": ("nmos", 2, 0.13, 1),
    "xs1_nf": ("nmos", 0.2, 0.13, 1),
    "xs1_ns": ("nmos", 28, 0.52, 14),
    "xs2_ps": ("pmos", 56, 0.52, 14),
    "xs2_p1": ("pmos", 4, 0.13, 1),
    "xs2_p2": ("pmos", 4, 0.13, 1),
    "xs2_pf": ("pmos", 0.3, 0.13, 1),
    "xs2_n2": ("nmos", 2, 0.13, 1),
    "xs2_n1": ("nmos", 2, 0.13, 1),
    "xs2_nf": ("nmos", 0.2, 0.13, 1),
    "xs2_ns": ("nmos", 28, 0.52, 14),
    "xs3_ps": ("pmos", 56, 0.52, 14),
    "xs3_p1": ("pmos", 4, 0.13, 1),
    "xs3_p2": ("pmos", 4, 0.13, 1),
    "xs3_pf": ("pmos", 0.3, 0.13, 1),
    "xs3_n2": ("nmos", 2, 0.13, 1),
    "xs3_n1": ("nmos", 2, 0.13, 1),
    "xs3_nf": ("nmos", 0.2, 0.13, 1),
    "xs3_ns": ("nmos", 28, 0.52, 14),
    "xhold_1": ("nmos", 0.5, 0.13, 1),
    "xhold_2": ("pmos", 0.5, 0.13, 1),
    "xhold_3": ("nmos", 0.5, 0.13, 1),
    "xsq1_p": ("pmos", 1, 0.13, 1),
    "xsq1_n": ("nmos", 0.5, 0.13, 1),
    "xsq2_p": ("pmos", 3, 0.13, 1),
    "xsq2_n": ("nmos", 1.5, 0.13, 1),
}

# spacings and widths in um
GAP = 0.42          # active to active between devices of a starving row
STACK_GAP = 0.25    # the same in the stack rows
PAD = 0.29          # via landing: 0.19 cut, 0.05 all round
TRACK = 0.22        # metal2 track
PITCH = 0.5         # leaves 0.21 between landings
RAIL = 2.0          # supply rails carry up to about 2 mA
STAGE = 0.4         # a whole stage current runs here
SPINE = 0.6         # supply risers at the right

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("shoclk_ring")
ACTIV, POLY, CONT, M1, M1PIN, M1TEXT, VIA1, M2, VIA2, M3, NWELL, PSD = (
    layout.layer(a, b) for a, b in
    ((1, 0), (5, 0), (6, 0), (8, 0), (8, 2), (8, 25), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0), (14, 0)))


def snap(v):
    return round(v / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    top.shapes(layer).insert(pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y, landing=True):
    square(VIA1, x, y, 0.19)
    if landing:
        square(M1, x, y, PAD)
    square(M2, x, y, PAD)


def via2(x, y):
    square(VIA2, x, y, 0.19)
    square(M2, x, y, PAD)
    square(M3, x, y, PAD)


def label(x, y, text, w=0.16, h=0.3):
    """Port on metal1: Magic reads the pin layer's text, the kit's KLayout LVS the text layer."""
    rect(M1PIN, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    for layer in (M1PIN, M1TEXT):
        top.shapes(layer).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))


class Half:
    """One side of the cell, in u: the distance out from the middle line."""

    def __init__(self, middle, sign):
        self.middle, self.sign = middle, sign

    def y(self, u):
        return self.middle + self.sign * u

    def rect(self, layer, x0, u0, x1, u1):
        rect(layer, x0, self.y(u0), x1, self.y(u1))

    def vertical(self, x, u0, u1, width=0.22, layer=None):
        self.rect(layer or M1, x - width / 2, u0, x + width / 2, u1)

    def via1(self, x, u, landing=True):
        via1(x, self.y(u), landing)


class Device:
    """A kit PCell with its active's inner edge at u = edge."""

    def __init__(self, half, name, x, edge):
        kind, w, l, ng = SIZES[name]
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
        active = cell.bbox_per_layer(ACTIV).to_dtype(layout.dbu)
        self.half, self.name, self.edge = half, name, edge
        self.left, self.right = x, x + active.width()
        self.height = active.height()
        dx = x - active.left
        # mirrored on the P side, so that gates face the middle on both
        mirror = half.sign > 0
        top.insert(pya.DCellInstArray(cell, pya.DTrans(0, mirror, dx, half.y(edge) + half.sign * active.top)))

        def boxes(layer):
            found = set()
            shapes = cell.begin_shapes_rec(layer)
            while not shapes.at_end():
                box = shapes.shape().dbbox().transformed(shapes.dtrans())
                found.add((box.left + dx, box.right + dx, edge + active.top - box.top, edge + active.top - box.bottom))
                shapes.next()
            return sorted(found)

        # source and drain metal, gates
        self.columns = [((b[0] + b[1]) / 2, b[2], b[3]) for b in boxes(M1)]
        self.gates = boxes(POLY)

    def column(self, i):
        return self.columns[i][0]

    def extend(self, i, u, width=0.16):
        x, inner, outer = self.columns[i]
        self.half.vertical(x, min(inner, u), max(outer, u), width)

    def gate_contact(self, x=None, outer=False):
        """Poly bar, contacts and metal1 bar beyond the gates' inner or outer ends."""
        base, way = (self.edge + self.height, 1) if outer else (self.edge, -1)
        spots = [x] if x is not None else [(g[0] + g[1]) / 2 for g in self.gates]
        x0 = min([g[0] for g in self.gates] + [s - 0.15 for s in spots])
        x1 = max([g[1] for g in self.gates] + [s + 0.15 for s in spots])
        overhang = min(abs((g[3] if outer else g[2]) - base) for g in self.gates)
        self.half.rect(POLY, x0, base + way * min(0.16, overhang - 0.02), x1, base + way * 0.46)
        for spot in spots:
            self.half.rect(CONT, spot - 0.08, base + way * 0.23, spot + 0.08, base + way * 0.39)
        self.half.rect(M1, min(spots) - 0.13, base + way * 0.18, max(spots) + 0.13, base + way * 0.44)
        return base + way * 0.31

    def strap(self, columns):
        """Metal2 across the middle, through vias on the given columns."""
        u = self.edge + self.height / 2
        for i in columns:
            self.half.via1(self.column(i), u)
        self.half.rect(M2, self.left, u - STAGE / 2, self.right, u + STAGE / 2)
        return u


def row(half, names, x, edge, gap):
    devices = {}
    for name in names:
        devices[name] = Device(half, name, x, edge)
        x = devices[name].right + gap
    return devices


def width(name):
    kind, w, l, ng = SIZES[name]
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
    return cell.bbox_per_layer(ACTIV).to_dtype(layout.dbu).width()


def tallest(names):
    return max(SIZES[n][1] / SIZES[n][3] for n in names) + 0.1


# the PCells draw fingers that are no multiple of 10 nm without contacts
for name, (kind, w, l, ng) in SIZES.items():
    assert abs(w / ng * 100 - round(w / ng * 100)) < 1e-6, f"{name}: finger of {w / ng} um"


# floorplan
N, P = Half(0.0, -1), Half(0.0, 1)
# ring tracks 0.8 apart: each fF on a ring node costs about 3 % of frequency
tracks = {"ring12": -0.4, "ring3": 0.4}
STACK_EDGE = 1.17  # ring track, via landing, 0.18 to the gate pads, 0.44 of gate contact
stack_n = [f"xs{s}_n{k}" for s in (1, 2, 3) for k in ("1", "2", "f")] + ["xhold_1", "xhold_3", "xsq1_n", "xsq2_n"]
switches_n = ["xsw_0", "xsw_1", "xsw_3b", "xsw_3a"]
stack_p = [f"xs{s}_p{k}" for s in (1, 2, 3) for k in ("1", "2", "f")] + ["xhold_2", "xsq1_p", "xsq2_p"]
starve_n = ["xnref_off", "xnref", "xpcopy"] + [f"xs{s}_ns" for s in (1, 2, 3)]
starve_p = ["xpref_off", "xpref"] + [f"xs{s}_ps" for s in (1, 2, 3)]


class Side:
    """Stack row, side channel and starving row of one half, as u positions."""

    def __init__(self, stack, starve, switches=()):
        self.stack_outer = STACK_EDGE + tallest(stack)
        # bridges and tracks
        self.bridge = (self.stack_outer + 0.18, self.stack_outer + 0.38)
        self.opposite = self.stack_outer + 0.735
        self.own = self.opposite + PITCH
        self.power_down = self.own + PITCH
        self.starve_track = self.power_down + PITCH + 0.1
        # the band switches may reach further out than the stages
        self.switch_bridge = STACK_EDGE + tallest(switches or stack) + 0.18
        self.switch_bridge = (self.switch_bridge, self.switch_bridge + 0.2)
        self.starve_edge = max(self.starve_track + PITCH / 2 + 0.04, self.switch_bridge[1] + 0.18) + 0.18 + 0.44
        self.starve_outer = self.starve_edge + tallest(starve)
        self.rail = (self.starve_outer + 0.5, self.starve_outer + 0.5 + RAIL)


sides = {"n": Side(stack_n, starve_n, switches_n), "p": Side(stack_p, starve_p)}

# starving rows
x_left = 0.6
left_n = row(N, ["xnref_off", "xnref", "xpcopy"], x_left, sides["n"].starve_edge, GAP)
left_p = row(P, ["xpref_off", "xpref"], x_left, sides["p"].starve_edge, GAP)
x_stages = max(max(d.right for d in left_n.values()), max(d.right for d in left_p.values())) + GAP
starve = {}
starve.update(row(N, [f"xs{s}_ns" for s in (1, 2, 3)], x_stages, sides["n"].starve_edge, GAP))
starve.update(row(P, [f"xs{s}_ps" for s in (1, 2, 3)], x_stages, sides["p"].starve_edge, GAP))
starve.update(left_n)
starve.update(left_p)

# stack rows in shared slots, so gate and output wires cross straight
slots = []
for s in (1, 2, 3):
    slots += [(f"xs{s}_p1", f"xs{s}_n1"), (f"xs{s}_p2", f"xs{s}_n2"), (f"xs{s}_pf", f"xs{s}_nf")]
    slots += [[(None, "xhold_1"), ("xhold_2", None), (None, "xhold_3")][s - 1]]
slots += [("xsq1_p", "xsq1_n"), ("xsq2_p", "xsq2_n")]
slot_widths = [max(width(n) for n in pair if n) for pair in slots]
stage_2 = starve["xs2_ns"]
x = snap((stage_2.left + stage_2.right - sum(slot_widths) - STACK_GAP * (len(slots) - 1)) / 2)
x_cluster = x
stack = {}
# the stack wiring takes one finger a device; w and l are free
assert all(SIZES[name][3] == 1 for pair in slots for name in pair if name)
for pair, slot_width in zip(slots, slot_widths):
    for name, half in zip(pair, (P, N)):
        if name:
            stack[name] = Device(half, name, x, STACK_EDGE)
    x += slot_width + STACK_GAP
# ties at the stack rows' ends, for LU.a once the rows grow
x_ties = (x_cluster - STACK_GAP - 1.6, x - STACK_GAP + 0.6)
x_right = max(x_ties[1] + 1.0, max(d.right for d in starve.values())) + 0.6
stack.update(row(N, switches_n, starve["xnref"].left + 0.3, STACK_EDGE, STACK_GAP))
x_vss, x_vdd = x_right + SPINE / 2, x_right + SPINE * 1.5 + 0.6
x_end = x_vdd + SPINE / 2 + 0.6


def track(name, x0, x1, vias=()):
    y = tracks[name]
    rect(M2, x0 - PAD / 2, y - TRACK / 2, x1 + PAD / 2, y + TRACK / 2)
    for x in vias:
        via1(x, y)


def cross(x, u_n, u_p):
    """Metal1 across the middle channel."""
    rect(M1, x - 0.11, N.y(u_n), x + 0.11, P.y(u_p))


PAD_IN, PAD_OUT = STACK_EDGE - 0.44, STACK_EDGE - 0.18

# supply rails and tap strips
for half, side, tap in ((N, sides["n"], "ptap1"), (P, sides["p"], "ntap1")):
    half.rect(M1, 0, side.rail[0], x_end, side.rail[1])
    middle = (side.rail[0] + side.rail[1]) / 2
    # ntap1 1 um tall keeps its buried n layer at the NBL.a minimum
    cell = layout.create_cell(tap, "SG13_dev", {"w": f"{x_end - 1.2:g}u", "l": "1u"})
    top.insert(pya.DCellInstArray(cell, pya.DTrans(pya.DVector(0.6, half.y(middle) - 0.5))))
rect(NWELL, 0, P.y(STACK_EDGE - 0.6), x_end, P.y(sides["p"].rail[1] + 0.4))

# starving rows wiring
for half, side, names, bar_net in ((N, sides["n"], starve_n, "nsum"), (P, sides["p"], starve_p, "psum")):
    for name in names:
        device = starve[name]
        for i in range(0, len(device.columns), 2):
            device.extend(i, side.rail[0] + 0.1)
        device.strap(range(1, len(device.columns), 2))
        device.gate_contact()
    first, last = starve[names[1]], starve[names[-1]]
    if half is P:
        # the cells' own pSD leaves notches under pSD.b between them
        half.rect(PSD, starve[names[0]].left - 0.18, side.starve_edge - 0.3, last.right + 0.18,
                  side.starve_edge + max(starve[n].height for n in names) + 0.3)
    bar = side.starve_edge - 0.31
    half.rect(M1, first.gates[0][0], side.starve_edge - 0.44, last.gates[-1][1], side.starve_edge - 0.18)
    label(first.gates[0][0] + 0.3, half.y(bar), bar_net, 0.3, 0.16)
    # off switch drain to diode strap
    off, diode = starve[names[0]], starve[names[1]]
    u_off, u_diode = off.edge + off.height / 2, diode.edge + diode.height / 2
    half.rect(M2, off.column(1) - PAD / 2, u_off - PAD / 2, diode.left + 0.3, u_diode + PAD / 2)
    # diode strap to gate bar
    x_diode = (diode.left + diode.right) / 2
    half.vertical(x_diode, bar, u_diode, PAD, M2)
    # a full landing comes too near the drains
    half.via1(x_diode, bar, landing=False)

# psum from pcopy on metal3
pcopy, pref = starve["xpcopy"], starve["xpref"]
x_copy, x_ref = (pcopy.left + pcopy.right) / 2, (pref.left + pref.right) / 2
y_copy, y_ref = N.y(pcopy.edge + pcopy.height / 2), P.y(pref.edge + pref.height / 2)
via2(x_copy, y_copy)
via2(x_ref, y_ref)
rect(M3, x_copy - PAD / 2, y_copy, x_copy + PAD / 2, y_ref + PAD / 2)
rect(M3, x_ref, y_ref - PAD / 2, x_copy + PAD / 2, y_ref + PAD / 2)

# power-down lines
for half, side, off, hold, net in ((N, sides["n"], "xnref_off", "xhold_3", "pd"),
                                   (P, sides["p"], "xpref_off", "xhold_2", "pdb")):
    device = starve[off]
    x_gate = (device.gates[0][0] + device.gates[0][1]) / 2
    half.vertical(x_gate, side.power_down, side.starve_edge - 0.18)
    half.via1(x_gate, side.power_down)
    label(x_gate, half.y((side.power_down + side.starve_edge) / 2 - 0.1), net)
    half.rect(M2, x_gate - PAD / 2, side.power_down - TRACK / 2,
              stack[hold].column(0) + PAD / 2, side.power_down + TRACK / 2)

# side supply tracks, ties, spines
for half, side, own, opposite, tie in ((N, sides["n"], x_vss, x_vdd, "ptap1"), (P, sides["p"], x_vdd, x_vss, "ntap1")):
    for u, spine in ((side.own, own), (side.opposite, opposite)):
        half.rect(M2, x_ties[0] + 0.5 if u == side.own else x_cluster, u - TRACK / 2, spine + PAD / 2, u + TRACK / 2)
        half.via1(spine, u)
    cell = layout.create_cell(tie, "SG13_dev", {"w": "1u", "l": "1u"})
    for x_tie in x_ties:
        y_tie = min(half.y(STACK_EDGE), half.y(STACK_EDGE + 1))
        top.insert(pya.DCellInstArray(cell, pya.DTrans(pya.DVector(x_tie, y_tie))))
        half.vertical(x_tie + 0.5, STACK_EDGE + 0.5, side.own)
        half.via1(x_tie + 0.5, side.own)
rect(M1, x_vss - SPINE / 2, N.y(sides["n"].rail[0]), x_vss + SPINE / 2, P.y(sides["p"].opposite))
rect(M1, x_vdd - SPINE / 2, P.y(sides["p"].rail[0]), x_vdd + SPINE / 2, N.y(sides["n"].opposite))

# ring stages
x_in, x_out = {}, {}
for s in (1, 2, 3):
    for half, side, kind in ((N, sides["n"], "n"), (P, sides["p"], "p")):
        first, second, feedback = (stack[f"xs{s}_{kind}{k}"] for k in ("1", "2", "f"))
        starving = starve[f"xs{s}_{kind}s"]
        # starving drain
        x_source = first.column(0)
        first.extend(0, side.starve_track, 0.3)
        half.via1(x_source, side.starve_track)
        x_drop = x_source if s == 2 else (starving.right - 0.4 if s == 1 else starving.left + 0.4)
        u_strap = starving.edge + starving.height / 2
        half.vertical(x_drop, side.starve_track, u_strap, STAGE, M2)
        half.rect(M2, min(x_drop, x_source) - STAGE / 2, side.starve_track - STAGE / 2,
                  max(x_drop, x_source) + STAGE / 2, side.starve_track + STAGE / 2)
        # stack node bridge
        for device, i in ((first, 1), (second, 0), (feedback, 0)):
            device.extend(i, side.bridge[1])
        half.rect(M1, first.column(1) - 0.08, side.bridge[0], feedback.column(0) + 0.08, side.bridge[1])
        # feedback drain
        feedback.extend(1, side.opposite)
        half.via1(feedback.column(1), side.opposite)
        # input gates
        x_gate = (first.gates[0][1] + second.gates[0][0]) / 2
        half.rect(POLY, first.gates[0][0], STACK_EDGE - 0.16, second.gates[0][1], STACK_EDGE - 0.46)
        half.rect(CONT, x_gate - 0.08, STACK_EDGE - 0.39, x_gate + 0.08, STACK_EDGE - 0.23)
        half.rect(M1, x_gate - 0.13, PAD_IN, x_gate + 0.13, PAD_OUT)
        # feedback gate
        feedback.gate_contact()
        half.rect(M1, second.column(1) - 0.11, PAD_IN, (feedback.gates[0][0] + feedback.gates[0][1]) / 2, PAD_OUT)
        # both halves must meet the same crossing wires
        x_output = second.column(1)
        assert abs(x_in.setdefault(s, x_gate) - x_gate) < 1e-6, f"stage {s}: inputs apart"
        assert abs(x_out.setdefault(s, x_output) - x_output) < 1e-6, f"stage {s}: outputs apart"
    cross(x_in[s], PAD_OUT, PAD_OUT)
    cross(x_out[s], STACK_EDGE, STACK_EDGE)
track("ring12", x_out[1], x_in[2], (x_out[1], x_in[2]))
track("ring12", x_out[2], x_in[3], (x_out[2], x_in[3]))

# power-down holds, gates contacted outside, away from the ring
for name, half, side, ring in (("xhold_1", N, sides["n"], "ring12"), ("xhold_2", P, sides["p"], "ring12"),
                               ("xhold_3", N, sides["n"], "ring3")):
    hold = stack[name]
    rect(M1, hold.column(0) - 0.11, half.y(STACK_EDGE), hold.column(0) + 0.11, tracks[ring])
    via1(hold.column(0), tracks[ring])
    hold.extend(1, side.own)
    half.via1(hold.column(1), side.own)
    pad = hold.gate_contact(hold.column(0), outer=True)
    half.vertical(hold.column(0), pad, side.power_down)
    half.via1(hold.column(0), side.power_down)

# squaring inverters
for half, side, kind in ((N, sides["n"], "n"), (P, sides["p"], "p")):
    for name in (f"xsq1_{kind}", f"xsq2_{kind}"):
        device = stack[name]
        device.extend(0, side.own)
        half.via1(device.column(0), side.own)
        device.gate_contact(device.column(0))
    first, second = stack[f"xsq1_{kind}"], stack[f"xsq2_{kind}"]
    half.rect(M1, first.column(1) - 0.11, PAD_IN, second.column(0), PAD_OUT)
first, second = stack["xsq1_n"], stack["xsq2_n"]
cross(first.column(0), PAD_OUT, PAD_OUT)
cross(first.column(1), STACK_EDGE, STACK_EDGE)
cross(second.column(1), STACK_EDGE, STACK_EDGE)
track("ring3", x_in[1], first.column(0), (x_in[1], x_out[3], stack["xhold_3"].column(0), first.column(0)))
label(second.column(1), 0, "clk_vco")

# band switches; the band lines run on the ring tracks' heights, left of the stages
band_line = {"band0": "ring12", "band1": "ring3"}
switches = (
    ("xsw_0", "leg0", "band0"),
    ("xsw_1", "leg1", "band1"),
    ("xsw_3b", None, "band0"),
    ("xsw_3a", "leg3", "band1"),
)
bar = sides["n"].starve_edge - 0.31
x_gates = []
for name, leg, band in switches:
    switch = stack[name]
    if name != "xsw_3a":
        switch.extend(0, bar)
    if leg:
        label(switch.column(1), N.y(STACK_EDGE + switch.height / 2), leg)
    switch.gate_contact()
    x_gate = (switch.gates[0][0] + switch.gates[0][1]) / 2
    rect(M1, x_gate - 0.11, N.y(PAD_OUT), x_gate + 0.11, tracks[band_line[band]])
    via1(x_gate, tracks[band_line[band]])
    x_gates.append(x_gate)
for band, name in (("band0", "xsw_0"), ("band1", "xsw_3a")):
    track(band_line[band], min(x_gates), max(x_gates))
    x_gate = x_gates[[s[0] for s in switches].index(name)]
    label(x_gate, N.y(PAD_IN) + 0.1, band, h=0.2)
sw_3b, sw_3a = stack["xsw_3b"], stack["xsw_3a"]
sw_3b.extend(1, sides["n"].switch_bridge[1])
sw_3a.extend(0, sides["n"].switch_bridge[1])
N.rect(M1, sw_3b.column(1) - 0.08, sides["n"].switch_bridge[0], sw_3a.column(0) + 0.08, sides["n"].switch_bridge[1])

# ports
label(1.0, N.y(sum(sides["n"].rail) / 2), "vss")
label(1.0, P.y(sum(sides["p"].rail) / 2), "vdd")

layout.write(output)
