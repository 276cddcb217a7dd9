# Record script tests

import math
import shutil
import sys

import numpy as np
import pytest

from scripts import ROOT

sys.path.insert(0, str(ROOT / "doc"))
import records  # noqa: E402
import waveform  # noqa: E402

CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
OFFSET_NAMES = ["vout_offset_mv", "vos_mv", "ib_ua", "rf_kohm"]


def case_log(folder, case):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / case, folder / "run.log")
    return folder


def edit_log(folder, old, new):
    path = folder / "run.log"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# Printed figures
def test_figures_of_a_run(tmp_path):
    folder = case_log(tmp_path / "tt_gain_db_20.0", "records_offset_20db.log")
    values = records.read_figures(folder, OFFSET_NAMES + ["gain_db"])
    print(values)
    assert values == {"vout_offset_mv": -30.3706, "vos_mv": -1.08752, "ib_ua": 2.1699,
                      "rf_kohm": 8.9858, "gain_db": 19.8556}


def test_measure_lines_are_not_figures(tmp_path):
    # A meas line prints its name padded, and only echo lines are figures
    folder = case_log(tmp_path / "run", "records_offset_20db.log")
    with pytest.raises(records.RecordError, match="offset_v not printed"):
        records.read_figures(folder, ["offset_v"])


@pytest.mark.parametrize("old, new, message", [
    ("vos_mv = -1.08752", "vos_mv = ", "not a number"),
    ("vos_mv = -1.08752", "vos_mv = -1.0x8752", "not a number"),
    ("vos_mv = -1.08752", "vos_mv = nan", "is nan"),
    ("ib_ua = 2.1699", "ib_ua = inf", "is inf"),
    ("ib_ua = 2.1699", "ib_ua = 2.1699\nib_ua = 2.1699", "more than once"),
    ("rf_kohm = 8.9858", "", "rf_kohm not printed"),
    ("rf_kohm = 8.9858", "rf_kohm = 8.9858\nError: &vout_offset_mv: no such variable.", "Error"),
])
def test_garbled_log_fails(tmp_path, old, new, message):
    folder = case_log(tmp_path / "run", "records_offset_20db.log")
    edit_log(folder, old, new)
    with pytest.raises(records.RecordError, match=message) as error:
        records.read_figures(folder, OFFSET_NAMES)
    print(error.value)


def test_missing_run_fails(tmp_path):
    with pytest.raises(records.RecordError, match="no such run folder"):
        records.read_figures(tmp_path / "absent", OFFSET_NAMES)
    (tmp_path / "empty").mkdir()
    with pytest.raises(records.RecordError, match="run.log: no such file"):
        records.read_figures(tmp_path / "empty", OFFSET_NAMES)


# Failures that signoff names
SIGNOFF_OUTPUT = [
    "offset_split tt gain_db=6.0 mismatch: 1 of 4 runs failed: ngspice: Error: RHS invalid; "
    "see build/signoff/records.sim.offset_split/spec/offset_split/tt_gain_db_6.0_sample_2/run.log",
    "closed_loop tt gain_db=2.0: gain_lf_db=2.0377, bw_mhz=74.338, peaking_db=1.2595",
    "row bw, not measured: 1 of 3 runs gave no value: at tt gain_db=0.0, ngspice: Error: unknown; "
    "see build/signoff/records.sim.closed_loop/spec/closed_loop/tt_gain_db_0.0/run.log",
    "Not a sign-off. Configured netlists; runs in build/signoff/records.sim.offset_split/spec",
]


def test_signoff_failures():
    failures = records.signoff_failures(SIGNOFF_OUTPUT, root=ROOT)
    print(failures)
    folder = records.case_folder("offset_split", "tt", 6, 2)
    assert list(failures) == [folder.resolve()]
    assert failures[folder.resolve()].startswith("offset_split tt gain_db=6.0 mismatch: 1 of 4 runs failed")


def offset_run(tmp_path, returncode=0, output=()):
    run = records.Run("offset_split", ["tt"], gains=[20], samples=2, runs=tmp_path)
    for sample in (1, 2):
        case_log(run.folder("tt", 20, sample), "records_offset_20db.log")
    run.returncode = returncode
    run.output = list(output)
    return run


