#!/usr/bin/env python3
# CFOA integration figures

import argparse
import math
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))
import records  # noqa: E402
import waveform  # noqa: E402
from records import RecordError, list_table, number  # noqa: E402

CORE_CONFIG = "benches/characterisation.toml"
LEAF_CONFIG = "benches/margins.toml"
RUNS = ROOT / "build" / "characterise"
OUTPUT = ROOT / "doc" / "characterisation.rst"
PLOTS = ROOT / "doc"
CORES = 5

CORE_BENCHES = ["supply", "zout", "swing", "clip", "power", "power_on"]
HOT_SUPPLY = {"temp": "70"}
MARGIN_GAINS = [6, 10, 14, 20]
MARGIN_IBIAS_UA = [9.25, 12]
MARGIN_CLOAD_PF = [2.5]
PEAKING_LIMIT_DB = 1.0

FIGURES = {
    "supply": ["supply_100k_db", "supply_1meg_db"],
    "zout": ["zout_10k_ohm", "zout_1meg_ohm", "zout_10meg_ohm", "zout_30meg_ohm"],
    "swing": ["gain_mid", "out_low_v", "out_high_v", "sweep_ends"],
    "clip": ["out_high_ns", "out_low_ns", "gp_high_us", "gpo_high_us", "gp_low_us", "gpo_low_us",
             "gate_end_mv"],
    "power": ["idd_ua", "power_mw"],
    "power_on": ["power_on_us", "power_on_fine_us"],
    "margin_loop": ["worst_peaking_db", "bw_mhz"],
}
POST_FIGURES = {"power_on": ["tau_xdut_gp_us", "tau_xdut_xofol_gpo_us"]}


def log(message):
    print(f"characterise: {message}", flush=True)


class Run:
    def __init__(self, name, config, benches, corners, at=None, source="extracted core"):
        self.name = name
        self.config = config
        self.benches = list(benches)
        self.corners = list(corners)
        self.at = dict(at or {})
        self.source = source
        self.out = RUNS / name
        self.returncode = None
        self.output = []

    def arguments(self):
        arguments = ["signoff", "sim", self.config, *self.benches, "--corner", ",".join(self.corners)]
        for name, values in self.at.items():
            arguments += ["--at", f"{name}={values}"]
        out = self.out.relative_to(ROOT) if self.out.is_relative_to(ROOT) else self.out
        return arguments + ["--out", str(out), "-j", str(CORES)]

    def command(self):
        return " ".join(self.arguments())

    def settings(self):
        """Every combination of the swept values, as a list of {name: value} dicts."""
        combinations = [{}]
        for name, values in sorted(self.at.items()):
            combinations = [dict(done, **{name: float(value)}) for done in combinations
                            for value in str(values).split(",")]
        return combinations

    def folder(self, bench, corner, setting):
        name = corner + "".join(f"_{key}_{float(value)}" for key, value in sorted(setting.items()))
        return self.out / "spec" / bench / name


def simulate(run):
    log(f"running {run.command()}")
    process = records.subprocess.Popen(run.arguments(), cwd=ROOT, stdout=records.subprocess.PIPE,
                                       stderr=records.subprocess.STDOUT, text=True)
    for line in process.stdout:
        run.output.append(line.rstrip("\n"))
        print(f"  {line}", end="", flush=True)
    run.returncode = process.wait()
    log(f"{run.name} finished with exit code {run.returncode}")


def collect(run):
    """Return {(bench, corner, setting): figures} and the failed cases with their reasons."""
    named = records.signoff_failures(run.output, ROOT)
    figures = {}
    failed = []
    for bench in run.benches:
        for corner in run.corners:
            for setting in run.settings():
                folder = run.folder(bench, corner, setting)
                place = ", ".join([corner] + [f"{key} {value:g}" for key, value in sorted(setting.items())])
                try:
                    values = records.read_figures(folder, FIGURES[bench])
                    if bench in POST_FIGURES:
                        values.update(read_post(folder, POST_FIGURES[bench]))
                except RecordError as error:
                    failed.append((bench, place, str(error)))
                    continue
                if folder.resolve() in named:
                    failed.append((bench, place, named[folder.resolve()]))
                    continue
                figures[(bench, corner, tuple(sorted(setting.items())))] = values
    return figures, failed


