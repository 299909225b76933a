# Draws ota1 (ip/ota1.spice) from the kit's PCells and writes the GDS named by -rd out=PATH.
# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ota1.py -rd out=PATH
import re
import statistics
import sys

import pya

# The shared drawing module sits beside this script, and scripts run from the project's root.
sys.path.insert(0, "layout")
from drawing import Canvas  # noqa: E402

SCHEMATIC = "ip/ota1.spice"
SUBCIRCUIT = "ota1"

# FLOORPLAN
# Rows from the bottom. Matched pairs stand side by side in one orientation, the pair
# interdigitated in one diffusion between two dummy fingers, the tail halves on either side.
# A transistor named in no row goes to the end of the last row of its type.
PAIR = ("xin1", "xin2")
TAIL = "xtail"
ROWS = [
    {"type": "nmos", "devices": [TAIL, PAIR, TAIL], "gates": "up"},
    {"type": "nmos", "devices": ["xsink1", "xsink2", "xncas1", "xncas2"], "gates": "up"},
    {"type": "pmos", "devices": ["xfold1", "xfold2", "xpcas1", "xpcas2"], "gates": "down"},
]
# Tracks nearest the devices first. The folding nodes' tracks stand together, a wider gap
# from the others, so each sees the other and little else.
TRACK_ORDER = ["fold1", "fold2", "out", "mirror", "sink1", "sink2", "tail"]
FOLDING = ("fold1", "fold2")

# DIMENSIONS
# um; Metal2 tracks on a 0.8 um pitch, Metal3 risers on a 0.9 um grid.
SEGMENT_GAP = 1.2
TRACK_PITCH = 0.8
FOLDING_GAP = 1.0
TRACK_WIDTH = 0.3
RISER_PITCH = 0.9
RISER_WIDTH = 0.3
MARGIN = 0.8
TAP_HEIGHT = 1.0
CAP_GAP = 3.0
CAP_PITCH = 6.0


# SCHEMATIC
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?[a-z]*", text.lower())
    if not match:
        raise RuntimeError(f"{SCHEMATIC}: {text} is no number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_subcircuit():
    lines = []
    for raw in open(SCHEMATIC):
        text = raw.split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and words[1] == SUBCIRCUIT:
            ports, inside = words[2:], True
        elif words[0] == ".ends" and inside:
            inside = False
        elif inside:
            devices.append(words)
    if ports is None:
        raise RuntimeError(f"{SCHEMATIC} holds no subcircuit {SUBCIRCUIT}")
    transistors, capacitors = {}, []
    for words in devices:
        name = words[0]
        model = next((word for word in words[1:] if word.startswith(("sg13_", "cap_"))), None)
        if not name.startswith("x") or model is None:
            raise RuntimeError(f"{SCHEMATIC}: no drawing for {' '.join(words)}")
        index = words.index(model)
        nets = words[1:index]
        sizes = {}
        for word in words[index + 1:]:
            key, _, value = word.partition("=")
            sizes[key] = number(value)
        if model in ("sg13_lv_nmos", "sg13_lv_pmos") and len(nets) == 4:
            unknown = set(sizes) - {"w", "l", "ng", "m", "as", "ad", "ps", "pd"}
            if unknown:
                raise RuntimeError(f"{name}: no drawing for {sorted(unknown)}")
            fingers = round(sizes.get("ng", 1)) * round(sizes.get("m", 1))
            finger = round(sizes["w"] / round(sizes.get("ng", 1)) * 1e6, 4)
            if abs(finger * 200 - round(finger * 200)) > 1e-6 or finger < 0.3:
                raise RuntimeError(f"{name}: a finger of {finger} um is off the 5 nm grid or under 0.3 um")
            transistors[name] = {"type": model.rsplit("_", 1)[1], "drain": nets[0], "gate": nets[1], "source": nets[2],
                                 "body": nets[3], "finger": finger, "length": round(sizes["l"] * 1e6, 4),
                                 "fingers": fingers}
        elif model == "cap_cmim" and len(nets) == 2 and set(sizes) <= {"w", "l", "m"}:
            for copy in range(round(sizes.get("m", 1))):
                capacitors.append({"name": f"{name}_{copy}", "top": nets[0], "bottom": nets[1],
                                   "w": round(sizes["w"] * 1e6, 3), "l": round(sizes["l"] * 1e6, 3)})
        else:
            raise RuntimeError(f"{SCHEMATIC}: no drawing for {' '.join(words)}")
    return ports, transistors, capacitors


PORTS, TRANSISTORS, CAPACITORS = read_subcircuit()
bodies = {kind: {device["body"] for device in TRANSISTORS.values() if device["type"] == kind}
          for kind in ("nmos", "pmos")}
if len(bodies["nmos"]) != 1 or len(bodies["pmos"]) > 1:
    raise RuntimeError(f"one substrate net and one well net are drawn, not {bodies}")
GROUND = bodies["nmos"].pop()
SUPPLY = bodies["pmos"].pop() if bodies["pmos"] else None

# LAYOUT
# Every rectangle snaps to the 5 nm grid, since leads placed at fractions of a plate fell off it.
canvas = Canvas(SUBCIRCUIT, grid=0.005)
layout, top, layer_index = canvas.layout, canvas.top, canvas.layer_index
rect, label, pcell, place, via_array = canvas.rect, canvas.label, canvas.pcell, canvas.place, canvas.via_array


def boxes(cell, layer):
    found = {(round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3))
             for box in (shape.dbbox() for shape in cell.shapes(layer_index[layer]).each()
                         if shape.is_box())}
    return sorted(found)


