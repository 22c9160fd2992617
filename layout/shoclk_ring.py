import os
import sys

import pya

# the schematic reader beside this script, with no bytecode left in the source tree
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic import read_schematic, require  # noqa: E402

PORTS, SIZES = read_schematic(schematic, "shoclk_ring")

# spacings and widths in um
GAP = 0.42          # active to active between devices of a starving row
STACK_GAP = 0.25    # the same in the stack rows
PAD = 0.29          # via landing: 0.19 cut, 0.05 all round
TRACK = 0.22        # metal2 track
PITCH = 0.5         # leaves 0.21 between landings
RAIL = 6.0          # vss carries 4.5 times nsum's current, up to about 5.2 mA
STRAP = 1.5         # a starving drain carries nsum, up to about 1.15 mA, at 1 mA per um of metal1 or metal2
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


def on_grid(finger):
    return abs(finger * 100 - round(finger * 100)) < 1e-6


def drawn(name):
    """Kind, total w, l and fingers as drawn, from the schematic's sizes."""
    if name.endswith("12"):
        # the series pair of a stage shares its diffusions, so both devices must agree
        first, second = SIZES[name[:-2] + "1"], SIZES[name[:-2] + "2"]
        require(first == second, f"{name[:-2]}1 and {name[:-2]}2: the series pair differs in size")
        kind, w, l, ng = first
        return kind, 2 * w, l, 2 * ng
    return SIZES[name]


cells = {}


def pcell(kind, w, l, ng):
    key = (kind, w, l, ng)
    if key not in cells:
        cells[key] = layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
    return cells[key]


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


def active_of(name):
    return pcell(*drawn(name)).bbox_per_layer(ACTIV).to_dtype(layout.dbu)


class Device:
    """A kit PCell with its active's inner edge at u = edge."""

    def __init__(self, half, name, x, edge):
        cell = pcell(*drawn(name))
        active = active_of(name)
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

    def even(self):
        return range(0, len(self.columns), 2)

    def odd(self):
        return range(1, len(self.columns), 2)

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
        self.half.rect(M2, self.left, u - STRAP / 2, self.right, u + STRAP / 2)
        return u


def row(half, names, x, edge, gap):
    devices = {}
    for name in names:
        devices[name] = Device(half, name, x, edge)
        x = devices[name].right + gap
    return devices


def width(name):
    return active_of(name).width()


def row_width(names, gap):
    return sum(width(n) for n in names) + gap * (len(names) - 1)


def tallest(names):
    return max(drawn(n)[1] / drawn(n)[3] for n in names) + 0.1


# the PCells draw fingers that are no multiple of 10 nm without contacts
for name, (kind, w, l, ng) in SIZES.items():
    require(on_grid(w / ng), f"{name}: a finger of {w / ng:g} um is no multiple of 10 nm")


# floorplan
N, P = Half(0.0, -1), Half(0.0, 1)
# ring tracks 0.8 apart: each fF on a ring node costs about 3 % of frequency
tracks = {"ring12": -0.4, "ring3": 0.4}
STACK_EDGE = 1.17  # ring track, via landing, 0.18 to the gate pads, 0.44 of gate contact
# each stage's series pair is one device of 2 ng fingers, drawn under the name xs*_p12 or xs*_n12
stack_n = [f"xs{s}_n{k}" for s in (1, 2, 3) for k in ("12", "f")] + ["xhold_1", "xhold_3", "xsq1_n", "xsq2_n"]
stack_p = [f"xs{s}_p{k}" for s in (1, 2, 3) for k in ("12", "f")] + ["xhold_2", "xsq1_p", "xsq2_p"]
starve_n = ["xnref_off", "xnref", "xpcopy"] + [f"xs{s}_ns" for s in (1, 2, 3)]
starve_p = ["xpref_off", "xpref"] + [f"xs{s}_ps" for s in (1, 2, 3)]