def test_collect_good_runs(tmp_path):
    figures, failed = records.collect(offset_run(tmp_path), OFFSET_NAMES)
    print(figures, failed)
    assert sorted(figures) == [("tt", 20, 1), ("tt", 20, 2)] and failed == []


def test_collect_lists_a_voided_run(tmp_path):
    run = offset_run(tmp_path, returncode=1)
    edit_log(run.folder("tt", 20, 2), "ib_ua = 2.1699", "ib_ua = ")
    figures, failed = records.collect(run, OFFSET_NAMES)
    print(failed)
    assert list(figures) == [("tt", 20, 1)]
    assert len(failed) == 1 and failed[0][:2] == ("offset_split", "tt, 20 dB, sample 2")


def test_collect_trusts_signoff_over_a_clean_log(tmp_path):
    run = offset_run(tmp_path, returncode=1)
    named = run.folder("tt", 20, 1)
    run.output = [f"offset_split tt gain_db=20.0 mismatch: 1 of 2 runs failed: timed out; see {named}/run.log"]
    figures, failed = records.collect(run, OFFSET_NAMES)
    print(failed)
    assert list(figures) == [("tt", 20, 2)]
    assert failed == [("offset_split", "tt, 20 dB, sample 1",
                       "offset_split tt gain_db=20.0 mismatch: 1 of 2 runs failed: timed out")]


def test_collect_fails_an_unexplained_exit(tmp_path):
    figures, failed = records.collect(offset_run(tmp_path, returncode=2), OFFSET_NAMES)
    print(failed)
    assert len(figures) == 2
    assert failed == [("offset_split", "whole run", "signoff sim exited 2 and named no failed case")]


def test_missing_case_folder_is_a_failed_run(tmp_path):
    run = offset_run(tmp_path)
    shutil.rmtree(run.folder("tt", 20, 1))
    figures, failed = records.collect(run, OFFSET_NAMES)
    assert list(figures) == [("tt", 20, 2)]
    assert "no such run folder" in failed[0][2]


# Commands and folders
def test_command_and_folders():
    run = records.Run("closed_loop", ["tt", "ss_hot"], gains=[2, 4.5], samples=3)
    print(run.command())
    assert run.command() == ("signoff sim benches/records.toml closed_loop --corner tt,ss_hot "
                             "--at gain_db=2,4.5 --samples 3 -j 3")
    assert len(list(run.cases())) == 12
    assert run.folder("ss_hot", 4.5, 3) == (records.RUNS / "records.sim.closed_loop" / "spec" / "closed_loop"
                                            / "ss_hot_gain_db_4.5_sample_3")
    assert records.Run("noise_spectrum", ["tt"]).folder("tt").name == "tt"


# Sigma and worst
def test_sigma_known_answers():
    assert records.sigma([-2, 2]) == pytest.approx(2 * math.sqrt(2), rel=1e-9)
    assert records.sigma([1, 2, 3, 4]) == pytest.approx(math.sqrt(5 / 3), rel=1e-9)
    with pytest.raises(records.RecordError):
        records.sigma([1.0])


@pytest.mark.parametrize("values", [{"tt": 0.5, "ss_hot": 0.9, "ff_cold_highrc": None},
                                    {"ff_cold_highrc": None, "ss_hot": 0.9, "tt": 0.5}])
def test_worst_in_both_orders(values):
    assert records.worst(values, "max") == ("ss_hot", 0.9)
    assert records.worst(values, "min") == ("tt", 0.5)


def test_worst_of_failed_runs():
    assert records.worst({"tt": None}, "min") == (None, None)


# Offset split
def test_offset_parts_of_runs():
    # The extracted runs at tt hold vout = G vos - R_F ib to within the printed digits
    for case, gain_db, g_vos in (("records_offset_6db.log", 6, -2.18), ("records_offset_20db.log", 20, -10.88)):
        folder = CASES / case
        text = folder.read_text()
        sample = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()
                  if line.split(" = ")[0] in OFFSET_NAMES}
        parts = records.offset_parts(sample, gain_db)
        print(case, parts)
        assert parts[0] == pytest.approx(g_vos, abs=0.01)
        assert parts[1] == pytest.approx(19.5, abs=0.2)
        assert abs(parts[2]) < 0.02