def read_post(folder, names):
    """Figures that a bench's post script printed into post.log."""
    path = folder / "post.log"
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = records.FIGURE.fullmatch(line.strip())
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2] or "")
        except ValueError:
            raise RecordError(f"{path}:{number}: {match[1]} is not a number: '{(match[2] or '').strip()}'")
        if match[1] in found or not math.isfinite(value):
            raise RecordError(f"{path}:{number}: {match[1]} is printed twice or is not finite")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path}: {', '.join(missing)} not printed")
    return found


# Measurements
def corner_frequency_khz(tau_us):
    """Corner frequency of a QFG gate from its settling time constant."""
    if tau_us is None or not tau_us > 0:
        raise RecordError(f"no corner frequency from a time constant of {tau_us} us")
    return 1e3 / (2 * math.pi * tau_us)


def worst(values, pick):
    corner, value = records.worst(values, pick)
    return f"{number(value, '.3g')} ({corner})" if corner else "failed"


def holds(peaking, limit=PEAKING_LIMIT_DB):
    """True if every case of a setting holds the peaking limit, None if a case failed."""
    if any(value is None for value in peaking):
        return None
    return max(peaking) <= limit


def read_curve(path, column):
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    try:
        axis, signals = waveform.read(str(path))
    except waveform.WaveformError as error:
        raise RecordError(str(error))
    if column not in signals:
        raise RecordError(f"{path}: no column {column}")
    return axis, signals[column]


# Document
def command_note(runs):
    commands = "\n".join(f"   {run.command()}" for run in runs)
    return f"The figures come from::\n\n{commands}\n"


def corner_rows(figures, bench, corners, rows):
    """Rows of label, typical, each corner and the worst, for (label, name, pick, style) entries."""
    body = []
    for label, name, pick, style in rows:
        values = {corner: figures.get((bench, corner, ()), {}).get(name) for corner in corners}
        worst_corner, worst_value = records.worst(values, pick)
        body.append([label] + [number(values[corner], style) for corner in corners]
                    + [f"{number(worst_value, style)} ({worst_corner})" if worst_corner else "failed"])
    return body


def section(title, prose, caption, header, body):
    """Lines of one titled section: its prose, then its table."""
    return [title, "-" * len(title), "", *prose, "", list_table(caption, header, body)]


