# Port order of the symbol and the stub

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TIMEOUT = 120


class Checks:
    def __init__(self):
        self.passed = 0
        self.failed = 0

    def result(self, ok, message):
        print(f"views: {'pass' if ok else 'FAIL'} {message}", flush=True)
        if ok:
            self.passed += 1
        else:
            self.failed += 1
        return ok


def subckt_ports(netlist, cell):
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    return None


def stub_ports(text, cell):
    text = re.sub(r"/\*.*?\*/|//[^\n]*", " ", text, flags=re.S)
    header = re.search(rf"\bmodule\s+{cell}\s*\((.*?)\)\s*;", text, re.S)
    if not header:
        return None
    ports = []
    for entry in header.group(1).split(","):
        name = re.search(r"(\w+)\s*$", entry.strip())
        if not name:
            return None
        ports.append(name.group(1))
    return ports


def run(command, **options):
    print("views: running " + " ".join(str(part) for part in command), flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT, **options)
    except FileNotFoundError:
        return None, f"{command[0]} is not on PATH"
    except subprocess.TimeoutExpired:
        return None, f"{command[0]} did not finish in {TIMEOUT} s"
    return result, (result.stdout + result.stderr).strip()


def instance_line(netlist, instance, cell):
    text = re.sub(r"\n\+", " ", netlist.read_text())
    lines = [line.split() for line in text.splitlines()]
    return [words for words in lines if words[:1] == [instance] and words[-1] == cell]


def check_stub(checks, stub, cell, ports):
    if not stub.is_file():
        checks.result(False, f"no stub {stub}")
        return
    found = stub_ports(stub.read_text(), cell)
    if found is None:
        checks.result(False, f"no readable module {cell} header in {stub}")
    else:
        checks.result(found == ports, f"module {cell} in {stub.name} has ports {' '.join(found)}")

    # Read it with both simulators' front ends
    # -t null elaborates without writing an output file.
    for command in (["iverilog", "-g2012", "-t", "null", "-s", cell, str(stub)],
                    ["verilator", "--lint-only", "-Wall", "--top-module", cell, str(stub)]):
        result, output = run(command)
        clean = result is not None and result.returncode == 0 and "warning" not in output.lower()
        checks.result(clean, f"{command[0]} reads {stub.name}" + ("" if clean else f": {output}"))


def check_symbol(checks, schematic, symbols, work, instance, cell, ports):
    if not schematic.is_file():
        checks.result(False, f"no schematic {schematic}")
        return
    if not (symbols / f"{cell}.sym").is_file():
        checks.result(False, f"no symbol {cell}.sym in {symbols}")
        return

    # Give xschem a home, an rc file and a netlist folder of its own
    shutil.rmtree(work, ignore_errors=True)
    (work / "home").mkdir(parents=True)
    rcfile = work / "xschemrc"
    rcfile.write_text("set XSCHEM_LIBRARY_PATH {}\n"
                      "append XSCHEM_LIBRARY_PATH ${XSCHEM_SHAREDIR}/xschem_library/devices\n"
                      f"append XSCHEM_LIBRARY_PATH {{:{symbols.resolve()}}}\n")
    environment = {key: value for key, value in os.environ.items() if key != "DISPLAY"}
    environment["HOME"] = str((work / "home").resolve())

    # Netlist in batch mode, and list the net on each pin of the instance
    # -r keeps stdout open, which xschem closes when its input is not a terminal.
    listing = f'foreach pin [xschem instance_pins {instance}] {{ puts "pin $pin [xschem instance_net {instance} $pin]" }}'
    command = ["xschem", "-r", "-x", "-q", "-n", "-s", "--rcfile", str(rcfile),
               "--netlist_path", str(work / "netlist"), "--command", listing, str(schematic.resolve())]
    result, output = run(command, env=environment, stdin=subprocess.DEVNULL, cwd=work)
    if not checks.result(result is not None and result.returncode == 0, "xschem netlists " + schematic.name
                         + ("" if result is not None and result.returncode == 0 else f": {output}")):
        return

    # Compare the instance line with the subcircuit
    netlist = work / "netlist" / f"{schematic.stem}.spice"
    lines = instance_line(netlist, instance, cell) if netlist.is_file() else []
    if len(lines) != 1:
        checks.result(False, f"{len(lines)} instance lines of {instance} {cell} in {netlist}")
    else:
        checks.result(lines[0][1:-1] == ports, f"netlist line {' '.join(lines[0])}")

    # Check that each pin is on the net of its own name
    pins = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("pin ")]
    names = [pin[0] for pin in pins if pin]
    wrong = [f"{pin[0]} on {pin[1]}" for pin in pins if len(pin) != 2 or pin[0] != pin[1]]
    checks.result(sorted(names) == sorted(ports) and not wrong,
                  f"pins of {instance}: " + (", ".join(wrong) if wrong else " ".join(names) or "none listed"))


def main():
    parser = argparse.ArgumentParser(description="Check the symbol and the stub against the subcircuit")
    parser.add_argument("--netlist", type=pathlib.Path, default=ROOT / "cells" / "cfoa.sp")
    parser.add_argument("--cell", default="cfoa")
    parser.add_argument("--stub", type=pathlib.Path, default=ROOT / "views" / "cfoa.sv")
    parser.add_argument("--symbols", type=pathlib.Path, default=ROOT / "views")
    parser.add_argument("--schematic", type=pathlib.Path, default=ROOT / "tests" / "cases" / "cfoa_views.sch")
    parser.add_argument("--instance", default="x1")
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "views-check")
    args = parser.parse_args()

    checks = Checks()
    ports = subckt_ports(args.netlist, args.cell) if args.netlist.is_file() else None
    if not checks.result(ports is not None, f".subckt {args.cell} in {args.netlist}: {' '.join(ports or ['none'])}"):
        sys.exit(1)
    check_stub(checks, args.stub, args.cell, ports)
    check_symbol(checks, args.schematic, args.symbols, args.work, args.instance, args.cell, ports)

    print(f"views: {checks.passed} passed, {checks.failed} failed")
    sys.exit(1 if checks.failed else 0)


if __name__ == "__main__":
    main()
