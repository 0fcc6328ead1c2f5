# qcore layout: kit PCells in common-centroid rows, hand-drawn buses

import os
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = globals().get("out") or os.environ.get("QCORE_GDS") or os.path.join(ROOT, "build/layout/qcore.gds")


# unit sizes from the shared parameter file
def read_params(path):
    values = {}
    scale = {"u": 1.0, "n": 1e-3}
    for line in open(path):
        if not line.lower().startswith(".param"):
            continue
        for name, number, unit in re.findall(r"(\w+)\s*=\s*([0-9.]+)([un]?)", line):
            values[name] = float(number) * scale.get(unit, 1.0) if unit else float(number)
    return values


P = read_params(os.path.join(ROOT, "ip/qcore_params.sp"))

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("qcore")

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0),
    "TV1": (125, 0), "TM1": (126, 0), "TEXT": (63, 0),
}
TEXT = {"M1": (8, 25), "M2": (10, 25), "M3": (30, 25), "M4": (50, 25), "M5": (67, 25), "TM1": (126, 25)}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
CUTS = {"M1": "V1", "M2": "V2", "M3": "V3", "M4": "V4", "M5": "TV1"}


def layer(name):
    return ly.layer(*LAYER[name])


def snap(value):
    return round(value * 200) / 200.0


def box(name, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layer(name)).insert(pya.DBox(x1, y1, x2, y2))


