#!/usr/bin/env python3
# CFOA long records

import argparse
import math
import pathlib
import re
import subprocess
import sys
import time
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import waveform  # noqa: E402

CONFIG = "benches/records.toml"
LIMITS = ROOT / "signoff" / "cfoa.limits.toml"
RUNS = ROOT / "build" / "signoff"
OUTPUT = ROOT / "doc" / "records.rst"
CORES = 3
SOURCE = "extracted leaves"

BANDWIDTH_GAINS = list(range(2, 27, 2))
NOISE_CORNERS = ["tt", "ss_hot"]
NOISE_POINTS = [1e4, 1e5, 1e6, 1e7, 1e8]
OFFSET_GAINS = [6, 20]
OFFSET_CORNERS = ["tt", "ss_hot"]
SAMPLES = 30

FIGURE = re.compile(r"([A-Za-z_]\w*) =(?: (.*))?")
SIGNOFF_FAILURE = re.compile(r"(?P<message>.*); see (?P<folder>\S+)/run\.log\s*$")


class RecordError(Exception):
    pass


def log(message):
    print(f"records: {message}", flush=True)


class Run:
    def __init__(self, bench, corners, gains=None, samples=None, runs=RUNS):
        self.bench = bench
        self.corners = list(corners)
        self.gains = list(gains) if gains else None
        self.samples = samples
        self.runs = runs
        self.returncode = None
        self.output = []

    def arguments(self):
        arguments = ["signoff", "sim", CONFIG, self.bench, "--corner", ",".join(self.corners)]
        if self.gains:
            arguments += ["--at", "gain_db=" + ",".join(f"{gain:g}" for gain in self.gains)]
        if self.samples:
            arguments += ["--samples", str(self.samples)]
        return arguments + ["-j", str(CORES)]

    def command(self):
        return " ".join(self.arguments())

    def cases(self):
        for corner in self.corners:
            for gain in self.gains or [None]:
                for sample in range(1, self.samples + 1) if self.samples else [None]:
                    yield corner, gain, sample

    def folder(self, corner, gain=None, sample=None):
        return case_folder(self.bench, corner, gain, sample, self.runs)


def case_folder(bench, corner, gain=None, sample=None, runs=RUNS):
    name = corner
    if gain is not None:
        name += f"_gain_db_{float(gain)}"
    if sample is not None:
        name += f"_sample_{sample}"
    return runs / f"{pathlib.Path(CONFIG).stem}.sim.{bench}" / "spec" / bench / name


def where(corner, gain=None, sample=None):
    parts = [corner]
    if gain is not None:
        parts.append(f"{gain:g} dB")
    if sample is not None:
        parts.append(f"sample {sample}")
    return ", ".join(parts)


# Simulation
def simulate(run):
    log(f"running {run.command()}")
    process = subprocess.Popen(run.arguments(), cwd=ROOT, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    for line in process.stdout:
        run.output.append(line.rstrip("\n"))
        print(f"  {line}", end="", flush=True)
    run.returncode = process.wait()
    log(f"{run.bench} finished with exit code {run.returncode}")
    return run


def signoff_failures(lines, root=ROOT):
    """Map each case folder that signoff named as failed to its message."""
    failures = {}
    for line in lines:
        match = SIGNOFF_FAILURE.match(line)
        if match and not line.startswith("row "):
            folder = pathlib.Path(match["folder"])
            failures[(folder if folder.is_absolute() else root / folder).resolve()] = match["message"].strip()
    return failures


# Run logs
def check_log(folder):
    path = folder / "run.log"
    if not folder.is_dir():
        raise RecordError(f"{folder}: no such run folder")
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    for number, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith("Error"):
            raise RecordError(f"{path}:{number}: {line.strip()[:120]}")
    return text


def read_figures(folder, names):
    text = check_log(folder)
    path = folder / "run.log"
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.fullmatch(line.strip())
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise RecordError(f"{path}:{number}: {match[1]} is printed more than once")
        try:
            value = float(match[2] or "")
        except ValueError:
            raise RecordError(f"{path}:{number}: {match[1]} is not a number: '{(match[2] or '').strip()}'")
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: {match[1]} is {match[2].strip()}")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path}: {', '.join(missing)} not printed")
    return found


def collect(run, names):
    """Return the figures of every case of a run and the failed cases with their reasons."""
    named = signoff_failures(run.output)
    figures = {}
    failed = []
    for case in run.cases():
        folder = run.folder(*case)
        try:
            figures[case] = read_figures(folder, names)
        except RecordError as error:
            failed.append((run.bench, where(*case), str(error)))
            continue
        if folder.resolve() in named:
            del figures[case]
            failed.append((run.bench, where(*case), named[folder.resolve()]))
    if run.returncode not in (0, None) and not failed and not any(" missed" in line for line in run.output):
        failed.append((run.bench, "whole run", f"signoff sim exited {run.returncode} and named no failed case"))
    return figures, failed


