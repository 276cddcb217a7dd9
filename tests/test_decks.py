# Known answers of the bench decks

import math
import os
import re
import subprocess

import numpy as np
import pytest

from scripts import ROOT, run_script
from scripts import figures as script_figures

BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
CELL_INCLUDE = ".include cells/cfoa.sp"
VDD = 1.2

# The sign-off's start-up settings, with the project on the search path
INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa",
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]

# Frequency grid of the closed-loop deck, ac dec 40 1e4 1e9
GRID = 1e4 * 10 ** (np.arange(201) / 40)
AT_100K = 40


def run_deck(folder, bench, stand_in, **params):
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    assert lines.count(CELL_INCLUDE) == 1, f"{bench}.sp has no single '{CELL_INCLUDE}' line"
    lines[lines.index(CELL_INCLUDE)] = f'.include "{CASES / stand_in}.sp"'

    # Give vdd and any override as the sign-off does, after the deck's own
    end = max(index for index, line in enumerate(lines) if line.strip().lower() == ".end")
    lines[end:end] = [f".param {name} = {value}" for name, value in {"vdd": VDD, **params}.items()]
    deck = folder / f"{bench}.sp"
    deck.write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")

    settings = " ".join(f"{name}={value}" for name, value in params.items())
    print(f"running ngspice -b benches/{bench}.sp on tests/cases/{stand_in}.sp {settings}".rstrip())
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(folder)}, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout + result.stderr


def figures(output, *names):
    printed = dict(re.findall(r"(?m)^(\w+) = (.*?)\s*$", output))
    values = {}
    for name in names:
        if name not in printed:
            raise AssertionError(f"no {name} in the output")
        try:
            values[name] = float(printed[name])
        except ValueError:
            raise AssertionError(f"{name} = '{printed[name]}' is not a number") from None
        if not math.isfinite(values[name]):
            raise AssertionError(f"{name} = {printed[name]}")
    errors = re.findall(r"(?im)^\s*error\b.*$", output)
    if errors:
        raise AssertionError("ngspice: " + "; ".join(errors[:3]))
    print(values)
    return values


def db(value):
    return 20 * np.log10(np.abs(value))


def section(frequency, f0, q):
    ratio = frequency / f0
    return 1 / (1 - ratio ** 2 + 1j * ratio / q)


def pole(frequency, corner):
    return 1 / (1 + 1j * frequency / corner)


def grid_peaking(response):
    return db(response).max() - db(response[AT_100K])


# Closed-loop bench
@pytest.mark.parametrize("gain_db", [6, 14, 20])
def test_closed_loop_pole(tmp_path, gain_db):
    values = figures(run_deck(tmp_path, "closed_loop", "cfoa_pole", gain_db=gain_db),
                     "gain_db", "gain_err_db", "bw_mhz", "peaking_db", "xfol_peaking_db", "ofol_peaking_db")
    gain = db(4 * pole(1e5, 20e6))
    assert values["gain_db"] == pytest.approx(gain, abs=1e-3)
    assert values["gain_err_db"] == pytest.approx(gain - gain_db, abs=1e-3)

    # The deck takes 3 dB, not 3.0103 dB, below the gain at 100 kHz
    assert values["bw_mhz"] == pytest.approx(20 * math.sqrt(10 ** 0.3 - 1), rel=1e-3)
    for name in ("peaking_db", "xfol_peaking_db", "ofol_peaking_db"):
        assert abs(values[name]) < 1e-3


def test_closed_loop_peaking(tmp_path):
    values = figures(run_deck(tmp_path, "closed_loop", "cfoa_peaking"),
                     "gain_db", "peaking_db", "xfol_peaking_db", "ofol_peaking_db")
    follower_in = section(GRID, 100e6, 1.5)
    follower_out = section(GRID, 40e6, 1)
    closed_loop = 3 * section(GRID, 200e6, 2) * follower_out
    assert values["gain_db"] == pytest.approx(db(3), abs=1e-3)
    assert values["peaking_db"] == pytest.approx(grid_peaking(closed_loop), abs=0.01)
    assert values["xfol_peaking_db"] == pytest.approx(grid_peaking(follower_in), abs=0.01)
    assert values["ofol_peaking_db"] == pytest.approx(grid_peaking(follower_out), abs=0.01)


def test_missing_bandwidth_fails(tmp_path):
    # With the pole above the sweep the bandwidth measure finds no crossing
    output = run_deck(tmp_path, "closed_loop", "cfoa_pole", pole_hz="5g")
    with pytest.raises(AssertionError, match="bw_mhz"):
        figures(output, "gain_db", "bw_mhz")
    with pytest.raises(AssertionError, match="ngspice"):
        figures(output, "gain_db")


@pytest.mark.parametrize("kind", ["missing", "empty", "garbled", "nan", "error"])
def test_bad_output_fails(kind):
    lines = {"missing": "", "empty": "sr_vus = ", "garbled": "sr_vus = 2q.5", "nan": "sr_vus = nan",
             "error": "sr_vus = 25\nError: measure  slope_max  max : no such vector"}
    output = f"gain_db = 13.98\n{lines[kind]}\n"
    print(output)
    with pytest.raises(AssertionError):
        figures(output, "gain_db", "sr_vus")


