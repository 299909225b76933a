# Draws s1_caps (ip/s1_caps.spice) from the kit's PCells and writes the GDS named by -rd out=PATH.
# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/s1_caps.py -rd out=PATH
import math
import sys

import pya

# The shared drawing module sits beside this script, and scripts run from the project's root.
sys.path.insert(0, "layout")
from drawing import Canvas  # noqa: E402

# CAPACITOR ARRAY
# 1 pF units as in the schematic, on a 32 um pitch: the 6.8 um gap between top plates
# takes a 2 um TopMetal1 strap with 2.4 um to either neighbour (TM1.b is 1.64 um).
UNIT = 25.82
PITCH = 32.0
CORE = {(1, 2): "c1a", (2, 2): "c2a", (1, 1): "c2b", (2, 1): "c1b"}

# SWITCHES
# Slots from left to right. Nets and sizes come from the schematic's tgate instances.
SLOT_ORDER = ["xrap", "xran", "xb1ain", "xb1aout", "xb2in", "xb2out", "xsh", "xshd", "xtxd", "xtx",
              "xtcd", "xtc", "xb1bout", "xb1bin", "xrbn", "xrbp"]
SCHEMATIC = "ip/s1_caps.spice"
LENGTH = 0.4
FINGER_PITCH = 0.78
SLOT_GAP = 2.8
PORTS = ("vin out x vcm vrp vrn sh shb tx txb tc tcb bin binb bout boutb b1o b1ob "
         "a_p a_pb a_n a_nb b_n b_nb b_p b_pb").split()

# ROWS
# Heights in um: substrate tie, NMOS, NWell with PMOS and well tie, then the routing channel.
PTAP_Y = 0.0
NMOS_Y = 2.0
PMOS_Y = 11.0
NTAP_Y = 18.5
TRACK_Y = 21.0
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
RISER_WIDTH = 0.26



def read_switches():
    """{instance: (a, b, en, enb, width in um)} of every tgate in the schematic."""
    text = open(SCHEMATIC).read().replace("\n+", " ")
    switches = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 7 and words[0].lower().startswith("x") and words[7] == "tgate":
            sizes = dict(word.split("=") for word in words[8:])
            if float(sizes["wn"]) != float(sizes["wp"]) or abs(float(sizes["l"]) - LENGTH * 1e-6) > 1e-12:
                raise RuntimeError(f"{words[0]}: the slot is drawn for wn = wp and l = {LENGTH} um")
            switches[words[0]] = (*words[1:5], round(float(sizes["wn"]) * 1e6, 3))
    if sorted(switches) != sorted(SLOT_ORDER):
        raise RuntimeError(f"the schematic's switches {sorted(switches)} are not the slots {sorted(SLOT_ORDER)}")
    return [(name, *switches[name]) for name in SLOT_ORDER]


def finger_count(width):
    """As ip/tgate.spice computes ng: fingers of at most 2.5 um."""
    return max(1, math.ceil(width / 2.5 - 1e-3))


SWITCHES = read_switches()
canvas = Canvas("s1_caps")
layout = canvas.layout
rect, label, pcell, place, via_array = canvas.rect, canvas.label, canvas.pcell, canvas.place, canvas.via_array


def stack(bottom, top_layer, x1, y1, x2, y2):
    """Metal pads and via arrays from one metal up to another over the same box."""
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    chosen = metals[metals.index(bottom):metals.index(top_layer) + 1]
    for metal in chosen:
        rect(metal, x1, y1, x2, y2)
    for metal in chosen[:-1]:
        via_array(f"Via{metals.index(metal) + 1}", x1, y1, x2, y2, 0.19, 0.29, 0.06)


# CAPACITOR UNITS
unit = pcell("cmim", {"model": "cap_cmim", "w": f"{UNIT}u", "l": f"{UNIT}u"})
transistors = {}


def mos(kind, width):
    if (kind, width) not in transistors:
        transistors[kind, width] = pcell(kind, {"model": f"sg13_lv_{kind}", "w": f"{width}u", "l": f"{LENGTH}u",
                                                "ng": finger_count(width)})
    return transistors[kind, width]


