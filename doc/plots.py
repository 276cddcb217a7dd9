#!/usr/bin/env python3
# CFOA typical curves

import argparse
import pathlib
import sys

import numpy as np

import records
import waveform

sys.path.insert(0, str(records.ROOT / "model"))
import cfoa_model  # noqa: E402
import model_records  # noqa: E402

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


MODEL_FIT = ("signoff sim signoff/cfoa.toml model --corner tt,ss_cold,ss_hot,ss_hot_lowrc,ff_cold_highrc "
             "--out build/records/model -j 3")
MODEL_FITS = records.ROOT / "build" / "records" / "model" / "spec" / "model"


class PlotError(Exception):
    pass


def fits(corners):
    """The model fitted at each corner by MODEL_FIT."""
    try:
        return model_records.load(MODEL_FITS, corners)
    except model_records.RecordError as error:
        raise PlotError(f"{error} (make plots fits the model first)")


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


def finish(plot, run, name, model=False):
    plot.text(0.01, 0.01, f"{records.SOURCE}, {run.command()}", fontsize=6, color="0.3")
    if model:
        plot.text(0.01, 0.035, f"dashed: the model, fitted by {MODEL_FIT}", fontsize=6, color="0.3")
    plot.tight_layout(rect=(0, 0.055 if model else 0.03, 1, 1))
    path = DOC / name
    plot.savefig(path, dpi=DPI)
    pyplot.close(plot)
    size = path.stat().st_size
    log(f"wrote doc/{name} ({size // 1024} kB)")
    if size > 100 * 1024:
        raise PlotError(f"{path}: {size // 1024} kB, more than 100 kB")


def plot_response():
    plot, axes = figure("Closed-loop magnitude, 2 pF load, tt")
    parameters, rg_14db = fits(["tt"])["tt"]
    for gain in RESPONSE.gains:
        frequency, signals = load(RESPONSE, "response.txt", ["magnitude_db"], "tt", gain)
        line, = axes.semilogx(frequency, signals["magnitude_db"], label=f"{gain} dB", linewidth=1)
        rg = cfoa_model.rg_for_gain(parameters.rf_ohm, rg_14db, 14, gain)
        model = 20 * np.log10(np.abs(cfoa_model.closed_loop(parameters, frequency, rg)))
        axes.semilogx(frequency, model, "--", color=line.get_color(), linewidth=1)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|V(OUT)/V(INP)| (dB)")
    axes.set_ylim(-10, 25)
    axes.legend(fontsize=8, loc="lower left")
    finish(plot, RESPONSE, "plot_response.png", model=True)


def plot_zinm():
    plot, resistance_axes = figure("Z_X through R_S, driven at INM")
    inductance_axes = resistance_axes.twinx()
    fitted = fits(ZINM.corners)
    for corner, style in zip(ZINM.corners, ["-", ":"]):
        frequency, signals = load(ZINM, "zinm.txt", ["zinm_r_ohm", "zinm_l_uh"], corner)
        resistance_axes.semilogx(frequency, signals["zinm_r_ohm"], style, color="tab:blue", linewidth=1,
                                 label=f"Re(Z), {corner}")
        inductance_axes.semilogx(frequency, signals["zinm_l_uh"], style, color="tab:red", linewidth=1,
                                 label=f"L, {corner}")

        # Model up to 100 MHz, twice its fitting band
        band = frequency <= 1e8
        s = 2j * np.pi * frequency[band]
        model = cfoa_model.z_inm(fitted[corner][0], s)
        resistance_axes.semilogx(frequency[band], model.real, "--", color="tab:cyan", linewidth=1)
        inductance_axes.semilogx(frequency[band], 1e6 * model.imag / np.abs(s), "--", color="tab:orange",
                                 linewidth=1)
    resistance_axes.set_xlabel("Frequency (Hz)")
    resistance_axes.set_ylabel("Re(Z_INM) (Ohm)", color="tab:blue")
    inductance_axes.set_ylabel("L = Im(Z_INM)/(2 pi f) (uH)", color="tab:red")
    lines = [line for line in resistance_axes.get_lines() + inductance_axes.get_lines()
             if not line.get_label().startswith("_")]
    resistance_axes.legend(lines, [line.get_label() for line in lines], fontsize=8, loc="upper left")
    finish(plot, ZINM, "plot_zx.png", model=True)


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
    fitted = fits(NOISE.corners)
    for corner in NOISE.corners:
        frequency, signals = load(NOISE, "noise.txt", ["en_nv"], corner)
        line, = axes.loglog(frequency, signals["en_nv"], label=corner, linewidth=1)
        parameters, rg = fitted[corner]
        axes.loglog(frequency, 1e9 * cfoa_model.input_noise(parameters, frequency, rg), "--",
                    color=line.get_color(), linewidth=1)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise (nV/rtHz)")
    axes.yaxis.set_major_formatter(ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(ticker.ScalarFormatter())
    axes.legend(fontsize=8)
    finish(plot, NOISE, "plot_noise.png", model=True)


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
