# Startup bench tests

import math

import numpy as np
import pytest

from scripts import ROOT, figures, run_script

SCRIPT = ROOT / "benches" / "startup.py"
CASES = ROOT / "tests" / "cases"
RAMP = 1e-6
AT = 20e-6


def run_startup(folder, *options):
    return run_script(SCRIPT, folder, *options)


def record_time(end=25e-6):
    generator = np.random.default_rng(2)
    time = np.concatenate([[0], np.cumsum(generator.uniform(5e-9, 40e-9, 2000))])
    return np.append(time[time < end], end)


def settling(time, start_error, tau):
    # Error grows during the supply ramp, then decays from its peak
    return np.where(time < RAMP, start_error * time / RAMP, start_error * np.exp(-(time - RAMP) / tau))


def bias(time):
    return 0.6 * np.minimum(time / RAMP, 1)


def write_pairs(path, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns), fmt="% .8e")


def error_at(start_error, tau):
    return abs(start_error) * math.exp(-(AT - RAMP) / tau) * 1e3


# Two gates with known settling
@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_two_exponentials(tmp_path, order):
    gates = {"fast": (0.3, 1.5e-6), "slow": (0.15, 3e-6)}
    time = record_time()
    signals = []
    for name in order:
        signals += [bias(time) + settling(time, *gates[name]), bias(time)]
    write_pairs(tmp_path / "startup.txt", time, *signals)

    pairs = ",".join(f"{name}:{name}_bias" for name in order)
    values = figures(run_startup(tmp_path, "--file", "startup.txt", "--at", "20e-6", "--pairs", pairs))
    for name, (start_error, tau) in gates.items():
        assert values[f"tau_{name}_us"] == pytest.approx(tau * 1e6, rel=0.02)
        assert values[f"err_{name}_mv"] == pytest.approx(error_at(start_error, tau), rel=0.01, abs=1e-4)
    assert values["qfg_err_mv"] == values["err_slow_mv"]
    assert values["qfg_err_mv"] == pytest.approx(error_at(*gates["slow"]), rel=0.01)


def test_negative_error(tmp_path):
    time = record_time()
    write_pairs(tmp_path / "startup.txt", time, bias(time) + settling(time, -0.25, 2e-6), bias(time))
    values = figures(run_startup(tmp_path, "--file", "startup.txt", "--at", "20e-6", "--pairs", "gate:bias"))
    assert values["err_gate_mv"] == pytest.approx(error_at(-0.25, 2e-6), rel=0.01)
    assert values["qfg_err_mv"] > 0
    assert values["tau_gate_us"] == pytest.approx(2.0, rel=0.02)


def test_fit_after_ramp(tmp_path):
    # A spike of the wrong sign during the ramp must not start the fit
    time = record_time()
    spike = np.where(time < RAMP, -0.5 * np.sin(np.pi * time / RAMP), 0.0)
    error = np.where(time < RAMP, spike, 0.08 * np.exp(-(time - RAMP) / 2.5e-6))
    write_pairs(tmp_path / "startup.txt", time, bias(time) + error, bias(time))
    options = ["--file", "startup.txt", "--at", "20e-6", "--pairs", "gate:bias"]
    values = figures(run_startup(tmp_path, *options, "--fit-after", "1.2e-6"))
    assert values["tau_gate_us"] == pytest.approx(2.5, rel=0.02)


def test_no_tau_from_short_window(tmp_path):
    time = record_time()
    write_pairs(tmp_path / "startup.txt", time,
                bias(time) + settling(time, 0.2, 1.5e-6), bias(time),
                bias(time) + settling(time, 1e-3, 1.5e-6), bias(time))
    result = run_startup(tmp_path, "--file", "startup.txt", "--at", "20e-6", "--pairs", "g1:b1,g2:b2")
    values = figures(result)
    assert "tau_g1_us" in values and "tau_g2_us" not in values
    assert "no tau for g2" in result.stderr
    assert "qfg_err_mv" in values