# SWITCH ROW
# Devices are turned so that the fingers run along x: source and drain stripes are then
# horizontal Metal1 that two vertical Metal2 risers (b on the left, a on the right) collect,
# and the same risers pass over the PMOS above and go on to the routing channel.
slot_widths = [width / finger_count(width) for *_, width in SWITCHES]
row_width = sum(finger + SLOT_GAP for finger in slot_widths) - SLOT_GAP
array_centre = 1.5 * PITCH + UNIT / 2
slot_x = []
x = round(array_centre - row_width / 2, 2)
for finger in slot_widths:
    slot_x.append(x)
    x = round(x + finger + SLOT_GAP, 2)
row_left, row_right = slot_x[0] - 1.5, slot_x[-1] + slot_widths[-1] + 1.5

pins = {}  # net -> [x of each riser or lead that reaches its track]
risers = []  # (net, x, y of its lowest Via1)


def draw_mos(kind, width, x, y, gate_net):
    count = finger_count(width)
    finger = width / count
    cell = mos(kind, width)
    place(cell, x + finger, y, 1)
    height = FINGER_PITCH * count + 0.3
    # gate bar, contacts and Metal1 strip: NMOS on the left, PMOS on the right
    bar = (x - 0.58, x - 0.18) if kind == "nmos" else (x + finger + 0.18, x + finger + 0.58)
    rect("GatPoly", bar[0], y + 0.34, bar[1], y + height - 0.34)
    middle = (bar[0] + bar[1]) / 2
    for index in range(count):
        centre = y + 0.54 + FINGER_PITCH * index
        rect("Cont", middle - 0.08, centre - 0.08, middle + 0.08, centre + 0.08)
    rect("Metal1", middle - 0.13, y + 0.34, middle + 0.13, y + height - 0.34)
    rect("Via1", middle - 0.095, y + 0.445, middle + 0.095, y + 0.635)
    risers.append((gate_net, middle, y + 0.54))
    if kind == "pmos":
        # pSD over the whole gate bar, which the PCell's own pSD leaves half out
        rect("pSD", x - 0.3, y - 0.3, x + finger + 0.7, y + height + 0.3)
    # source and drain stripes: even columns to b, odd to a
    for column in range(count + 1):
        centre_y = y + 0.15 + FINGER_PITCH * column
        centre_x = x + 0.43 if column % 2 == 0 else x + finger - 0.43
        rect("Metal1", centre_x - 0.145, centre_y - 0.145, centre_x + 0.145, centre_y + 0.145)
        rect("Via1", centre_x - 0.095, centre_y - 0.095, centre_x + 0.095, centre_y + 0.095)
    return finger


for (name, net_a, net_b, en, enb, width), x in zip(SWITCHES, slot_x):
    finger = draw_mos("nmos", width, x, NMOS_Y, en)
    draw_mos("pmos", width, x, PMOS_Y, enb)
    risers.append((net_b, x + 0.43, NMOS_Y + 0.15))
    risers.append((net_a, x + finger - 0.43, NMOS_Y + 0.15 + FINGER_PITCH))

# BODY TIES
# One substrate tie under the NMOS and one 1 um well tie over the PMOS (NBL.a), both
# along the whole row, so every device is within 10 um of its tie.
vss_x = 3.0
ptap = pcell("ptap1", {"w": f"{round(row_right - vss_x, 2)}u", "l": "1u"})
place(ptap, vss_x, PTAP_Y)
ntap = pcell("ntap1", {"w": f"{round(row_right - row_left, 2)}u", "l": "1u"})
place(ntap, row_left, NTAP_Y)
rect("NWell", row_left - 0.5, PMOS_Y - 1.0, row_right + 0.5, NTAP_Y + 1.5)
label("Metal1", "vss", row_right - 1.0, PTAP_Y + 0.5)
label("Metal1", "vdd", row_right - 1.0, NTAP_Y + 0.5)

# ARRAY POSITION
# Cap leads: the two top-plate straps come down the channels beside column 2, and each
# bottom plate has one Metal4 lead under the array to the edge of its Metal5 plate.
strap_x = {"x": 1.5 * PITCH + UNIT / 2, "top1": 2.5 * PITCH + UNIT / 2}
lead_x = {"c2b": PITCH + 6.0, "c1a": PITCH + 12.0, "c2a": 2 * PITCH + 12.0, "c1b": 2 * PITCH + 20.0}
lead_net = {"c2b": "bot2", "c2a": "bot2", "c1a": "bot1a", "c1b": "bot1b"}
for net, x in strap_x.items():
    pins.setdefault(net, []).append(x)