# Transient gain
def test_function_gain(tmp_path):
    values = figures(run_deck(tmp_path, "function", "cfoa_function"), "gain_db")
    assert values["gain_db"] == pytest.approx(db(4 * pole(100e3, 150e3)), abs=5e-3)


# Input follower tracking over 0.35 V to VDD - 0.35 V
def test_tracking_error(tmp_path):
    values = figures(run_deck(tmp_path, "tracking", "cfoa_tracking"), "err_mv", "err_low_mv", "err_high_mv")
    level = 0.35 + 0.01 * np.arange(51)
    error_mv = 1 + 8 * (level - 0.35) - 9 * np.exp(-((level - 0.6) / 0.05) ** 2)
    assert values["err_mv"] == pytest.approx(np.abs(error_mv).max(), abs=0.01)
    assert values["err_low_mv"] == pytest.approx(abs(error_mv[0]), abs=0.01)
    assert values["err_high_mv"] == pytest.approx(abs(error_mv[-1]), abs=0.01)


# Slew rate of the rising edge
def test_slew_rate(tmp_path):
    values = figures(run_deck(tmp_path, "slew", "cfoa_slew"), "gain_db", "sr_vus")
    assert values["gain_db"] == pytest.approx(db(5), abs=1e-3)
    assert values["sr_vus"] == pytest.approx(100e-6 / 2e-12 / 1e6, rel=0.01)


# Offset and inverting-input bias current
@pytest.mark.parametrize("gain_db, offset_mv, bias_ua", [(6, 1.5, -0.8), (20, -2.5, 0.3)])
def test_offset_and_bias_current(tmp_path, gain_db, offset_mv, bias_ua):
    output = run_deck(tmp_path, "offset", "cfoa_offset", gain_db=gain_db,
                      offset_v=f"{offset_mv}m", bias_a=f"{bias_ua}u")
    values = figures(output, "gain_db", "vos_mv", "ib_ua")
    assert values["gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert values["vos_mv"] == pytest.approx(offset_mv, abs=1e-3)
    assert values["ib_ua"] == pytest.approx(bias_ua, abs=1e-3)


# Quiescent power, with the 10 uA of IBIAS drawn from VDD too
def test_power(tmp_path):
    values = figures(run_deck(tmp_path, "power", "cfoa_power"), "gain_db", "power_mw")
    assert values["gain_db"] == pytest.approx(db(5), abs=1e-3)
    assert values["power_mw"] == pytest.approx(VDD * (490e-6 + 10e-6) * 1e3, rel=1e-3)


# Supply rejection, the worse of 100 kHz and 1 MHz
SUPPLY = {"cfoa_supply_rising": lambda frequency: 0.1 * (1 - pole(frequency, 1e6)),
          "cfoa_supply_falling": lambda frequency: 0.02 * pole(frequency, 200e3)}


@pytest.mark.parametrize("stand_in", SUPPLY)
def test_supply_gain(tmp_path, stand_in):
    values = figures(run_deck(tmp_path, "supply", stand_in), "supply_100k_db", "supply_1meg_db", "supply_gain_db")
    at_100k, at_1meg = (db(SUPPLY[stand_in](frequency)) for frequency in (1e5, 1e6))
    assert abs(at_100k - at_1meg) > 10
    assert values["supply_100k_db"] == pytest.approx(at_100k, abs=0.01)
    assert values["supply_1meg_db"] == pytest.approx(at_1meg, abs=0.01)
    assert values["supply_gain_db"] == pytest.approx(max(at_100k, at_1meg), abs=0.01)


# Power-down current and wake-up, with the bench's own bias reference left out of the count
def test_powerdown(tmp_path):
    output = run_deck(tmp_path, "powerdown", "cfoa_powerdown")
    values = figures(output, "idd_pd_ua", "ibias_pin_pd_v", "ibias_pin_v", "hold_us")
    assert values["hold_us"] == pytest.approx(2.0, abs=0.02)
    assert values["idd_pd_ua"] == pytest.approx(0.3 + 0.05, abs=1e-3)
    assert values["ibias_pin_pd_v"] == pytest.approx(VDD - 0.05e-6 * 1e3, abs=1e-4)
    assert values["ibias_pin_v"] == pytest.approx(VDD - 10e-6 * 1e3, abs=1e-4)

    # The post script reads the deck's record
    result = run_script(BENCHES / "powerdown.py", tmp_path, "--file", "powerdown.txt", "--pd", "pd", "--out", "out",
                        "--pairs", "xdut.gp:xdut.vqp,xdut.xofol.gpo:xdut.vqp")
    wake = script_figures(result)
    assert wake["wake_xdut_gp_us"] == pytest.approx(0.5 * math.log(0.2 / 5e-3), abs=0.03)
    assert wake["wake_xdut_xofol_gpo_us"] == pytest.approx(0.4 * math.log(0.1 / 5e-3), abs=0.03)
    assert wake["wake_out_us"] == pytest.approx(0.3 * math.log(0.03 / 10e-3), abs=0.03)
    assert wake["wake_us"] == wake["wake_xdut_gp_us"]
