# Power-down bench tests

import numpy as np
import pytest

from scripts import ROOT, figures, run_script

SCRIPT = ROOT / "benches" / "powerdown.py"
RELEASE = 10e-6
EDGE = 10e-9
VDD = 1.2
PAIRS = "x.gp:x.vqp,x.gpo:x.vqp"
OPTIONS = ["--file", "powerdown.txt", "--pd", "pd", "--out", "out", "--pairs", PAIRS]


def run_powerdown(folder, *options):
    return run_script(SCRIPT, folder, *(options or OPTIONS))


def record_time(end=30e-6):
    generator = np.random.default_rng(3)
    time = np.concatenate([[0], np.cumsum(generator.uniform(2e-9, 20e-9, 4000))])
    return np.append(time[time < end], end)


def pd_wave(time, release=RELEASE):
    high = VDD * np.minimum(time / 1e-6, 1)
    return np.where(time < release, high, np.clip(VDD * (1 - (time - release) / EDGE), 0, VDD))


def settle(time, start, final, tau, delay=0.0):
    # From start at the PD edge plus a delay, decaying to final
    moment = RELEASE + EDGE / 2 + delay
    return np.where(time < moment, start, final + (start - final) * np.exp(-(time - moment) / tau))


def exit_time(start, final, tau, band, delay=0.0):
    return delay + tau * np.log(abs(start - final) / band)


def write_record(path, time, signals, header=True):
    columns = []
    names = []
    for name, signal in signals.items():
        columns += [time, signal]
        names += ["time", name]
    np.savetxt(path, np.column_stack(columns), fmt="% .10e")
    if header:
        path.write_text(" ".join(names) + "\n" + path.read_text())


def record(time, gp=(0.2, 0.6e-6), gpo=(0.1, 0.3e-6), out=(0.3, 0.2e-6)):
    vqp = np.full_like(time, 0.66)
    return {
        "v(pd)": pd_wave(time),
        "v(out)": settle(time, 0.6 + out[0], 0.6, out[1]),
        "v(x.gp)": settle(time, 0.66 + gp[0], 0.66, gp[1]),
        "v(x.vqp)": vqp,
        "v(x.gpo)": settle(time, 0.66 - gpo[0], 0.66, gpo[1]),
    }


# Known settling
@pytest.mark.parametrize("slow", ["gp", "gpo", "out"])
def test_last_exit_is_the_slowest(tmp_path, slow):
    time = record_time()
    taus = {"gp": 0.4e-6, "gpo": 0.4e-6, "out": 0.3e-6}
    taus[slow] = 1.5e-6
    signals = record(time, gp=(0.2, taus["gp"]), gpo=(0.1, taus["gpo"]), out=(0.3, taus["out"]))
    write_record(tmp_path / "powerdown.txt", time, signals)
    values = figures(run_powerdown(tmp_path))
    expected = {
        "x_gp": exit_time(0.2, 0, taus["gp"], 5e-3),
        "x_gpo": exit_time(0.1, 0, taus["gpo"], 5e-3),
        "out": exit_time(0.3, 0, taus["out"], 10e-3),
    }
    for name, moment in expected.items():
        assert values[f"wake_{name}_us"] == pytest.approx(moment * 1e6, abs=0.03)
    assert values["wake_us"] == pytest.approx(max(expected.values()) * 1e6, abs=0.03)
    assert values["wake_us"] == max(values[f"wake_{name}_us"] for name in expected)


def test_last_exit_not_first_entry(tmp_path):
    # OUT rests at its final value, then rings out of the band and back
    time = record_time()
    signals = record(time)
    ring = 0.05 * np.exp(-(time - 12e-6) / 0.5e-6) * np.sin(2 * np.pi * 2e6 * (time - 12e-6))
    signals["v(out)"] = 0.6 + np.where(time > 12e-6, ring, 0.0)
    write_record(tmp_path / "powerdown.txt", time, signals)
    values = figures(run_powerdown(tmp_path))
    assert values["wake_out_us"] > 2.0
    assert values["wake_out_us"] < 2.0 + 0.5 * np.log(5) + 0.3


def test_band_widths(tmp_path):
    # 8 mV on OUT is inside its band and 8 mV on a gate is not
    time = record_time()
    signals = record(time, gp=(8e-3, 1e-6), out=(8e-3, 1e-6))
    write_record(tmp_path / "powerdown.txt", time, signals)
    values = figures(run_powerdown(tmp_path))
    assert values["wake_out_us"] == pytest.approx(0.0, abs=0.03)
    assert values["wake_x_gp_us"] == pytest.approx(np.log(8 / 5), abs=0.03)