def test_lower_fit_band(tmp_path):
    # A gate that starts within the default band's floor is fitted with a lower floor
    time = record_time()
    write_pairs(tmp_path / "startup.txt", time,
                bias(time) + settling(time, 0.2, 1.5e-6), bias(time),
                bias(time) + settling(time, 1e-3, 1.2e-6), bias(time))
    values = figures(run_startup(tmp_path, "--file", "startup.txt", "--at", "20e-6",
                                 "--pairs", "g1:b1,g2:b2", "--fit-low", "1e-5"))
    assert values["tau_g1_us"] == pytest.approx(1.5, rel=0.02)
    assert values["tau_g2_us"] == pytest.approx(1.2, rel=0.02)


# Names and formats
def test_header_names(tmp_path):
    time = record_time()
    path = tmp_path / "startup.txt"
    write_pairs(path, time, bias(time) - settling(time, 0.2, 1.5e-6), bias(time))
    path.write_text(" time  v(x1.gate)  time  v(x1.bias)\n" + path.read_text())
    values = figures(run_startup(tmp_path, "--file", "startup.txt", "--at", "20e-6",
                                 "--pairs", "x1.gate:x1.bias"))
    assert values["tau_x1_gate_us"] == pytest.approx(1.5, rel=0.02)


def test_names_option(tmp_path):
    time = record_time()
    write_pairs(tmp_path / "startup.txt", time, bias(time), bias(time) + settling(time, 0.2, 3e-6))
    values = figures(run_startup(tmp_path, "--file", "startup.txt", "--at", "20e-6",
                                 "--pairs", "v(xa.gate):v(xa.bias)", "--names", "v(xa.bias),v(xa.gate)"))
    assert values["err_xa_gate_mv"] == pytest.approx(error_at(0.2, 3e-6), rel=0.01)


def test_ngspice_rc():
    # Each gate follows its bias through RC, so after the ramp the error decays with tau = RC
    values = figures(run_startup(CASES, "--file", "startup_rc.txt", "--at", "20e-6",
                                 "--pairs", "x1.gate:x1.bias,x2.gate:x2.bias"))
    slope = 0.6 / RAMP
    for gate, tau in (("x1_gate", 1.5e-6), ("x2_gate", 3e-6)):
        start_error = slope * tau * (1 - math.exp(-RAMP / tau))
        assert values[f"tau_{gate}_us"] == pytest.approx(tau * 1e6, rel=0.02)
        assert values[f"err_{gate}_mv"] == pytest.approx(error_at(start_error, tau), rel=0.02, abs=1e-3)
    assert values["qfg_err_mv"] == values["err_x2_gate_mv"]


# Bad input
def test_at_beyond_end(tmp_path):
    time = record_time(end=15e-6)
    write_pairs(tmp_path / "startup.txt", time, bias(time) + settling(time, 0.2, 1.5e-6), bias(time))
    result = run_startup(tmp_path, "--file", "startup.txt", "--at", "20e-6", "--pairs", "gate:bias")
    assert result.returncode != 0 and "outside the record" in result.stderr
    assert "=" not in result.stdout


@pytest.mark.parametrize("kind", ["missing", "empty", "garbled", "nan", "columns", "unknown_node"])
def test_bad_input_fails(tmp_path, kind):
    path = tmp_path / "startup.txt"
    options = ["--pairs", "gate:bias"]
    if kind == "empty":
        path.write_text("")
    elif kind != "missing":
        time = record_time()
        write_pairs(path, time, bias(time) + settling(time, 0.2, 1.5e-6), bias(time))
        lines = path.read_text().splitlines()
        if kind == "garbled":
            lines[50] = lines[50].replace("e-", "q-", 1)
        elif kind == "nan":
            lines[50] = " 1.0e-06  nan  1.0e-06  0.6"
        elif kind == "columns":
            lines[50] = " ".join(lines[50].split()[:3])
        else:
            options = ["--pairs", "gate:vbias", "--names", "gate,bias"]
        path.write_text("\n".join(lines) + "\n")
    result = run_startup(tmp_path, "--file", "startup.txt", "--at", "20e-6", *options)
    print(result.stderr)
    assert result.returncode != 0
    assert "startup: error:" in result.stderr
    assert "=" not in result.stdout


def test_bad_pairs_option(tmp_path):
    result = run_startup(tmp_path, "--file", "startup.txt", "--at", "20e-6", "--pairs", "gate,bias")
    assert result.returncode != 0 and "gate:bias" in result.stderr