# the schematic's devices and ports are those drawn here
placed = {n[:-2] + k if n.endswith("12") else n for n in stack_n + stack_p + starve_n + starve_p for k in "12"}
for what, drawn_here, given in (("device", placed, set(SIZES)),
                                ("port", {"vdd", "vss", "pd", "pdb", "nsum", "psum", "clk_vco"}, set(PORTS))):
    require(drawn_here <= given, f"the schematic lacks the {what}s {sorted(drawn_here - given)}")
    require(given <= drawn_here, f"the layout does not draw the {what}s {sorted(given - drawn_here)}")
for name in stack_n + starve_n + stack_p + starve_p:
    want = "nmos" if name in stack_n + starve_n else "pmos"
    require(drawn(name)[0] == want, f"{name} is drawn in the {want} half but the schematic makes it a {drawn(name)[0]}")


class Side:
    """Stack row, side channel and starving row of one half, as u positions."""

    def __init__(self, stack, starve):
        self.stack_outer = STACK_EDGE + tallest(stack)
        # source bars, then tracks
        self.source_bar = self.stack_outer + 0.18
        self.opposite = self.stack_outer + 0.735
        self.own = self.opposite + PITCH
        self.power_down = self.own + PITCH
        self.starve_track = self.power_down + PAD / 2 + 0.21 + STRAP / 2
        # M1.e asks 0.22 beside the wide source bars
        self.starve_edge = self.starve_track + STRAP / 2 + 0.22 + 0.44
        self.starve_outer = self.starve_edge + tallest(starve)
        self.rail = (self.starve_outer + 0.5, self.starve_outer + 0.5 + RAIL)


sides = {"n": Side(stack_n, starve_n), "p": Side(stack_p, starve_p)}

# stack rows in shared slots, so gate and output wires cross straight
slots = []
for s in (1, 2, 3):
    slots += [(f"xs{s}_p12", f"xs{s}_n12"), (f"xs{s}_pf", f"xs{s}_nf")]
    slots += [[(None, "xhold_1"), ("xhold_2", None), (None, "xhold_3")][s - 1]]
slots += [("xsq1_p", "xsq1_n"), ("xsq2_p", "xsq2_n")]


def metal_columns(name):
    """Centres of a device's metal1 columns, from its active's left edge."""
    cell, active = pcell(*drawn(name)), active_of(name)
    found = set()
    shapes = cell.begin_shapes_rec(M1)
    while not shapes.at_end():
        box = shapes.shape().dbbox().transformed(shapes.dtrans())
        found.add(round((box.left + box.right) / 2 - active.left, 4))
        shapes.next()
    return sorted(found)


def offsets(pair):
    """Shifts that line up the first outputs of a stage's two halves, whose pitches differ if l does."""
    if not all(pair) or not pair[0].endswith("12"):
        return {n: 0.0 for n in pair if n}
    spots = {name: metal_columns(name)[2] for name in pair}
    return {name: max(spots.values()) - spot for name, spot in spots.items()}


slot_widths = [max(offsets(pair)[n] + width(n) for n in pair if n) for pair in slots]
x_left = 0.6
cluster_width = sum(slot_widths) + STACK_GAP * (len(slots) - 1)


def under(s, k):
    """Middle of stage s's series pair in the k half, from the middle of the cluster."""
    index = slots.index((f"xs{s}_p12", f"xs{s}_n12"))
    name = f"xs{s}_{k}12"
    return (sum(slot_widths[:index]) + STACK_GAP * index + offsets(slots[index])[name] + width(name) / 2
            - cluster_width / 2)


# starving rows: the second stages one above the other, the first and third beside them or, when
# the cluster is the wider, under their stages; the references against the first stages
rows = ((N, "n", ["xnref_off", "xnref", "xpcopy"]), (P, "p", ["xpref_off", "xpref"]))
stage_left = {}
for _, k, _ in rows:
    first, second, third = (width(f"xs{s}_{k}s") for s in (1, 2, 3))
    stage_left[k] = (min(-second / 2 - GAP - first, under(1, k) - first / 2), -second / 2,
                     max(second / 2 + GAP, under(3, k) - third / 2))
