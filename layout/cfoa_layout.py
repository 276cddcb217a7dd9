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
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Cut size and spacing
CUT = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2)}

# Fingers
# The kit's models bin by width, and a finger in another bin than its device carries a different
# current density (narrow fingers once moved the fold nodes from 0.92 V to 0.55 V), so every finger
# stays in the bin of its device's W, and a device under 6 um keeps one finger.
FINGER_MIN = 6.0
BINS = {"nfet_01v8_lvt": [1, 3, 5, 7], "pfet_01v8_lvt": [0.55, 1, 3, 5, 7], "nfet_03v3_nvt": [0.7, 1, 4]}
FINGER_MAX = 13.5
SD = 0.33
POLY_PAD = 0.27
STRIP = 0.26
ENDCAP = 0.13
PAD = 0.535
CHANNEL = 0.95
GATE_BUS = 0.5
BUS_SPACE = 0.3
BUS_MIN = 0.45
BUS_MAX = 2.5
BUS_SIGNAL = 1.0
BIAS_NETS = {"IBIAS", "VTN", "VBP", "VCP", "VCPO", "VCN", "VQP"}
ISLAND_GAP = 0.6
BESIDE_GAP = 1.0
SPLIT_GAP = 1.3
ROW_GAP = 0.6

# Rings and stacks
TAP = 0.41
RING_GAP = 0.5
HVI_GAP = 0.8
GUARD_GAP = 0.45
STACK_GAP = 0.8
COLUMN_GAP = 0.6
WELL_EDGE = 0.18

# Passives, after the kit's own res_high_po cells
HEAD = 2.08
SLOT = 2.0
RES_SPACE = 0.48
MIM_GAP = 1.6
PAD_ROOM = 3.6

# Floorplan
RAIL = 3.5
SPINE = 0.4
RAIL_SPINE = 1.0
SPINE_SPACE = 0.3
SPINE_MIN = 1.0
TRACK = 0.5
TRACK_PITCH = 1.0
BAND_START = 0.9
JUMPER = 0.5
SUPPLIES = ("VDD", "VSS")

# Top-level tracks on met4, outward from the rail
# Bias lines and the signals between the leaves are kept apart by a supply track.
# The power-down lines are static in use and go on the bias side, away from the signals.
BANDS = {
    "bottom": ["PD", "IBIAS", "VTN", "VCN", "VSS", "GN", "X", "Z", "INP"],
    "top": ["HOLD", "HOLD_B", "VBP", "VCP", "VQP", "VCPO", "VDD", "GP"],
}
EDGE_PINS = ["INP", "IBIAS", "PD"]
TOP_ORDER = ["xbias", "xxfol", "xcfol", "xofol"]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# Read the netlists

def read_params(text):
    return {name: float(value) for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.M | re.I)}


def value_of(word, params):
    return float(eval(word.strip("{}"), {"__builtins__": {}}, params))


def read_subckt(path):
    text = path.read_text()
    params = read_params(text)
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


# Drawing

class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYER[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def cuts(self, layer, x0, y0, x1, y1, margin_x=0.0, margin_y=None, pitch=None):
        """Fill a region with cuts, kept margin_x and margin_y inside its edges."""
        size, space = CUT[layer]
        step = pitch or size + space
        margin_y = margin_x if margin_y is None else margin_y
        centres = []
        for low, high, margin in ((x0, x1, margin_x), (y0, y1, margin_y)):
            room = high - low - 2 * margin
            assert room >= size - 1e-6, f"no room for {layer} in {high - low:.3f} um"
            count = int((room - size) / step + 1e-6) + 1
            first = snap((low + high) / 2 - (count - 1) * step / 2)
            centres.append([first + index * step for index in range(count)])
        for x in centres[0]:
            for y in centres[1]:
                self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        number, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))

    def stack(self, x, y, low, high, size=0.6):
        """Pads and cuts from one metal up to another at one point."""
        order = ["met1", "met2", "met3", "met4"]
        cuts = {"met1": "via1", "met2": "via2", "met3": "via3"}
        for layer in order[order.index(low):order.index(high) + 1]:
            self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for layer in order[order.index(low):order.index(high)]:
            self.cuts(cuts[layer], x - size / 2, y - size / 2, x + size / 2, y + size / 2, 0.1)


class Block:
    """Drawn at its own origin, then copied into a leaf."""

    def __init__(self, name):
        self.canvas = Canvas(name)
        self.buses = []
        self.pads = []
        self.ring = None
        self.well = None

    def box(self, turn=0):
        (x0, y0), (x1, y1) = self.canvas.cell.bounding_box()
        return {0: (x0, y0, x1, y1), -1: (y0, -x1, y1, -x0), 1: (-y1, x0, -y0, x1)}[turn]

    def place(self, canvas, dx, dy, turn=0):
        """Copy at an offset, turned a quarter clockwise (-1) or anticlockwise (1) first."""
        for polygon in self.canvas.cell.polygons:
            copy = polygon.copy()
            if turn:
                copy.rotate(turn * math.pi / 2)
            canvas.cell.add(copy.translate(dx, dy))

        def move(x, y):
            x, y = {0: (x, y), -1: (y, -x), 1: (-y, x)}[turn]
            return snap(x + dx), snap(y + dy)
        buses = [(net, snap(x0 + dx), snap(y0 + dy), snap(x1 + dx), snap(y1 + dy), rail)
                 for net, x0, y0, x1, y1, rail in self.buses]
        pads = [(net, *move(x, y)) for net, x, y in self.pads]
        return buses, pads


# MOS arrays

def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def width_bin(model, width):
    edges = BINS[model.replace("sky130_fd_pr__", "")]
    return sum(width >= edge - 1e-9 for edge in edges)


def finger_count(model, width, steps, widest):
    """Fewest fingers in a multiple of the first step that works, in the device's bin and on the grid."""
    least = max(1, math.ceil(width / widest - 1e-9))
    if width < FINGER_MIN:
        return 1
    for step in steps:
        count = math.ceil(least / step) * step
        while width_bin(model, width / count) == width_bin(model, width):
            if on_grid(width / count):
                return count
            count += step
    assert width_bin(model, width / least) == width_bin(model, width), f"no finger of {width:g} um stays in its bin"
    return least


def stack_counts(model, outer, inner, rows, widest):
    """Fingers of a rail device and of its cascode, stacked on shared strips: 2u and 2u r."""
    for lot in (2 * rows, rows):
        for units in range(lot, 41, lot):
            for ratio in (1, 2, 3):
                sizes = [(outer, outer / (2 * units), FINGER_MAX), (inner, inner / (2 * units * ratio), widest)]
                if all(size <= most and on_grid(size) and width_bin(model, size) == width_bin(model, width)
                       for width, size, most in sizes):
                    return 2 * units, 2 * units * ratio
    sys.exit(f"error: no stack of fingers for {outer:g} and {inner:g} um")


