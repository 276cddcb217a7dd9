# THD bench tests

import math

import numpy as np
import pytest

from scripts import ROOT, figures, run_script

SCRIPT = ROOT / "benches" / "thd.py"
CASES = ROOT / "tests" / "cases"
FREQ = 1e6
AMPLITUDE = 0.2


def run_thd(folder, *options):
    return run_script(SCRIPT, folder, *options)


def write_record(path, time, signal):
    np.savetxt(path, np.column_stack([time, signal]), fmt="% .8e")


def sine(time, h2_dbc=None, h3_dbc=None):
    signal = 0.6 + AMPLITUDE * np.sin(2 * np.pi * FREQ * time)
    for order, level in ((2, h2_dbc), (3, h3_dbc)):
        if level is not None:
            signal += AMPLITUDE * 10 ** (level / 20) * np.sin(2 * np.pi * order * FREQ * time + 0.7 * order)
    return signal


def uniform_time(periods, steps_per_period=2000):
    return np.linspace(0, periods / FREQ, periods * steps_per_period + 1)


def expected_thd(*levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


# Known harmonics
@pytest.mark.parametrize("h2_dbc, h3_dbc", [(-40, -50), (-50, -40), (-45, -70)])
def test_known_harmonics(tmp_path, h2_dbc, h3_dbc):
    time = uniform_time(6)
    write_record(tmp_path / "thd.txt", time, sine(time, h2_dbc, h3_dbc))
    values = figures(run_thd(tmp_path, "--file", "thd.txt", "--freq", "1e6", "--periods", "4"))
    assert values["thd_dbc"] == pytest.approx(expected_thd(h2_dbc, h3_dbc), abs=0.2)
    assert values["h2_dbc"] == pytest.approx(h2_dbc, abs=0.2)
    assert values["h3_dbc"] == pytest.approx(h3_dbc, abs=0.2)
    assert values["fund_mvpp"] == pytest.approx(2e3 * AMPLITUDE, rel=1e-3)


def test_pure_sine(tmp_path):
    time = uniform_time(4)
    write_record(tmp_path / "thd.txt", time, sine(time))
    values = figures(run_thd(tmp_path, "--file", "thd.txt", "--freq", "1e6", "--periods", "4"))
    assert values["thd_dbc"] < -100


def test_nonuniform_steps(tmp_path):
    generator = np.random.default_rng(1)
    steps = generator.uniform(0.2e-9, 2e-9, 6000)
    time = np.concatenate([[0], np.cumsum(steps)])
    time = time[time < 5e-6]
    time = np.append(time, 5e-6)
    write_record(tmp_path / "thd.txt", time, sine(time, -40, -50))
    values = figures(run_thd(tmp_path, "--file", "thd.txt", "--freq", "1e6", "--periods", "4"))
    assert values["thd_dbc"] == pytest.approx(expected_thd(-40, -50), abs=0.2)
    assert values["h2_dbc"] == pytest.approx(-40, abs=0.2)
    assert values["h3_dbc"] == pytest.approx(-50, abs=0.2)


def test_harmonics_option(tmp_path):
    time = uniform_time(4)
    signal = sine(time, -40) + AMPLITUDE * 0.01 * np.sin(2 * np.pi * 5 * FREQ * time)
    write_record(tmp_path / "thd.txt", time, signal)
    common = ["--file", "thd.txt", "--freq", "1e6", "--periods", "4"]
    assert figures(run_thd(tmp_path, *common, "--harmonics", "4"))["thd_dbc"] == pytest.approx(-40, abs=0.2)
    assert figures(run_thd(tmp_path, *common))["thd_dbc"] == pytest.approx(expected_thd(-40, -40), abs=0.2)


# Wrong fundamental
def test_wrong_frequency_changes_result(tmp_path):
    time = uniform_time(10)
    write_record(tmp_path / "thd.txt", time, sine(time, -40, -50))
    right = figures(run_thd(tmp_path, "--file", "thd.txt", "--freq", "1e6", "--periods", "4"))
    double = figures(run_thd(tmp_path, "--file", "thd.txt", "--freq", "2e6", "--periods", "4"))
    assert abs(double["thd_dbc"] - right["thd_dbc"]) > 10
    assert double["fund_mvpp"] == pytest.approx(right["fund_mvpp"] * 10 ** (-40 / 20), rel=0.05)

    half = run_thd(tmp_path, "--file", "thd.txt", "--freq", "5e5", "--periods", "4")
    assert half.returncode != 0 and "fundamental" in half.stderr


# Record formats
def test_header_line(tmp_path):
    time = uniform_time(4)
    path = tmp_path / "thd.txt"
    write_record(path, time, sine(time, -40, -50))
    path.write_text(" time            v(out)\n" + path.read_text())
    values = figures(run_thd(tmp_path, "--file", "thd.txt", "--freq", "1e6", "--periods", "4"))
    assert values["h2_dbc"] == pytest.approx(-40, abs=0.2)


def test_ngspice_polynomial():
    # Expected levels of out = x + a x^2 + b x^3 for x = A sin(wt)
    a, b = 0.1, 0.316
    fundamental = AMPLITUDE + 0.75 * b * AMPLITUDE ** 3
    h2 = a * AMPLITUDE ** 2 / 2
    h3 = b * AMPLITUDE ** 3 / 4
    values = figures(run_thd(CASES, "--file", "thd_poly.txt", "--freq", "1e6", "--periods", "2"))
    assert values["fund_mvpp"] == pytest.approx(2e3 * fundamental, rel=1e-3)
    assert values["h2_dbc"] == pytest.approx(20 * math.log10(h2 / fundamental), abs=0.2)
    assert values["h3_dbc"] == pytest.approx(20 * math.log10(h3 / fundamental), abs=0.2)
    assert values["thd_dbc"] == pytest.approx(10 * math.log10((h2 ** 2 + h3 ** 2) / fundamental ** 2), abs=0.2)


def test_only_figures_carry_equals(tmp_path):
    time = uniform_time(4)
    write_record(tmp_path / "thd.txt", time, sine(time, -40, -50))
    result = run_thd(tmp_path, "--file", "thd.txt", "--freq", "1e6", "--periods", "4")
    assert sorted(figures(result)) == ["fund_mvpp", "h2_dbc", "h3_dbc", "thd_dbc"]


# Bad input
def bad_record(path, kind):
    time = uniform_time(4)
    if kind == "empty":
        path.write_text("")
    elif kind == "blank":
        path.write_text("\n  \n")
    elif kind == "short":
        write_record(path, time[:len(time) * 3 // 4], sine(time[:len(time) * 3 // 4]))
    elif kind == "sparse":
        write_record(path, time[::200], sine(time[::200]))
    elif kind == "flat":
        write_record(path, time, np.full(len(time), 0.6))
    else:
        write_record(path, time, sine(time))
        lines = path.read_text().splitlines()
        lines[100] = {"garbled": lines[100][:20] + "x7", "nan": " 1.0e-07  nan",
                      "inf": " 1.0e-07  inf", "columns": lines[100] + " 0.5"}[kind]
        path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("kind", ["missing", "empty", "blank", "garbled", "nan", "inf", "columns",
                                  "short", "sparse", "flat"])
def test_bad_input_fails(tmp_path, kind):
    if kind != "missing":
        bad_record(tmp_path / "thd.txt", kind)
    result = run_thd(tmp_path, "--file", "thd.txt", "--freq", "1e6", "--periods", "4")
    print(result.stderr)
    assert result.returncode != 0
    assert "thd: error:" in result.stderr
    assert "=" not in result.stdout
