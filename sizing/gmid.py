#!/usr/bin/env python3
# gm/ID sizing tables

import argparse
import math
import os
import re
import shutil
import string
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "sizing" / "gmid.sp"
TABLES = ROOT / "sizing" / "tables"
BUILD = ROOT / "build" / "sizing"
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

# Sweep conditions, lengths in um and voltages in V
# Rows below FLOOR (uA/um) are dropped, being far below any bias in the design.
WIDTH = 10.0
DIFFUSION = 0.29
VDS = (0.3, 0.15)
SWEEP = (-0.4, 1.2, 0.005)
FLOOR = 1e-5
MARKS = (10, 15, 20)
MAX_JOBS = 4
RUN_TIMEOUT = 600

# Devices and corners
DEVICES = (
    ("nfet_03v3_nvt", "n", (0.6,)),
    ("nfet_01v8_lvt", "n", (0.25, 0.5, 1.0)),
    ("pfet_01v8_lvt", "p", (0.35, 0.5, 1.0)),
    ("nfet_01v8", "n", (0.5,)),
    ("pfet_01v8", "p", (0.5,)),
)
CORNERS = {"tt": 27, "ss": 0, "ff": 70}

QUANTITIES = ("id", "gm", "gds", "cgg", "vdsat")
COLUMNS = ("vgs", "id_per_w", "gm_id", "ft", "gds_id", "vdsat")
FORMATS = ("%.4f", "%.6e", "%.6g", "%.6e", "%.6e", "%.5f")
UNITS = "vgs V, id_per_w uA/um, gm_id 1/V, ft Hz, gds_id 1/V, vdsat V"
FAILURE = re.compile(r"error|abort|fatal|no such vector|can't find|could not find", re.IGNORECASE)


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Probe:
    index: int
    device: str
    polarity: str
    length: float
    vds: float

    @property
    def instance(self):
        return f"x{self.index}"

    @property
    def drain(self):
        return f"drain_{self.polarity}_{round(self.vds * 1000)}"

    @property
    def vectors(self):
        inner = f"m.{self.instance}.msky130_fd_pr__{self.device}"
        return [f"@{inner}[{quantity}]" for quantity in QUANTITIES]

    @property
    def output(self):
        return f"probe{self.index:02d}.txt"

    def stem(self, corner, temp):
        name = f"{self.device}_L{self.length:g}_{corner}_{temp:g}C"
        if self.vds != VDS[0]:
            name += f"_vds{self.vds:g}"
        return name


def make_probes():
    probes = []
    for device, polarity, lengths in DEVICES:
        for length in lengths:
            for vds in VDS:
                probes.append(Probe(len(probes) + 1, device, polarity, length, vds))
    return probes


def sweep_points(start, stop, step):
    return int(round((stop - start) / step)) + 1


def render_deck(template, corner, temp, probes, library, sweep=SWEEP):
    area = WIDTH * DIFFUSION
    perimeter = 2 * (WIDTH + DIFFUSION)

    drains = []
    for polarity, sign in (("n", 1), ("p", -1)):
        for vds in VDS:
            node = f"drain_{polarity}_{round(vds * 1000)}"
            drains.append(f"v{node} {node} 0 {sign * vds:g}")

    devices = []
    for probe in probes:
        gate = "gate" if probe.polarity == "n" else "gate_p"
        devices.append(
            f"{probe.instance} {probe.drain} {gate} 0 0 sky130_fd_pr__{probe.device}"
            f" l={probe.length:g} w={WIDTH:g}"
            f" ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
        )

    saves = ["save " + " ".join(probe.vectors) for probe in probes]
    writes = [f"wrdata {probe.output} " + " ".join(probe.vectors) for probe in probes]

    start, stop, step = sweep
    return string.Template(template).substitute(
        lib=library,
        corner=corner,
        temp=f"{temp:g}",
        drains="\n".join(drains),
        devices="\n".join(devices),
        start=f"{start:g}",
        stop=f"{stop:g}",
        step=f"{step:g}",
        saves="\n".join(saves),
        writes="\n".join(writes),
    )


