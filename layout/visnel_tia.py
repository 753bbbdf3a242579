import itertools
import math
import pathlib

import gdstk

UNITS = pathlib.Path("build/layout/units")
OUT = pathlib.Path("build/layout/visnel_tia.gds")

LAYER = {"m1": (68, 20), "m2": (69, 20), "m3": (70, 20), "m4": (71, 20),
         "via1": (68, 44), "via2": (69, 44), "via3": (70, 44)}
LABEL = (70, 5)
SPACING = {"m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3}

# Every net has a vertical metal3 trunk at the left edge. Devices reach it on
# metal2 and the MIM arrays on metal4.
TRUNKS = ["vssa", "vdda", "ib", "ib_hold", "ib_track", "track", "en_amp", "enb", "tail",
          "mirror", "first", "comp", "ota_out", "vcm", "iin", "rs2", "fb_short", "tia_out"]
PORTS = ["vdda", "vssa", "iin", "vcm", "ota_out", "tia_out", "en_amp", "fb_short", "track",
         "ib", "ib_hold"]
TRUNK_X = {net: 1.0 * index for index, net in enumerate(TRUNKS)}
X_DEVICES = len(TRUNKS) + 1.0
ROW_GAP = 2.0

library = gdstk.Library("visnel")
top = library.new_cell("visnel_tia")
units = {}
drawn = []
trunk_reach = {net: [] for net in TRUNKS}


# DRAWING
def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, net, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))
    drawn.append((layer, net, x0, y0, x1, y1))


def cut(layer, x, y, size):
    x, y = snap(x), snap(y)
    top.add(gdstk.rectangle((x - size / 2, y - size / 2), (x + size / 2, y + size / 2), *LAYER[layer]))


