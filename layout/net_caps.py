#!/usr/bin/env python3
# Wire capacitance of named nets in a Magic extraction, and how far paired nets differ

import argparse
import re
import sys

# A capacitor card: name, two nodes, a value with an optional SPICE suffix
CARD = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([a-z]*)\s*$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def net_of(node):
    """Magic names the pieces of a net split by wire resistance NET__..., and keeps a whole net as NET."""
    return node.split("__", 1)[0].lower()


def read_caps(path):
    """Total capacitance on each net, in farads: a capacitor between two nets counts on both,
    one between two pieces of the same net on neither."""
    totals = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line[:1] in ("C", "c"):
                continue
            match = CARD.match(line.strip())
            if not match:
                raise ValueError(f"{path}:{number}: unreadable capacitor: {line.strip()}")
            first, second, value, suffix = match.groups()
            if suffix.lower() not in SCALE:
                raise ValueError(f"{path}:{number}: unknown suffix '{suffix}'")
            farads = float(value) * SCALE[suffix.lower()]
            one, other = net_of(first), net_of(second)
            if one == other:
                continue
            for net in (one, other):
                totals[net] = totals.get(net, 0.0) + farads
    if not totals:
        raise ValueError(f"{path}: no capacitors")
    return totals


def mismatch(first, second):
    """Difference of two capacitances over their mean, in percent."""
    return 200.0 * abs(first - second) / (first + second)


def main():
    parser = argparse.ArgumentParser(description="Wire capacitance of paired nets in an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("--pairs", required=True, help="NET:NET,... as Magic names them (xcfol_drain_p:xcfol_drain_px)")
    parser.add_argument("--nets", default="", help="further nets to print alone, comma-separated")
    args = parser.parse_args()

    totals = read_caps(args.netlist)
    pairs = [pair.split(":") for pair in args.pairs.split(",")]
    if any(len(pair) != 2 for pair in pairs):
        print(f"net_caps: --pairs must be NET:NET,... ({args.pairs})", file=sys.stderr)
        return 2
    wanted = [net.lower() for pair in pairs for net in pair] + [net.lower() for net in args.nets.split(",") if net]
    missing = [net for net in wanted if net not in totals]
    if missing:
        print(f"net_caps: no such net in {args.netlist}: {', '.join(missing)}", file=sys.stderr)
        return 1
    for first, second in pairs:
        one, other = totals[first.lower()] * 1e15, totals[second.lower()] * 1e15
        print(f"{first} {one:.2f} fF, {second} {other:.2f} fF, {mismatch(one, other):.1f}% apart")
    for net in args.nets.split(","):
        if net:
            print(f"{net} {totals[net.lower()] * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