def core_section(run, hot, figures):
    corners = run.corners
    header = ["Figure"] + corners + ["Worst"]
    sections = []

    # Supply rejection
    body = corner_rows(figures, "supply", corners, [
        ("VDD to OUT at 100 kHz (dB)", "supply_100k_db", "max", ".1f"),
        ("VDD to OUT at 1 MHz (dB)", "supply_1meg_db", "max", ".1f")])
    sections += section("Supply rejection", [
        "The gain from a ripple on VDD to OUT is read with the 14 dB connection, INP driven",
        "through 1 kOhm from a quiet mid-supply source and R_G returned to a quiet VREF.",
        "``plot_supply.png`` draws it from 10 kHz to 100 MHz."],
        "Supply to OUT, 14 dB, extracted core", header, body)

    # Output impedance
    body = corner_rows(figures, "zout", corners, [
        ("10 kHz (Ohm)", "zout_10k_ohm", "max", ".3g"),
        ("1 MHz (Ohm)", "zout_1meg_ohm", "max", ".3g"),
        ("10 MHz (Ohm)", "zout_10meg_ohm", "max", ".3g"),
        ("30 MHz (Ohm)", "zout_30meg_ohm", "max", ".3g")])
    sections += section("Output impedance", [
        "A test current is driven into OUT of the 14 dB connection with INP held at mid-supply.",
        "``plot_zout.png`` draws the magnitude from 1 kHz to 100 MHz."],
        "Closed-loop output impedance, 14 dB, extracted core", header, body)

    # Output swing
    body = corner_rows(figures, "swing", corners, [
        ("Lowest OUT (V)", "out_low_v", "max", ".3f"),
        ("Highest OUT (V)", "out_high_v", "min", ".3f"),
        ("Mid-range gain (V/V)", "gain_mid", "min", ".4f")])
    ends = [corner for corner in corners if figures.get(("swing", corner, ()), {}).get("sweep_ends")]
    note = ("The band reached an end of the sweep at " + ", ".join(ends) + ", so the range there is wider"
            " than the table gives." if ends else "The band ended inside the sweep at every corner.")
    sections += section("Output swing", [
        "INP is swept by 0.1 V either side of mid-supply in 2 mV steps with the 14 dB connection",
        "and 2 pF. The slope of OUT against INP is taken as the gain, and the range is the band of",
        "OUT around mid-supply over which that slope stays within 1% of its value at mid-supply.",
        note],
        "Output range with the gain within 1%, 14 dB, extracted core", header, body)

    # Supply current
    body = corner_rows(figures, "power", corners, [
        ("Supply current (uA)", "idd_ua", "max", ".1f"),
        ("Power (mW)", "power_mw", "max", ".3f")])
    hot_values = hot[1].get(("power", hot[0].corners[0], tuple(sorted(
        (key, float(value)) for key, value in hot[0].at.items()))), {})
    sections += section("Supply current", [
        "The supply current is averaged from 6 us to 10 us at a mid-supply input, with the 14 dB",
        "network. It includes the 10 uA bias current, whose source is fed from VDD. At ff, 1.26 V and",
        f"70 C, which no locked corner holds, it is {number(hot_values.get('idd_ua'), '.1f')} uA",
        f"({number(hot_values.get('power_mw'), '.3f')} mW)."],
        "Supply current, extracted core", header, body)

    # Power-on and the QFG corner
    taus = {}
    for corner in corners:
        values = figures.get(("power_on", corner, ()), {})
        taus[corner] = [values.get("tau_xdut_gp_us"), values.get("tau_xdut_xofol_gpo_us")]
    frequency = {}
    for corner, pair in taus.items():
        try:
            frequency[corner] = [corner_frequency_khz(tau) for tau in pair]
        except RecordError:
            frequency[corner] = [None, None]
    body = corner_rows(figures, "power_on", corners, [
        ("OUT within 10 mV (us)", "power_on_us", "max", ".2f"),
        ("OUT within 1 mV (us)", "power_on_fine_us", "max", ".2f"),
        ("tau of GP (us)", "tau_xdut_gp_us", "max", ".2f"),
        ("tau of GPO (us)", "tau_xdut_xofol_gpo_us", "max", ".2f")])
    for index, label in enumerate(["QFG corner of GP (kHz)", "QFG corner of GPO (kHz)"]):
        values = {corner: frequency[corner][index] for corner in corners}
        worst_corner, worst_value = records.worst(values, "min")
        body.append([label] + [number(values[corner], ".0f") for corner in corners]
                    + [f"{number(worst_value, '.0f')} ({worst_corner})" if worst_corner else "failed"])
    sections += section("Power-on and the QFG corner", [
        "The supply, the bias current, VREF and INP ramp together from zero in 1 us. The power-on",
        "time runs from the start of that ramp to the last time OUT leaves a band around its",
        "value at 22 us. Each QFG gate's time constant is fitted to the log of its distance from",
        "VQP between 0.2 mV and 100 mV, from 1.5 us on, and its corner frequency is 1/(2 pi tau)."],
        "Power-on time and QFG time constants, 14 dB, extracted core", header, body)

    # Recovery after clipping
    body = corner_rows(figures, "clip", corners, [
        ("OUT within 10 mV, from the high rail (ns)", "out_high_ns", "max", ".0f"),
        ("OUT within 10 mV, from the low rail (ns)", "out_low_ns", "max", ".0f"),
        ("GP within 1 mV, from the high rail (us)", "gp_high_us", "max", ".2f"),
        ("GPO within 1 mV, from the high rail (us)", "gpo_high_us", "max", ".2f"),
        ("GP within 1 mV, from the low rail (us)", "gp_low_us", "max", ".2f"),
        ("GPO within 1 mV, from the low rail (us)", "gpo_low_us", "max", ".2f"),
        ("Largest gate error at the end of a window (mV)", "gate_end_mv", "max", ".3f")])
    sections += section("Recovery after clipping", [
        "INP steps by 0.25 V above mid-supply for 2 us, which drives OUT into the high rail with",
        "the 14 dB connection, and returns to mid-supply with a 10 ns edge. After 12 us it does the",
        "same below mid-supply. Each time runs from the middle of the returning edge to the last",
        "time the signal leaves its band. OUT is compared with its value at the end of the 12 us",
        "window and each QFG gate with VQP."],
        "Recovery after clipping, 14 dB, extracted core", header, body)

    return "\n".join(sections + [command_note([run, hot[0]])])