# Measurements
def sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise RecordError(f"a sigma needs at least two samples, {values.size} given")
    return float(np.std(values, ddof=1))


def worst(values, pick):
    """Return (key, value) of the largest (pick 'max') or smallest (pick 'min') value, skipping None."""
    present = {key: value for key, value in values.items() if value is not None}
    if not present:
        return None, None
    choose = max if pick == "max" else min
    key = choose(present, key=present.get)
    return key, present[key]


def offset_parts(sample, gain_db):
    """Return G vos, R_F ib and the residual of one run, in mV.

    The output offset is G vos - R_F ib, because ib is the current that INM sources into the
    gain network. The residual is what that sum misses.
    """
    g_vos = 10 ** (gain_db / 20) * sample["vos_mv"]
    rf_ib = sample["rf_kohm"] * sample["ib_ua"]
    return g_vos, rf_ib, sample["vout_offset_mv"] - (g_vos - rf_ib)


def split_offset(samples, gain_db):
    parts = np.array([offset_parts(sample, gain_db) for sample in samples]).reshape(-1, 3)
    vout = np.array([sample["vout_offset_mv"] for sample in samples])
    g_vos, rf_ib, residual = parts.T
    if len(samples) < 2:
        raise RecordError(f"a sigma needs at least two samples, {len(samples)} passed")
    return {
        "count": len(samples),
        "mean_vout_mv": float(np.mean(vout)),
        "sigma_vout_mv": sigma(vout),
        "sigma_g_vos_mv": sigma(g_vos),
        "sigma_rf_ib_mv": sigma(rf_ib),
        "correlation": float(np.corrcoef(g_vos, -rf_ib)[0, 1]),
        "residual_mv": float(np.max(np.abs(residual))),
    }