def via1(net, x, y, pad=True):
    cut("via1", x, y, 0.15)
    if pad:  # a 0.23 um column needs widening to enclose the cut
        box("m1", net, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def bus(net, y, vias=(), jogs=(), pads=True):
    """Metal2 from the trunk to the last via at height y; a jog comes from (x, y_from)."""
    right = max([x for x in vias] + [x for x, _ in jogs]) + 0.16
    box("m2", net, TRUNK_X[net] - 0.2, y - 0.15, right, y + 0.15)
    cut("via2", TRUNK_X[net], y, 0.2)
    trunk_reach[net].append(y)
    for x in vias:
        via1(net, x, y, pads)
    for x, y_from in jogs:
        via1(net, x, y_from)
        box("m2", net, x - 0.13, min(y, y_from) - 0.16, x + 0.13, max(y, y_from) + 0.16)


def line4(net, y, x_right):
    """Metal4 from a MIM joiner back to the trunk."""
    box("m4", net, TRUNK_X[net] - 0.2, y - 0.25, x_right, y + 0.25)
    cut("via3", TRUNK_X[net], y, 0.2)
    trunk_reach[net].append(y)


def place(name, y_top, x_left=X_DEVICES, rotation=0.0):
    if name not in units:
        unit = gdstk.read_gds(UNITS / f"{name}.gds")
        library.add(*unit.cells)
        units[name] = unit.top_level()[0]
    reference = gdstk.Reference(units[name], rotation=rotation)
    (x0, _), (_, y1) = reference.bounding_box()
    reference.origin = (snap(x_left - x0), snap(y_top - y1))
    top.add(reference)
    return reference


def rects(reference, layer):
    return [tuple(p.bounding_box()[0]) + tuple(p.bounding_box()[1])
            for p in reference.get_polygons(layer=layer[0], datatype=layer[1])]


def bottom_of(reference):
    return reference.bounding_box()[0][1]


# MOS ROWS
def mos_geometry(reference):
    diff = max(rects(reference, (65, 20)), key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
    metal = rects(reference, LAYER["m1"])
    columns = sorted((r[0] + r[2]) / 2 for r in metal
                     if abs(r[1] - diff[1]) < 0.01 and abs(r[3] - diff[3]) < 0.01)
    pads_top = sorted((r for r in metal if r[1] > diff[3] and diff[0] < r[0] < diff[2]))
    pads_bottom = sorted((r for r in metal if r[3] < diff[1] and diff[0] < r[0] < diff[2]))
    ring = min(metal, key=lambda r: r[0])
    return diff, columns, pads_top, pads_bottom, ring


def strap(net, pads, fingers, columns=(), side=1, routed=True):
    """Joins gate pads of fingers on metal1; listed columns are tied to the strap."""
    chosen = [pads[f] for f in fingers]
    y = (chosen[0][1] + chosen[0][3]) / 2
    x0 = min(r[0] for r in chosen)
    x1 = max(r[2] for r in chosen)
    for column, (c_y0, c_y1) in columns:
        x0, x1 = min(x0, column - 0.115), max(x1, column + 0.115)
        box("m1", net, column - 0.115, c_y1 if side > 0 else y, column + 0.115, y if side > 0 else c_y0)
    box("m1", net, x0, y - 0.13, x1, y + 0.13)
    return [((r[0] + r[2]) / 2, y) for r in chosen] if routed else []


def mos_row(name, y_top, nets, gates_top=(), gates_bottom=(), body=None):
    """nets: one net per column; gates: (net, fingers, tied columns)."""
    reference = place(name, y_top)
    diff, columns, pads_top, pads_bottom, ring = mos_geometry(reference)
    assert len(columns) == len(nets), (name, len(columns))
    order = list(dict.fromkeys(nets))
    levels = [diff[3] - 0.4 - i * (diff[3] - diff[1] - 0.8) / max(1, len(order) - 1)
              for i in range(len(order))]
    ring_x = (ring[0] + ring[2]) / 2
    for net, y in zip(order, levels):
        vias = [x for x, n in zip(columns, nets) if n == net]
        if net == body:
            vias.insert(0, ring_x)
        bus(net, y, vias)
    span = (diff[1], diff[3])
    for side, pads, gates in ((1, pads_top, gates_top), (-1, pads_bottom, gates_bottom)):
        routed = {}
        for net, fingers, tied in gates:
            runs = itertools.groupby(enumerate(sorted(fingers)), lambda pair: pair[1] - pair[0])
            for _, run in runs:
                run = [finger for _, finger in run]
                points = strap(net, pads, run, [(columns[c], span) for c in tied], side, not tied)
                routed.setdefault(net, []).extend(points)
        for net, points in routed.items():
            if points:
                bus(net, points[0][1], [x for x, _ in points], pads=False)
    return bottom_of(reference)


def small_mos(name, y_top, gate, source, drain, body):
    """One finger: gate from the top pad, source at mid height, drain dropped below the ring."""
    reference = place(name, y_top)
    diff, (c_source, c_drain), pads_top, _, ring = mos_geometry(reference)
    pad = pads_top[0]
    pad_x, pad_y = (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2
    half = max(0.16, (pad[2] - pad[0]) / 2)
    box("m1", gate, pad_x - half, pad_y - 0.13, pad_x + half, pad_y + 0.13)
    bus(gate, pad_y, [pad_x], pads=False)
    middle = (diff[1] + diff[3]) / 2
    bus(source, middle, [c_source])
    bus(body, middle - 0.5, [(ring[0] + ring[2]) / 2])
    low = ring[1] - 0.55
    bus(drain, low, jogs=[(c_drain, middle)])
    return low - 0.15


# PLACEMENT, TOP TO BOTTOM
y = 0.0

# Tail, second-stage load and reference diode share one row of 4/2 fingers, so
# the 20:14:1 ratios are set by matched units. Dummy fingers at both ends.
tail, load = range(1, 21), range(21, 35)
nets = ["vdda"] + ["vdda" if c % 2 else "tail" for c in range(1, 21)] \
    + ["vdda" if c % 2 else "ota_out" for c in range(21, 36)] + ["ib", "ib"]
y = mos_row("source_row", y, nets, body="vdda",
            gates_top=[("ib_hold", list(tail) + list(load), ()), ("vdda", [0], [0]),
                       ("ib", [35, 36], [36])]) - ROW_GAP

# Input pair, common centroid: two rows of A B B A and B A A B in units of eight
# fingers, a dummy finger at each end, all in one well tied to the tail.
A, B = ("mirror", "iin"), ("first", "vcm")
for pattern in ((A, B, B, A), (B, A, A, B)):
    nets = ["tail"] * 35
    for unit, (drain, _) in enumerate(pattern):
        for c in range(2 + 8 * unit, 10 + 8 * unit, 2):
            nets[c] = drain
    fingers = {gate: [] for _, gate in pattern}
    for unit, (_, gate) in enumerate(pattern):
        fingers[gate].extend(range(1 + 8 * unit, 9 + 8 * unit))
    y = mos_row("pair_row", y, nets, body="tail",
                gates_top=[("iin", fingers["iin"], ()), ("tail", [0], [0]), ("tail", [33], [34])],
                gates_bottom=[("vcm", fingers["vcm"], ())]) - ROW_GAP

# Small PMOS: hold clamp, enable inverter, reference switch
for name, gate, source, drain in (("p_1_4", "en_amp", "vdda", "ib_hold"),
                                  ("p_1_0p15", "en_amp", "vdda", "enb"),
                                  ("p_1_0p15", "en_amp", "vdda", "ib")):
    y = small_mos(name, y, gate, source, drain, "vdda") - ROW_GAP

# NMOS mirror interdigitated A B B A A B B A (diode, output) on shared
# sources, with a shorted dummy finger at each end.
y = mos_row("mirror_row", y, ["mirror", "mirror", "vssa", "first", "vssa", "mirror",
                              "vssa", "first", "vssa", "mirror", "mirror"],
            body="vssa", gates_top=[("mirror", range(10), ())]) - ROW_GAP

# Second-stage driver
y = mos_row("driver_row", y, ["vssa", "ota_out", "vssa", "ota_out", "vssa"], body="vssa",
            gates_top=[("first", range(4), ())]) - ROW_GAP

# Small NMOS: track and hold switches, inverter, sleep clamps, reset switch
for name, gate, source, drain in (("n_2_0p5", "en_amp", "ib", "ib_track"),
                                  ("n_2_0p5", "track", "ib_track", "ib_hold"),
                                  ("n_0p5_0p15", "en_amp", "vssa", "enb"),
                                  ("n_0p5_0p5", "enb", "vssa", "mirror"),
                                  ("n_0p5_0p5", "enb", "vssa", "first"),
                                  ("n_1_0p5", "enb", "vssa", "ota_out"),
                                  ("n_1_0p15", "fb_short", "tia_out", "rs2")):
    y = small_mos(name, y, gate, source, drain, "vssa") - ROW_GAP

# Nulling resistor, turned so that its ends face the trunks. The comp end
# leaves over the top of the ring.
null = place("null_res", y - 0.8, rotation=-math.pi / 2)
ends = sorted(r for r in rects(null, LAYER["m1"]) if r[2] - r[0] > 1.0)
end_y = (ends[0][1] + ends[0][3]) / 2
bus("first", end_y, [(ends[0][0] + ends[0][2]) / 2], pads=False)
bus("comp", y - 0.4, jogs=[((ends[-1][0] + ends[-1][2]) / 2, end_y)])
y = bottom_of(null) - ROW_GAP

# Rf and the reset resistor, strips side by side in one ring, from the top:
# dummy, rs2, rs1, rf1, rf2, rf3, rf4, dummy. Neighbouring ends are joined on
# metal1 so the series chain needs no crossing, and each dummy is shorted to
# the ring on one end and to vssa on the other.
strips = place("rf_array", y, rotation=-math.pi / 2)
metal = rects(strips, LAYER["m1"])
ends = [r for r in metal if abs(r[3] - r[1] - 0.59) < 0.01]
middle = (strips.bounding_box()[0][0] + strips.bounding_box()[1][0]) / 2
left = sorted((r for r in ends if r[0] < middle), key=lambda r: -r[1])
right = sorted((r for r in ends if r[0] > middle), key=lambda r: -r[1])
ring = max(metal, key=lambda r: r[2])
for side, pairs in ((left, ((2, 3, "iin"), (4, 5, "rf2"))),
                    (right, ((1, 2, "rs1"), (3, 4, "rf1"), (5, 6, "rf3")))):
    for upper, lower, net in pairs:
        box("m1", net, side[upper][0], side[lower][1], side[upper][2], side[upper][3])
for strip in (0, 7):
    box("m1", "vssa", right[strip][0], right[strip][1], ring[0] + 0.1, right[strip][3])
for strip, net in ((0, "vssa"), (1, "rs2"), (2, "iin"), (6, "tia_out"), (7, "vssa")):
    end = left[strip]
    bus(net, (end[1] + end[3]) / 2, [(end[0] + end[2]) / 2], pads=False)
x_mims = max(reference.bounding_box()[1][0] for reference in top.references) + 4.0


# MIM ARRAYS
# Each array's top plates are joined by stubs to a metal4 line above it, and
# its bottom-plate strips run down to a line below it; both lines go back to
# the trunks over the devices.
def mim(name, y_top, top_net, bottom_net):
    array = place(name, y_top - 1.0, x_left=x_mims)
    metal = rects(array, LAYER["m4"])
    plates = [r for r in metal if r[2] - r[0] > 5.0]
    bars = [r for r in metal if r[2] - r[0] < 1.0]
    y_line = max(r[3] for r in bars) + 0.6
    for plate in plates:
        center = (plate[0] + plate[2]) / 2
        box("m4", top_net, center - 0.5, plate[3] - 0.5, center + 0.5, y_line)
    line4(top_net, y_line, max(r[2] for r in plates) - 1.0)
    y_line = min(r[1] for r in bars) - 0.6
    for bar in bars:
        box("m4", bottom_net, bar[0], bar[1] + 0.1, bar[2], y_line)
    line4(bottom_net, y_line, max(r[2] for r in bars))
    return bottom_of(array) - 1.0 - ROW_GAP


# Cf (four 27 um units), Cc (two 40 um units) and the 2 pF hold capacitor
y = mim("cf_array", 0.0, "iin", "tia_out")
y = mim("cc_array", y, "comp", "ota_out")
y = mim("hold_cap", y, "ib_hold", "vdda")

# TRUNKS AND PORT LABELS
for net, reach in trunk_reach.items():
    x = TRUNK_X[net]
    box("m3", net, x - 0.2, min(reach) - 0.3, x + 0.2, max(reach) + 0.3)
    if net in PORTS:
        top.add(gdstk.Label(net, (x, max(reach)), layer=LABEL[0], texttype=LABEL[1]))

# SPACING CHECK
# Shapes of different nets drawn here must keep the metal spacing, so an
# unintended short shows up before LVS.
for first, second in itertools.combinations(drawn, 2):
    if first[0] == second[0] and first[1] != second[1]:
        gap = SPACING[first[0]]
        if (first[2] < second[4] + gap and second[2] < first[4] + gap
                and first[3] < second[5] + gap and second[3] < first[5] + gap):
            raise SystemExit(f"{first[0]}: {first[1]} {first[2:]} too near {second[1]} {second[2:]}")

OUT.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(OUT)
