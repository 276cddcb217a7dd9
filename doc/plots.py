#!/usr/bin/env python3
# CFOA typical curves

import argparse
import pathlib
import sys

import records
import waveform

try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    import matplotlib.ticker as ticker
except ImportError:
    sys.exit("plots: error: matplotlib is missing (python3 -m pip install matplotlib)")

DOC = records.ROOT / "doc"
WIDTH_IN = 6
HEIGHT_IN = 4
DPI = 100

RESPONSE = records.Run("response", ["tt"], gains=[6, 10, 14, 20])
ZINM = records.Run("zinm", ["tt", "ss_hot_lowrc"])
STEP = records.Run("step", ["tt"], gains=[14])
NOISE = records.Run("noise_spectrum", ["tt", "ss_hot"])


class PlotError(Exception):
    pass


def log(message):
    print(f"plots: {message}", flush=True)


def load(run, name, columns, corner, gain=None):
    folder = run.folder(corner, gain)
    try:
        records.check_log(folder)
        scale, signals = waveform.read(str(folder / name))
    except (records.RecordError, waveform.WaveformError) as error:
        raise PlotError(f"{error} (make plots runs the benches)")
    missing = [column for column in columns if column not in signals]
    if missing:
        raise PlotError(f"{folder / name}: no column {', '.join(missing)}, only {', '.join(signals)}")
    if len(scale) < 10:
        raise PlotError(f"{folder / name}: {len(scale)} points, too few for a curve")
    log(f"read {len(scale)} points from {folder.relative_to(records.ROOT)}/{name}")
    return scale, signals


def figure(title):
    plot, axes = pyplot.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    return plot, axes


def finish(plot, run, name):
    plot.text(0.01, 0.01, f"{records.SOURCE}, {run.command()}", fontsize=6, color="0.3")
    plot.tight_layout(rect=(0, 0.03, 1, 1))
    path = DOC / name
    plot.savefig(path, dpi=DPI)
    pyplot.close(plot)
    size = path.stat().st_size
    log(f"wrote doc/{name} ({size // 1024} kB)")
    if size > 100 * 1024:
        raise PlotError(f"{path}: {size // 1024} kB, more than 100 kB")


def plot_response():
    plot, axes = figure("Closed-loop magnitude, 2 pF load, tt")
    for gain in RESPONSE.gains:
        frequency, signals = load(RESPONSE, "response.txt", ["magnitude_db"], "tt", gain)
        axes.semilogx(frequency, signals["magnitude_db"], label=f"{gain} dB", linewidth=1)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|V(OUT)/V(INP)| (dB)")
    axes.set_ylim(-10, 25)
    axes.legend(fontsize=8, loc="lower left")
    finish(plot, RESPONSE, "plot_response.png")


def plot_zinm():
    plot, resistance_axes = figure("Z_X through R_S, driven at INM")
    inductance_axes = resistance_axes.twinx()
    for corner, style in zip(ZINM.corners, ["-", "--"]):
        frequency, signals = load(ZINM, "zinm.txt", ["zinm_r_ohm", "zinm_l_uh"], corner)
        resistance_axes.semilogx(frequency, signals["zinm_r_ohm"], style, color="tab:blue", linewidth=1,
                                 label=f"Re(Z), {corner}")
        inductance_axes.semilogx(frequency, signals["zinm_l_uh"], style, color="tab:red", linewidth=1,
                                 label=f"L, {corner}")
    resistance_axes.set_xlabel("Frequency (Hz)")
    resistance_axes.set_ylabel("Re(Z_INM) (Ohm)", color="tab:blue")
    inductance_axes.set_ylabel("L = Im(Z_INM)/(2 pi f) (uH)", color="tab:red")
    lines = resistance_axes.get_lines() + inductance_axes.get_lines()
    resistance_axes.legend(lines, [line.get_label() for line in lines], fontsize=8, loc="upper left")
    finish(plot, ZINM, "plot_zx.png")


def plot_step():
    plot, axes = figure("Step response, 400 mV output step, 14 dB, 2 pF load, tt")
    time, signals = load(STEP, "step.txt", ["inp", "out"], "tt", 14)
    axes.plot(time * 1e9, signals["inp"], label="V(INP)", linewidth=1)
    axes.plot(time * 1e9, signals["out"], label="V(OUT)", linewidth=1)
    axes.set_xlim(150, 450)
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("Voltage (V)")
    axes.legend(fontsize=8, loc="lower right")
    finish(plot, STEP, "plot_step.png")


def plot_noise():
    plot, axes = figure("Input-referred noise, 14 dB, 1 kOhm source included")
    for corner in NOISE.corners:
        frequency, signals = load(NOISE, "noise.txt", ["en_nv"], corner)
        axes.loglog(frequency, signals["en_nv"], label=corner, linewidth=1)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise (nV/rtHz)")
    axes.yaxis.set_major_formatter(ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(ticker.ScalarFormatter())
    axes.legend(fontsize=8)
    finish(plot, NOISE, "plot_noise.png")


def main():
    parser = argparse.ArgumentParser(description="Draw the typical curves from the record runs")
    parser.add_argument("--run", action="store_true", help="simulate the record benches first")
    args = parser.parse_args()

    # Simulate the benches
    if args.run:
        for run in (RESPONSE, ZINM, STEP, NOISE):
            records.simulate(run)
            if run.returncode != 0:
                sys.exit(f"plots: error: {run.command()} exited {run.returncode}")

    # Draw
    try:
        plot_response()
        plot_zinm()
        plot_step()
        plot_noise()
    except PlotError as error:
        sys.exit(f"plots: error: {error}")
    log("done")


if __name__ == "__main__":
    main()