def read_wrdata(path, names, points):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no sweep output at {path}")

    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SweepError(f"{path} is empty")

    # Check the header
    header = lines[0].split()
    expected = [name.lower() for name in names]
    if [name.lower() for name in header[1:]] != expected:
        raise SweepError(f"{path}: header {header} does not match the saved vectors")

    # Read the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names) + 1:
            raise SweepError(f"{path}:{number}: {len(fields)} fields, expected {len(names) + 1}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SweepError(f"{path}:{number}: not a number in {line.strip()!r}") from None

    if len(rows) != points:
        raise SweepError(f"{path}: {len(rows)} rows, expected {points}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path}: values that are not finite")
    return data


def gm_id_numeric(vgs, current):
    return np.gradient(np.log(np.abs(current)), vgs, edge_order=2)


def derive(vgs, current, gm, gds, cgg, vdsat, width):
    current = np.abs(current)

    # Take gm/ID from the slope of the terminal current. The model gm leaves
    # out the diffusion resistance, so it reads a few percent high in strong
    # inversion. ft stays on the model gm because it pairs with the model Cgg.
    return {
        "vgs": np.asarray(vgs, dtype=float),
        "id_per_w": current / width * 1e6,
        "gm_id": gm_id_numeric(vgs, current),
        "ft": gm / (2 * math.pi * cgg),
        "gds_id": gds / current,
        "vdsat": np.abs(vdsat),
        "gm_model_id": gm / current,
    }


def trim(table, floor=FLOOR):
    low = np.nonzero(table["id_per_w"] < floor)[0]
    start = low[-1] + 1 if low.size else 0
    return {name: values[start:] for name, values in table.items()}


def check_table(table, label, minimum_rows=20):
    rows = len(table["vgs"])
    if rows < minimum_rows:
        raise SweepError(f"{label}: only {rows} rows above {FLOOR:g} uA/um")
    if not np.all(np.diff(table["id_per_w"]) > 0):
        raise SweepError(f"{label}: drain current does not rise with VGS")
    for name in ("gm_id", "ft", "gds_id"):
        if not np.all(table[name] > 0):
            raise SweepError(f"{label}: {name} is not positive everywhere")

    # Compare the model gm with the slope of the drain current
    error = np.abs(table["gm_model_id"] / table["gm_id"] - 1)
    if not (np.median(error) <= 0.02 and np.max(error) <= 0.1):
        raise SweepError(
            f"{label}: model gm differs from dI/dVGS (median {np.median(error):.1%}, worst {np.max(error):.1%})"
        )


def at_gm_id(table, target):
    gm_id = table["gm_id"]
    above = np.nonzero(gm_id >= target)[0]
    if not above.size or above[-1] == len(gm_id) - 1:
        return None

    # Take the crossing on the strong-inversion side of the gm/ID peak
    low = above[-1]
    high = low + 1
    fraction = (gm_id[low] - target) / (gm_id[low] - gm_id[high])
    vgs = table["vgs"][low] + fraction * (table["vgs"][high] - table["vgs"][low])
    density = math.exp(
        math.log(table["id_per_w"][low])
        + fraction * (math.log(table["id_per_w"][high]) - math.log(table["id_per_w"][low]))
    )
    return vgs, density


def write_table(path, table, conditions):
    path = Path(path)
    data = np.column_stack([table[name] for name in COLUMNS])
    header = [
        "# Generated by sizing/gmid.py from ngspice sweeps. Do not edit by hand, run the script again.",
        f"# {conditions}",
        f"# Units: {UNITS}",
        ",".join(COLUMNS),
    ]
    body = [",".join(format % value for format, value in zip(FORMATS, row)) for row in data]
    temporary = path.with_suffix(".tmp")
    temporary.write_text("\n".join(header + body) + "\n")
    os.replace(temporary, path)


def find_ngspice(name):
    found = shutil.which(name)
    if found is None:
        raise SweepError(f"ngspice not found (looked for {name!r} on PATH)")
    return found


def run_corner(ngspice, corner, temp, probes, library, template):
    folder = BUILD / f"{corner}_{temp:g}C"
    folder.mkdir(parents=True, exist_ok=True)

    # Clear old outputs so a failed run cannot leave them to be read
    for old in folder.glob("probe*.txt"):
        old.unlink()

    # ngspice reads .spiceinit from its working folder. The kit needs the
    # HSPICE compatibility mode set there, before the deck is parsed.
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    deck = folder / "gmid.sp"
    deck.write_text(render_deck(template, corner, temp, probes, library))

    print(f"  {corner} {temp:g} C: running {len(probes)} devices in {folder.relative_to(ROOT)}", flush=True)
    started = time.monotonic()
    log = folder / "ngspice.log"
    try:
        result = subprocess.run(
            [ngspice, "-b", deck.name],
            cwd=folder,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            timeout=RUN_TIMEOUT,
        )
    except subprocess.TimeoutExpired:
        raise SweepError(f"{corner}: ngspice ran longer than {RUN_TIMEOUT} s") from None
    log.write_text(result.stdout)

    # Check the run
    if result.returncode != 0:
        raise SweepError(f"{corner}: ngspice exited with {result.returncode}, see {log}")
    failures = [line.strip() for line in result.stdout.splitlines() if FAILURE.search(line)]
    if failures:
        raise SweepError(f"{corner}: ngspice reported '{failures[0]}', see {log}")

    # Read and derive every table
    points = sweep_points(*SWEEP)
    tables = {}
    for probe in probes:
        data = read_wrdata(folder / probe.output, probe.vectors, points)
        table = trim(derive(data[:, 0], *data[:, 1:].T, width=WIDTH))
        label = probe.stem(corner, temp)
        check_table(table, label)
        tables[label] = (probe, table)

    print(f"  {corner} {temp:g} C: done in {time.monotonic() - started:.1f} s", flush=True)
    return tables


def conditions(probe, corner, temp):
    text = (
        f"sky130_fd_pr__{probe.device}, W = {WIDTH:g} um, L = {probe.length:g} um, "
        f"corner {corner} at {temp:g} C, |VDS| = {probe.vds:g} V, body at source. "
        f"Rows below {FLOOR:g} uA/um are left out."
    )
    if probe.polarity == "p":
        text += " Values are magnitudes (VSG, |ID|)."
    return text


def quick_look(tables):
    print(f"\nQuick look, VGS (V) and id_per_w (uA/um) at gm/ID = {', '.join(str(mark) for mark in MARKS)}")
    print(f"  {'table':38s}" + "".join(f"{'gm/ID ' + str(mark):>19s}" for mark in MARKS))
    for label, (_, table) in tables.items():
        cells = []
        for mark in MARKS:
            point = at_gm_id(table, mark)
            if point is not None:
                cells.append(f"{point[0]:9.3f} {point[1]:9.3g}")
            elif table["gm_id"][-1] >= mark:
                cells.append(f"{'above ' + format(SWEEP[1], 'g') + ' V':>19s}")
            else:
                cells.append(f"{'not reached':>19s}")
        print(f"  {label:38s}" + "".join(cells), flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build gm/ID sizing tables from ngspice sweeps.")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="run only this corner (repeatable)")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice processes at once (at most {MAX_JOBS})")
    parser.add_argument("--ngspice", default=os.environ.get("NGSPICE", "ngspice"))
    args = parser.parse_args(argv)

    try:
        # Find the tools and models
        ngspice = find_ngspice(args.ngspice)
        pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
        library = pdk_root / LIBRARY
        if not library.is_file():
            raise SweepError(f"model library not found at {library} (check PDK_ROOT)")
        template = TEMPLATE.read_text()

        # Run the corners
        corners = list(dict.fromkeys(args.corner or CORNERS))
        probes = make_probes()
        jobs = max(1, min(args.jobs, MAX_JOBS, len(corners)))
        print(f"gmid: {len(probes)} sweeps at {len(corners)} corners, {jobs} ngspice processes at once", flush=True)
        started = time.monotonic()
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = [
                pool.submit(run_corner, ngspice, corner, CORNERS[corner], probes, library, template)
                for corner in corners
            ]
            results = [future.result() for future in futures]

        # Write the tables only once every run has passed
        TABLES.mkdir(parents=True, exist_ok=True)
        tables = {}
        for corner, result in zip(corners, results):
            for label, (probe, table) in result.items():
                write_table(TABLES / f"{label}.csv", table, conditions(probe, corner, CORNERS[corner]))
                tables[label] = (probe, table)
        print(f"gmid: wrote {len(tables)} tables to {TABLES.relative_to(ROOT)} in {time.monotonic() - started:.1f} s")

        quick_look(tables)
    except SweepError as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