# each row's reach from its left end to the middle of the cluster
reach = {k: row_width(refs, GAP) + GAP - stage_left[k][0] for _, k, refs in rows}
# a stack cluster wider than the rows keeps its left tie on the tap strip
TIE_REACH = STACK_GAP + 1.6
x_middle = snap(max([x_left + reach[k] for _, k, _ in rows] + [x_left + TIE_REACH + cluster_width / 2 + 0.01]))
starve = {}
for half, k, refs in rows:
    starve.update(row(half, refs, x_middle - reach[k], sides[k].starve_edge, GAP))
    for s, left in zip((1, 2, 3), stage_left[k]):
        name = f"xs{s}_{k}s"
        starve[name] = Device(half, name, x_middle + left, sides[k].starve_edge)

x = snap(x_middle - cluster_width / 2)
x_cluster = x
stack = {}
for pair, slot_width in zip(slots, slot_widths):
    shift = offsets(pair)
    for name, half in zip(pair, (P, N)):
        if name:
            stack[name] = Device(half, name, x + shift[name], STACK_EDGE)
    x += slot_width + STACK_GAP
# one pSD over the PMOS stack row: a slot as wide as its nmos device leaves gaps under pSD.b
p_stack = [stack[pair[0]] for pair in slots if pair[0]]
P.rect(PSD, min(d.left for d in p_stack) - 0.18, STACK_EDGE - 0.3, max(d.right for d in p_stack) + 0.18,
       STACK_EDGE + max(d.height for d in p_stack) + 0.3)
# ties at the stack rows' ends, for LU.a once the rows grow
x_ties = (x_cluster - TIE_REACH, x - STACK_GAP + 0.6)
x_right = max(x_ties[1] + 1.0, max(d.right for d in starve.values())) + 0.6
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


def inner(device, i):
    """Just inside a column's inner end: under 0.3 um the kit draws the finger's metal short of its active."""
    return device.columns[i][1] + 0.05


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
        for i in device.even():
            device.extend(i, side.rail[0] + 0.1)
        device.strap(device.odd())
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
# a pair's columns repeat source, middle, output, middle: its first device's fingers lie between
# source and middle, its second's between middle and output, and each output column serves two
x_in, x_out = {}, {}
drains = {"n": [], "p": []}
for s in (1, 2, 3):
    pairs = {kind: stack[f"xs{s}_{kind}12"] for kind in "pn"}
    x_in[s] = min(pair.column(0) for pair in pairs.values())
    for half, side, kind in ((N, sides["n"], "n"), (P, sides["p"], "p")):
        pair, feedback = pairs[kind], stack[f"xs{s}_{kind}f"]
        starving = starve[f"xs{s}_{kind}s"]
        count = len(pair.columns)
        sources = [i for i in range(count) if i % 4 == 0]
        middles = [i for i in range(count) if i % 2 == 1]
        outputs = [i for i in range(count) if i % 4 == 2]
        # starving drain: the source columns out into one wide metal1 bar, on to the 1 mA track
        x0 = pair.column(0) - 0.08
        x1 = max(pair.column(sources[-1]) + 0.08, x0 + STRAP)
        for i in sources:
            pair.extend(i, side.source_bar + 0.1)
        half.rect(M1, x0, side.source_bar, x1, side.starve_track + STRAP / 2)
        vias = max(1, int((x1 - x0 - 0.1) / 0.48))
        for k in range(vias):
            half.via1(x0 + (x1 - x0) * (k + 0.5) / vias, side.starve_track)
        # straight down where the starving device lies under the source bar, else at its near end
        inside = (starving.left + STRAP / 2 + 0.1, starving.right - STRAP / 2 - 0.1)
        require(inside[0] <= inside[1], f"{starving.name} is narrower than its drain drop")
        x_drop = min(max((x0 + x1) / 2, inside[0]), inside[1])
        drains[kind].append((min(x_drop - STRAP / 2, x0), max(x_drop + STRAP / 2, x1)))
        u_strap = starving.edge + starving.height / 2
        half.vertical(x_drop, side.starve_track, u_strap, STRAP, M2)
        half.rect(M2, min(x_drop - STRAP / 2, x0), side.starve_track - STRAP / 2,
                  max(x_drop + STRAP / 2, x1), side.starve_track + STRAP / 2)
        # stack node on metal2 across the middle columns and the feedback sources
        # landings 0.33 long meet M1.d on a short feedback device's column
        u_middle = STACK_EDGE + max(min(pair.height, feedback.height) / 2, 0.19)
        joined = [pair.column(i) for i in middles] + [feedback.column(i) for i in feedback.even()]
        for x_node in joined:
            half.via1(x_node, u_middle)
            half.rect(M1, x_node - PAD / 2, u_middle - 0.165, x_node + PAD / 2, u_middle + 0.165)
        half.rect(M2, min(joined) - PAD / 2, u_middle - PAD / 2, max(joined) + PAD / 2, u_middle + PAD / 2)
        # feedback drains
        for i in feedback.odd():
            feedback.extend(i, side.opposite)
            half.via1(feedback.column(i), side.opposite)
        # input gates, contacted left of the first output
        pair.gate_contact(x_in[s])
        # outputs to the feedback gate
        feedback.gate_contact()
        for i in outputs:
            pair.extend(i, PAD_IN)
        x_fb = (feedback.gates[0][0] + feedback.gates[0][1]) / 2
        half.rect(M1, pair.column(outputs[0]) - 0.11, PAD_IN, x_fb, PAD_OUT)
        # both halves must meet the same crossing wires
        x_output = pair.column(outputs[0])
        require(abs(x_out.setdefault(s, x_output) - x_output) < 1e-6,
                f"stage {s}: the first outputs of the P and N pairs do not line up")
        require(x_output - x_in[s] > 0.42, f"stage {s}: the input contact comes too near the first output")
    cross(x_in[s], PAD_OUT, PAD_OUT)
    cross(x_out[s], inner(pairs["n"], 2), inner(pairs["p"], 2))
