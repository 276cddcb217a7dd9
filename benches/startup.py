#!/usr/bin/env python3
# Quasi-floating gate settling after power-up

import argparse
import sys

import numpy as np

import waveform

FIT_HIGH = 0.1
FIT_LOW = 0.002
FIT_MIN_POINTS = 5


def log(message):
    print(f"startup: {message}", file=sys.stderr)


def decay_tau(time, error, gate, start=0.0, low=FIT_LOW):
    size = np.abs(error)

    # Start after the ramp and the peak because |e| also crosses the band while the supply ramps
    settling = time >= start
    if not settling.any():
        log(f"no tau for {gate}: the record ends before {start:g} s")
        return None
    inside = (size >= low) & (size <= FIT_HIGH) & settling
    inside[:np.argmax(np.where(settling, size, -1.0))] = False
    first = int(np.argmax(inside))
    outside = np.nonzero(~inside[first:])[0]
    last = first + outside[0] if outside.size else size.size
    if last - first < FIT_MIN_POINTS:
        log(f"no tau for {gate}: {last - first} points with |e| between "
            f"{low * 1e3:g} and {FIT_HIGH * 1e3:g} mV, {FIT_MIN_POINTS} are needed")
        return None

    # Fit ln|e| against time
    slope, _ = np.polyfit(time[first:last], np.log(size[first:last]), 1)
    if slope >= 0:
        log(f"no tau for {gate}: |e| does not decay between {low * 1e3:g} and {FIT_HIGH * 1e3:g} mV")
        return None
    log(f"{gate}: fitted {last - first} points from {time[first]:.4g} s to {time[last - 1]:.4g} s")
    return -1 / slope


def main():
    parser = argparse.ArgumentParser(description="Settling of quasi-floating gates to their bias nodes")
    parser.add_argument("--file", required=True, help="wrdata output, relative to SIGNOFF_DIR")
    parser.add_argument("--at", type=float, required=True, help="time of the error reading in s")
    parser.add_argument("--pairs", type=waveform.parse_pairs, required=True, help="gate:bias,gate:bias,...")
    parser.add_argument("--fit-after", type=float, default=0.0,
                        help="start of the time-constant fit in s, after the supply ramp (default 0)")
    parser.add_argument("--fit-low", type=float, default=FIT_LOW,
                        help=f"smallest |error| in the time-constant fit in V (default {FIT_LOW:g})")
    parser.add_argument("--names", help="column names in file order, when the file has no header "
                        "(default: the nodes of --pairs in order)")
    args = parser.parse_args()
    names = args.names.split(",") if args.names else [node for pair in args.pairs for node in pair]

    path = waveform.input_path(args.file)
    try:
        time, signals = waveform.read(path, names)
        log(f"read {len(time)} points of {', '.join(signals)} from {path}")
        if not time[0] <= args.at <= time[-1]:
            raise waveform.WaveformError(
                f"--at {args.at:g} s lies outside the record ({time[0]:g} s to {time[-1]:g} s)")
        for node in [node for pair in args.pairs for node in pair]:
            if waveform.figure_name(node) not in signals:
                raise waveform.WaveformError(f"{path}: no signal {node} (the file holds {', '.join(signals)})")
    except waveform.WaveformError as error:
        sys.exit(f"startup: error: {error}")

    # Read each gate against its own bias node
    errors = {}
    taus = {}
    for gate, bias in args.pairs:
        gate = waveform.figure_name(gate)
        error = signals[gate] - signals[waveform.figure_name(bias)]
        errors[gate] = abs(np.interp(args.at, time, error))
        taus[gate] = decay_tau(time, error, gate, args.fit_after, args.fit_low)

    for gate, value in errors.items():
        print(f"err_{gate}_mv = {value * 1e3:.4f}")
    for gate, tau in taus.items():
        if tau is not None:
            print(f"tau_{gate}_us = {tau * 1e6:.4f}")
    print(f"qfg_err_mv = {max(errors.values()) * 1e3:.4f}")


if __name__ == "__main__":
    main()