def margin_section(runs, figures):
    corners = runs[0].corners
    body = []
    verdicts = {}
    for run in runs:
        for setting in run.settings():
            swept = {key: value for key, value in setting.items() if key != "gain_db"}
            label = ", ".join(f"{key} {value:g}" for key, value in sorted(swept.items()))
            verdicts.setdefault(label, [])
            key = tuple(sorted(setting.items()))
            values = {corner: figures.get(("margin_loop", corner, key), {}).get("worst_peaking_db")
                      for corner in corners}
            verdicts[label] += list(values.values())
            worst_corner, worst_value = records.worst(values, "max")
            body.append([label, f"{setting['gain_db']:g}"] + [number(values[corner], ".2f") for corner in corners]
                        + [f"{number(worst_value, '.2f')} ({worst_corner})" if worst_corner else "failed"])
    summary = []
    for label, peaking in verdicts.items():
        state = holds(peaking)
        summary.append(f"- {label}: " + {True: "every case holds 1 dB.", False: "a case exceeds 1 dB.",
                                         None: "a case failed to run."}[state])
    text = ["Bias current and load", "---------------------", "",
            "The peaking rows hold the largest of the closed-loop, V(INM)/V(INP) and V(OUT)/V(Z) peaking",
            "to 1 dB. These runs repeat the row bench at the settings below on the extracted leaves,",
            "at every corner and at 6, 10, 14 and 20 dB. The load is 2 pF unless the setting names",
            "another, and the bias current is 10 uA unless it names another.", ""] + summary + ["",
            command_note(runs),
            list_table("Largest peaking (dB), extracted leaves", ["Setting", "Gain (dB)"] + corners + ["Worst"],
                       body)]
    return "\n".join(text)


def misses_section(failed):
    text = ["Failed runs", "-----------", ""]
    if not failed:
        text.append("Every run passed and printed every figure that these tables read.")
        return "\n".join(text) + "\n"
    text.append("Each failed run has a row below and reads as failed in the tables above.\n")
    text.append(list_table("Failed runs", ["Bench", "Where", "Reason"], [list(item) for item in failed]))
    return "\n".join(text)


