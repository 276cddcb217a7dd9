#!/usr/bin/env python3
# Wake-up time after power-down

import argparse
import sys

import numpy as np

import waveform


def log(message):
    print(f"powerdown: {message}", file=sys.stderr)


def falling_edge(time, pd):
    """Time at which PD last falls through half of its high level."""
    half = pd.max() / 2
    if pd.max() <= 0 or pd[0] > half and pd[-1] > half:
        raise waveform.WaveformError("PD never falls")
    above = pd > half
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if not falls.size:
        raise waveform.WaveformError("PD never falls")
    if above[falls[-1] + 1:].any():
        raise waveform.WaveformError("PD rises again after its last fall")
    index = falls[-1]
    fraction = (pd[index] - half) / (pd[index] - pd[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def last_exit(time, signal, band, start, quiet):
    """Time at which the signal last leaves the band around its final value, after start."""
    outside = (np.abs(signal - signal[-1]) > band) & (time >= start)
    if not outside.any():
        return start
    moment = time[int(np.nonzero(outside)[0][-1]) + 1]
    if time[-1] - moment < quiet:
        raise waveform.WaveformError(
            f"the signal stays in its band only for the last {(time[-1] - moment) * 1e6:.3g} us of the record")
    return moment


def main():
    parser = argparse.ArgumentParser(description="Time from PD falling until OUT and every QFG gate stay settled")
    parser.add_argument("--file", required=True, help="wrdata output with a header line, relative to SIGNOFF_DIR")
    parser.add_argument("--pd", required=True, help="node of the PD pin")
    parser.add_argument("--out", required=True, help="node of the output")
    parser.add_argument("--pairs", type=waveform.parse_pairs, required=True, help="gate:bias,gate:bias,...")
    parser.add_argument("--out-band", type=float, default=10e-3, help="band around OUT's final value in V")
    parser.add_argument("--gate-band", type=float, default=5e-3, help="band around each gate's final value in V")
    parser.add_argument("--quiet", type=float, default=5e-6,
                        help="time that each signal must stay in its band at the end of the record in s")
    parser.add_argument("--settled", type=float, default=1e-3,
                        help="largest distance of a gate from its bias node at the end of the record in V")
    args = parser.parse_args()

    # Read and check the record
    path = waveform.input_path(args.file)
    try:
        time, signals = waveform.read(path)
        log(f"read {len(time)} points of {', '.join(signals)} from {path}")
        nodes = [args.pd, args.out] + [node for pair in args.pairs for node in pair]
        for node in nodes:
            if waveform.figure_name(node) not in signals:
                raise waveform.WaveformError(f"{path}: no signal {node} (the file holds {', '.join(signals)})")
        release = falling_edge(time, signals[waveform.figure_name(args.pd)])
        log(f"PD falls at {release * 1e6:.4f} us")

        # Check gates, time the settling
        exits = {}
        residuals = {}
        for gate, bias in args.pairs:
            gate, bias = waveform.figure_name(gate), waveform.figure_name(bias)
            residual = abs(signals[gate][-1] - signals[bias][-1])
            residuals[gate] = residual
            if residual > args.settled:
                raise waveform.WaveformError(
                    f"{gate} ends {residual * 1e3:.3f} mV from {bias}, so the record is too short to settle")
            log(f"{gate} ends {residual * 1e3:.4f} mV from {bias}")
            exits[gate] = last_exit(time, signals[gate], args.gate_band, release, args.quiet)
        out = waveform.figure_name(args.out)
        exits[out] = last_exit(time, signals[out], args.out_band, release, args.quiet)
    except waveform.WaveformError as error:
        sys.exit(f"powerdown: error: {error}")

    # Report the settling times
    for gate, residual in residuals.items():
        print(f"end_{gate}_mv = {residual * 1e3:.4f}")
    for name, moment in exits.items():
        print(f"wake_{name}_us = {(moment - release) * 1e6:.4f}")
    print(f"wake_us = {(max(exits.values()) - release) * 1e6:.4f}")


if __name__ == "__main__":
    main()