# the three drain tracks share one height
for spans in drains.values():
    require(all(a[1] + 0.21 <= b[0] for a, b in zip(spans, spans[1:])),
            "the starving drain tracks of two stages meet: the stages' source bars and their starving devices lie too far apart")
track("ring12", x_out[1], x_in[2], (x_out[1], x_in[2]))
track("ring12", x_out[2], x_in[3], (x_out[2], x_in[3]))

# power-down holds, gates contacted outside, away from the ring
for name, half, side, ring in (("xhold_1", N, sides["n"], "ring12"), ("xhold_2", P, sides["p"], "ring12"),
                               ("xhold_3", N, sides["n"], "ring3")):
    hold = stack[name]
    for i in hold.even():
        rect(M1, hold.column(i) - 0.11, half.y(inner(hold, i)), hold.column(i) + 0.11, tracks[ring])
        via1(hold.column(i), tracks[ring])
    for i in hold.odd():
        hold.extend(i, side.own)
        half.via1(hold.column(i), side.own)
    pad = hold.gate_contact(hold.column(0), outer=True)
    half.vertical(hold.column(0), pad, side.power_down)
    half.via1(hold.column(0), side.power_down)

# squaring inverters
for half, side, kind in ((N, sides["n"], "n"), (P, sides["p"], "p")):
    first, second = stack[f"xsq1_{kind}"], stack[f"xsq2_{kind}"]
    for device in (first, second):
        for i in device.even():
            device.extend(i, side.own)
            half.via1(device.column(i), side.own)
        device.gate_contact(device.column(0))
        for i in device.odd():
            device.extend(i, PAD_IN)
    half.rect(M1, first.column(1) - 0.11, PAD_IN, max(first.column(max(first.odd())), second.column(0)), PAD_OUT)
    if len(second.columns) > 2:
        half.rect(M1, second.column(1) - 0.11, PAD_IN, second.column(max(second.odd())) + 0.11, PAD_OUT)
first, second = stack["xsq1_n"], stack["xsq2_n"]
cross(first.column(0), PAD_OUT, PAD_OUT)
cross(first.column(1), inner(first, 1), inner(stack["xsq1_p"], 1))
cross(second.column(1), inner(second, 1), inner(stack["xsq2_p"], 1))
track("ring3", x_in[1], first.column(0), (x_in[1], x_out[3], stack["xhold_3"].column(0), first.column(0)))
label(second.column(1), 0, "clk_vco")

# ports
label(1.0, N.y(sum(sides["n"].rail) / 2), "vss")
label(1.0, P.y(sum(sides["p"].rail) / 2), "vdd")

layout.write(output)