def test_release_from_the_edge(tmp_path):
    # The same settling after a later release reads the same time
    time = record_time()
    signals = record(time)
    shift = 3e-6
    later = {name: np.interp(time - shift, time, signal) for name, signal in signals.items()}
    write_record(tmp_path / "early.txt", time, signals)
    write_record(tmp_path / "late.txt", time, later)
    early = figures(run_powerdown(tmp_path, *OPTIONS[:1], "early.txt", *OPTIONS[2:]))
    late = figures(run_powerdown(tmp_path, *OPTIONS[:1], "late.txt", *OPTIONS[2:]))
    assert late["wake_us"] == pytest.approx(early["wake_us"], abs=0.03)


def test_end_residual(tmp_path):
    time = record_time()
    signals = record(time)
    signals["v(x.gpo)"] = signals["v(x.gpo)"] + 0.4e-3
    write_record(tmp_path / "powerdown.txt", time, signals)
    values = figures(run_powerdown(tmp_path))
    assert values["end_x_gpo_mv"] == pytest.approx(0.4, abs=1e-3)
    assert values["end_x_gp_mv"] == pytest.approx(0.0, abs=1e-3)


# Records that cannot give a wake-up time
def test_gate_not_settled_fails(tmp_path):
    time = record_time()
    write_record(tmp_path / "powerdown.txt", time, record(time, gp=(0.2, 8e-6)))
    result = run_powerdown(tmp_path)
    assert result.returncode != 0 and "too short to settle" in result.stderr
    assert "wake_us" not in result.stdout


def test_out_never_settles_fails(tmp_path):
    time = record_time()
    signals = record(time)
    signals["v(out)"] = 0.6 + 0.05 * np.sin(2 * np.pi * 1e6 * time)
    write_record(tmp_path / "powerdown.txt", time, signals)
    result = run_powerdown(tmp_path)
    assert result.returncode != 0 and "stays in its band only" in result.stderr
    assert "wake_us" not in result.stdout


def test_late_exit_fails(tmp_path):
    # A step 2 us before the end leaves too little of the record to call OUT settled
    time = record_time()
    signals = record(time)
    signals["v(out)"] = np.where(time < 28e-6, 0.65, 0.6)
    write_record(tmp_path / "powerdown.txt", time, signals)
    result = run_powerdown(tmp_path)
    assert result.returncode != 0 and "stays in its band only" in result.stderr


@pytest.mark.parametrize("kind", ["never_high", "never_falls", "rises_again"])
def test_bad_pd_fails(tmp_path, kind):
    time = record_time()
    signals = record(time)
    if kind == "never_high":
        signals["v(pd)"] = np.zeros_like(time)
    elif kind == "never_falls":
        signals["v(pd)"] = VDD * np.minimum(time / 1e-6, 1)
    else:
        signals["v(pd)"] = np.where(time > 20e-6, VDD, signals["v(pd)"])
    write_record(tmp_path / "powerdown.txt", time, signals)
    result = run_powerdown(tmp_path)
    assert result.returncode != 0 and "powerdown: error: PD" in result.stderr
    assert "wake_us" not in result.stdout


@pytest.mark.parametrize("kind", ["missing", "empty", "garbled", "nan", "no_header", "unknown_node"])
def test_bad_input_fails(tmp_path, kind):
    path = tmp_path / "powerdown.txt"
    options = OPTIONS
    if kind == "empty":
        path.write_text("")
    elif kind != "missing":
        time = record_time()
        write_record(path, time, record(time), header=kind != "no_header")
        lines = path.read_text().splitlines()
        if kind == "garbled":
            lines[50] = lines[50].replace("e-", "q-", 1)
        elif kind == "nan":
            fields = lines[50].split()
            fields[3] = "nan"
            lines[50] = " ".join(fields)
        elif kind == "unknown_node":
            options = OPTIONS[:-1] + ["x.gp:x.vqp,x.gpo:x.vbias"]
        path.write_text("\n".join(lines) + "\n")
    result = run_powerdown(tmp_path, *options)
    print(result.stderr)
    assert result.returncode != 0
    assert "powerdown: error:" in result.stderr
    assert "=" not in result.stdout
