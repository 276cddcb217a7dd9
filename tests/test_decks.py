# Known answers of the bench decks

import math
import os
import re
import shlex
import subprocess
import sys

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
# The deck ramps the input at 0.2 mV/us with a solution point at least every 1 mV of input.
RAMP_SLOPE = 200
RAMP_HOLD = 20e-6


def tracking_offset_mv(level, narrow_mv=0):
    return (1 + 8 * (level - 0.35) - 9 * np.exp(-((level - 0.6) / 0.05) ** 2)
            - narrow_mv * np.exp(-((level - 0.6047) / 2e-3) ** 2))


@pytest.mark.parametrize("vdd", [1.2, 1.14])
def test_tracking_error(tmp_path, vdd):
    values = figures(run_deck(tmp_path, "tracking", "cfoa_tracking", vdd=vdd),
                     "err_mv", "err_low_mv", "err_high_mv", "inp_low_v", "inp_high_v", "step_mv", "lag_mv")
    level = np.linspace(0.35, vdd - 0.35, 100001)
    error_mv = np.abs(tracking_offset_mv(level))
    assert values["inp_low_v"] == pytest.approx(0.35, abs=1e-6)
    assert values["inp_high_v"] == pytest.approx(vdd - 0.35, abs=1e-6)
    assert values["err_mv"] == pytest.approx(error_mv.max(), abs=0.01)
    assert values["err_low_mv"] == pytest.approx(error_mv[0], abs=0.01)
    assert values["err_high_mv"] == pytest.approx(error_mv[-1], abs=0.01)
    assert 0.9 < values["step_mv"] <= 1.0 + 1e-6
    assert values["lag_mv"] < 1e-3


def test_tracking_narrow_dip(tmp_path):
    # A 2 mV wide dip between the points of a 10 mV sweep, which read about 6.05 mV here
    values = figures(run_deck(tmp_path, "tracking", "cfoa_tracking", narrow_mv=12), "err_mv", "step_mv")
    level = np.linspace(0.35, 0.85, 500001)
    highest = np.abs(tracking_offset_mv(level, 12)).max()
    near = np.linspace(0.6047 - 0.5e-3, 0.6047 + 0.5e-3, 101)
    lowest_sampled = np.abs(tracking_offset_mv(near, 12)).min()
    assert highest > 17.8 and lowest_sampled > 17
    assert lowest_sampled - 0.01 <= values["err_mv"] <= highest + 0.01


def test_tracking_lag(tmp_path):
    # INM behind a 50 us low-pass: a lag of slope times tau over the ramp, decaying in the top hold
    values = figures(run_deck(tmp_path, "tracking", "cfoa_tracking_lag"),
                     "err_mv", "err_low_mv", "err_high_mv", "step_mv", "lag_mv")
    tau = 50e-6
    lag_mv = 1e3 * RAMP_SLOPE * tau
    held_mv = lag_mv * math.exp(-RAMP_HOLD / tau)
    assert values["err_mv"] == pytest.approx(lag_mv, abs=0.01)
    assert values["err_low_mv"] == pytest.approx(0, abs=0.01)
    assert values["err_high_mv"] == pytest.approx(held_mv, abs=0.01)
    assert values["lag_mv"] == pytest.approx(lag_mv - held_mv, abs=0.01)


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


# Harmonic distortion, with the post script that the configuration runs after the deck
def configured_post(bench):
    config = (ROOT / "signoff" / "cfoa.toml").read_text()
    entry = re.search(rf'(?ms)^name = "{bench}"\n(.*?)(?:^\[|\Z)', config)
    assert entry, f"no bench {bench} in signoff/cfoa.toml"
    post = re.search(r'(?m)^post = "(.*)"$', entry.group(1))
    assert post, f"bench {bench} has no post script"
    command = shlex.split(post.group(1))
    assert command[0] == "python3"
    return [sys.executable, *command[1:]]


def run_post(folder, bench):
    command = configured_post(bench)
    print("running", " ".join(command[1:]))
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def cubic_stage(gain, cubic):
    """The deck's two scalings of OUT - mid = y - cubic y^3, y = gain (INP - mid), for 400 mVpp."""
    small_signal = 0.4 / (2 * gain)
    first_peak = gain * small_signal
    first_fundamental = first_peak - 0.75 * cubic * first_peak ** 3
    amplitude = small_signal * 0.4 / (2 * first_fundamental)
    peak = gain * amplitude
    fundamental = peak - 0.75 * cubic * peak ** 3
    third = cubic * peak ** 3 / 4
    return {"inp_vpp_mv": 2e3 * amplitude, "out_vpp_mv": 2e3 * (peak - cubic * peak ** 3),
            "fund_mvpp": 2e3 * fundamental, "h3_dbc": 20 * math.log10(third / fundamental)}


@pytest.mark.parametrize("cubic", [0.3, 0.1])
def test_thd_cubic_stage(tmp_path, cubic):
    values = figures(run_deck(tmp_path, "thd", "cfoa_thd", thd_cubic=cubic), "gain_db", "inp_vpp_mv", "out_vpp_mv")
    thd = script_figures(run_post(tmp_path, "thd"))
    expected = cubic_stage(5, cubic)
    assert values["gain_db"] == pytest.approx(db(5), abs=1e-3)
    assert values["inp_vpp_mv"] == pytest.approx(expected["inp_vpp_mv"], rel=1e-4)
    assert values["out_vpp_mv"] == pytest.approx(expected["out_vpp_mv"], rel=1e-4)
    assert thd["fund_mvpp"] == pytest.approx(expected["fund_mvpp"], rel=1e-4)
    assert thd["h3_dbc"] == pytest.approx(expected["h3_dbc"], abs=0.02)
    assert thd["thd_dbc"] == pytest.approx(expected["h3_dbc"], abs=0.02)
    assert thd["h2_dbc"] < -150


def test_thd_without_output_fails(tmp_path):
    # With no gain the source cannot be scaled, and the output carries no fundamental
    output = run_deck(tmp_path, "thd", "cfoa_thd", thd_gain=0)
    assert re.search(r"(?im)^\s*error\b", output)
    with pytest.raises(AssertionError):
        figures(output, "gain_db", "inp_vpp_mv")
    result = run_post(tmp_path, "thd")
    assert result.returncode != 0 and "fundamental" in result.stderr