def via(layer, x, y, size=0.19):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# SEGMENTS
# A segment is one PCell: its fingers' gate nets and its stripes' nets from left to right.
def plain_segment(name, fingers):
    device = TRANSISTORS[name]
    stripes = [device["source"] if index % 2 == 0 else device["drain"] for index in range(fingers + 1)]
    return {"device": device, "gates": [device["gate"]] * fingers, "stripes": stripes, "names": [name]}


def pair_segment(first, second):
    a, b = TRANSISTORS[first], TRANSISTORS[second]
    if any(a[key] != b[key] for key in ("type", "finger", "length", "fingers", "source", "body")):
        raise RuntimeError(f"{first} and {second} are interdigitated only as equal devices on one source")
    if a["fingers"] % 2:
        raise RuntimeError(f"{first} and {second} need an even finger count, not {a['fingers']}")
    units = a["fingers"] // 2
    # ABBA groups, then AB for an odd count
    order = [("a", "b", "b", "a")[index % 4] for index in range(4 * (units // 2))] + ["a", "b"] * (units % 2)
    # The dummies' gates and both sides are on the source, so LVS drops them as shorted.
    source = a["source"]
    gates, stripes = [source], [source, source]
    for unit in order:
        device = a if unit == "a" else b
        gates += [device["gate"], device["gate"]]
        stripes += [device["drain"], source]
    gates.append(source)
    stripes.append(source)
    return {"device": a, "gates": gates, "stripes": stripes, "names": [first, second]}


def row_segments(row):
    segments = []
    tail_halves = row["devices"].count(TAIL) if TAIL in TRANSISTORS else 0
    tail_fingers = TRANSISTORS[TAIL]["fingers"] if tail_halves else 0
    halves = [tail_fingers // 2, tail_fingers - tail_fingers // 2] if tail_halves == 2 else [tail_fingers]
    for entry in row["devices"]:
        if isinstance(entry, tuple):
            if all(name in TRANSISTORS for name in entry):
                segments.append(pair_segment(*entry))
        elif entry == TAIL:
            if tail_halves and halves:
                count = halves.pop(0)
                if count:
                    segments.append(plain_segment(TAIL, count))
        elif entry in TRANSISTORS:
            segments.append(plain_segment(entry, TRANSISTORS[entry]["fingers"]))
    return segments


placed = {name for row in ROWS for entry in row["devices"]
          for name in (entry if isinstance(entry, tuple) else (entry,))}
rows = [dict(row, segments=row_segments(row)) for row in ROWS]
for name, device in sorted(TRANSISTORS.items()):
    if name not in placed:
        row = [row for row in rows if row["type"] == device["type"]][-1]
        row["segments"].append(plain_segment(name, device["fingers"]))
for row in rows:
    for segment in row["segments"]:
        if segment["device"]["type"] != row["type"]:
            raise RuntimeError(f"{segment['names']} is no {row['type']}")

cells = {}


def segment_cell(segment):
    device = segment["device"]
    key = (device["type"], device["finger"], device["length"], len(segment["gates"]))
    if key not in cells:
        cell = pcell(device["type"], {"model": f"sg13_lv_{device['type']}",
                                      "w": f"{round(device['finger'] * len(segment['gates']), 4)}u",
                                      "l": f"{device['length']}u", "ng": len(segment["gates"])})
        active = max(boxes(cell, "Activ"), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        fingers = [box for box in boxes(cell, "GatPoly") if box[3] - box[1] > device["finger"]]
        stripes = sorted({(box[0] + box[2]) / 2 for box in boxes(cell, "Metal1")})
        if len(fingers) != len(segment["gates"]) or len(stripes) != len(fingers) + 1:
            raise RuntimeError(f"PCell {key} drew {len(fingers)} fingers and {len(stripes)} stripes")
        cells[key] = (cell, active, fingers, stripes)
    return cells[key]


for row in rows:
    x = 0.0
    for segment in row["segments"]:
        cell, active, fingers, stripes = segment_cell(segment)
        segment.update(cell=cell, left=x, width=active[2] - active[0], height=active[3] - active[1],
                       origin=(x - active[0], -active[1]),
                       fingers=[(box[0] - active[0] + x, box[2] - active[0] + x) for box in fingers],
                       stripe_x=[centre - active[0] + x for centre in stripes])
        x += segment["width"] + SEGMENT_GAP
    row["width"] = x - SEGMENT_GAP
# rows right-aligned, so the output devices sit next to the capacitors
layout_right = max(row["width"] for row in rows)
for row in rows:
    shift = layout_right - row["width"]
    for segment in row["segments"]:
        segment["left"] += shift
        segment["origin"] = (segment["origin"][0] + shift, segment["origin"][1])
        segment["fingers"] = [(left + shift, right + shift) for left, right in segment["fingers"]]
        segment["stripe_x"] = [x + shift for x in segment["stripe_x"]]


def gate_groups(segment):
    """Runs of neighbouring fingers on one gate net: (net, left, right, finger centres)."""
    groups = []
    for net, (left, right) in zip(segment["gates"], segment["fingers"]):
        if groups and groups[-1][0] == net:
            groups[-1][2] = right
            groups[-1][3].append((left + right) / 2)
        else:
            groups.append([net, left, right, [(left + right) / 2]])
    return groups


# CHANNELS
# Between rows a channel holds the tracks fed from below, a substrate tie, and the tracks
# fed from above, so no Metal1 lead from one side meets one from the other side.
def pins_of(row, what):
    pins = []
    for segment in row["segments"]:
        if what == "stripes":
            pins += list(zip(segment["stripes"], segment["stripe_x"]))
        else:
            pins += [(net, (left + right) / 2) for net, left, right, _ in gate_groups(segment)]
    return pins


def track_rank(net):
    if net in TRACK_ORDER:
        return (0, TRACK_ORDER.index(net), net)
    return (2 if net in (GROUND, SUPPLY) else 1, 0, net)


def nets_of(pins):
    return sorted({net for net, _ in pins}, key=track_rank)


first, middle, upper = rows
parts = {}  # part name -> {"nets", "pins", "tracks": {net: y}}
tracks = []  # (net, part, y)
taps = []  # (kind, y1, y2)
y = 0.0


def tap_strip(kind):
    global y
    taps.append((kind, y, y + TAP_HEIGHT))
    y += TAP_HEIGHT + MARGIN


def channel(name, pins, nearest):
    """Tracks of the pins' nets; nearest is 'top' or 'bottom', the side of their row."""
    global y
    nets = nets_of(pins)
    ordered = list(reversed(nets)) if nearest == "top" else nets
    part_tracks = {}
    for net in ordered:
        if part_tracks and (net in FOLDING) != (list(part_tracks)[-1] in FOLDING):
            y += FOLDING_GAP
        part_tracks[net] = y + TRACK_WIDTH / 2
        y += TRACK_PITCH
    y += MARGIN - (TRACK_PITCH - TRACK_WIDTH if part_tracks else 0)
    parts[name] = {"pins": pins, "tracks": part_tracks}


def place_row(row):
    """Places the row at y: stripes go to the channel on the other side of the gates."""
    global y
    height = max(segment["height"] for segment in row["segments"])
    if row["gates"] == "up":
        row["bottom"] = y
        y += height + 0.54 + MARGIN
    else:
        row["bottom"] = y + 0.54
        y += 0.54 + height + MARGIN


tap_strip("ptap")
channel("below_first", pins_of(first, "stripes"), "top")
place_row(first)
channel("above_first", pins_of(first, "gates"), "bottom")
y += 0.2
tap_strip("ptap")
channel("below_middle", pins_of(middle, "stripes"), "top")
place_row(middle)
channel("above_middle", pins_of(middle, "gates"), "bottom")
y += 0.2
tap_strip("ptap")
channel("below_upper", pins_of(upper, "gates"), "top")
y += 0.6
place_row(upper)
channel("above_upper", pins_of(upper, "stripes"), "bottom")
y += 0.2
taps.append(("ntap", y, y + TAP_HEIGHT))
y += TAP_HEIGHT
stack_top = y

# DEVICES
# Stripes reach their tracks on Metal1 from the diffusion edge. Each gate run has a poly
# bar with one contact a finger and a Metal1 bar, and one Metal1 lead to its track.
part_of = {id(first): ("below_first", "above_first"), id(middle): ("below_middle", "above_middle"),
           id(upper): ("above_upper", "below_upper")}
for row in rows:
    stripe_part, gate_part = (parts[name]["tracks"] for name in part_of[id(row)])
    up = row["gates"] == "up"
    for segment in row["segments"]:
        place(segment["cell"], segment["origin"][0], segment["origin"][1] + row["bottom"])
        low, high = row["bottom"], row["bottom"] + segment["height"]
        for net, x in zip(segment["stripes"], segment["stripe_x"]):
            track = stripe_part[net]
            if up:
                rect("Metal1", x - 0.13, track - 0.145, x + 0.13, low + 0.1)
            else:
                rect("Metal1", x - 0.13, high - 0.1, x + 0.13, track + 0.145)
            via("Via1", x, track)
        for net, left, right, centres in gate_groups(segment):
            if up:
                poly = (high + 0.18, high + 0.54)
                metal = (high + 0.23, high + 0.49)
            else:
                poly = (low - 0.54, low - 0.18)
                metal = (low - 0.49, low - 0.23)
            rect("GatPoly", left, poly[0], right, poly[1])
            for centre in centres:
                rect("Cont", centre - 0.08, (poly[0] + poly[1]) / 2 - 0.08, centre + 0.08, (poly[0] + poly[1]) / 2 + 0.08)
            rect("Metal1", left, metal[0], right, metal[1])
            centre = (left + right) / 2
            track = gate_part[net]
            if up:
                rect("Metal1", centre - 0.13, metal[0], centre + 0.13, track + 0.145)
            else:
                rect("Metal1", centre - 0.13, track - 0.145, centre + 0.13, metal[1])
            via("Via1", centre, track)
        if row["type"] == "pmos":
            # pSD over the whole gate bar, which the PCell's own pSD leaves half out
            rect("pSD", segment["left"] - 0.18, low - 0.7, segment["left"] + segment["width"] + 0.18, high + 0.3)

layout_left = -2.0
for kind, y1, y2 in taps:
    tap = pcell("ptap1" if kind == "ptap" else "ntap1",
                {"w": f"{round(layout_right + 2.0 - layout_left, 2)}u", "l": f"{TAP_HEIGHT}u"})
    place(tap, layout_left, y1)
rect("NWell", layout_left - 0.5, upper["bottom"] - 1.0, layout_right + 2.5, stack_top + 0.5)

# CAPACITORS
# A column right of the rows, each unit with a TopMetal1 lead and a Metal5 lead from its
# left edge that reach the nets' risers on Metal4.
cap_x = layout_right + 2.0 + CAP_GAP + 4.0
cap_pins = []  # (net, x, y)
cap_y = 0.0
for capacitor in CAPACITORS:
    unit = pcell("cmim", {"model": "cap_cmim", "w": f"{capacitor['w']}u", "l": f"{capacitor['l']}u"})
    place(unit, cap_x, cap_y)
    height = capacitor["l"]
    top_y = cap_y + height * 0.3
    rect("TopMetal1", cap_x + 2.0, top_y - 1.6, cap_x - 4.4, top_y + 1.6)
    rect("TopVia1", cap_x - 3.41, top_y - 0.21, cap_x - 2.99, top_y + 0.21)
    rect("Metal5", cap_x - 4.2, top_y - 1.0, cap_x - 2.2, top_y + 1.0)
    via_array("Via4", cap_x - 4.2, top_y - 0.25, cap_x - 2.2, top_y + 0.25, 0.19, 0.29, 0.06)
    bottom_y = cap_y + height * 0.7
    rect("Metal5", cap_x - 0.1, bottom_y - 1.0, cap_x - 4.2, bottom_y + 1.0)
    via_array("Via4", cap_x - 4.2, bottom_y - 0.25, cap_x - 2.2, bottom_y + 0.25, 0.19, 0.29, 0.06)
    cap_pins.append((capacitor["top"], cap_x - 2.2, top_y))
    cap_pins.append((capacitor["bottom"], cap_x - 2.2, bottom_y))
    cap_y += height + CAP_PITCH

# RISERS
# One Metal3 riser a net that has tracks in more than one part, a tie or a capacitor lead,
# at the free grid place nearest the median of its pins.
net_parts = {}
for name, part in parts.items():
    for net in part["tracks"]:
        net_parts.setdefault(net, []).append(name)
riser_nets = {net for net, names in net_parts.items() if len(names) > 1}
riser_nets |= {net for net, _, _ in cap_pins}
riser_nets.add(GROUND)
if SUPPLY:
    riser_nets.add(SUPPLY)
riser_x = {}
taken = set()
for net in sorted(riser_nets, key=track_rank):
    xs = [x for name in net_parts.get(net, []) for pin_net, x in parts[name]["pins"] if pin_net == net]
    xs += [x for pin_net, x, _ in cap_pins if pin_net == net]
    wanted = statistics.median(xs) if xs else layout_right
    slots = sorted(range(int(layout_left // RISER_PITCH) + 2, int(layout_right // RISER_PITCH)),
                   key=lambda slot: abs(slot * RISER_PITCH - wanted))
    slot = next(slot for slot in slots if slot not in taken)
    taken.add(slot)
    riser_x[net] = slot * RISER_PITCH

# TRACKS
for name, part in parts.items():
    for net, track in part["tracks"].items():
        xs = [x for pin_net, x in part["pins"] if pin_net == net]
        if net in riser_x:
            xs.append(riser_x[net])
        rect("Metal2", min(xs) - 0.3, track - TRACK_WIDTH / 2, max(xs) + 0.3, track + TRACK_WIDTH / 2)

riser_low = {}
for net, x in riser_x.items():
    ys = [track for part in parts.values() for pin_net, track in part["tracks"].items() if pin_net == net]
    for track in ys:
        via("Via2", x, track)
    for kind, y1, y2 in taps:
        if (kind == "ptap" and net == GROUND) or (kind == "ntap" and net == SUPPLY):
            middle_y = (y1 + y2) / 2
            rect("Metal2", x - 0.3, y1 + 0.15, x + 0.3, y2 - 0.15)
            via_array("Via1", x - 0.3, y1 + 0.15, x + 0.3, y2 - 0.15, 0.19, 0.22, 0.05)
            via("Via2", x, middle_y)
            ys.append(middle_y)
    for pin_net, lead_x, lead_y in cap_pins:
        if pin_net == net:
            rect("Metal4", x - 0.3, lead_y - 0.25, lead_x, lead_y + 0.25)
            via("Via3", x, lead_y)
            ys.append(lead_y)
    rect("Metal3", x - RISER_WIDTH / 2, min(ys) - 0.15, x + RISER_WIDTH / 2, max(ys) + 0.15)
    riser_low[net] = min(ys)

# PORTS
for port in PORTS:
    if port in riser_x:
        label("Metal3", port, riser_x[port], riser_low[port])
        continue
    found = [(name, track) for name, part in parts.items() for net, track in part["tracks"].items() if net == port]
    if not found:
        raise RuntimeError(f"port {port} reaches no device")
    name, track = found[0]
    x = min(x for net, x in parts[name]["pins"] if net == port)
    label("Metal2", port, x, track)

# OUTPUT
layout.write(out)
