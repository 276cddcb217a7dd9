# LEF abstract of the drawn core

import argparse
import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
METALS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
DRAWING = 20

# Direction and use of each port
PINS = {
    "INP": ("INPUT", "SIGNAL"), "INM": ("INOUT", "SIGNAL"), "OUT": ("OUTPUT", "SIGNAL"),
    "IBIAS": ("INPUT", "SIGNAL"), "PD": ("INPUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"),
}

# The supply rails are drawn twice, in met1 and met2, and a supply pin takes both
RAILS = ["met1", "met2"]


def fail(message):
    print(f"cfoa_lef: {message}", file=sys.stderr)
    sys.exit(1)


def ports_of(netlist, cell):
    if not netlist.is_file():
        fail(f"no netlist {netlist}")
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    fail(f"no .subckt {cell} in {netlist}")


def number(value):
    return f"{round(value, 3) + 0.0:.3f}"


def geometry(polygon):
    points = [(round(x, 3), round(y, 3)) for x, y in polygon.points]
    xs, ys = sorted({x for x, _ in points}), sorted({y for _, y in points})
    if len(points) == 4 and len(xs) == 2 and len(ys) == 2:
        return f"RECT {number(xs[0])} {number(ys[0])} {number(xs[1])} {number(ys[1])} ;"
    return "POLYGON " + " ".join(f"{number(x)} {number(y)}" for x, y in points) + " ;"


def inside(shape, pieces):
    return any(not gdstk.boolean(shape, piece, "not") for piece in pieces)


def write_shapes(lines, shapes, indent):
    for metal in METALS:
        if shapes.get(metal):
            lines.append(f"{indent}LAYER {metal} ;")
            lines += [f"{indent}  {geometry(shape)}" for shape in shapes[metal]]


def main():
    parser = argparse.ArgumentParser(description="Write the LEF abstract of a cell from its GDS")
    parser.add_argument("--gds", type=pathlib.Path, default=ROOT / "build" / "gds" / "cfoa.gds")
    parser.add_argument("--cell", default="cfoa")
    parser.add_argument("--netlist", type=pathlib.Path, default=ROOT / "cells" / "cfoa.sp")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "build" / "views" / "cfoa.lef")
    args = parser.parse_args()

    # Read the cell and its ports
    ports = ports_of(args.netlist, args.cell)
    if not args.gds.is_file():
        fail(f"no GDS {args.gds}, run make layout first")
    cells = {cell.name: cell for cell in gdstk.read_gds(str(args.gds)).cells}
    if args.cell not in cells:
        fail(f"no cell {args.cell} in {args.gds}")
    top = cells[args.cell]
    (left, bottom), (right, top_edge) = top.bounding_box()
    print(f"{args.cell}: {right - left:.3f} x {top_edge - bottom:.3f} um, box from ({left:g}, {bottom:g})")

    # Collect the drawn metal
    flat = top.copy(args.cell + "_flat").flatten()
    layer_of = {layer: metal for metal, layer in METALS.items()}
    drawn = {metal: [] for metal in METALS}
    for polygon in flat.polygons:
        if polygon.datatype == DRAWING and polygon.layer in layer_of:
            drawn[layer_of[polygon.layer]].append(polygon)
    merged = {metal: gdstk.boolean(shapes, [], "or") for metal, shapes in drawn.items() if shapes}

    # Find the piece of metal under each port's label
    pieces = {}
    for port in ports:
        if port not in PINS:
            fail(f"the port {port} has no direction here")
        labels = [label for label in top.labels if label.text == port and label.layer in layer_of]
        if not labels:
            fail(f"the port {port} has no label on metal in {args.cell}")
        for label in labels:
            metals = [layer_of[label.layer]]
            if PINS[port][1] in ("POWER", "GROUND") and metals[0] in RAILS:
                metals = RAILS
            for metal in metals:
                found = [piece for piece in merged.get(metal, []) if piece.contain(label.origin)]
                if not found and metal == layer_of[label.layer]:
                    fail(f"the label {port} at {label.origin} lies on no {metal}")
                pieces.setdefault(port, {}).setdefault(metal, []).extend(found)

    # Sort every shape into a pin or the obstructions
    pins = {port: {} for port in ports}
    obstructions = {}
    for metal, shapes in drawn.items():
        for shape in shapes:
            owner = next((port for port in ports if inside(shape, pieces[port].get(metal, []))), None)
            target = pins[owner] if owner else obstructions
            target.setdefault(metal, []).append(shape)
    for port in ports:
        counts = ", ".join(f"{metal} {len(shapes)}" for metal, shapes in pins[port].items())
        print(f"  PIN {port} {PINS[port][0]} {PINS[port][1]}: {counts} shapes")
    print("  OBS: " + ", ".join(f"{metal} {len(shapes)}" for metal, shapes in obstructions.items()) + " shapes")

    # Write the abstract in the GDS coordinates, with ORIGIN at the box's corner
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {args.cell}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {args.cell} ;",
             f"  ORIGIN {number(-left)} {number(-bottom)} ;",
             f"  SIZE {number(right - left)} BY {number(top_edge - bottom)} ;",
             "  SYMMETRY X Y ;"]
    for port in ports:
        direction, use = PINS[port]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        write_shapes(lines, pins[port], "      ")
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    write_shapes(lines, obstructions, "    ")
    lines += ["  END", f"END {args.cell}", "", "END LIBRARY", ""]
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join(lines))
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
