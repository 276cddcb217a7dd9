#!/usr/bin/env python3
# CFOA model fit against the transistors

import json
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import cfoa_model  # noqa: E402
import fitting  # noqa: E402
import waveform  # noqa: E402

GAIN_DB = 14
PEAKING_GAINS_DB = (6, 10, 14, 20)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
MODEL_GRID = np.logspace(4, 9, 2001)


class BenchError(Exception):
    pass


def log(message):
    print(f"model: {message}", file=sys.stderr)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set (run this bench through signoff)")
    return value


def compose(deck, header, netlist):
    """The deck with the corner's models and the configured leaves, and its own includes made absolute."""
    lines = (ROOT / deck).read_text().splitlines()
    body = [re.sub(r"^\.include\s+(?!/)(\S+)", lambda match: f".include {ROOT / match.group(1)}", line)
            for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def simulate(name, deck, folder, header, netlist):
    # Write and run the deck
    path = folder / f"{name}.sp"
    path.write_text(compose(deck, header, netlist))
    log(f"running {deck} as {path.name}")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            timeout=600)

    # Check for errors, collect figures
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.lstrip().startswith("Error")]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed (exit {result.returncode}): {'; '.join(errors[:3])}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def figure(figures, name, run):
    if name not in figures:
        raise BenchError(f"{run}: no '{name} = ...' line in its output")
    return figures[name]


def complex_columns(folder, file, *pairs):
    try:
        frequency, signals = waveform.read(str(folder / file))
        return frequency, [signals[f"real_{name}_"] + 1j * signals[f"imag_{name}_"] for name in pairs]
    except KeyError as missing:
        raise BenchError(f"{file}: no column {missing}")
    except waveform.WaveformError as error:
        raise BenchError(str(error))


def noise_column(folder, file):
    try:
        frequency, signals = waveform.read(str(folder / file))
    except waveform.WaveformError as error:
        raise BenchError(str(error))
    if "onoise_spectrum" not in signals:
        raise BenchError(f"{file}: no onoise_spectrum column")
    return frequency, signals["onoise_spectrum"]


def fit(folder, network, temp_c):
    """Model parameters from the block runs of benches/model_blocks.sp."""
    # Read the block runs
    frequency, (follower, copied_source) = complex_columns(folder, "model_source.txt", "follower", "copied")
    frequency_inm, (inm, inner, copied_load) = complex_columns(folder, "model_inm.txt", "follower", "inner", "copied")
    frequency_z, (admittance, output) = complex_columns(folder, "model_z.txt", "admittance", "output")
    for other in (frequency_inm, frequency_z):
        if other.shape != frequency.shape or not np.allclose(other, frequency):
            raise BenchError("the block runs differ in their frequency points")

    # Split Z_X and R_S
    # The INM drive is a current into the node, so the current a load draws is its negative.
    z_x = inner
    rs = inm - inner
    copy_load = -copied_load

    # Fit follower and copies
    follower_gain, follower_hz, follower_q, follower_pole = fitting.fit_pole_pair(
        frequency, follower, "input follower")
    rx, lx, tau, kappa = fitting.fit_impedance(frequency, z_x, "Z_X")
    rs_ohm = fitting.low_frequency(frequency, rs, "R_S")
    copy_gain, load_miller, load_lead = fitting.fit_copy_from_load(frequency, copy_load, z_x, "copy gain")

    # Fit the copied Miller current against the fitted follower, because the model multiplies the two.
    fitted_follower = cfoa_model.pole_pair(follower_gain, follower_hz, follower_q, follower_pole,
                                           2j * np.pi * frequency)
    dc, miller, miller_tau = fitting.fit_copy_from_source(
        frequency, copied_source, fitted_follower, copy_gain, "copied Miller current")
    z0, cz = fitting.fit_node(frequency, admittance, "Z node")
    output_gain, output_hz, output_q, output_pole = fitting.fit_pole_pair(frequency, output, "output follower")

    # Fit each block's noise
    noise = {}
    for key, file in (("follower", "model_noise_follower.txt"), ("z", "model_noise_z.txt"),
                      ("output", "model_noise_output.txt")):
        noise_frequency, spectrum = noise_column(folder, file)
        noise[key] = fitting.fit_noise(noise_frequency, spectrum, f"{key} noise")

    return cfoa_model.Parameters(
        follower_gain=follower_gain, follower_hz=follower_hz, follower_q=follower_q,
        follower_pole_hz=follower_pole,
        rx_ohm=rx, lx_henry=lx, lx_tau_s=tau, lx_kappa_s2=kappa, rs_ohm=rs_ohm,
        copy_gain=copy_gain, copy_dc_siemens=dc, copy_miller_farad=miller,
        copy_miller_tau_s=miller_tau, load_miller_farad=load_miller, load_lead_s=load_lead,
        z0_ohm=z0, cz_farad=cz,
        output_gain=output_gain, output_hz=output_hz, output_q=output_q, output_pole_hz=output_pole,
        rf_ohm=network["rf_ohm"], temp_c=temp_c,
        follower_noise_v=noise["follower"][0], follower_noise_corner_hz=noise["follower"][1],
        z_noise_a=noise["z"][0], z_noise_corner_hz=noise["z"][1],
        output_noise_v=noise["output"][0], output_noise_corner_hz=noise["output"][1])


