#!/usr/bin/env python3
# CFOA model records over gain, frequency and terms

import argparse
import dataclasses
import importlib.util
import json
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import cfoa_model  # noqa: E402


def transistor_records():
    """The run-folder readers of doc/records.py, which makes the transistor records."""
    spec = importlib.util.spec_from_file_location("transistor_records", ROOT / "doc" / "records.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module

REFERENCE_DB = 14
GAINS_DB = tuple(range(0, 27, 2))
NOISE_HZ = (1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7, 3e7, 1e8)
GRID = np.logspace(4, 9.5, 2201)
PEAKING_LIMIT_DB = 1.0
PEAKING_GAINS_DB = (6, 20)


class RecordError(Exception):
    pass


def log(message):
    print(f"records: {message}", file=sys.stderr)


def load(folder, corners):
    """Parameters and R_G at 14 dB of each corner, from the model bench's run folders."""
    fitted = {}
    for corner in corners:
        path = pathlib.Path(folder) / corner / "parameters.json"
        try:
            values = json.loads(path.read_text())
            rg_ohm = values.pop("rg_ohm")
            fitted[corner] = (cfoa_model.Parameters(**values), rg_ohm)
        except FileNotFoundError:
            raise RecordError(f"{path}: no such file (did the model bench run at {corner}?)")
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise RecordError(f"{path}: not a parameter set of the model ({error})")
    return fitted


def rg_for(p, rg_reference, gain_db):
    if gain_db == 0:
        return math.inf
    return cfoa_model.rg_for_gain(p.rf_ohm, rg_reference, REFERENCE_DB, gain_db)


def gain_sweep(p, rg_reference):
    rows = []
    for gain_db in GAINS_DB:
        response = cfoa_model.closed_loop(p, GRID, rg_for(p, rg_reference, gain_db))
        rows.append((gain_db, cfoa_model.bandwidth(GRID, response) / 1e6, cfoa_model.peaking_db(GRID, response)))
    return rows


def transistor_sweep(runs, corners):
    """Bandwidth and peaking of the transistors from the run folders of make records."""
    readers = transistor_records()
    found = {}
    for corner in corners:
        for gain_db in GAINS_DB:
            if gain_db == 0:
                folder = readers.case_folder("unity_loop", corner, runs=runs)
            else:
                folder = readers.case_folder("closed_loop", corner, gain_db, runs=runs)
            try:
                values = readers.read_figures(folder, ["bw_mhz", "peaking_db"])
            except readers.RecordError as error:
                raise RecordError(str(error))
            found[(corner, gain_db)] = (values["bw_mhz"], values["peaking_db"])
    return found


def without_inductance(p):
    return dataclasses.replace(p, lx_henry=0.0, lx_tau_s=0.0)


def without_miller(p):
    return dataclasses.replace(p, copy_miller_farad=0.0, load_miller_farad=0.0, load_lead_s=0.0)


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def misses(sweeps):
    """Gains from 6 to 20 dB at which the model peaks more than the limit, worst first."""
    found = [(peaking, corner, gain_db) for corner, rows in sweeps.items() for gain_db, _, peaking in rows
             if PEAKING_GAINS_DB[0] <= gain_db <= PEAKING_GAINS_DB[1] and peaking > PEAKING_LIMIT_DB]
    return sorted(found, reverse=True)


def write(fitted, command, output, transistors=None):
    corners = list(fitted)
    sweeps = {corner: gain_sweep(p, rg) for corner, (p, rg) in fitted.items()}

    text = ["Model records", "=============", "",
            "These records come from the Python model, fitted at each corner to the extracted leaves by",
            f"``{command}``, and were written by ``model/model_records.py`` (``make records``, outside CI).", ""]

    # Bandwidth and peaking against gain
    text += ["Bandwidth and peaking against gain", "----------------------------------", "",
             "R_G at each gain is the one that the model's gain network gives, with the corner's R_G/R_F error",
             "taken from the 14 dB network (0 dB has no R_G).", ""]
    for title, column, digits in (("Bandwidth (MHz)", 1, 1), ("Peaking (dB)", 2, 2)):
        rows = [[str(gain_db)] + [f"{sweeps[corner][index][column]:.{digits}f}" for corner in corners]
                for index, gain_db in enumerate(GAINS_DB)]
        text += [title, "", table(["Gain (dB)"] + corners, rows), ""]
    missed = misses(sweeps)
    if missed:
        text += ["The model peaks more than 1 dB within 6 to 20 dB at:", ""]
        text += [f"- {corner}, {gain_db} dB: {peaking:.2f} dB" for peaking, corner, gain_db in missed]
    else:
        text += ["Within 6 to 20 dB the model peaks by at most "
                 f"{max(row[2] for rows in sweeps.values() for row in rows if 6 <= row[0] <= 20):.2f} dB."]
    text += [""]

    # Model against the transistors over gain
    if transistors is not None:
        text += ["Model against the transistors", "-----------------------------", "",
                 "Each cell gives the bandwidth of the model less that of the extracted leaves, in percent of",
                 "the latter, and then the peaking of the model and of the transistors in dB (model/transistors).",
                 'The transistor figures come from the records, "Bandwidth and peaking" (``make records``).',
                 "The model is fitted up to 50 MHz, so it reads low where the closed loop is faster than that.",
                 ""]
        rows = []
        for index, gain_db in enumerate(GAINS_DB):
            row = [str(gain_db)]
            for corner in corners:
                bw_transistor, peaking_transistor = transistors[(corner, gain_db)]
                _, bw_model, peaking_model = sweeps[corner][index]
                row.append(f"{100 * (bw_model / bw_transistor - 1):+.1f}% ({peaking_model:.2f}/{peaking_transistor:.2f})")
            rows.append(row)
        text += [table(["Gain (dB)"] + corners, rows), ""]

    # Noise spectrum
    text += ["Input-referred noise", "--------------------", "",
             "The noise is referred to the input at 14 dB, with the 1 kOhm source of the benches included,",
             "in nV/rtHz.", ""]
    header = ["Frequency (Hz)"] + corners
    rows = [[f"{frequency:.0e}"] + [f"{1e9 * float(cfoa_model.input_noise(p, frequency, rg)):.1f}"
                                     for p, rg in fitted.values()] for frequency in NOISE_HZ]
    text += [table(header, rows), ""]

    # Terms of the model
    text += ["Terms of the model", "------------------", "",
             "The table gives the bandwidth at 14 dB in MHz with each term of the model taken out in turn.",
             "Leaving out the follower's inductance drops the s^2 G L C_Z term, and leaving out the copied",
             "Miller current drops the Miller terms of the copies and their lead.", ""]
    header = ["Corner", "Model", "Without L", "Change", "Without Miller current", "Change"]
    rows = []
    for corner, (p, rg) in fitted.items():
        full = cfoa_model.bandwidth(GRID, cfoa_model.closed_loop(p, GRID, rg))
        no_l = cfoa_model.bandwidth(GRID, cfoa_model.closed_loop(without_inductance(p), GRID, rg))
        no_miller = cfoa_model.bandwidth(GRID, cfoa_model.closed_loop(without_miller(p), GRID, rg))
        rows.append([corner, f"{full / 1e6:.2f}", f"{no_l / 1e6:.2f}", f"{100 * (no_l / full - 1):+.1f}%",
                     f"{no_miller / 1e6:.2f}", f"{100 * (no_miller / full - 1):+.1f}%"])
    text += [table(header, rows), ""]

    pathlib.Path(output).write_text("\n".join(text))
    log(f"wrote {output}")
    return missed


def main():
    parser = argparse.ArgumentParser(description="records of the fitted CFOA model")
    parser.add_argument("--fits", required=True, help="folder with CORNER/parameters.json of the model bench")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--command", required=True, help="the command that made the fits, for the record")
    parser.add_argument("--output", required=True)
    parser.add_argument("--transistor-runs", help="build/signoff of make records, to compare with the transistors")
    options = parser.parse_args()
    try:
        fitted = load(options.fits, options.corners.split(","))
        log(f"loaded the fits of {', '.join(fitted)}")
        transistors = None
        if options.transistor_runs:
            transistors = transistor_sweep(pathlib.Path(options.transistor_runs), list(fitted))
            log(f"read {len(transistors)} transistor runs")
        write(fitted, options.command, options.output, transistors)
    except (RecordError, ValueError) as error:
        print(f"records: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