def synthetic_samples(sign=-1):
    vos = np.array([1.0, -1.0, 2.0, -2.0])
    ib = np.array([1.0, 2.0, 3.0, 4.0])
    return [{"vos_mv": v, "ib_ua": i, "rf_kohm": 9.0, "vout_offset_mv": 10 * v + sign * 9 * i}
            for v, i in zip(vos, ib)]


def test_split_known_answer():
    split = records.split_offset(synthetic_samples(), 20)
    print(split)
    assert split["count"] == 4
    assert split["sigma_g_vos_mv"] == pytest.approx(10 * math.sqrt(10 / 3), rel=1e-6)
    assert split["sigma_rf_ib_mv"] == pytest.approx(9 * math.sqrt(5 / 3), rel=1e-6)
    assert split["mean_vout_mv"] == pytest.approx(-22.5, rel=1e-6)
    assert split["residual_mv"] == pytest.approx(0, abs=1e-9)
    assert split["correlation"] == pytest.approx(-np.corrcoef([1, -1, 2, -2], [1, 2, 3, 4])[0, 1], rel=1e-6)


def test_split_catches_a_swapped_sign():
    split = records.split_offset(synthetic_samples(sign=1), 20)
    assert split["residual_mv"] == pytest.approx(2 * 9 * 4, rel=1e-6)


def test_split_needs_two_samples():
    with pytest.raises(records.RecordError, match="two samples"):
        records.split_offset(synthetic_samples()[:1], 20)
    with pytest.raises(records.RecordError, match="two samples"):
        records.split_offset([], 20)


# Limits
def test_limits_file():
    rows, corners = records.load_limits()
    print(corners)
    assert corners == ["tt", "ss_cold", "ss_hot", "ss_hot_lowrc", "ff_cold_highrc"]
    assert records.gain_range(rows["peaking"]) == (6, 20)
    assert records.gain_range(rows["bw"]) == (14, 14)


def test_judge_bandwidth():
    rows, _ = records.load_limits()
    table = {("tt", 2): {"bw_mhz": 74, "peaking_db": 1.2},
             ("tt", 6): {"bw_mhz": 48, "peaking_db": 1.2},
             ("ss_hot", 14): {"bw_mhz": 14.9, "peaking_db": 0.1},
             ("tt", 14): {"bw_mhz": 15.0, "peaking_db": 1.0},
             ("ss_hot", 16): {"bw_mhz": 14.9, "peaking_db": 0.1},
             ("ss_hot_lowrc", 20): {"bw_mhz": 13, "peaking_db": 1.01},
             ("tt", 22): {"bw_mhz": 12, "peaking_db": 1.5}}
    misses = records.judge_bandwidth(table, rows)
    print(misses)
    assert [(row, place) for row, place, _ in misses] == [
        ("peaking", "tt, 6 dB"), ("bw", "ss_hot, 14 dB"), ("peaking", "ss_hot_lowrc, 20 dB")]


# Noise spectrum
def test_spectrum_points_of_ngspice():
    # Divider into a 318 kHz pole with 10 kOhm after it, so the input-referred noise rises past the pole
    frequency, signals = waveform.read(str(CASES / "records_noise.txt"))
    four_kt = 4 * BOLTZMANN * KELVIN
    for at in records.NOISE_POINTS:
        pole = 1 + (at * 2 * math.pi * 500 * 1e-9) ** 2
        expected = 1e9 * math.sqrt(four_kt * (500 / pole + 10e3)) * 2 * math.sqrt(pole)
        value = records.spectrum_point(frequency, signals["en_nv"], at)
        print(f"{at:g} Hz: {value:.4g} nV/rtHz, expected {expected:.4g}")
        assert value == pytest.approx(expected, rel=0.005)


def test_spectrum_point_off_the_grid():
    frequency, signals = waveform.read(str(CASES / "records_noise.txt"))
    with pytest.raises(records.RecordError, match="no point at 300000 Hz"):
        records.spectrum_point(frequency, signals["en_nv"], 3e5)
    with pytest.raises(records.RecordError, match="no point at 1e"):
        records.spectrum_point(frequency, signals["en_nv"], 1e9)
