# CFOA core layout

import math
import pathlib
import re
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
OUTPUT = ROOT / "build" / "gds"
LEAVES = ["cfoa_bias", "cfoa_xfol", "cfoa_cfol", "cfoa_ofol"]
GRID = 0.005

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "hvi": (75, 20), "lvtn": (125, 44), "lvid": (81, 60),
}
LABEL = {"met2": (69, 5), "met3": (70, 5)}

# MOS array geometry
# The kit's models bin by finger width, and a narrow finger carries a different current density
# (a 2 um PMOS finger 36% more than a 32 um device), so fingers stay at least 6 um wide where W allows.
FINGER_MAX = 13.5
FINGER_MIN = 6.0
CONTACT_REGION = 0.33
ISLAND_GAP = 0.4
BAR_GAP = 0.36
BAR_HEIGHT = 0.35
TAP_GAP = 1.1
TAP_HEIGHT = 0.41
DIFF_TOP = -1.0
RISER = 0.26

# Resistor geometry, after the kit's own res_high_po cells
HEAD = 2.08
SLOT = 2.0
RES_SPACE = 0.48
SEGMENT_MAX = 20.0

# Channel and spacing
TRACK_WIDTH = 0.3
TRACK_PITCH = 1.0
TRACK_START = 1.0
DEVICE_GAP = 2.0
QUIET = {"VDD", "VSS", "IBIAS", "VTN", "VBP", "VCP", "VCPO", "VCN", "VQP"}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# Read the netlists

def read_params(text):
    params = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.M | re.I):
        params[name] = float(value)
    return params


def value_of(word, params):
    word = word.strip("{}")
    return float(eval(word, {"__builtins__": {}}, params))


def read_subckt(path, params=None):
    text = path.read_text()
    params = dict(params or {}, **read_params(text))
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    circuit = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            circuit = {"name": words[1], "ports": words[2:], "devices": {}}
        elif words[0].lower() == ".ends":
            break
        elif circuit and words[0][0].lower() == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            model = nodes.pop()
            circuit["devices"][words[0].lower()] = {
                "name": words[0].lower(), "model": model, "nodes": nodes,
                "values": {key.lower(): value_of(value, params) for key, value in values.items()}}
    return circuit


# Cell with a routing channel

class Drawing:
    def __init__(self, name, ports):
        self.cell = gdstk.Cell(name)
        self.pins = []
        self.x = 0.0
        self.vss = next(port for port in ports if port.upper() == "VSS")
        self.vdd = next(port for port in ports if port.upper() == "VDD")

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        # Snap the corner and keep the size, so that a cut centred off the grid keeps its width
        x0, y0 = snap(x - size / 2 + 1e-4), snap(y - size / 2 + 1e-4)
        self.rect(layer, x0, y0, x0 + size, y0 + size)

    def pin(self, net, x, y, layer="met1"):
        self.pins.append((net, snap(x), snap(y), layer))

    def label(self, layer, text, x, y):
        number, texttype = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))

    def route(self, stubs=(), right=(), start=TRACK_START):
        """Draw one met2 track per net above the devices and run every pin to its own track."""
        nets = list(dict.fromkeys([net for net, *_ in self.pins] + list(stubs)))

        # Interleave signal tracks with supply and bias tracks
        quiet = [net for net in nets if net.upper() in QUIET]
        signal = [net for net in nets if net.upper() not in QUIET]
        order = []
        while quiet or signal:
            for group in (signal, quiet):
                if group:
                    order.append(group.pop(0))
        track = {net: start + index * TRACK_PITCH for index, net in enumerate(order)}
        top = start + len(order) * TRACK_PITCH + 0.5

        # Place each port stub beside its pins, towards the block it feeds
        taken = [x for _, x, _, layer in self.pins if layer == "met4"]
        for net in stubs:
            xs = [x for name, x, _, _ in self.pins if name == net]
            step = 0.9 if net in right else -0.9
            x = (max(xs) if net in right else min(xs)) + step
            while any(abs(x - other) < 0.9 for other in taken):
                x += step
            taken.append(x)
            self.pins.append((net, snap(x), snap(top), "met3"))
            self.label("met3", net, x, top - 0.2)

        for net in nets:
            xs = [x for name, x, _, _ in self.pins if name == net]
            y = track[net]
            self.rect("met2", min(xs) - 0.4, y - TRACK_WIDTH / 2, max(xs) + 0.4, y + TRACK_WIDTH / 2)
        for net, x, y, layer in self.pins:
            ty = track[net]
            if layer == "met1":
                self.rect("met1", x - RISER / 2, min(y, ty - 0.16), x + RISER / 2, max(y, ty + 0.16))
                self.square("via1", x, ty, 0.15)
            elif layer == "met3":
                self.rect("met3", x - 0.2, min(y, ty - 0.2), x + 0.2, max(y, ty + 0.2))
                self.square("via2", x, ty, 0.2)
            elif layer == "met4":
                self.rect("met4", x - 0.3, min(y, ty - 0.3), x + 0.3, max(y, ty + 0.3))
                self.square("via3", x, ty, 0.2)
                self.square("met3", x, ty, 0.6)
                self.square("via2", x, ty, 0.2)
        self.top = top
        return track