def arrange(names, counts, style, rows, split=False):
    """Order of the fingers in each row; "/" breaks the island and "|" leaves the middle to other groups."""
    if len(names) == 1:
        assert counts[0] % rows == 0, f"{names[0]}: {counts[0]} fingers in {rows} rows"
        return [[names[0]] * (counts[0] // rows) for _ in range(rows)]
    if style == "list":
        assert rows == 1
        return [[name for name, count in zip(names, counts) for _ in range(count)]]
    result = []
    if style == "stack":
        # Each unit runs rail, device, shared strip, cascodes, shared strip, device, rail
        outer_a, outer_b, inner_a, inner_b = names
        units = counts[0] // 2 // rows
        ratio = counts[2] // counts[0]
        for row in range(rows):
            a, b = ((outer_a, inner_a), (outer_b, inner_b)) if row % 2 == 0 else ((outer_b, inner_b), (outer_a, inner_a))
            order = []
            for index in range(units):
                for outer, inner in ([a, b] if index % 2 == 0 else [b, a]):
                    order += [outer] + [inner] * (2 * ratio) + [outer]
                    # An island for each block gives every rail strip the current of one finger
                    if split == "blocks":
                        order.append("/")
                if split is True and index == units // 2 - 1:
                    order.append("/")
            result.append(order[:-1] if order[-1] == "/" else order)
        return result
    assert len(names) == 2 and counts[0] == counts[1], f"{names}: twins must have equal fingers"
    first, second = names
    count = counts[0]
    if style == "centroid":
        # Units of two fingers share their drain, in ABBA order, mirrored on every other row
        unit = 2 if count % (2 * rows) == 0 else 1
        per = count // unit // rows
        for row in range(rows):
            a, b = (first, second) if row % 2 == 0 else (second, first)
            order = []
            for index in range(per):
                order += [a, b] if index % 2 == 0 else [b, a]
            result.append([name for name in order for _ in range(unit)])
        return result

    # Twins with no strip in common: one island of each in a row, crossed between rows,
    # or ABBA around the other groups of the row
    units = count // 2 // rows
    for row in range(rows):
        a, b = (first, second) if row % 2 == 0 else (second, first)
        if style == "around":
            half = units // 2
            order = [a] * half + [b] * half + ["|"] + [b] * (units - half) + [a] * (units - half)
        else:
            order = [a] * units + [b] * units
        result.append([name for name in order for _ in range(1 if name == "|" else 2)])
    return result


def orient(fingers):
    """Turn the fingers for the fewest diffusion breaks, keeping drains off the island ends."""
    choices = [[(finger["source"], finger["drain"]), (finger["drain"], finger["source"])] for finger in fingers]

    def exposed(index, strip):
        finger = fingers[index]
        return 0.01 if strip == finger["drain"] and finger["drain"] != finger["source"] else 0.0

    cost = [exposed(0, left) for left, _ in choices[0]]
    back = []
    for index in range(1, len(fingers)):
        step, links = [], []
        for left, _ in choices[index]:
            options = []
            for turn in (0, 1):
                right = choices[index - 1][turn][1]
                options.append(cost[turn] + (0.0 if right == left else 1.0 + exposed(index - 1, right) + exposed(index, left)))
            best = min((0, 1), key=options.__getitem__)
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
    for finger, options, turn in zip(fingers, choices, turns):
        left, right = options[turn]
        if islands and islands[-1]["strips"][-1] == left:
            islands[-1]["strips"].append(right)
            islands[-1]["fingers"].append(finger)
        else:
            islands.append({"strips": [left, right], "fingers": [finger]})
    return islands


def mos_array(name, circuit, spec, rails):
    """Rows of fingers in one tap ring, every island ended by a dummy on each side."""
    devices = circuit["devices"]
    first = spec["groups"][0]
    model = devices[(first["devices"] if isinstance(first, dict) else first)[0]]["model"]
    nmos = "nfet" in model
    native = "nvt" in model
    rail = rails[0] if nmos else rails[1]
    rows = spec.get("rows", 1)
    style = spec.get("style", "centroid")

    # Split each group into fingers and rows
    row_groups = [[] for _ in range(rows)]
    for entry in spec["groups"]:
        names, group_style = (entry["devices"], entry["style"]) if isinstance(entry, dict) else (entry, style)
        group = [devices[device] for device in names]
        for device in group:
            assert device["model"] == model, f"{device['name']} differs from its group"
            assert device["nodes"][3] == rail, f"{device['name']}: bulk is not {rail}"
        widths = [device["values"]["w"] for device in group]
        if group_style == "stack":
            outer, inner = stack_counts(model, widths[0], widths[2], rows, spec.get("finger", FINGER_MAX))
            counts = [outer, outer, inner, inner]
            assert widths[0] == widths[1] and widths[2] == widths[3], f"{names}: twins must have equal W"
        elif group_style == "list" and len(group) > 1:
            finger = min(widths)
            counts = [round(width / finger) for width in widths]
            assert all(abs(count * finger - width) < 1e-6 for count, width in zip(counts, widths)), f"{names}: unequal fingers"
        else:
            if len(group) == 1:
                steps = [2 * rows, rows]
            else:
                twins = len({device["nodes"][2] for device in group}) == 1
                steps = [4 * rows, 2 * rows, rows] if twins else [2 * rows, rows]
            counts = [finger_count(model, widths[0], steps, spec.get("finger", FINGER_MAX))] * len(group)
        for device, count in zip(group, counts):
            device["fingers"] = count
            print(f"  {device['name']}: {count} x {snap(device['values']['w'] / count):g} um fingers, l = {device['values']['l']:g} um")
        arranged = arrange(names, counts, group_style if len(group) >= 2 else "list", rows, spec.get("split", False))
        for row, order in zip(row_groups, arranged):
            parts = [[[]]]
            for device_name in order:
                if device_name in ("|", "/"):
                    if device_name == "|":
                        parts.append([[]])
                    else:
                        parts[-1].append([])
                    continue
                device = devices[device_name]
                drain, gate, source, _ = device["nodes"]
                parts[-1][-1].append({"gate": gate, "source": source, "drain": drain, "length": device["values"]["l"],
                                      "width": snap(device["values"]["w"] / device["fingers"])})

            # A dummy is shorted to the island end it continues, since LVS drops a dummy only when
            # its gate and both strips share one net: on the rail it is tied off, and on a net
            # such as tail a native device cannot conduct. A long switch or a MOS capacitor matches
            # nothing, so its array may go without them.
            parts = [sum((orient(fingers) for fingers in part if fingers), []) for part in parts]
            for island in sum(parts, []) if spec.get("dummies", True) else []:
                head, tail = island["strips"][0], island["strips"][-1]
                island["strips"] = [head] + island["strips"] + [tail]
                ends = (island["fingers"][0], island["fingers"][-1])
                island["fingers"] = ([dict(ends[0], gate=head, source=head, drain=head, dummy=-1)] + island["fingers"]
                                     + [dict(ends[1], gate=tail, source=tail, drain=tail, dummy=1)])
            row.append({"islands": parts[0], "wrap": parts[1] if len(parts) > 1 else []})

    block = Block(name)
    canvas = block.canvas
    order = spec.get("order", [])
    y = 0.0
    gate_list = []
    diff_box = [math.inf, math.inf, -math.inf, -math.inf]
    content = [math.inf, math.inf, -math.inf, -math.inf]
    row_buses = []
    bars = []
    columns = []
    split = spec.get("split", False)
    for groups in row_groups:
        segments = [group["islands"] for group in groups] + [group["wrap"] for group in reversed(groups) if group["wrap"]]
        tall = max(finger["width"] for islands in segments for island in islands for finger in island["fingers"])
        strips, gates, islands = [], [], []
        x = 0.0
        for group_islands in segments:
            for island in group_islands:
                left = x
                fingers = island["fingers"]
                for index, net in enumerate(island["strips"]):
                    beside = [finger["width"] for finger in fingers[max(0, index - 1):index + 1]]
                    low = tall - min(beside)
                    strips.append({"net": net, "x": x + SD / 2, "low": low})
                    canvas.rect("diff", x, y + low, x + SD, y + tall)

                    # Where the fingers beside differ, the deeper part keeps clear of the shorter finger's poly
                    if max(beside) > min(beside):
                        shorter_left = beside[0] < beside[-1]
                        canvas.rect("diff", x + (0.075 if shorter_left else 0.0), y + tall - max(beside),
                                    x + SD - (0.0 if shorter_left else 0.075), y + low)
                    x += SD
                    if index < len(fingers):
                        finger = fingers[index]
                        gates.append({"net": finger["gate"], "dummy": finger.get("dummy", 0), "x0": x,
                                      "x1": x + finger["length"], "low": tall - finger["width"]})
                        canvas.rect("diff", x, y + tall - finger["width"], x + finger["length"], y + tall)
                        x += finger["length"]
                islands.append((left, x))
                if split:
                    canvas.rect("nsdm" if nmos else "psdm", left - 0.125, y - 0.125, x + 0.125, y + tall + 0.125)
                    columns.append(x + SPLIT_GAP / 2)
                x += SPLIT_GAP if split else ISLAND_GAP
        right = x - (SPLIT_GAP if split else ISLAND_GAP)
        if split:
            columns.pop()

        # Bus heights over the diffusion, or below it where the fingers are short
        sd_nets = list(dict.fromkeys(strip["net"] for strip in strips))
        sd_nets.sort(key=lambda net: order.index(net) if net in order else len(order))
        gate_nets = list(dict.fromkeys(gate["net"] for gate in gates if not gate["dummy"]))

        # A supply bus parts signal gates from bias gates in the channel
        bias = [net for net in gate_nets if net in BIAS_NETS]
        signal = [net for net in gate_nets if net not in BIAS_NETS and net != rail]
        gate_nets = signal + [rail] + bias if bias and signal else ([] if rail in sd_nets else [rail]) + gate_nets
        gate_nets = list(dict.fromkeys(gate_nets))

        # Buses spread over the fingers, the rail's wide and the signals' narrow, or below short fingers
        count = len(sd_nets)
        room = tall - 0.3
        slot = room / count
        region_top = y + tall - 0.15
        bus_y = {}
        for index, net in enumerate(sd_nets):
            if slot >= BUS_MIN + BUS_SPACE:
                height = min(slot - BUS_SPACE, BUS_MAX if net == rail else BUS_SIGNAL)
                centre = region_top - (index + 0.5) * slot
                bus_y[net] = (centre - height / 2, centre + height / 2)
            else:
                top = region_top - index * (BUS_MIN + BUS_SPACE)
                bus_y[net] = (top - BUS_MIN, top)
        region_bottom = min(low for low, _ in bus_y.values())

        # Source and drain strips
        for strip in strips:
            cx = strip["x"]
            low, high = y + strip["low"], y + tall
            licons = int((high - low - 0.12 - 0.17) / 0.34 + 1e-6) + 1
            first = snap((low + high) / 2 - (licons - 1) * 0.17)
            for index in range(licons):
                canvas.rect("licon", cx - 0.085, first + index * 0.34 - 0.085, cx + 0.085, first + index * 0.34 + 0.085)
            li_low, li_high = first - 0.165, first + (licons - 1) * 0.34 + 0.165
            canvas.rect("li", cx - 0.085, li_low, cx + 0.085, li_high)
            mcons = int((li_high - li_low - 0.17) / 0.36 + 1e-6) + 1
            first = snap((li_low + li_high) / 2 - (mcons - 1) * 0.18)
            for index in range(mcons):
                canvas.rect("mcon", cx - 0.085, first + index * 0.36 - 0.085, cx + 0.085, first + index * 0.36 + 0.085)
            net_low, net_high = bus_y[strip["net"]]
            metal_low = min(first - 0.145, net_low)
            metal_high = max(first + (mcons - 1) * 0.36 + 0.145, net_high)
            canvas.rect("met1", cx - STRIP / 2, metal_low, cx + STRIP / 2, metal_high)
            canvas.cuts("via1", cx - STRIP / 2, net_low, cx + STRIP / 2, net_high, 0.055, 0.085)

        # Gates, each contacted above the diffusion and strapped to its bus in the channel
        for gate in gates:
            gx = (gate["x0"] + gate["x1"]) / 2
            canvas.rect("poly", gate["x0"], y + gate["low"] - ENDCAP, gate["x1"], y + tall + PAD + 0.175)
            if gate["x1"] - gate["x0"] < POLY_PAD:
                # A short gate widens under its contact, which leaves the poly spacing between neighbours
                canvas.rect("poly", gx - POLY_PAD / 2, y + tall + PAD - 0.175, gx + POLY_PAD / 2, y + tall + PAD + 0.175)
            canvas.rect("licon", gx - 0.085, y + tall + PAD - 0.085, gx + 0.085, y + tall + PAD + 0.085)
            canvas.rect("li", gx - 0.085, y + tall + PAD - 0.165, gx + 0.085, y + tall + PAD + 0.255)
            canvas.rect("mcon", gx - 0.085, y + tall + PAD - 0.02, gx + 0.085, y + tall + PAD + 0.15)
            if gate["dummy"]:
                # A dummy's gate joins the outer strip of its own net beside it
                outer = gx + gate["dummy"] * ((gate["x1"] - gate["x0"]) / 2 + SD / 2)
                canvas.rect("met1", min(gx, outer) - STRIP / 2, y + tall + PAD - 0.08, max(gx, outer) + STRIP / 2, y + tall + PAD + 0.21)
                canvas.rect("met1", outer - STRIP / 2, y + tall - 1.0, outer + STRIP / 2, y + tall + PAD + 0.21)
                continue
            bus_top = y + tall + CHANNEL + gate_nets.index(gate["net"]) * (GATE_BUS + BUS_SPACE) + GATE_BUS
            canvas.rect("met1", gx - STRIP / 2, y + tall + PAD - 0.08, gx + STRIP / 2, bus_top)
            canvas.cuts("via1", gx - STRIP / 2, bus_top - GATE_BUS, gx + STRIP / 2, bus_top, 0.055, 0.085)
            gate_list.append(gate)
        for left, end in (islands if split else [(0.0, right)]):
            canvas.rect("npc", left - 0.1, y + tall + PAD - 0.185, end + 0.1, y + tall + PAD + 0.185)

        # Buses, to be stretched to the spines and, for the rail, to the ring
        # Every bus runs the whole row, so twin nets cross the same strips and taps
        xs = [strip["x"] for strip in strips]
        for net in sd_nets:
            low, high = bus_y[net]
            row_buses.append([net, min(xs) - STRIP / 2, low, max(xs) + STRIP / 2, high])
        for index, net in enumerate(gate_nets):
            xs = [(gate["x0"] + gate["x1"]) / 2 for gate in gates if gate["net"] == net] or [0.0]
            low = y + tall + CHANNEL + index * (GATE_BUS + BUS_SPACE)
            row_buses.append([net, min(xs) - STRIP / 2, low, max(xs) + STRIP / 2, low + GATE_BUS])

        # Implants and marks of the row
        if not split:
            canvas.rect("nsdm" if nmos else "psdm", -0.125, y - 0.125, right + 0.125, y + tall + 0.125)
        if native:
            for gate in gates:
                canvas.rect("lvid", gate["x0"] - 0.1, y + gate["low"] - 0.1, gate["x1"] + 0.1, y + tall + 0.1)
        channel_top = y + tall + CHANNEL + len(gate_nets) * (GATE_BUS + BUS_SPACE) - BUS_SPACE
        diff_box = [min(diff_box[0], 0.0), min(diff_box[1], y), max(diff_box[2], right), max(diff_box[3], y + tall)]
        content = [min(content[0], -0.125), min(content[1], region_bottom, y - ENDCAP - 0.125),
                   max(content[2], right + 0.125), max(content[3], channel_top)]
        y = channel_top + ROW_GAP + max(0.0, y - region_bottom) + ENDCAP
        if len(row_groups) > 1:
            bars.append(channel_top + RING_GAP)
            y += 2 * RING_GAP + TAP - ROW_GAP

    # Threshold marks over every row
    if "lvt" in model or native:
        canvas.rect("lvtn", diff_box[0] - 0.18, diff_box[1] - ENDCAP - 0.18, diff_box[2] + 0.18, diff_box[3] + 0.18)
    gap = RING_GAP
    if native:
        hvi = (diff_box[0] - 0.185, diff_box[1] - 0.9, diff_box[2] + 0.185, diff_box[3] + 0.9)
        canvas.rect("hvi", *hvi)
        content = [min(content[0], hvi[0]), min(content[1], hvi[1]), max(content[2], hvi[2]), max(content[3], hvi[3])]
        gap = HVI_GAP

    # Tap ring, strapped in metal 1
    inner = (content[0] - gap, content[1] - gap, content[2] + gap, content[3] + gap)
    outer = draw_ring(canvas, inner, "psdm" if nmos else "nsdm", bars[:-1], sorted(set(snap(x) for x in columns)))
    block.ring = (rail, inner, outer)
    if not nmos:
        well = (outer[0] - WELL_EDGE, outer[1] - WELL_EDGE, outer[2] + WELL_EDGE, outer[3] + WELL_EDGE)
        canvas.rect("nwell", *well)
        block.well = well
        if spec.get("guard"):
            guard = (well[0] - GUARD_GAP, well[1] - GUARD_GAP, well[2] + GUARD_GAP, well[3] + GUARD_GAP)
            block.guard = (rails[0], guard, draw_ring(canvas, guard, "psdm"))

    # Tie the rail's buses to the ring sides
    for net, x0, y0, x1, y1 in row_buses:
        if net == rail:
            x0, x1 = outer[0], outer[2]
            for side in (outer[0], inner[2]):
                canvas.cuts("via1", side, y0, side + TAP, y1, 0.085, 0.085)
        canvas.rect("met2", x0, y0, x1, y1)
        block.buses.append((net, x0, y0, x1, y1, net == rail))
    return block


def draw_ring(canvas, inner, implant, bars=(), columns=()):
    """Tap ring with bars between rows and columns between islands; the last two sides run upward."""
    x0, y0, x1, y1 = inner
    outer = (x0 - TAP, y0 - TAP, x1 + TAP, y1 + TAP)
    sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3])]
    sides += [(x0, bar, x1, bar + TAP) for bar in bars]
    for column in columns:
        low = y0
        for bar in bars + [y1]:
            sides.append((column - TAP / 2, low, column + TAP / 2, bar))
            low = bar + TAP
    sides += [(outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]
    for side in sides:
        canvas.rect("tap", *side)
        canvas.rect("li", *side)
        canvas.rect("met1", *side)
        canvas.rect(implant, side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)

    # A contact every micron along each strip
    for sx0, sy0, sx1, sy1 in sides:
        if sx1 - sx0 < sy1 - sy0:
            continue
        canvas.cuts("licon", sx0 + 0.12, sy0, sx1 - 0.12, sy1, 0.0, 0.12, 1.0)
        canvas.cuts("mcon", sx0 + 0.12, sy0, sx1 - 0.12, sy1, 0.0, 0.12, 1.0)
    for sx0, sy0, sx1, sy1 in [side for side in sides if side[2] - side[0] < side[3] - side[1]]:
        canvas.cuts("licon", sx0, sy0 + 0.5, sx1, sy1 - 0.5, 0.12, 0.0, 1.0)
        canvas.cuts("mcon", sx0, sy0 + 0.5, sx1, sy1 - 0.5, 0.12, 0.0, 1.0)
    return outer


# Resistors

def resistor(name, device, dummies=True, raise_first=1.2):
    """Vertical segments joined in turn at the top and bottom, both ends at the top."""
    first, second, _ = device["nodes"]
    width, length = device["values"]["w"], device["values"]["l"]
    count = device.get("segments", 1)
    segment = snap(length / count)
    print(f"  {device['name']}: {count} segments of {segment:g} um at w = {width:g} um")
    block = Block(name)
    canvas = block.canvas
    pitch = width + RES_SPACE
    slots = max(1, round((width - 0.16) / 0.71))
    head_bottom, body_bottom = 0.0, HEAD
    body_top = body_bottom + segment
    head_top = body_top + HEAD
    extra = 1 if dummies else 0
    lefts = [index * pitch for index in range(count + 2 * extra)]

    def head(left, end):
        low, high = (body_top - 0.08, head_top) if end == "top" else (head_bottom, body_bottom + 0.08)
        canvas.rect("li", left, low, left + width, high)
        return low, high

    def terminal(left, end, net, rise=0.0):
        low, high = head(left, end)
        centre = left + width / 2
        middle = (low + high) / 2 if end == "bottom" else high - 0.5
        canvas.cuts("mcon", left, low + 0.1, left + width, high - 0.1, max(0.0, (width - 0.17) / 2), 0.0)
        canvas.rect("met1", centre - 0.3, low + 0.1, centre + 0.3, high - 0.1)
        if net is not None:
            spot = high + 0.3 + rise if end == "top" else low - 0.3 - rise
            canvas.rect("met1", centre - 0.3, middle, centre + 0.3, spot + (0.3 if end == "top" else -0.3))
            canvas.stack(centre, spot, "met1", "met4")
            block.pads.append((net, centre, spot))
        return centre, low, high

    for index, left in enumerate(lefts):
        canvas.rect("poly", left, head_bottom, left + width, head_top)
        canvas.rect("polyres", left, body_bottom, left + width, body_top)
        centre = left + width / 2
        for slot in range(slots):
            offset = (slot - (slots - 1) / 2) * 0.71
            canvas.rect("licon", centre + offset - 0.095, body_top, centre + offset + 0.095, body_top + SLOT)
            canvas.rect("licon", centre + offset - 0.095, body_bottom - SLOT, centre + offset + 0.095, body_bottom)
        head(left, "top")
        head(left, "bottom")
        position = index - extra

        # Join the segments, bottom and top in turn
        if 0 <= position < count - 1:
            end = "bottom" if position % 2 == 0 else "top"
            low, high = (head_bottom, body_bottom + 0.08) if end == "bottom" else (body_top - 0.08, head_top)
            canvas.rect("li", left, low, left + pitch + width, high)
        if position == 0:
            terminal(left, "top", first, raise_first)
        if position == count - 1:
            terminal(left, "top" if count % 2 == 0 else "bottom", second)

    # Dummy segments, shorted to the end beside them
    if dummies:
        for left, neighbour in ((lefts[0], lefts[1]), (lefts[-1], lefts[-2])):
            _, _, top_high = terminal(left, "top", None)
            _, bottom_low, _ = terminal(left, "bottom", None)
            outside = left - 0.35 if left < neighbour else left + width + 0.35
            canvas.rect("li", min(left, neighbour), body_top - 0.08, max(left, neighbour) + width, head_top)
            canvas.rect("met1", min(outside, left + width / 2) - 0.3, bottom_low + 0.1, max(outside, left + width / 2) + 0.3, bottom_low + 0.7)
            canvas.rect("met1", outside - 0.3, bottom_low + 0.1, outside + 0.3, top_high - 0.1)
            canvas.rect("met1", min(outside, left + width / 2) - 0.3, top_high - 0.7, max(outside, left + width / 2) + 0.3, top_high - 0.1)

    right = lefts[-1] + width
    margin = max(0.2, (1.27 - right) / 2)
    canvas.rect("rpm", -margin, head_bottom - 0.2, right + margin, head_top + 0.2)
    canvas.rect("psdm", -0.11, head_bottom - 0.11, right + 0.11, head_top + 0.11)
    canvas.rect("npc", -0.095, head_bottom - 0.095, right + 0.095, head_top + 0.095)
    return block


# MIM capacitors

def mim(name, device, left=False):
    """Top plate brought out on met4, bottom plate through a met3 tab at the lower corner, both on one side."""
    upper, lower = device["nodes"]
    width, length = device["values"]["w"], device["values"]["l"]
    print(f"  {device['name']}: {width:g} x {length:g} um MIM")
    block = Block(name)
    canvas = block.canvas
    canvas.rect("capm", 0, 0, width, length)
    canvas.rect("met3", -0.2, -0.2, width + 0.2, length + 0.2)
    canvas.rect("met4", 0.195, 0.195, width - 0.195, length - 0.195)
    canvas.cuts("via3", 0.3, 0.3, width - 0.3, length - 0.3, 0.0, 0.0, 1.0)

    # Bottom plate tab beyond the capm edge
    tab = -1.0 if left else width + 1.0
    canvas.rect("met3", -1.6 if left else width, 0.2, 0.0 if left else width + 1.6, 1.4)
    canvas.stack(tab, 0.8, "met3", "met4")
    block.pads.append((lower, tab, 0.8))
    block.pads.append((upper, 1.0 if left else width - 1.0, length - 1.2))
    return block


# Leaves

class Leaf:
    def __init__(self, name, circuit, plan, top_nets):
        self.name = name
        self.circuit = circuit
        self.plan = plan
        self.top_nets = top_nets
        self.vss = next(port for port in circuit["ports"] if port.upper() == "VSS")
        self.vdd = next(port for port in circuit["ports"] if port.upper() == "VDD")
        self.placed = set()

        # Build every block once to learn the sizes
        self.columns = []
        for index, column in enumerate(plan["columns"]):
            built = {"bottom": [], "top": [], "middle": [], "beside": []}
            for side in ("bottom", "top", "beside"):
                for number, spec in enumerate(column.get(side, [])):
                    block = mos_array(f"{name}_{index}{side}{number}", circuit, spec, (self.vss, self.vdd))
                    built[side].append((spec, block))
                    for entry in spec["groups"]:
                        self.placed.update(entry["devices"] if isinstance(entry, dict) else entry)
            middle = column.get("middle", {})
            left = middle.get("side", "left") == "right"
            devices = circuit["devices"]
            built["mims"] = [mim(f"{name}_{device}", devices[device], left) for device in middle.get("mims", [])]
            built["resistor"] = None
            if "resistor" in middle:
                device, segments = middle["resistor"]
                devices[device]["segments"] = segments
                built["resistor"] = resistor(f"{name}_{device}", devices[device])
                self.placed.add(device)
            self.placed.update(middle.get("mims", []))
            self.columns.append(built)
        missing = sorted(set(circuit["devices"]) - self.placed)
        if missing:
            sys.exit(f"error: {name}: no place in the plan for {', '.join(missing)}")

    def middle_width(self, built):
        blocks = built["mims"] + ([built["resistor"]] if built["resistor"] else [])
        return max([0.0] + [block.box()[2] - block.box()[0] for block in blocks])

    def extent(self, blocks):
        return sum(block.box()[3] - block.box()[1] for _, block in blocks) + STACK_GAP * max(0, len(blocks) - 1)

    def middle(self, column, built, bottom_top, height):
        """Places of the MIMs and the resistor, and the lowest bottom that the top stack may have."""
        middle = column.get("middle", {})
        over = middle.get("over", "bottom")
        places = []
        mim_top = bottom_top
        if over == "bottom":
            y = track_y(BANDS["bottom"][-1], height) + TRACK / 2 + 0.6
            for block in built["mims"]:
                x0, y0, x1, y1 = block.box()
                places.append((block, y - y0))
                y += y1 - y0 + MIM_GAP
                mim_top = y - MIM_GAP
        else:
            y = track_y(BANDS["top"][-1], height) - TRACK / 2 - 0.6
            for block in built["mims"]:
                x0, y0, x1, y1 = block.box()
                places.append((block, y - y1))
                y -= y1 - y0 + MIM_GAP
        lowest = bottom_top + STACK_GAP
        if built["resistor"]:
            x0, y0, x1, y1 = built["resistor"].box()
            top = max(mim_top + PAD_ROOM, bottom_top + STACK_GAP + y1 - y0)
            places.append((built["resistor"], top - y1))
            lowest = top + STACK_GAP
        return places, lowest

    def natural_height(self):
        height = 0.0
        for column, built in zip(self.plan["columns"], self.columns):
            bottom_top = RAIL + STACK_GAP + self.extent(built["bottom"])
            _, lowest = self.middle(column, built, bottom_top, 200.0)
            if built["beside"]:
                lowest = max(lowest, bottom_top + 2 * STACK_GAP + self.extent(built["beside"]))
            height = max(height, lowest + self.extent(built["top"]) + STACK_GAP + RAIL)
        return height

    def draw(self, height):
        canvas = Canvas(self.name)
        self.canvas = canvas
        self.height = height
        columns = self.plan["columns"]
        spines = {}
        links = {}
        connections = {}
        self.ports = []

        def connect(column, net, low, high):
            connections.setdefault((column, net), []).append((low, high))

        # Column widths
        x = 0.0
        frames = []
        for column, built in zip(columns, self.columns):
            widths = [block.box()[2] - block.box()[0] for side in ("bottom", "top") for _, block in built[side]]
            middle_width = self.middle_width(built)
            slots = column["spines"]
            position = 0.8
            placed = {}
            for slot in slots:
                if slot == "|":
                    position = max(position, middle_width + 1.4)
                    continue
                if slot is None:
                    position += SPINE + SPINE_SPACE
                    continue
                nets = slot if isinstance(slot, tuple) else (slot,)
                wide = RAIL_SPINE if any(net in SUPPLIES for net in nets) else SPINE
                placed[nets] = (position + wide / 2, wide)
                position += wide + SPINE_SPACE
            width = max(widths + [position + 0.4, middle_width + 1.0])
            frames.append((x, width, placed))
            x += width + COLUMN_GAP
        self.width = x - COLUMN_GAP

        # Rails, met1 and met2 with a via array
        for y0 in (0.0, height - RAIL):
            canvas.rect("met1", 0, y0, self.width, y0 + RAIL)
            canvas.rect("met2", 0, y0, self.width, y0 + RAIL)
            canvas.cuts("via1", 0, y0, self.width, y0 + RAIL, 0.2, 0.2, 0.6)
        canvas.label("met1", self.vss, self.width / 2, RAIL / 2)
        canvas.label("met1", self.vdd, self.width / 2, height - RAIL / 2)

        # Spine positions in each column
        for index, (x0, width, placed) in enumerate(frames):
            for nets, (position, wide) in placed.items():
                for net in nets:
                    spines.setdefault(index, {})[net] = (x0 + position, wide)

        buses = []
        pads = []
        rings = []
        wells = []
        middle_boxes = []
        for index, (column, built, (x0, width, _)) in enumerate(zip(columns, self.columns, frames)):

            # NMOS stack upward from VSS, PMOS stack downward from VDD
            for side in ("bottom", "top"):
                y = RAIL + STACK_GAP if side == "bottom" else height - RAIL - STACK_GAP
                for spec, block in built[side]:
                    bx0, by0, bx1, by1 = block.box()
                    dx = snap(x0 + (width - (bx1 - bx0)) / 2 - bx0)
                    dy = snap(y - by0) if side == "bottom" else snap(y - by1)
                    placed_buses, _ = block.place(canvas, dx, dy)
                    buses += [(index,) + bus for bus in placed_buses]
                    net, inner, outer = block.ring
                    rings.append((index, net, tuple(v + d for v, d in zip(outer, (dx, dy, dx, dy)))))
                    if getattr(block, "guard", None):
                        net, _, outer = block.guard
                        rings.append((index, net, tuple(v + d for v, d in zip(outer, (dx, dy, dx, dy)))))
                    if block.well and not getattr(block, "guard", None):
                        wells.append((index, tuple(v + d for v, d in zip(block.well, (dx, dy, dx, dy)))))
                    y += (by1 - by0 + STACK_GAP) * (1 if side == "bottom" else -1)
                if side == "bottom":
                    bottom_top = y - STACK_GAP

            # MIMs over a stack, the resistor between the stacks with its ends above the MIMs
            places, _ = self.middle(column, built, bottom_top, height)
            right_side = column.get("middle", {}).get("side", "left") == "right"
            for block, dy in places:
                bx0, by0, bx1, by1 = block.box()
                mx = x0 + width - 0.8 - (bx1 - bx0) if right_side else x0 + 0.8
                dx = snap(mx - bx0)
                dy = snap(dy)
                _, placed_pads = block.place(canvas, dx, dy)
                pads += [(index,) + pad for pad in placed_pads]
                if block in built["mims"]:
                    middle_boxes.append((index, bx0 + dx, by0 + dy, bx1 + dx, by1 + dy))

            # Small arrays beside the middle items, upward from the bottom stack, on the far side
            y = bottom_top + STACK_GAP
            middle_edge = self.middle_width(built) + 0.8 + BESIDE_GAP
            for spec, block in built["beside"]:
                bx0, by0, bx1, by1 = block.box()
                dx = snap(x0 + 0.8 - bx0 if right_side else x0 + width - 0.8 - bx1)
                dy = snap(y - by0)
                assert (bx1 + dx < x0 + width - middle_edge) if right_side else (bx0 + dx > x0 + middle_edge), \
                    f"{self.name}: no room beside the middle items"
                placed_buses, _ = block.place(canvas, dx, dy)
                buses += [(index,) + bus for bus in placed_buses]
                net, _, outer = block.ring
                rings.append((index, net, tuple(v + d for v, d in zip(outer, (dx, dy, dx, dy)))))
                y += by1 - by0 + STACK_GAP

        # Join the wells of neighbouring PMOS arrays
        for (index, a), (other, b) in zip(wells, wells[1:]):
            if index == other:
                low, high = sorted([a, b], key=lambda well: well[1])
                canvas.rect("nwell", min(a[0], b[0]), low[3] - 0.01, max(a[2], b[2]), high[1] + 0.01)

        # Stretch each bus to its spine
        for index, net, x0, y0, x1, y1, rail in buses:
            spine = spines.get(index, {}).get(net)
            if spine is None:
                continue
            position, wide = spine
            canvas.rect("met2", min(x0, position - wide / 2), y0, max(x1, position + wide / 2), y1)
            canvas.cuts("via2", position - wide / 2, y0, position + wide / 2, y1, 0.065, 0.085)
            connect(index, net, y0, y1)

        # Rails and guard rings on their spines
        for index, placed in spines.items():
            for net, (position, wide) in placed.items():
                if net == self.vss:
                    canvas.cuts("via2", position - wide / 2, 0.2, position + wide / 2, RAIL - 0.2, 0.065, 0.085)
                    connect(index, net, 0.0, RAIL)
                if net == self.vdd:
                    canvas.cuts("via2", position - wide / 2, height - RAIL + 0.2, position + wide / 2, height - 0.2, 0.065, 0.085)
                    connect(index, net, height - RAIL, height)
        for index, net, (rx0, ry0, rx1, ry1) in rings:
            spine = spines.get(index, {}).get(net)
            if spine is None or not (rx0 < spine[0] - spine[1] / 2 and spine[0] + spine[1] / 2 < rx1):
                continue
            position, wide = spine
            for side in (ry0, ry1 - TAP):
                canvas.rect("met2", position - wide / 2, side, position + wide / 2, side + TAP)
                canvas.cuts("via1", position - wide / 2, side, position + wide / 2, side + TAP, 0.085, 0.085)
                canvas.cuts("via2", position - wide / 2, side, position + wide / 2, side + TAP, 0.065, 0.085)
            connect(index, net, ry0, ry1)

        # Passive ends on met4 jumpers to their spines
        jumper_ys = []
        for index, net, px, py in pads:
            spine = spines.get(index, {}).get(net)
            assert spine is not None, f"{self.name}: {net} has no spine beside its passive"
            position, wide = spine
            canvas.rect("met4", min(px - JUMPER / 2, position - wide / 2 - 0.1), py - JUMPER / 2,
                        max(px + JUMPER / 2, position + wide / 2 + 0.1), py + JUMPER / 2)
            canvas.cuts("via3", position - wide / 2, py - JUMPER / 2, position + wide / 2, py + JUMPER / 2, 0.06, 0.065)
            connect(index, net, py - JUMPER / 2, py + JUMPER / 2)
            jumper_ys.append(py)

        # Join the spines of one net in different columns
        shared = {}
        for index, placed in spines.items():
            for net in placed:
                if net not in (self.vss, self.vdd):
                    shared.setdefault(net, []).append(index)
        bands = [(track_y(nets[-1], height), track_y(nets[0], height)) for nets in BANDS.values()]
        for net, indexes in shared.items():
            if len(indexes) < 2:
                continue

            # Put the link at the top of the reach that the net has in every column, or the nearest free height,
            # so that no spine grows far past its own devices
            start = min(max(span[1] for span in connections[(index, net)]) for index in indexes) - JUMPER / 2

            def taken(y):
                return (y < RAIL + 1.0 or y > height - RAIL - 1.0 or any(abs(y - other) < 1.2 for other in jumper_ys)
                        or any(min(band) - 1.0 < y < max(band) + 1.0 for band in bands))
            link_y = next((start + sign * 0.5 * step for step in range(20) for sign in (-1, 1)
                           if not taken(start + sign * 0.5 * step)), None)
            assert link_y is not None, f"{self.name}: no room for the link of {net}"
            xs = [spines[index][net][0] for index in indexes]
            canvas.rect("met4", min(xs) - 0.3, link_y - JUMPER / 2, max(xs) + 0.3, link_y + JUMPER / 2)
            for index in indexes:
                position, wide = spines[index][net]
                canvas.cuts("via3", position - wide / 2, link_y - JUMPER / 2, position + wide / 2, link_y + JUMPER / 2, 0.06, 0.065)
                connect(index, net, link_y - JUMPER / 2, link_y + JUMPER / 2)
            jumper_ys.append(link_y)

        # Ports: each reaches its band track, or leaves at the bottom
        for port in self.circuit["ports"]:
            top = self.top_nets[port]
            track = track_y(top, height)
            for index, placed in spines.items():
                if port not in placed:
                    continue
                position, _ = placed[port]
                if port in self.plan.get("exits", []):
                    connect(index, port, 0.0, 0.0)
                    self.ports.append((top, position, 0.0))
                if track is not None:
                    connect(index, port, track - TRACK / 2, track + TRACK / 2)
                    self.ports.append((top, position, track))
                label_y = track if track is not None else 0.3
                if port not in (self.vss, self.vdd):
                    canvas.label("met3", port, position, label_y)

        # Draw the spines over their reach
        # A spine that meets one bus at its track still needs the metal's least area
        reach = {}
        for (index, net), spans in connections.items():
            if net in spines.get(index, {}):
                low, high = min(span[0] for span in spans), max(span[1] for span in spans)
                grow = max(0.0, SPINE_MIN - (high - low)) / 2
                reach[(index, net)] = (low - grow, high + grow)
        for (index, net), (low, high) in reach.items():
            for (other_index, other), (other_low, other_high) in reach.items():
                if other_index == index and other != net and spines[index][net][0] == spines[index][other][0]:
                    assert high < other_low - 0.4 or low > other_high + 0.4, f"{self.name}: {net} and {other} overlap on one spine"
        for (index, net), (low, high) in reach.items():
            position, wide = spines[index][net]
            for _, bx0, by0, bx1, by1 in [box for box in middle_boxes if box[0] == index]:
                assert not (bx0 - 0.4 < position < bx1 + 0.4 and low < by1 and high > by0), \
                    f"{self.name}: the {net} spine crosses a MIM"
            canvas.rect("met3", position - wide / 2, low, position + wide / 2, high)

        # Every net on more than one bus needs a spine
        count = {}
        for index, net, *_ in buses:
            count[(index, net)] = count.get((index, net), 0) + 1
        for (index, net), number in count.items():
            if number > 1 or net in self.circuit["ports"]:
                assert net in spines.get(index, {}) or net in (self.vss, self.vdd) and number == 1, \
                    f"{self.name}: {net} needs a spine in column {index}"
        print(f"  {self.name}: {self.width:.2f} x {height:.2f} um")
        return canvas


def track_y(net, height):
    for band, nets in BANDS.items():
        if net in nets:
            offset = RAIL + BAND_START + nets.index(net) * TRACK_PITCH
            return offset if band == "bottom" else height - offset
    return None


# Floorplan of each leaf
# Columns left to right; bottom arrays stack up from VSS and top arrays down from VDD.
# Beside arrays stack up from the bottom stack, on the side away from the middle items.
# A spine slot holds nets whose reaches do not overlap; "|" moves the next slots past the middle items.

PLANS = {
    "cfoa_bias": {"columns": [{
        "bottom": [
            {"groups": [["xmsink1", "xmsink2"]], "style": "list"},
            {"groups": [["xmref", "xmsink4"]], "style": "list"},
            {"groups": [["xmsink3"]]},
            {"groups": [["xmncas"]]},
        ],
        "top": [
            {"groups": [["xmpdiode", "xmsrc1"]], "style": "list"},
            {"groups": [["xmpcas"]]},
            {"groups": [["xmpcaso"]]},
            {"groups": [["xmqdiode"]]},
            # Pull-ups that turn the PMOS bias lines off, below the diodes that they short
            {"groups": [{"devices": ["xmoffbp", "xmoffcp", "xmoffcpo", "xmoffqp"], "style": "list"}]},
        ],
        "spines": [("VSS", "VDD"), "VTN", "VCN", "VBP", "VCP", "VCPO", "VQP", "pd_b"],
    }, {
        # Power-down switches, inverters and the hold delay, by the PD and IBIAS pins
        "bottom": [
            {"groups": [{"devices": ["xminvn", "xmoffn", "xmoffcn", "xmholdbn", "xmholdn"], "style": "list"}]},
            {"groups": [["xmrampdn"]], "dummies": False},
            {"groups": [["xmrampcap"]], "dummies": False},
        ],
        "top": [
            {"groups": [{"devices": ["xminvp", "xmrampup", "xmholdbp", "xmholdp"], "style": "list"}]},
            {"groups": [["xmpass"]]},
        ],
        # Bias lines by the supply spine, the switching lines beyond them
        "spines": [("VSS", "VDD"), "VTN", "IBIAS", "VCN", "PD", "pd_b", "ramp", "HOLD_B", "HOLD"],
    }]},
    "cfoa_xfol": {"columns": [{
        "bottom": [
            {"groups": [["xm1", "xm2"], ["xmnull"]], "order": ["comp", "fold_p", "tail", "fold_m", "GN"]},
            {"groups": [["xmtail"], {"devices": ["xmm1", "xmm2"], "style": "list"}]},
        ],
        "top": [
            {"groups": [{"devices": ["xms1", "xms2", "xmc1", "xmc2"], "style": "stack"}],
             "order": ["GN", "fold_p", "VDD", "fold_m", "mirror"]},
        ],
        "middle": {"resistor": ("xrqfg", 26), "mims": ["xcc", "xcqfg"]},
        # Power-down pull-down and hold switch, in the room beside the resistor
        "beside": [{"groups": [["xmoff"]]}, {"groups": [["xmholdn"]]}, {"groups": [["xmholdp"]]}],
        "spines": ["|", ("X", "GP"), "comp", "GN", None, "fold_p", "VDD", "fold_m", None, "mirror", "VSS",
                   ("PD", "HOLD"), "HOLD_B", ("INP", "VQP"), ("tail", "VBP"), ("VTN", "VCP")],
    }]},
    "cfoa_cfol": {"columns": [{
        "bottom": [
            {"groups": [{"devices": ["xmn", "xmnc", "xmnx", "xmncc"], "style": "stack"}],
             "split": "blocks", "order": ["X", "drain_nx", "VSS", "drain_n", "Z"]},
        ],
        "top": [
            {"groups": [{"devices": ["xmp", "xmpc", "xmpx", "xmpcc"], "style": "stack"}], "rows": 2, "finger": 27.5,
             "split": True, "guard": True, "order": ["Z", "drain_p", "VDD", "drain_px", "X"]},
        ],
        "middle": {"mims": ["xcz"], "over": "top", "side": "right"},
        "spines": [("VCN", "VCPO"), "VSS", ("GN", "GP"), ("drain_nx", "drain_px"), None, "X", None,
                   ("drain_n", "drain_p"), "Z", "VDD"],
    }], "exits": ["X"]},
    "cfoa_ofol": {"columns": [{
        "bottom": [
            {"groups": [["xm1", "xm2"], ["xmnull"], ["xmzdio"]], "finger": 8, "order": ["comp", "fold_p", "tail", "fold_m", "GNO"]},
            {"groups": [["xmtail"], {"devices": ["xmm1", "xmm2"], "style": "list"}, ["xmn"], ["xmzrep"]], "finger": 8},
        ],
        "top": [
            {"groups": [{"devices": ["xms1", "xms2", "xmc1", "xmc2"], "style": "stack"}, ["xmp"]], "guard": True,
             "order": ["GNO", "fold_p", "VDD", "fold_m", "mirror", "OUT"]},
        ],
        "middle": {"resistor": ("xrqfg", 26), "mims": ["xcc", "xcqfg"]},
        "beside": [{"groups": [["xmoff"]]}, {"groups": [["xmholdn"]]}, {"groups": [["xmholdp"], ["xmzsrc"]]}],
        "spines": ["|", "OUT", ("comp", "GPO"), "GNO", None, "fold_p", "VDD", "fold_m", None, "mirror", ("Z", "VQP"), "VSS",
                   ("PD", "HOLD"), "HOLD_B", ("tail", "VBP"), ("VTN", "VCP"), "VZG", "rep"],
    }], "exits": ["OUT"]},
}


def draw_top(leaves, top_circuit):
    """Place the leaves side by side, join their ports on met4 tracks, and draw R_S and R_F under VSS."""
    canvas = Canvas("cfoa")
    height = max(leaf.height for leaf in leaves.values())
    x = 0.0
    points = {}
    for instance in TOP_ORDER:
        device = top_circuit["devices"][instance]
        leaf = leaves[device["model"]]
        canvas.cell.add(gdstk.Reference(leaf.canvas.cell, (x, 0)))
        for net, position, y in leaf.ports:
            points.setdefault(net, []).append((snap(x + position), y))
        print(f"  {instance} ({device['model']}) at x = {x:g} um")
        x += leaf.width
    width = x

    # Tracks and their vias
    for net, spots in points.items():
        ys = sorted({y for _, y in spots if y > 0})
        for y in ys:
            xs = [spot_x for spot_x, spot_y in spots if spot_y == y]
            left = 0.0 if net in EDGE_PINS else min(xs) - 0.7
            canvas.rect("met4", left, y - TRACK / 2, max(xs) + 0.7, y + TRACK / 2)
            wide = RAIL_SPINE if net in SUPPLIES else SPINE
            for spot_x in xs:
                canvas.cuts("via3", spot_x - wide / 2, y - TRACK / 2, spot_x + wide / 2, y + TRACK / 2, 0.06, 0.065)
            if net in EDGE_PINS:
                canvas.label("met4", net, 0.3, y)

    # R_S from X, then R_F on to OUT, in a strip under the VSS rail
    devices = top_circuit["devices"]
    exits = {net: spot_x for net, spots in points.items() for spot_x, spot_y in spots if spot_y == 0.0}
    series = resistor("cfoa_rs", devices["xrs"], dummies=False, raise_first=0.0)
    feedback = resistor("cfoa_rf", devices["xrf"], dummies=False, raise_first=0.0)
    bx0, by0, bx1, by1 = series.box(1)
    dx = snap(exits[devices["xrs"]["nodes"][0]] - 0.6 - bx0)
    _, series_pads = series.place(canvas, dx, snap(-1.0 - by1), 1)
    fx0, fy0, fx1, fy1 = feedback.box(-1)
    _, feedback_pads = feedback.place(canvas, snap(bx1 + dx + 1.0 - fx0), snap(-1.0 - fy1), -1)
    pads = series_pads + feedback_pads
    for net in dict.fromkeys(net for net, _, _ in pads):
        spots = [(pad_x, pad_y) for name, pad_x, pad_y in pads if name == net]
        xs = [pad_x for pad_x, _ in spots] + ([exits[net]] if net in exits else [])
        y = spots[0][1]
        canvas.rect("met3", min(xs) - 0.3, y - 0.3, max(xs) + 0.3, y + 0.3)
        if net in exits:
            canvas.rect("met3", exits[net] - SPINE / 2, y, exits[net] + SPINE / 2, 0.0)
        canvas.label("met3", net, spots[-1][0], y)
    canvas.label("met1", "VSS", width / 2, RAIL / 2)
    canvas.label("met1", "VDD", width / 2, height - RAIL / 2)
    (x0, y0), (x1, y1) = canvas.cell.bounding_box()
    print(f"  cfoa: {x1 - x0:.2f} x {y1 - y0:.2f} um")
    return canvas


def main():
    OUTPUT.mkdir(parents=True, exist_ok=True)
    top_circuit = read_subckt(CELLS / "cfoa.sp")
    leaves = {}
    for name in LEAVES:
        if name not in PLANS:
            continue
        circuit = read_subckt(CELLS / f"{name}.sp")
        instance = next(device for device in top_circuit["devices"].values() if device["model"] == name)
        top_nets = dict(zip(circuit["ports"], instance["nodes"]))
        print(f"{name}: {len(circuit['devices'])} devices")
        leaves[name] = Leaf(name, circuit, PLANS[name], top_nets)

    # One height for every leaf, so that the rails line up
    height = snap(max(leaf.natural_height() for leaf in leaves.values()))
    for name, leaf in leaves.items():
        library = gdstk.Library(name)
        library.add(leaf.draw(height).cell)
        library.write_gds(OUTPUT / f"{name}.gds")
        print(f"  wrote {OUTPUT / name}.gds")

    # Write the top with its leaves
    print(f"cfoa: {len(top_circuit['devices'])} instances")
    top = draw_top(leaves, top_circuit)
    library = gdstk.Library("cfoa")
    library.add(top.cell, *top.cell.dependencies(True))
    library.write_gds(OUTPUT / "cfoa.gds")
    print(f"  wrote {OUTPUT / 'cfoa'}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