def plot_curves(run, plots):
    try:
        import matplotlib
    except ImportError:
        raise RecordError("the plots need matplotlib (python3 -m pip install matplotlib)")
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    written = []
    for bench, column, label, name, logarithmic in (
            ("supply", "supply_db", "VDD to OUT (dB)", "plot_supply.png", False),
            ("zout", "zout", "|Z_OUT| (Ohm)", "plot_zout.png", True)):
        figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
        for corner in run.corners:
            axis, values = read_curve(run.folder(bench, corner, {}) / f"{bench}.txt", column)
            axes.plot(axis, values, label=corner)
        axes.set_xscale("log")
        if logarithmic:
            axes.set_yscale("log")
        axes.set_xlabel("Frequency (Hz)")
        axes.set_ylabel(label)
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(plots / name)
        pyplot.close(figure)
        written.append(plots / name)
        log(f"wrote {name}")
    return written


def write_document(path, sections, minutes):
    text = ["Characterisation", "================", "",
            "These tables hold the figures of coqfoa that an integrator needs beyond the rows of the",
            "specification: supply rejection and output impedance against frequency, output swing,",
            "supply current, power-on time, recovery after clipping, and the bias current and load",
            "over which the peaking rows hold. The core figures are simulated by ``signoff sim`` on the",
            "extracted netlist of the whole drawn core, with wire resistance. The bias and load",
            "figures are simulated on the extracted leaves under the schematic top, like the peaking",
            "rows themselves. The benches are listed in ``benches/characterisation.toml`` and",
            "``benches/margins.toml``, which CI never reads.", "",
            "You can make them again with ``make characterise``" + (
                f", which took {minutes:.1f} minutes on {CORES} cores." if minutes is not None else "."),
            "The file is written by ``doc/characterise.py``, so edit the script and not the file.", ""]
    path.write_text("\n".join(text) + "\n" + "\n".join(sections))
    log(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


def main():
    parser = argparse.ArgumentParser(description="Run the integration benches and write their tables")
    parser.add_argument("--reuse", action="store_true", help="read the run folders of build/characterise")
    parser.add_argument("--output", type=pathlib.Path, default=OUTPUT, help="document to write")
    parser.add_argument("--plots", type=pathlib.Path, default=PLOTS, help="folder of the curves")
    args = parser.parse_args()

    _, corners = records.load_limits()
    core = Run("core", CORE_CONFIG, CORE_BENCHES, corners)
    hot = Run("ff_hot", CORE_CONFIG, ["power"], ["ff_cold_highrc"], at=HOT_SUPPLY)
    bias = Run("bias", LEAF_CONFIG, ["margin_loop"], corners, source="extracted leaves",
               at={"gain_db": ",".join(f"{gain:g}" for gain in MARGIN_GAINS),
                   "ibias_ua": ",".join(f"{value:g}" for value in MARGIN_IBIAS_UA)})
    load = Run("load", LEAF_CONFIG, ["margin_loop"], corners, source="extracted leaves",
               at={"gain_db": ",".join(f"{gain:g}" for gain in MARGIN_GAINS),
                   "cload_pf": ",".join(f"{value:g}" for value in MARGIN_CLOAD_PF)})
    runs = [core, hot, bias, load]
    start = time.monotonic()

    # Simulate
    if not args.reuse:
        for run in runs:
            simulate(run)
    minutes = None if args.reuse else (time.monotonic() - start) / 60

    # Read every run
    figures = {}
    failed = []
    for run in runs:
        log(f"reading {run.name}")
        found, failures = collect(run)
        figures.setdefault(run.name, {}).update(found)
        failed += failures
        if run.returncode not in (0, None) and not failures:
            failed.append((run.name, "whole run", f"signoff sim exited {run.returncode} and named no failed case"))

    sections = [core_section(core, (hot, figures["ff_hot"]), figures["core"]),
                margin_section([bias, load], {**figures["bias"], **figures["load"]})]
    try:
        plot_curves(core, args.plots)
    except RecordError as error:
        failed.append(("plots", "supply and zout curves", str(error)))
    sections.append(misses_section(failed))
    write_document(args.output, sections, minutes)
    if failed:
        sys.exit(f"characterise: {len(failed)} runs or plots failed, see {args.output.name}")


if __name__ == "__main__":
    main()