for name, x in lead_x.items():
    pins.setdefault(lead_net[name], []).append(x)
for net, x, _ in risers:
    pins.setdefault(net, []).append(x)
for port in PORTS:
    if port not in pins:
        raise RuntimeError(f"port {port} reaches no device")

# ROUTING CHANNEL
# Left-edge packing of one Metal3 track a net. The top-plate nets go last, on the rows nearest
# the array, so their neighbours are each other and as few other tracks as can be.
spans = {}
for net, xs in pins.items():
    low, high = min(xs) - 0.4, max(xs) + 0.4
    if high - low < 1.0:
        low, high = (low + high) / 2 - 0.5, (low + high) / 2 + 0.5
    spans[net] = (low, high)
rows = []  # [list of (low, high)]
track_row = {}
ordinary = sorted((net for net in spans if net not in ("x", "top1")), key=lambda net: spans[net][0])
for net in ordinary:
    low, high = spans[net]
    for index, row in enumerate(rows):
        if all(low > other_high + 0.6 or high < other_low - 0.6 for other_low, other_high in row):
            row.append((low, high))
            track_row[net] = index
            break
    else:
        rows.append([(low, high)])
        track_row[net] = len(rows) - 1
for net in ("top1", "x"):
    rows.append([spans[net]])
    track_row[net] = len(rows) - 1