def cuts(name, x1, y1, x2, y2):
    # cut array filling the box; caller keeps the metals around it
    size, space = {"Cont": (0.16, 0.20), "TV1": (0.42, 0.42)}.get(name, (0.19, 0.29))
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    nx = max(1, int((x2 - x1 + space) / (size + space) + 1e-6))
    ny = max(1, int((y2 - y1 + space) / (size + space) + 1e-6))
    x0 = snap((x1 + x2 - nx * size - (nx - 1) * space) / 2)
    y0 = snap((y1 + y2 - ny * size - (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            cx = x0 + i * (size + space)
            cy = y0 + j * (size + space)
            box(name, cx, cy, cx + size, cy + size)
    return nx * ny


def stack(lower, upper, x1, y1, x2, y2):
    # metals from lower to upper over the box, full cut arrays between them
    first, last = METALS.index(lower), METALS.index(upper)
    for metal in METALS[first:last + 1]:
        box(metal, x1, y1, x2, y2)
    for metal in METALS[first:last]:
        inset = 0.52 if metal == "M5" else 0.06
        cuts(CUTS[metal], x1 + inset, y1 + inset, x2 - inset, y2 - inset)


def label(metal, text, x, y):
    top.shapes(ly.layer(*TEXT[metal])).insert(pya.DText(text, snap(x), snap(y)))


def pcell(kind, params, x, y):
    cell = ly.create_cell(kind, "SG13_dev", params)
    if cell is None:
        raise RuntimeError("PCell %s %s not built" % (kind, params))
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
    return cell


def um(value):
    return "%gu" % round(value, 4)


# MOS geometry, as the kit's nmos PCell draws it
class Mos:
    def __init__(self, name, d, g, s, w, l, ng):
        self.name, self.d, self.g, self.s = name, d, g, s
        self.w, self.l, self.ng = w, l, ng
        self.h = w / ng
        self.pitch = l + 0.38
        self.width = ng * self.pitch + 0.30

    def strip(self, k):
        return self.x + 0.15 + k * self.pitch

    def net(self, k):
        return self.s if k % 2 == 0 else self.d

    def gate_strips(self):
        # one gate contact a device, to keep gate and drain risers from running side by side
        middle = self.ng // 2
        return [middle] if middle % 2 == 0 else [0]


def device(name, d, g, s, kind):
    w, l, ng = P[kind + "_w"], P[kind + "_l"], int(P[kind + "_ng"])
    return Mos(name, d, g, s, w, l, ng)


def dummy(kind):
    w, l, ng = P[kind + "_w"], P[kind + "_l"], int(P[kind + "_ng"])
    return Mos("dummy", "vss", "vss", "vss", w * 2 / ng, l, 2)


GAP = 0.40
TIE_ABOVE = 0.95

# nets whose drops run on below their own bus, to this y
FLOOR = {}
STRIP_SPACE = 1.6
BUS_SPACE = 0.60


def landing(bus, x1, x2):
    # timing strips have no Metal3 of their own, so that the Metal2 of other
    # nodes passes under them at two levels' distance; each drop gets a patch
    if "M3" not in bus.metals:
        box("M3", x1, bus.y1, x2, bus.y2)
        cuts("V3", x1 + 0.06, bus.y1 + 0.06, x2 - 0.06, bus.y2 - 0.06)


class Row:
    """One row of MOS PCells with the gate bars on top.  Gates and drains whose
    net runs above rise on Metal4; sources and other drains drop on Metal2,
    joined in a plate as wide as the device when they share one net."""

    def __init__(self, devices, y):
        self.devices, self.y = devices, y
        total = sum(m.width for m in devices) + GAP * (len(devices) - 1)
        x = -total / 2
        for mos in devices:
            mos.x = snap(x)
            x += mos.width + GAP
        self.half = total / 2
        for mos in devices:
            pcell("nmos", {"w": um(mos.w), "l": um(mos.l), "ng": mos.ng}, mos.x, y)
            self.gate(mos)

    def gate(self, mos):
        y = self.y + mos.h
        box("GatPoly", mos.x, y + 0.18, mos.x + mos.width, y + 0.52)
        for k in mos.gate_strips():
            cx = mos.strip(k)
            box("Cont", cx - 0.08, y + 0.27, cx + 0.08, y + 0.43)
            box("M1", cx - 0.15, y + 0.195, cx + 0.15, y + 0.505)
            for metal in ("M2", "M3", "M4"):
                box(metal, cx - 0.15, y + 0.195, cx + 0.15, y + 0.70)
            for cut in ("V1", "V2", "V3"):
                cuts(cut, cx - 0.095, y + 0.255, cx + 0.095, y + 0.445)

    def draw(self, above, below, reach=None):
        # risers of the nets in reach run on to its y, without cuts
        reach = reach or {}
        for mos in self.devices:
            y0, y1 = self.y, self.y + mos.h
            down = set()
            for k in range(mos.ng + 1):
                cx = mos.strip(k)
                net = mos.net(k)
                if k % 2 == 1 and above.has(net):
                    for metal in ("M1", "M2", "M3"):
                        box(metal, cx - 0.15, y0 + 0.10, cx + 0.15, y1 - 0.10)
                    for cut in ("V1", "V2", "V3"):
                        cuts(cut, cx - 0.095, y0 + 0.16, cx + 0.095, y1 - 0.16)
                    bus = above.bus(net)
                    box("M4", cx - 0.15, y0 + 0.10, cx + 0.15, max(bus.y2, reach.get(net, bus.y2)))
                    cuts("V3", cx - 0.095, bus.y1 + 0.06, cx + 0.095, bus.y2 - 0.06)
                else:
                    box("M1", cx - 0.15, y0 + 0.10, cx + 0.15, y1 - 0.10)
                    box("M2", cx - 0.15, y0 + 0.10, cx + 0.15, y1 - 0.10)
                    cuts("V1", cx - 0.095, y0 + 0.16, cx + 0.095, y1 - 0.16)
                    down.add(net)
            plate = len(down) == 1
            for k in range(mos.ng + 1):
                cx = mos.strip(k)
                net = mos.net(k)
                if net not in down or (k % 2 == 1 and above.has(net)):
                    continue
                bus = below.bus(net)
                if plate:
                    box("M1", cx - 0.15, y0 - 0.6, cx + 0.15, y0 + 0.2)
                    box("M2", cx - 0.13, y0 - 0.6, cx + 0.13, y0 + 0.2)
                else:
                    box("M2", cx - 0.13, FLOOR.get(net, bus.y1), cx + 0.13, y0 + 0.2)
                    cuts("V2", cx - 0.095, bus.y1 + 0.06, cx + 0.095, bus.y2 - 0.06)
                    landing(bus, cx - 0.15, cx + 0.15)
            if plate:
                # Metal1 under the plate down to its bus halves the drop of the timing nodes
                net = down.pop()
                bus = below.bus(net)
                box("M2", mos.x, FLOOR.get(net, bus.y1), mos.x + mos.width, y0 - 0.6)
                box("M1", mos.x, bus.y2, mos.x + mos.width, y0 - 0.6)
                cuts("V1", mos.x + 0.06, bus.y2 + 0.06, mos.x + mos.width - 0.06, y0 - 0.66)
                cuts("V2", mos.x + 0.06, bus.y1 + 0.06, mos.x + mos.width - 0.06, bus.y2 - 0.06)
                landing(bus, mos.x, mos.x + mos.width)
            bus = above.bus(mos.g)
            for k in mos.gate_strips():
                cx = mos.strip(k)
                box("M4", cx - 0.15, y1 + 0.195, cx + 0.15, max(bus.y2, reach.get(mos.g, bus.y2)))
                cuts("V3", cx - 0.095, bus.y1 + 0.06, cx + 0.095, bus.y2 - 0.06)


class Bus:
    def __init__(self, net, y1, y2, x1, x2, metals):
        self.net, self.y1, self.y2, self.x1, self.x2 = net, y1, y2, x1, x2
        self.metals = metals


class Region:
    """Horizontal buses stacked upward from y, each (net, height, x1, x2, metals)."""

    def __init__(self, y, rows, space=BUS_SPACE):
        self.buses = {}
        for net, height, x1, x2, metals in rows:
            self.buses[net] = Bus(net, y, y + height, x1, x2, metals)
            y += height + space
        self.y1 = min(b.y1 for b in self.buses.values())
        self.y2 = y - space

    def bus(self, net):
        return self.buses[net]

    def has(self, net):
        return net in self.buses

    def draw(self):
        for bus in self.buses.values():
            for metal in bus.metals:
                box(metal, bus.x1, bus.y1, bus.x2, bus.y2)
            if "M3" in bus.metals and "M4" in bus.metals:
                cuts("V3", bus.x1 + 0.06, bus.y1 + 0.06, bus.x2 - 0.06, bus.y2 - 0.06)


class Combined:
    def __init__(self, *regions):
        self.regions = regions

    def has(self, net):
        return any(r.has(net) for r in self.regions)

    def bus(self, net):
        return next(r.bus(net) for r in self.regions if r.has(net))


def riser(net, x, regions, width=0.6):
    """Metal4 riser joining the net's buses in the listed regions."""
    buses = [r.bus(net) for r in regions]
    box("M4", x - width / 2, min(b.y1 for b in buses), x + width / 2, max(b.y2 for b in buses))
    for bus in buses:
        cuts("V3", x - width / 2 + 0.06, bus.y1 + 0.06, x + width / 2 - 0.06, bus.y2 - 0.06)


# ---------------------------------------------------------------------------
# rows

# core pairs, ABBA for each core and I/Q interleaved, switches outside the dummies
pair = [
    device("xmia1", "dip", "din", "ta", "pair"), device("xmqa1", "dqp", "dqn", "qa", "pair"),
    device("xmib1", "din", "dip", "tb", "pair"), device("xmqb1", "dqn", "dqp", "qb", "pair"),
    device("xmqb2", "dqn", "dqp", "qb", "pair"), device("xmib2", "din", "dip", "tb", "pair"),
    device("xmqa2", "dqp", "dqn", "qa", "pair"), device("xmia2", "dip", "din", "ta", "pair"),
]
core_row = (
    [device("xsia", "ta", "en", "kia", "switch"), device("xsqa", "qa", "en", "kqa", "switch"), dummy("pair")]
    + pair
    + [dummy("pair"), device("xsqb", "qb", "en", "kqb", "switch"), device("xsib", "tb", "en", "kib", "switch")]
)

# coupling pairs the same way, their enable switches beside them
coupling = [
    device("xciqa1", "dqp", "ga_iq", "t_iq", "coupling"), device("xcqia1", "din", "ga_qi", "t_qi", "coupling"),
    device("xciqb1", "dqn", "gb_iq", "t_iq", "coupling"), device("xcqib1", "dip", "gb_qi", "t_qi", "coupling"),
    device("xcqib2", "dip", "gb_qi", "t_qi", "coupling"), device("xciqb2", "dqn", "gb_iq", "t_iq", "coupling"),
    device("xcqia2", "din", "ga_qi", "t_qi", "coupling"), device("xciqa2", "dqp", "ga_iq", "t_iq", "coupling"),
]
coupling_row = (
    [device("xsiq", "t_iq", "en", "k_iq", "switch"), dummy("coupling")]
    + coupling
    + [dummy("coupling"), device("xsqi", "t_qi", "en", "k_qi", "switch")]
)


# sink units: mirrored pairs of positions, and the odd units in the middle
def sink_order():
    # An odd unit moves its group's centroid by its distance over the group's
    # count, so the smallest groups take the places nearest the middle.
    tail, coupling = int(P["tail_units"]), int(P["coupling_units"])
    left = [("kia", tail), ("kqa", tail), ("k_iq", coupling)]
    right = [("kib", tail), ("kqb", tail), ("k_qi", coupling)]
    groups = left + right
    count = dict(groups)
    half = []
    while any(n >= 2 for n in count.values()):
        for net, _ in groups:
            if count[net] >= 2:
                half.append(net)
                count[net] -= 2

    def leftovers(side):
        return sorted((net for net, _ in side if count[net]), key=dict(groups).get)

    middle = leftovers(left)[::-1] + leftovers(right)
    order = half + middle + half[::-1]
    assert len(order) == sum(n for _, n in groups)
    return order


sink_row_devices = [dummy("unit")]
for index, net in enumerate(sink_order()):
    sink_row_devices.append(device("xk_%s_%d" % (net, index), net, "nbias", "vss", "unit"))
sink_row_devices.append(dummy("unit"))

# ---------------------------------------------------------------------------
# floorplan, from the substrate ties upward


def half_width(devices):
    return (sum(m.width for m in devices) + GAP * (len(devices) - 1)) / 2


def height(devices):
    return max(m.h for m in devices)


side = P["timing_side"]
unit_pitch = snap(side + 1.24)           # MIM 1.24 apart, the Metal5 plates abut
strip_height = snap(side + 1.24)
# eight slots a strip, the units in the middle ones and the bar over all of
# them; every strip uses the same slots, so the four nodes still match
SLOTS = 8
units_per_strip = int(P["timing_units"])
first_slot = (SLOTS - units_per_strip) // 2
array_half = SLOTS / 2 * unit_pitch

sink_half = half_width(sink_row_devices)
core_half = half_width(core_row)
wide_half = snap(max(sink_half, core_half) + 2.0)
channel = [snap(wide_half + 1.5 + 1.2 * i) for i in range(4)]
outer_half = channel[-1] + 1.5
load_x = -(core_half + 20.0)

vss_d = Region(0.0, [("vss", 2.0, -outer_half, outer_half, ["M3"])])
y_sink = snap(vss_d.y2 + 1.6)

small = [("nbias", 0.8), ("vss", 1.0), ("kia", 0.8), ("kib", 0.8), ("kqa", 0.8), ("kqb", 0.8), ("k_iq", 0.8), ("k_qi", 0.8)]
region_b = Region(snap(y_sink + height(sink_row_devices) + 2.4),
                  [(net, h, -outer_half, outer_half, ["M3"]) for net, h in small])

strip_half = snap(max(core_half, array_half) + 0.3)
region_t = Region(snap(region_b.y2 + 1.2),
                  [(net, strip_height, -strip_half, strip_half, ["M4", "M5"]) for net in ("qb", "qa", "tb", "ta")],
                  space=STRIP_SPACE)

y_core = snap(region_t.y2 + 1.2)
# Drain buses with quiet buses between them, I outside and Q inside, so that
# the risers of both cores are of one total length.
rows_a = [("dip", 1.0), ("en", 0.8), ("dqp", 1.0), ("vss", 1.0), ("dqn", 1.0),
          ("k_iq", 0.8), ("din", 1.0), ("k_qi", 0.8), ("t_iq", 0.8), ("t_qi", 0.8)]
region_a = Region(snap(y_core + height(core_row) + 2.4),
                  [(net, h, load_x - 14.0, core_half + 1.0, ["M3"]) if net[0] == "d" else (net, h, -outer_half, outer_half, ["M3"])
                   for net, h in rows_a], space=1.2)

y_coupling = snap(region_a.y2 + 1.2)
cap_side = P["gate_cap_side"]
cap_pitch = snap(cap_side + 2.5)
rppd_x = outer_half + 4.0

# gate buses from the outer cmim's drop to the last rppd
gate_left = snap(-1.5 * cap_pitch - cap_side / 2 + 0.5)
gate_right = rppd_x + 3 * 2.5 + 2.0
rows_g = [("en", 0.8, -outer_half, outer_half), ("vss", 1.0, -outer_half, outer_half)]
rows_g += [(net, 1.0, gate_left, gate_right) for net in ("ga_iq", "gb_iq", "ga_qi", "gb_qi")]
region_g = Region(snap(y_coupling + height(coupling_row) + 2.4),
                  [(net, h, x1, x2, ["M3"]) for net, h, x1, x2 in rows_g])

for region in (vss_d, region_b, region_t, region_a, region_g):
    region.draw()

# rows and their wiring
sink_row = Row(sink_row_devices, y_sink)
sink_row.draw(region_b, vss_d)
# Every timing node's drops run down past all four strips, so each node
# crosses the other three alike and I and Q see the same load.
FLOOR.update({net: region_t.y1 for net in ("ta", "tb", "qa", "qb")})
# Run the dip risers on past their bus to dqp's top as open stubs: a pair's
# drain and gate risers couple up to the lower of their two buses, which is
# dqp for the Q pairs and only dip for the I pairs.
core = Row(core_row, y_core)
core.draw(region_a, Combined(region_t, region_b), reach={"dip": region_a.bus("dqp").y2})
coupling_devices = Row(coupling_row, y_coupling)
coupling_devices.draw(region_g, region_a)

# risers beyond the sink row, outside every device row
for sign in (-1, 1):
    riser("vss", sign * channel[0], [vss_d, region_b, region_a, region_g])
riser("en", -channel[1], [region_a, region_g])
riser("k_iq", -channel[2], [region_a, region_b])
riser("k_qi", channel[2], [region_a, region_b])

# substrate ties under the sink plates, and a tie strip above every row
for mos in sink_row_devices[1:-1:4]:
    x = mos.x + mos.width / 2
    yc = (vss_d.bus("vss").y1 + vss_d.bus("vss").y2) / 2
    pcell("ptap1", {"w": "1u", "l": "1u"}, x - 0.5, yc - 0.5)
    cuts("V1", x - 0.2, yc - 0.2, x + 0.2, yc + 0.2)
for row in (sink_row, core, coupling_devices):
    y = row.y + height(row.devices) + TIE_ABOVE
    x = -row.half + 0.5
    while x < row.half - 1.0:
        pcell("ptap1", {"w": "1u", "l": "1u"}, x, y)
        x += 8.0

# ---------------------------------------------------------------------------
# timing capacitors: each node's units sit on its own strip (bottom plate),
# their top plates join in a TopMetal1 bar that crosses to the other strip

capacitor = {
    "ta": ("xcib", "tb"), "tb": ("xcia", "ta"), "qa": ("xcqb", "qb"), "qb": ("xcqa", "qa"),
}
bars = {}
for strip_net, (names, top_net) in capacitor.items():
    strip = region_t.bus(strip_net)
    uy = strip.y1 + 0.62
    for k in range(SLOTS):
        ux = -array_half + 0.62 + k * unit_pitch
        if first_slot <= k < first_slot + units_per_strip:
            pcell("cmim", {"w": um(side), "l": um(side)}, ux, uy)
        # Metal4 to Metal5 cuts only beside the MIM
        gap_x = ux + side + 0.30
        if k < SLOTS - 1:
            cuts("V4", gap_x, strip.y1 + 0.3, gap_x + 0.64, strip.y2 - 0.3)
    cuts("V4", -strip_half + 0.3, strip.y1 + 0.3, -array_half + 0.30, strip.y2 - 0.3)
    cuts("V4", array_half - 0.30, strip.y1 + 0.3, strip_half - 0.3, strip.y2 - 0.3)
    bars[top_net] = (strip, uy + 0.32, uy + side - 0.32)

bar_left = -array_half + 0.62 + 0.32
bar_right = -array_half + 0.62 + (SLOTS - 1) * unit_pitch + side - 0.32
LEG = 3.0
LEG_SPACE = 1.8
OUTER_SPACE = 8.0
inner = (bar_left - LEG_SPACE - LEG, bar_left - LEG_SPACE)
outer = (inner[0] - OUTER_SPACE - LEG, inner[0] - OUTER_SPACE)
legs = {
    "tb": inner, "qb": outer,
    "ta": (-inner[1], -inner[0]), "qa": (-outer[1], -outer[0]),
}

# top plates of the units: bars, from the far end of the array to their leg
for net, (strip, y1, y2) in bars.items():
    x1, x2 = legs[net]
    if x1 < 0:
        box("TM1", x1, y1, bar_right, y2)
    else:
        box("TM1", bar_left, y1, x2, y2)

cap_y = snap(region_g.y2 + 3.0)
coupling_caps = [("qb", -1.5, "gb_qi"), ("tb", -0.5, "gb_iq"), ("ta", 0.5, "ga_iq"), ("qa", 1.5, "ga_qi")]
cap_x = {net: slot * cap_pitch for net, slot, _ in coupling_caps}

for net, (x1, x2) in legs.items():
    strip = region_t.bus(net)
    _, y1, _ = bars[net]
    bottom = min(y1, strip.y1 + 0.2)
    cx = cap_x[net]
    if abs(cx) < abs(x1):
        # inner legs turn in under their capacitor
        jog = cap_y - 8.0
        box("TM1", x1, bottom, x2, jog + LEG)
        inside = (cx + 4.0 - LEG, cx + 4.0) if cx > 0 else (cx - 4.0, cx - 4.0 + LEG)
        box("TM1", min(x1, inside[0]), jog, max(x2, inside[1]), jog + LEG)
        box("TM1", inside[0], jog, inside[1], cap_y + 1.0)
    else:
        box("TM1", x1, bottom, x2, cap_y + 1.0)
    # land on the node's own strip, run out on Metal4 and Metal5
    if x1 < 0:
        reach = (x1 - 0.2, strip.x1)
    else:
        reach = (strip.x2, x2 + 0.2)
    box("M4", reach[0], strip.y1, reach[1], strip.y2)
    box("M5", reach[0], strip.y1, reach[1], strip.y2)
    cuts("V4", reach[0] + 0.3, strip.y1 + 0.3, reach[1] - 0.3, strip.y2 - 0.3)
    cuts("TV1", x1 + 0.42, strip.y1 + 0.62, x2 - 0.42, strip.y2 - 0.62)

# ---------------------------------------------------------------------------
# coupling capacitors above the gate buses, bottom plates down to the gates

for net, slot, gate in coupling_caps:
    cx = slot * cap_pitch
    pcell("cmim", {"w": um(cap_side), "l": um(cap_side)}, cx - cap_side / 2, cap_y)
    bus = region_g.bus(gate)
    # drop on the outer side, clear of the coupling row's gate risers
    drop = (cx + cap_side / 2 - 4.0, cx + cap_side / 2 - 1.0) if cx > 0 else (cx - cap_side / 2 + 1.0, cx - cap_side / 2 + 4.0)
    box("M5", drop[0], bus.y1, drop[1], cap_y)
    stack("M3", "M5", drop[0], bus.y1, drop[1], bus.y2)

# ---------------------------------------------------------------------------
# gate bias resistors, right of the gate buses

rppd_y = snap(region_g.y1 - P["gate_bias_l"] - 1.2)
vcg_y = rppd_y - 0.43
for index, gate in enumerate(("ga_iq", "gb_iq", "ga_qi", "gb_qi")):
    x = rppd_x + index * 2.5
    pcell("rppd", {"w": um(P["gate_bias_w"]), "l": um(P["gate_bias_l"]), "b": 0}, x, rppd_y)
    y_end = rppd_y + P["gate_bias_l"] + 0.13
    bus = region_g.bus(gate)
    box("M2", x + 0.02, y_end, x + 0.48, bus.y2)
    cuts("V1", x + 0.155, y_end + 0.055, x + 0.345, y_end + 0.245)
    cuts("V2", x + 0.155, bus.y1 + 0.06, x + 0.345, bus.y2 - 0.06)
    cuts("V1", x + 0.155, rppd_y - 0.375, x + 0.345, rppd_y - 0.185)
box("M2", rppd_x - 0.2, rppd_y - 1.2, rppd_x + 3 * 2.5 + 0.7, rppd_y - 0.13)

# ---------------------------------------------------------------------------
# loads: dummy, I and Q interleaved, dummy

load_y = snap(region_a.y1 - 1.5)
load_l = P["load_l"]
loads = ["vdd", "dip", "dqp", "din", "dqn", "vdd"]
for index, net in enumerate(loads):
    x = load_x - index * 2.6
    pcell("rsil", {"w": um(P["load_w"]), "l": um(load_l)}, x, load_y)
    cuts("V1", x + 0.405, load_y - 0.295, x + 0.595, load_y - 0.105)
    cuts("V1", x + 0.405, load_y + load_l + 0.105, x + 0.595, load_y + load_l + 0.295)
    if net == "vdd":
        box("M2", x + 0.02, load_y - 0.33, x + 0.98, load_y + load_l + 0.33)
    else:
        bus = region_a.bus(net)
        box("M2", x + 0.02, load_y - 0.33, x + 0.98, bus.y2)
        cuts("V2", x + 0.2, bus.y1 + 0.06, x + 0.8, bus.y2 - 0.06)
vdd_y = load_y + load_l
box("M2", load_x - 5 * 2.6 - 0.2, vdd_y + 0.07, load_x + 1.2, vdd_y + 1.2)

# ---------------------------------------------------------------------------
# port and gate labels

for net in ("dip", "din", "dqp", "dqn", "en"):
    bus = region_a.bus(net)
    label("M3", net, bus.x1 + 0.5 if net[0] == "d" else bus.x2 - 0.5, (bus.y1 + bus.y2) / 2)
for net in ("ta", "tb", "qa", "qb"):
    bus = region_t.bus(net)
    label("M5", net, bus.x1 + 0.5, (bus.y1 + bus.y2) / 2)
for net in ("ga_iq", "gb_iq", "ga_qi", "gb_qi"):
    bus = region_g.bus(net)
    label("M3", net, bus.x2 - 0.5, (bus.y1 + bus.y2) / 2)
# the Q-to-I crossing: xcqia drains drop onto din, xcqib drains onto dip
crossing = next(m for m in coupling_row if m.name == "xcqia1")
top.shapes(layer("TEXT")).insert(pya.DText("q_to_i_crossing", snap(crossing.strip(1)), snap(region_a.bus("din").y2)))
bus = region_b.bus("nbias")
label("M3", "nbias", bus.x1 + 0.5, (bus.y1 + bus.y2) / 2)
bus = vss_d.bus("vss")
label("M3", "vss", bus.x1 + 0.5, (bus.y1 + bus.y2) / 2)
label("M2", "vdd", load_x - 0.5, vdd_y + 0.6)
label("M2", "vcg", rppd_x + 0.3, rppd_y - 0.6)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