# MOS arrays

def finger_count(width, least=1):
    """Fewest fingers no wider than FINGER_MAX, preferring a count that splits W exactly on the grid."""
    count = max(least, math.ceil(width / FINGER_MAX - 1e-9))
    for trial in range(count, count + 4):
        if abs(width / trial / GRID - round(width / trial / GRID)) < 1e-6:
            count = trial
            break
    assert width / count >= min(width, FINGER_MIN) - 1e-9 or count == least, f"fingers of {width / count:g} um"
    return count


def orient(fingers, rail):
    """Turn the fingers for the fewest diffusion breaks, with any break beside a dummy rather than between devices.

    Among equal layouts, a drain keeps off an island's end, where its strip is not shared and its junction is
    twice as large: on Z that costs a fifth of the closed-loop bandwidth."""
    choices = [[(source, drain), (drain, source)] for _, source, drain in fingers]

    def exposed(index, strip):
        _, source, drain = fingers[index]
        return 0.01 if strip == drain and drain != source else 0.0

    cost = [exposed(0, left) for left, _ in choices[0]]
    back = []
    for index in range(1, len(fingers)):
        penalty = 0.99 if rail in (fingers[index - 1][0], fingers[index][0]) else 1.0
        step, links = [], []
        for left, _ in choices[index]:
            options = []
            for turn in (0, 1):
                right = choices[index - 1][turn][1]
                options.append(cost[turn] + (0.0 if right == left else
                                             penalty + exposed(index - 1, right) + exposed(index, left)))
            best = min((0, 1), key=lambda turn: options[turn])
            step.append(options[best])
            links.append(best)
        cost = step
        back.append(links)
    last = len(fingers) - 1
    turns = [min((0, 1), key=lambda turn: cost[turn] + exposed(last, choices[last][turn][1]))]
    for links in reversed(back):
        turns.append(links[turns[-1]])
    turns.reverse()

    islands = []
    for (gate, _, _), options, turn in zip(fingers, choices, turns):
        left, right = options[turn]
        if islands and islands[-1]["strips"][-1] == left:
            islands[-1]["strips"].append(right)
            islands[-1]["gates"].append(gate)
        else:
            islands.append({"strips": [left, right], "gates": [gate]})
    return islands


