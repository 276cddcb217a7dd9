#!/usr/bin/env python3
# THD of a transient output

import argparse
import sys

import numpy as np

import waveform

POINTS_PER_PERIOD = 1024


def log(message):
    print(f"thd: {message}", file=sys.stderr)


def harmonic_amplitudes(time, signal, freq, periods, harmonics):
    period = 1 / freq
    span = periods * period
    start = time[-1] - span

    # Check the record length
    if start < time[0] - 1e-6 * period:
        raise waveform.WaveformError(
            f"record spans {(time[-1] - time[0]) / period:.3g} periods of {freq:g} Hz, {periods} are needed")
    start = max(start, time[0])
    samples = np.count_nonzero(time >= start)
    if samples < (2 * harmonics + 1) * periods:
        raise waveform.WaveformError(
            f"only {samples} samples in the last {periods} periods, too few for harmonic {harmonics}")
    log(f"using {samples} samples from {start:.6g} s to {time[-1]:.6g} s")

    # Resample onto whole periods
    count = POINTS_PER_PERIOD * periods
    grid = start + np.arange(count) * (span / count)
    uniform = np.interp(grid, time, signal)

    # Correlate with each harmonic
    phase = 2 * np.pi * np.arange(count) / POINTS_PER_PERIOD
    amplitudes = [2 / count * abs(np.dot(uniform, np.exp(-1j * order * phase)))
                  for order in range(1, harmonics + 1)]

    # Check for a fundamental
    swing = (uniform.max() - uniform.min()) / 2
    if swing <= 0 or amplitudes[0] <= 1e-3 * swing:
        raise waveform.WaveformError(f"no fundamental at {freq:g} Hz in the record (is --freq right?)")
    return np.array(amplitudes)


def dbc(power_ratio):
    # Floor the ratio, so that a clean harmonic prints a number rather than -inf.
    return 10 * np.log10(max(power_ratio, 1e-30))


def main():
    parser = argparse.ArgumentParser(description="THD over the last whole periods of an ngspice wrdata record")
    parser.add_argument("--file", required=True, help="wrdata output, relative to SIGNOFF_DIR")
    parser.add_argument("--freq", type=float, required=True, help="fundamental frequency in Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole periods at the end of the record")
    parser.add_argument("--harmonics", type=int, default=9, help="highest harmonic in the THD (default 9)")
    args = parser.parse_args()
    if args.freq <= 0 or args.periods < 1 or args.harmonics < 3:
        parser.error("--freq must be positive, --periods at least 1 and --harmonics at least 3")

    # Read the record, find harmonics
    path = waveform.input_path(args.file)
    try:
        time, signals = waveform.read(path)
        log(f"read {len(time)} points of {', '.join(signals)} from {path}")
        if len(signals) != 1:
            raise waveform.WaveformError(f"{path}: {len(signals)} signals where one is expected")
        signal = next(iter(signals.values()))
        amplitudes = harmonic_amplitudes(time, signal, args.freq, args.periods, args.harmonics)
    except waveform.WaveformError as error:
        sys.exit(f"thd: error: {error}")

    # Print THD and harmonics
    powers = (amplitudes / amplitudes[0]) ** 2
    print(f"thd_dbc = {dbc(powers[1:].sum()):.4f}")
    print(f"fund_mvpp = {2e3 * amplitudes[0]:.4f}")
    print(f"h2_dbc = {dbc(powers[1]):.4f}")
    print(f"h3_dbc = {dbc(powers[2]):.4f}")


if __name__ == "__main__":
    main()