def report(parameters, rg_ohm, transistor):
    p = parameters
    response = cfoa_model.closed_loop(p, MODEL_GRID, rg_ohm)
    bw_model = cfoa_model.bandwidth(MODEL_GRID, response)
    bw_transistor = transistor["bw_mhz"] * 1e6
    noise_model = cfoa_model.input_noise(p, 1e6, rg_ohm)
    rg_by_gain = {gain: cfoa_model.rg_for_gain(p.rf_ohm, rg_ohm, GAIN_DB, gain) for gain in PEAKING_GAINS_DB}
    peaking_gain, peaking = cfoa_model.worst_peaking(p, MODEL_GRID, rg_by_gain)
    return {
        "rx_ohm": p.rx_ohm,
        "rs_ohm": p.rs_ohm,
        "lx_uh": p.lx_henry * 1e6,
        "lx_tau_ns": p.lx_tau_s * 1e9,
        "lx_kappa_ns2": p.lx_kappa_s2 * 1e18,
        "follower_mhz": p.follower_hz / 1e6,
        "follower_q": p.follower_q,
        "follower_pole_mhz": p.follower_pole_hz / 1e6,
        "copy_gain": p.copy_gain,
        "copy_miller_pf": p.copy_miller_farad * 1e12,
        "load_miller_pf": p.load_miller_farad * 1e12,
        "load_lead_ns": p.load_lead_s * 1e9,
        "z0_kohm": p.z0_ohm / 1e3,
        "cz_pf": p.cz_farad * 1e12,
        "output_mhz": p.output_hz / 1e6,
        "output_q": p.output_q,
        "output_pole_mhz": p.output_pole_hz / 1e6,
        "rf_kohm": p.rf_ohm / 1e3,
        "rg_kohm": rg_ohm / 1e3,
        "transimpedance_kohm": cfoa_model.transimpedance_ohm(p) / 1e3,
        "inm_resistance_ohm": cfoa_model.inm_resistance_ohm(p),
        "gain_err_model_db": cfoa_model.gain_error_db(p, rg_ohm, GAIN_DB),
        "gain_err_transistor_db": transistor["gain_err_db"],
        "peaking_model_db": peaking,
        "peaking_model_gain_db": peaking_gain,
        "en_model_nv": 1e9 * float(noise_model),
        "en_transistor_nv": transistor["en_nv"],
        "bw_model_mhz": bw_model / 1e6,
        "bw_transistor_mhz": bw_transistor / 1e6,
        "bw_err_pct": 100 * abs(bw_model - bw_transistor) / bw_transistor,
    }


def main():
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = pathlib.Path(environment("SIGNOFF_DIR"))
        temp_c = float(environment("SIGNOFF_TEMP"))
        (folder / ".spiceinit").write_text("set num_threads=1\n")

        # Simulate blocks, then amplifier
        network = simulate("model_blocks", "benches/model_blocks.sp", folder, header, netlist)
        loop = simulate("closed_loop", "benches/closed_loop.sp", folder, header, netlist)
        noise = simulate("noise", "benches/noise.sp", folder, header, netlist)
        transistor = {"bw_mhz": figure(loop, "bw_mhz", "closed_loop"),
                      "gain_err_db": figure(loop, "gain_err_db", "closed_loop"),
                      "en_nv": figure(noise, "en_nv", "noise")}
        network = {name: figure(network, name, "model_blocks") for name in ("rf_ohm", "rg_ohm")}

        # Fit and compare
        log("fitting the block responses")
        parameters = fit(folder, network, temp_c)
        (folder / "parameters.json").write_text(
            json.dumps({"rg_ohm": network["rg_ohm"], **parameters.as_dict()}, indent=1) + "\n")
        for name, value in report(parameters, network["rg_ohm"], transistor).items():
            print(f"{name} = {value:.6g}")
    except (BenchError, fitting.FitError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