track_y = {net: TRACK_Y + TRACK_PITCH * index for net, index in track_row.items()}
for net, (low, high) in spans.items():
    y = track_y[net]
    rect("Metal3", low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
    if net in PORTS:
        label("Metal3", net, low + 0.3, y)
channel_top = TRACK_Y + TRACK_PITCH * len(rows)

# RISERS
for net, x, lowest in risers:
    y = track_y[net]
    rect("Metal2", x - RISER_WIDTH / 2, lowest - 0.145, x + RISER_WIDTH / 2, y + 0.145)
    rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

# ARRAY
array_y = round(channel_top + 6.0, 2)


def unit_origin(column, row):
    return column * PITCH, array_y + row * PITCH


for column in range(4):
    for row in range(4):
        place(unit, *unit_origin(column, row))

# DUMMY RING
# Each dummy's top plate is tied to its bottom plate outside the MIM, and the bottom plates
# are joined round the ring and taken to vss, so no plate floats and LVS drops them as shorted.
ring = [(0, 0), (1, 0), (2, 0), (3, 0), (3, 1), (3, 2), (3, 3), (2, 3), (1, 3), (0, 3), (0, 2), (0, 1)]
for column, row in ring:
    ux, uy = unit_origin(column, row)
    middle = UNIT / 2
    if column in (0, 3):
        outward = -1 if column == 0 else 1
        edge = ux if column == 0 else ux + UNIT
        inner = edge - outward * 1.0
        rect("TopMetal1", inner, uy + middle - 1.6, edge + outward * 3.4, uy + middle + 1.6)
        rect("Metal5", edge + outward * 0.3, uy + middle - 1.0, edge + outward * 3.5, uy + middle + 1.0)
        via_x = edge + outward * 2.7
        rect("TopVia1", via_x - 0.21, uy + middle - 0.21, via_x + 0.21, uy + middle + 0.21)
    else:
        outward = -1 if row == 0 else 1
        edge = uy if row == 0 else uy + UNIT
        inner = edge - outward * 1.0
        rect("TopMetal1", ux + middle - 1.6, inner, ux + middle + 1.6, edge + outward * 3.4)
        rect("Metal5", ux + middle - 1.0, edge + outward * 0.3, ux + middle + 1.0, edge + outward * 3.5)
        via_y = edge + outward * 2.7
        rect("TopVia1", ux + middle - 0.21, via_y - 0.21, ux + middle + 0.21, via_y + 0.21)
for (column, row), (next_column, next_row) in zip(ring, ring[1:] + ring[:1]):
    ux, uy = unit_origin(min(column, next_column), min(row, next_row))
    if row == next_row:
        rect("Metal5", ux + UNIT, uy + 14.5, ux + PITCH, uy + 17.5)
    else:
        rect("Metal5", ux + 14.5, uy + UNIT, ux + 17.5, uy + PITCH)

# vss from the substrate tie up to the corner dummy
rect("Metal2", vss_x + 1.0, PTAP_Y + 0.1, vss_x + 3.0, array_y - 0.9)
via_array("Via1", vss_x + 1.0, PTAP_Y + 0.1, vss_x + 3.0, PTAP_Y + 0.9, 0.19, 0.29, 0.06)
rect("Metal5", vss_x + 1.0, array_y - 3.0, vss_x + 3.0, array_y)
stack("Metal2", "Metal5", vss_x + 1.0, array_y - 3.0, vss_x + 3.0, array_y - 1.0)

# TOP PLATES
# x: a TopMetal1 strap in the middle channel joins C2a and C2b and comes down to its track.
# top1: a TopMetal2 bridge over that strap joins C1a and C1b, and a strap in the right
# channel brings it down.
for net in ("x", "top1"):
    centre = strap_x[net]
    y = track_y[net]
    rect("TopMetal1", centre - 1.0, y - 0.8, centre + 1.0, unit_origin(0, 2 if net == "x" else 1)[1] + 24.0)
    # the Metal3 end stays within the track's width, clear of the tracks beside it
    via_array("Via3", centre - 0.6, y - 0.15, centre + 0.6, y + 0.15, 0.19, 0.29, 0.055)
    rect("Metal4", centre - 0.6, y - 0.6, centre + 0.6, y + 0.6)
    via_array("Via4", centre - 0.6, y - 0.6, centre + 0.6, y + 0.6, 0.19, 0.29, 0.06)
    rect("Metal5", centre - 0.6, y - 0.6, centre + 0.6, y + 0.6)
    rect("TopVia1", centre - 0.21, y - 0.21, centre + 0.21, y + 0.21)
c2a_x, c2a_y = unit_origin(2, 2)
c2b_x, c2b_y = unit_origin(1, 1)
rect("TopMetal1", strap_x["x"] - 1.0, c2a_y + 2.0, c2a_x + 1.0, c2a_y + 24.0)
rect("TopMetal1", c2b_x + 24.5, c2b_y + 2.0, strap_x["x"] + 1.0, c2b_y + 24.0)
c1b_x, c1b_y = unit_origin(2, 1)
rect("TopMetal1", c1b_x + 24.5, c1b_y + 2.0, strap_x["top1"] + 1.0, c1b_y + 24.0)
c1a_x, c1a_y = unit_origin(1, 2)
# C1a has no strap of its own, so a short top1 strap in the left channel gives it the
# same strap beside its plate edge as the other three units (about 1 fF to its bottom plate).
left_channel = 0.5 * PITCH + UNIT / 2
rect("TopMetal1", left_channel - 1.0, c1a_y - 2.0, left_channel + 1.0, c1a_y + 24.0)
rect("TopMetal1", left_channel - 1.0, c1a_y + 2.0, c1a_x + 1.0, c1a_y + 24.0)
via_a = (c1a_x + 23.95, c1a_y + 1.95)
via_b = (c1b_x + 1.95, c1b_y + 23.95)
for cx, cy in (via_a, via_b):
    rect("TopVia2", cx - 0.45, cy - 0.45, cx + 0.45, cy + 0.45)
rect("TopMetal2", via_a[0] - 1.5, via_b[1] - 1.5, via_a[0] + 1.5, via_a[1] + 1.5)
rect("TopMetal2", via_a[0] - 1.5, via_b[1] - 1.5, via_b[0] + 1.5, via_b[1] + 1.5)

# BOTTOM PLATES
for name, x in lead_x.items():
    column, row = next(key for key, value in CORE.items() if value == name)
    _, uy = unit_origin(column, row)
    y = track_y[lead_net[name]]
    rect("Metal4", x - 0.5, y - 0.15, x + 0.5, uy - 0.05)
    via_array("Via3", x - 0.5, y - 0.15, x + 0.5, y + 0.15, 0.19, 0.29, 0.055)
    via_array("Via4", x - 0.5, uy - 0.6, x + 0.5, uy - 0.05, 0.19, 0.29, 0.06)

# OUTPUT
layout.write(out)