def spectrum_point(frequency, values, at):
    index = int(np.argmin(np.abs(frequency / at - 1)))
    if abs(frequency[index] / at - 1) > 1e-6:
        raise RecordError(f"no point at {at:g} Hz in the spectrum ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return float(values[index])


# Limits
def load_limits(path=LIMITS):
    with open(path, "rb") as stream:
        specification = tomllib.load(stream)
    rows = {row["name"]: row for row in specification["spec"]}
    corners = [corner["name"] for corner in specification["corner"]]
    return rows, corners


def gain_range(row):
    gains = row["at"]["gain_db"]
    gains = gains if isinstance(gains, list) else [gains]
    return min(gains), max(gains)


def judge_bandwidth(table, rows):
    """List the limit misses of a {(corner, gain): figures} table."""
    misses = []
    peaking = rows["peaking"]
    bandwidth = rows["bw"]
    low, high = gain_range(peaking)
    for (corner, gain), figures in sorted(table.items(), key=lambda item: (item[0][1], item[0][0])):
        if low <= gain <= high and figures["peaking_db"] > peaking["max"]:
            misses.append(("peaking", where(corner, gain),
                           f"{figures['peaking_db']:.3g} dB, at most {peaking['max']:g} dB"))
        if gain_range(bandwidth)[0] <= gain <= gain_range(bandwidth)[1] and figures["bw_mhz"] < bandwidth["min"]:
            misses.append(("bw", where(corner, gain),
                           f"{figures['bw_mhz']:.3g} MHz, at least {bandwidth['min']:g} MHz"))
    return misses


# Document
def list_table(title, header, rows, indent="   "):
    lines = [f".. list-table:: {title}", f"{indent}:header-rows: 1", ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(f"{indent}{'* -' if index == 0 else '  -'} {cell}")
    return "\n".join(lines) + "\n"


def number(value, style=".3g"):
    return "failed" if value is None else f"{value:{style}}"


def frequency_label(hertz):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if hertz >= scale:
            return f"{hertz / scale:g} {unit}"
    return f"{hertz:g} Hz"


def command_note(runs):
    commands = "\n".join(f"   {run.command()}" for run in runs)
    return f"The table was made on the {SOURCE} by::\n\n{commands}\n"


def bandwidth_section(closed_loop, unity, table, corners, rows):
    low, high = gain_range(rows["peaking"])
    gains = [0] + closed_loop.gains
    text = ["Bandwidth and peaking", "---------------------", "",
            "The closed loop drives 2 pF from a 1 kOhm source at every gain, with R_G solved from the kit",
            "model as the gain network in the benches does. At 0 dB that length is infinite, so the",
            "unity_loop bench leaves R_G out and R_F alone closes the loop. The worst column takes the lowest",
            "bandwidth and the highest peaking over the corners. The specification bounds the peaking",
            f"from {low:g} to {high:g} dB of gain (at most {rows['peaking']['max']:g} dB) and the bandwidth at "
            f"{gain_range(rows['bw'])[0]:g} dB (at least {rows['bw']['min']:g} MHz).",
            "Note that ``signoff sim`` judges its rows at every gain of the sweep, so it reports misses",
            "at gains outside those ranges. Those are not limits, and only the ranges above are judged",
            "here.", "",
            command_note([closed_loop, unity])]
    for figure, unit, pick, style, title in (("bw_mhz", "MHz", "min", ".1f", "Closed-loop -3 dB bandwidth"),
                                             ("peaking_db", "dB", "max", ".3f", "Closed-loop peaking")):
        body = []
        for gain in gains:
            values = {corner: table.get((corner, gain), {}).get(figure) for corner in corners}
            corner, value = worst(values, pick)
            body.append([f"{gain:g}"] + [number(values[corner], style) for corner in corners]
                        + [f"{number(value, style)} ({corner})" if corner else "failed"])
        text.append(list_table(f"{title} ({unit}), {SOURCE}", ["Gain (dB)"] + corners + ["Worst"], body))
    return "\n".join(text)


def noise_section(run, spectra, rows):
    stretch = rows["noise"]
    body = []
    for at in NOISE_POINTS:
        body.append([frequency_label(at)] + [number(spectra[corner][at], ".1f") if corner in spectra
                                             else "failed" for corner in run.corners])
    at_1mhz = {corner: spectra[corner][1e6] for corner in spectra}
    corner, value = worst(at_1mhz, "max")
    if corner is None:
        verdict = "No corner gave a spectrum."
    else:
        state = "met" if value <= stretch["max"] else "unmet"
        verdict = (f"The stretch goal of {stretch['max']:g} nV/rtHz at 1 MHz is {state},\n"
                   f"with {value:.1f} nV/rtHz at {corner}.")
    text = ["Noise", "-----", "",
            "The output noise of the 14 dB connection is referred to the source ahead of the 1 kOhm",
            "resistor, so that resistor's own 4 nV/rtHz is included. " + verdict, "",
            command_note([run]),
            list_table(f"Input-referred noise (nV/rtHz), 14 dB, {SOURCE}",
                       ["Frequency (Hz)"] + run.corners, body)]
    return "\n".join(text)


def offset_section(run, splits):
    body = []
    for gain in run.gains:
        for corner in run.corners:
            split = splits.get((corner, gain))
            if split is None:
                body.append([f"{gain:g}", corner, f"0 of {run.samples}"] + ["failed"] * 6)
                continue
            body.append([f"{gain:g}", corner, f"{split['count']} of {run.samples}",
                         number(split["mean_vout_mv"], ".1f"), number(split["sigma_vout_mv"], ".1f"),
                         number(split["sigma_g_vos_mv"], ".1f"), number(split["sigma_rf_ib_mv"], ".1f"),
                         number(split["correlation"], ".2f"), number(split["residual_mv"], ".2f")])
    text = ["Output offset", "-------------", "",
            "The output offset is OUT less its ideal value VREF + G (INP - VREF), at a mid-supply input.",
            "It splits into the input offset times the gain and R_F times the bias current of INM, as",
            "G vos - R_F ib, where ib is the current that INM sources into the gain network. G is the",
            "set gain, and R_F is read from a replica of it at each corner. The two parts are correlated,",
            "partly because ib flows through R_S and so enters vos, and their sigmas do not add in",
            "quadrature. The correlation column is that of G vos with -R_F ib, the two terms as they add.",
            "Every sigma is the sample standard deviation over the runs that passed.", "",
            "The residual is the largest amount by which a sample's output offset differs from",
            "G vos - R_F ib. It is V(INM) - VREF times the amount by which the mismatch of R_G and of",
            "the R_F replica moves R_F/R_G away from G - 1, so it is largest at 20 dB, where R_G is short.",
            "",
            command_note([run]),
            list_table(f"Output offset over {run.samples} mismatch samples (mV), {SOURCE}",
                       ["Gain (dB)", "Corner", "Runs", "Mean", "Sigma", "Sigma of G vos", "Sigma of R_F ib",
                        "Correlation", "Residual"], body)]
    return "\n".join(text)


def misses_section(failed, misses):
    text = ["Failed runs and missed limits", "-----------------------------", ""]
    if not failed and not misses:
        text.append("Every run passed, and every figure that the specification bounds is within its limit.")
        return "\n".join(text) + "\n"
    body = [[bench, place, reason] for bench, place, reason in failed]
    body += [[f"limit {row}", place, reason] for row, place, reason in misses]
    text.append("Each failed run and each missed limit has a row below. A failed run stays failed in the"
                " tables above.\n")
    text.append(list_table("Failed runs and missed limits", ["Bench or limit", "Where", "Reason"], body))
    return "\n".join(text)


def write_records(path, sections, minutes):
    text = ["Records", "=======", "",
            "These records hold the long runs of coqfoa that CI does not make: bandwidth and peaking over",
            "the whole gain range at every corner, the noise spectrum, and the output offset of mismatch",
            "runs split into its two causes. Every figure is simulated by ``signoff sim`` on the extracted",
            "leaves, which are the drawn leaves extracted by Magic under the schematic top that holds R_F",
            "and R_S. The runs are defined in ``benches/records.toml``, which CI never reads.", "",
            "You can make them again with ``make records``" + (
                f", which took {minutes:.1f} minutes on three cores." if minutes is not None else "."),
            "The file is written by ``doc/records.py``, so edit the script and not the file.", ""]
    path.write_text("\n".join(text) + "\n" + "\n".join(sections))
    log(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


def main():
    parser = argparse.ArgumentParser(description="Run the long records and write them as reStructuredText")
    parser.add_argument("--reuse", action="store_true",
                        help="read the run folders already under build/signoff without simulating")
    parser.add_argument("--output", type=pathlib.Path, default=OUTPUT, help="document to write")
    args = parser.parse_args()

    rows, corners = load_limits()
    closed_loop = Run("closed_loop", corners, gains=BANDWIDTH_GAINS)
    unity = Run("unity_loop", corners)
    noise = Run("noise_spectrum", NOISE_CORNERS)
    offset = Run("offset_split", OFFSET_CORNERS, gains=OFFSET_GAINS, samples=SAMPLES)
    runs = [closed_loop, unity, noise, offset]
    start = time.monotonic()

    # Simulate
    if not args.reuse:
        for run in runs:
            simulate(run)
    minutes = None if args.reuse else (time.monotonic() - start) / 60
    failed = []

    # Bandwidth and peaking
    log("reading bandwidth and peaking")
    names = ["bw_mhz", "peaking_db"]
    figures, failures = collect(closed_loop, names)
    failed += failures
    table = {(corner, gain): values for (corner, gain, _), values in figures.items()}
    figures, failures = collect(unity, names)
    failed += failures
    table.update({(corner, 0): values for (corner, _, _), values in figures.items()})
    misses = judge_bandwidth(table, rows)

    # Noise spectra
    log("reading noise spectra")
    spectra = {}
    for corner, _, _ in noise.cases():
        folder = noise.folder(corner)
        try:
            check_log(folder)
            frequency, signals = waveform.read(str(folder / "noise.txt"))
            if "en_nv" not in signals:
                raise RecordError(f"{folder / 'noise.txt'}: no en_nv column")
            spectra[corner] = {at: spectrum_point(frequency, signals["en_nv"], at) for at in NOISE_POINTS}
        except (RecordError, waveform.WaveformError) as error:
            failed.append((noise.bench, where(corner), str(error)))
    if noise.returncode not in (0, None) and all(corner in spectra for corner in noise.corners):
        failed.append((noise.bench, "whole run", f"signoff sim exited {noise.returncode}"))

    # Output offset
    log("reading output offset samples")
    figures, failures = collect(offset, ["vout_offset_mv", "vos_mv", "ib_ua", "rf_kohm"])
    failed += failures
    splits = {}
    for gain in offset.gains:
        for corner in offset.corners:
            samples = [values for (case_corner, case_gain, _), values in figures.items()
                       if (case_corner, case_gain) == (corner, gain)]
            try:
                splits[(corner, gain)] = split_offset(samples, gain)
            except RecordError as error:
                failed.append((offset.bench, where(corner, gain), str(error)))

    # Write the document
    sections = [bandwidth_section(closed_loop, unity, table, corners, rows),
                noise_section(noise, spectra, rows),
                offset_section(offset, splits),
                misses_section(failed, misses)]
    write_records(args.output, sections, minutes)
    for bench, place, reason in failed:
        log(f"failed run: {bench} at {place}: {reason}")
    for row, place, reason in misses:
        log(f"missed limit: {row} at {place}: {reason}")
    if failed or misses:
        sys.exit(f"records: {len(failed)} failed runs and {len(misses)} missed limits, listed in the records")
    log("every run passed and every limit was met")


if __name__ == "__main__":
    main()