def draw_mos(drawing, devices, pattern, dummies=True):
    """Draw the devices as one row of fingers in the given order, with a dummy at each end."""
    first = devices[pattern[0]]
    model = first["model"]
    channel = first["values"]["l"]
    nmos = "nfet" in model
    rail = drawing.vss if nmos else drawing.vdd
    finger = None
    fingers = []
    for name in pattern:
        device = devices[name]
        drain, gate, source, bulk = device["nodes"]
        assert bulk == rail and device["model"] == model and device["values"]["l"] == channel, name
        size = snap(device["values"]["w"] / device["fingers"])
        assert finger in (None, size), name
        finger = size
        fingers.append((gate, source, drain))
    if dummies:
        fingers = [(rail, rail, rail)] + fingers + [(rail, rail, rail)]
    native = "nvt" in model
    islands = orient(fingers, rail)

    top, bottom = DIFF_TOP, DIFF_TOP - finger
    x0 = drawing.x
    tap_x = x0 + RISER / 2
    x = x0 + RISER + 0.5

    # Place strips and fingers
    strips, gates = [], []
    for island in islands:
        left = x
        for index, net in enumerate(island["strips"]):
            strips.append({"net": net, "x": x + CONTACT_REGION / 2, "gates": []})
            x += CONTACT_REGION
            if index < len(island["gates"]):
                gates.append({"net": island["gates"][index], "x0": x, "x1": x + channel})
                strips[-1]["gates"].append(len(gates) - 1)
                x += channel
            if index > 0:
                strips[-1]["gates"].append(len(gates) - 1 if index == len(island["gates"]) else len(gates) - 2)
        drawing.rect("diff", left, bottom, x, top)
        x += ISLAND_GAP
    x -= ISLAND_GAP
    diff_left, diff_right = x0 + RISER + 0.5, x

    # Put a second gate net on the bottom side
    real = [net for net in dict.fromkeys(gate[0] for gate in fingers) if net != rail or not dummies]
    assert len(real) <= 2, f"{pattern}: more than two gate nets"
    for gate in gates:
        gate["side"] = "bottom" if len(real) == 2 and gate["net"] == real[1] else "top"
    for gate in gates:
        if gate["side"] == "top":
            drawing.rect("poly", gate["x0"], bottom - 0.13, gate["x1"], top + BAR_GAP + BAR_HEIGHT)
        else:
            drawing.rect("poly", gate["x0"], bottom - BAR_GAP - BAR_HEIGHT, gate["x1"], top + 0.13)

    # Draw gate bars, tied to a strip of their own net where one is next to them
    for side in ("top", "bottom"):
        runs = []
        for index, gate in enumerate(gates):
            if gate["side"] != side:
                continue
            if runs and runs[-1]["net"] == gate["net"]:
                runs[-1]["gates"].append(index)
            else:
                runs.append({"net": gate["net"], "gates": [index]})
        if not runs:
            continue
        edge, sign = (top, 1) if side == "top" else (bottom, -1)
        middle = edge + sign * (BAR_GAP + BAR_HEIGHT / 2)
        drawing.rect("npc", diff_left, middle - 0.185, diff_right, middle + 0.185)
        for run in runs:
            members = [gates[index] for index in run["gates"]]
            drawing.rect("poly", members[0]["x0"], middle - BAR_HEIGHT / 2, members[-1]["x1"], middle + BAR_HEIGHT / 2)
            centers = [(gate["x0"] + gate["x1"]) / 2 for gate in members]
            for center in centers:
                drawing.square("licon", center, middle, 0.17)
            li_left, li_right = centers[0] - 0.165, centers[-1] + 0.165
            tied = False
            for strip in strips:
                if strip["net"] != run["net"] or not set(strip["gates"]) & set(run["gates"]):
                    continue
                if any(gates[index]["side"] == side and index not in run["gates"] for index in strip["gates"]):
                    continue
                li_left = min(li_left, strip["x"] - 0.085)
                li_right = max(li_right, strip["x"] + 0.085)
                strip.setdefault("tie", []).append(middle)
                tied = True
            drawing.rect("li", li_left, middle - 0.125, li_right, middle + 0.125)
            if not tied:
                center = centers[len(centers) // 2]
                drawing.square("mcon", center, middle, 0.17)
                drawing.pin(run["net"], center, middle - 0.145)

    # Draw source and drain contacts
    rows = max(1, int((finger - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    first_licon = (top + bottom) / 2 - (rows - 1) * 0.34 / 2
    li_low, li_high = first_licon - 0.085 - 0.08, first_licon + (rows - 1) * 0.34 + 0.085 + 0.08
    vias = max(1, int((li_high - li_low - 0.17) / 0.36 + 1e-6) + 1)
    first_mcon = (li_low + li_high) / 2 - (vias - 1) * 0.36 / 2
    for strip in strips:
        for row in range(rows):
            drawing.square("licon", strip["x"], first_licon + row * 0.34, 0.17)
        low = min([li_low] + strip.get("tie", []))
        high = max([li_high] + strip.get("tie", []))
        drawing.rect("li", strip["x"] - 0.085, low, strip["x"] + 0.085, high)
        for via in range(vias):
            drawing.square("mcon", strip["x"], first_mcon + via * 0.36, 0.17)
        drawing.pin(strip["net"], strip["x"], first_mcon - 0.085 - 0.06)

    # Draw implants and threshold marks
    poly_left, poly_right = gates[0]["x0"], gates[-1]["x1"]
    drawing.rect("nsdm" if nmos else "psdm", diff_left - 0.125, bottom - 0.125, diff_right + 0.125, top + 0.125)
    if "lvt" in model or native:
        drawing.rect("lvtn", poly_left - 0.18, bottom - 0.18, poly_right + 0.18, top + 0.18)
    if native:
        drawing.rect("hvi", diff_left - 0.185, bottom - 0.9, diff_right + 0.185, top + 0.9)
        for gate in gates:
            drawing.rect("lvid", gate["x0"] - 0.1, bottom - 0.1, gate["x1"] + 0.1, top + 0.1)

    # Draw the substrate or well tap
    # A native array's tap sits further down, so that it stays a thin-oxide tap outside the HVI mark.
    gap = TAP_GAP + (0.6 if native else 0.0)
    tap_top = bottom - gap
    tap_bottom = tap_top - TAP_HEIGHT
    tap_right = diff_right
    drawing.rect("tap", x0, tap_bottom, tap_right, tap_top)
    drawing.rect("psdm" if nmos else "nsdm", x0 - 0.125, tap_bottom - 0.125, tap_right + 0.125, tap_top + 0.125)
    count = int((tap_right - x0 - 0.24 - 0.17) / 0.34 + 1e-6) + 1
    start = (x0 + tap_right) / 2 - (count - 1) * 0.34 / 2
    for index in range(count):
        drawing.square("licon", start + index * 0.34, (tap_top + tap_bottom) / 2, 0.17)
    drawing.rect("li", x0, tap_bottom, tap_right, tap_top)
    drawing.square("mcon", tap_x, (tap_top + tap_bottom) / 2, 0.17)
    drawing.pin(rail, tap_x, (tap_top + tap_bottom) / 2 - 0.145)
    right = tap_right + 0.3
    if not nmos:
        drawing.rect("nwell", x0 - 0.4, tap_bottom - 0.4, right + 0.4, top + 0.9)
        right += 0.4
    drawing.x = right + DEVICE_GAP
    return gates


def mos_group(drawing, circuit, names, least=1):
    """Draw equal devices as one array, alternating ABBA so that every device has the same centroid."""
    devices = circuit["devices"]
    count = max(finger_count(devices[name]["values"]["w"], least) for name in names)
    for name in names:
        devices[name]["fingers"] = count
    print(f"  {', '.join(names)}: {count} x {devices[names[0]]['values']['w'] / count:g} um fingers")
    pattern = []
    for index in range(count):
        pattern += names if index % 2 == 0 else names[::-1]
    draw_mos(drawing, devices, pattern, len(names) > 1)


# Resistors

def draw_resistor(drawing, device, serpentine=False):
    first, second, bulk = device["nodes"]
    assert bulk == drawing.vss, device["name"]
    width, length = device["values"]["w"], device["values"]["l"]
    count = math.ceil(length / SEGMENT_MAX - 1e-9) if serpentine else 1
    segment = snap(length / count)
    print(f"  {device['name']}: {count} segments of {segment:g} um at w = {width:g} um")
    pitch = width + RES_SPACE
    slots = max(1, round((width - 0.16) / 0.71))
    head_top = -0.5
    body_top = head_top - HEAD
    body_bottom = body_top - segment
    head_bottom = body_bottom - HEAD
    extra = 1 if serpentine else 0
    x0 = drawing.x + (0.6 if count == 1 else 0.0)
    lefts = [x0 + index * pitch for index in range(count + 2 * extra)]

    def terminal(left, end):
        low, high = (body_top - 0.055, head_top - 0.03) if end == "top" else (head_bottom + 0.03, body_bottom + 0.055)
        columns = max(1, int((width - 0.1 - 0.17) / 0.36 + 1e-6) + 1)
        rows = int((high - low - 0.06 - 0.17) / 0.36 + 1e-6) + 1
        for column in range(columns):
            for row in range(rows):
                drawing.square("mcon", left + width / 2 + (column - (columns - 1) / 2) * 0.36,
                               (low + high) / 2 + (row - (rows - 1) / 2) * 0.36, 0.17)
        drawing.rect("met1", left + 0.05, low, left + width - 0.05, high)
        return low

    for index, left in enumerate(lefts):
        center = left + width / 2
        drawing.rect("poly", left, head_bottom, left + width, head_top)
        drawing.rect("polyres", left, body_bottom, left + width, body_top)
        for slot in range(slots):
            offset = (slot - (slots - 1) / 2) * 0.71
            drawing.rect("licon", center + offset - 0.095, body_top, center + offset + 0.095, body_top + SLOT)
            drawing.rect("licon", center + offset - 0.095, body_bottom - SLOT, center + offset + 0.095, body_bottom)
        drawing.rect("li", left, body_top - 0.08, left + width, head_top)
        drawing.rect("li", left, head_bottom, left + width, body_bottom + 0.08)
        position = index - extra
        if position < 0 or position >= count:
            low = terminal(left, "bottom")
            terminal(left, "top")
            drawing.pin(drawing.vss, center, low)
            continue

        # Join segments in series, top and bottom in turn
        if position + 1 < count:
            if position % 2 == 0:
                drawing.rect("li", left, body_top - 0.08, left + pitch + width, head_top)
            else:
                drawing.rect("li", left, head_bottom, left + pitch + width, body_bottom + 0.08)
        if position == 0 and count == 1:
            # A lone segment has its other end on top, so this riser runs up beside the body
            low = terminal(left, "bottom")
            drawing.rect("met1", left - 0.6 - RISER / 2, low, left + width - 0.05, low + 0.3)
            drawing.pin(first, left - 0.6, low)
        elif position == 0:
            drawing.pin(first, center, terminal(left, "bottom"))
        if position == count - 1:
            end = "bottom" if count % 2 == 0 else "top"
            drawing.pin(second, center, terminal(left, end))

    right = lefts[-1] + width
    x0 = lefts[0]
    margin = max(0.2, (1.27 - (right - x0)) / 2)
    drawing.rect("rpm", x0 - margin, head_bottom - 0.2, right + margin, head_top + 0.2)
    drawing.rect("psdm", x0 - 0.11, head_bottom - 0.11, right + 0.11, head_top + 0.11)
    drawing.rect("npc", x0 - 0.095, head_bottom - 0.095, right + 0.095, head_top + 0.095)
    drawing.x = right + margin + DEVICE_GAP


# MIM capacitors

def draw_mim(drawing, device):
    upper, lower = device["nodes"]
    width, length = device["values"]["w"], device["values"]["l"]
    print(f"  {device['name']}: {width:g} x {length:g} um MIM")
    x0 = drawing.x + 0.2
    top = -3.0
    bottom = top - length

    # Draw the plates and the top plate's via field
    drawing.rect("capm", x0, bottom, x0 + width, top)
    drawing.rect("met3", x0 - 0.2, bottom - 0.2, x0 + width + 0.2, top + 1.6)
    drawing.rect("met4", x0 + 0.195, bottom + 0.195, x0 + width - 0.195, top - 0.195)
    columns = int((width - 0.6 - 0.2) / 1.0 + 1e-6) + 1
    rows = int((length - 0.6 - 0.2) / 1.0 + 1e-6) + 1
    for column in range(columns):
        for row in range(rows):
            drawing.square("via3", x0 + width / 2 + (column - (columns - 1) / 2) * 1.0,
                           bottom + length / 2 + (row - (rows - 1) / 2) * 1.0, 0.2)

    # Bring both plates up on met4, the bottom one through a via on its extension above the capm
    drawing.pin(upper, x0 + 0.8, top - 0.5, "met4")
    plate = x0 + width - 0.8
    drawing.square("via3", plate, top + 1.0, 0.2)
    drawing.pin(lower, plate, top + 0.7, "met4")
    drawing.x = x0 + width + 0.2 + DEVICE_GAP


# Leaf cells

def draw_leaf(name, plan):
    circuit = read_subckt(CELLS / f"{name}.sp")
    print(f"{name}: {len(circuit['devices'])} devices")
    drawing = Drawing(name, circuit["ports"])
    devices = circuit["devices"]
    drawn = set()
    for step in plan:
        kind, names, options = step[0], step[1], step[2] if len(step) > 2 else {}
        if kind == "mos":
            mos_group(drawing, circuit, names, **options)
        elif kind == "res":
            draw_resistor(drawing, devices[names[0]], **options)
        elif kind == "mim":
            draw_mim(drawing, devices[names[0]])
        drawn.update(names)
    missing = set(devices) - drawn
    assert not missing, f"{name}: no place for {sorted(missing)}"
    drawing.route(stubs=circuit["ports"], right=circuit["ports"] if FACING_RIGHT[name] is None else FACING_RIGHT[name])
    report_size(drawing.cell)
    return drawing, circuit


def report_size(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"  {cell.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


# Both followers start with the same folded-cascode input stage
FOLDED_PAIR = [
    ("mos", ["xmtail"]),
    ("mos", ["xm1", "xm2"], {"least": 2}),
    ("mos", ["xms1", "xms2"]),
    ("mos", ["xmc1", "xmc2"]),
    ("mos", ["xmm1", "xmm2"], {"least": 2}),
]

PLANS = {
    "cfoa_bias": [
        ("mos", ["xmsink1", "xmsink2", "xmref", "xmsink4", "xmsink3"]),
        ("mos", ["xmncas"]),
        ("mos", ["xmpdiode", "xmsrc1"]),
        ("mos", ["xmpcas"]),
        ("mos", ["xmpcaso"]),
        ("mos", ["xmqdiode"]),
    ],
    "cfoa_xfol": FOLDED_PAIR + [
        ("mos", ["xmnull"]),
        ("mim", ["xcc"]),
        ("mim", ["xcqfg"]),
        ("res", ["xrqfg"], {"serpentine": True}),
    ],
    "cfoa_cfol": [
        ("mos", ["xmn", "xmnc"]),
        ("mos", ["xmnx", "xmncc"]),
        ("mos", ["xmpx"]),
        ("mos", ["xmpcc"]),
        ("mos", ["xmp", "xmpc"]),
        ("mim", ["xcz"]),
    ],
    "cfoa_ofol": FOLDED_PAIR + [
        ("mos", ["xmn"]),
        ("mos", ["xmnull"]),
        ("mim", ["xcc"]),
        ("mim", ["xcqfg"]),
        ("mos", ["xmp"]),
        ("res", ["xrqfg"], {"serpentine": True}),
    ],
}


# Ports whose stubs go on the right of their pins, towards the blocks that they feed (None for all)
FACING_RIGHT = {"cfoa_bias": None, "cfoa_xfol": ["GP", "GN", "X"], "cfoa_cfol": ["Z"], "cfoa_ofol": []}
TOP_ORDER = ["xbias", "xxfol", "xrs", "xrf", "xcfol", "xofol"]


# Top cell

def draw_top(leaves):
    circuit = read_subckt(CELLS / "cfoa.sp")
    print(f"cfoa: {len(circuit['devices'])} instances")
    drawing = Drawing("cfoa", circuit["ports"])

    # Place leaves and resistors in a row along the signal path
    for name in TOP_ORDER:
        device = circuit["devices"][name]
        if "res_high_po" in device["model"]:
            draw_resistor(drawing, device)
            drawing.x += 1.0
            continue
        child, child_circuit = leaves[device["model"]]
        (left, _), (right, _) = child.cell.bounding_box()
        origin = snap(drawing.x - left)
        drawing.cell.add(gdstk.Reference(child.cell, (origin, 0)))
        mapping = dict(zip(child_circuit["ports"], device["nodes"]))
        for net, x, y, layer in child.pins:
            if layer == "met3" and abs(y - child.top) < 1e-6:
                drawing.pin(mapping[net], origin + x, child.top, "met3")
        print(f"  {name} ({device['model']}) at x = {origin:g} um")
        drawing.x = origin + right + 3.0
    assert set(TOP_ORDER) == set(circuit["devices"]), "the top cell has unplaced instances"

    # Route above the tallest leaf and label the ports
    track = drawing.route(start=max(child.top for child, _ in leaves.values()) + 1.0)
    for port in circuit["ports"]:
        xs = [x for net, x, _, _ in drawing.pins if net == port]
        drawing.label("met2", port, min(xs), track[port])
    report_size(drawing.cell)
    return drawing


def main():
    OUTPUT.mkdir(parents=True, exist_ok=True)

    # Draw and write the leaves
    leaves = {}
    for name in LEAVES:
        drawing, circuit = draw_leaf(name, PLANS[name])
        library = gdstk.Library(name)
        library.add(drawing.cell)
        library.write_gds(OUTPUT / f"{name}.gds")
        print(f"  wrote {OUTPUT / name}.gds")
        leaves[name] = (drawing, circuit)

    # Write the top with its leaves
    top = draw_top(leaves)
    library = gdstk.Library("cfoa")
    library.add(top.cell, *top.cell.dependencies(True))
    library.write_gds(OUTPUT / "cfoa.gds")
    print(f"  wrote {OUTPUT / 'cfoa'}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
