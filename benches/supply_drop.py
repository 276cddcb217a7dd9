#!/usr/bin/env python3
# Largest drop from the supply pins to any piece of VDD or VSS

import argparse
import sys

import waveform


def log(message):
    print(f"supply_drop: {message}", file=sys.stderr)


def read_raw(path):
    """Names and values of an ASCII raw file with one point."""
    names, values = [], []
    with open(path) as handle:
        lines = handle.read().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("Variables:"))
    end = next(index for index, line in enumerate(lines) if line.startswith("Values:"))
    for line in lines[start + 1:end]:
        names.append(line.split()[1].lower())
    for line in lines[end + 1:]:
        words = line.split()
        if words:
            values.append(float(words[-1].split(",")[0]))
    if len(values) != len(names):
        raise ValueError(f"{path}: {len(names)} names but {len(values)} values")
    return dict(zip(names, values))


def plain(name):
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def main():
    parser = argparse.ArgumentParser(description="Supply drop of an extracted cell at its operating point")
    parser.add_argument("--file", required=True, help="ASCII raw file, relative to SIGNOFF_DIR")
    parser.add_argument("--instance", default="xdut", help="instance of the cell in the deck")
    args = parser.parse_args()

    # Read the operating point
    nodes = {plain(name): value for name, value in read_raw(waveform.input_path(args.file)).items()}
    supply = nodes["vdd"]
    inside = {name: value for name, value in nodes.items() if name.startswith(args.instance + ".")}

    # Collect the supply pieces
    # Extraction with wire resistance names the pieces of each supply net NET__*.
    pieces = {net: {name: value for name, value in inside.items() if name.split(".", 1)[1].startswith(net + "__")}
              for net in ("vdd", "vss")}
    if not pieces["vdd"] or not pieces["vss"]:
        log("found no pieces of VDD or VSS, so the netlist has no wire resistance")
        return 1
    low = min(pieces["vdd"], key=pieces["vdd"].get)
    high = max(pieces["vss"], key=pieces["vss"].get)
    log(f"{len(pieces['vdd'])} VDD pieces, lowest {low}; {len(pieces['vss'])} VSS pieces, highest {high}")
    print(f"vdd_drop_mv = {(supply - pieces['vdd'][low]) * 1e3:.4f}")
    print(f"vss_rise_mv = {pieces['vss'][high] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
