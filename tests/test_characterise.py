# Characterisation script tests

import math
import sys

import numpy as np
import pytest

from scripts import ROOT

sys.path.insert(0, str(ROOT / "doc"))
import characterise  # noqa: E402
from records import RecordError  # noqa: E402


def write_log(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def margin_run(tmp_path):
    run = characterise.Run("bias", "benches/margins.toml", ["margin_loop"], ["tt", "ss_hot"],
                           at={"gain_db": "6,20", "ibias_ua": "9.25"})
    run.out = tmp_path / "bias"
    return run


# QFG corner frequency
def test_corner_frequency():
    assert characterise.corner_frequency_khz(1.0) == pytest.approx(1e3 / (2 * math.pi), rel=1e-9)
    assert characterise.corner_frequency_khz(1.8534) == pytest.approx(85.87, abs=0.01)


@pytest.mark.parametrize("tau", [None, 0.0, -1.5, float("nan")])
def test_corner_frequency_needs_a_decay(tau):
    with pytest.raises(RecordError):
        characterise.corner_frequency_khz(tau)


# Peaking verdicts
@pytest.mark.parametrize("peaking, verdict", [
    ([0.5, 1.2], False), ([1.2, 0.5], False), ([0.9, 0.99], True), ([0.99, 0.9], True),
    ([0.5, None], None), ([None, 1.5], None)])
def test_holds(peaking, verdict):
    assert characterise.holds(peaking) is verdict


# Run folders
def test_folders_follow_the_sweep(tmp_path):
    run = margin_run(tmp_path)
    assert run.settings() == [{"gain_db": 6.0, "ibias_ua": 9.25}, {"gain_db": 20.0, "ibias_ua": 9.25}]
    folder = run.folder("margin_loop", "ss_hot", run.settings()[0])
    assert folder == tmp_path / "bias" / "spec" / "margin_loop" / "ss_hot_gain_db_6.0_ibias_ua_9.25"
    assert "--at gain_db=6,20 --at ibias_ua=9.25" in run.command().replace(str(tmp_path), "")


def test_collect_reads_and_lists_failures(tmp_path):
    run = margin_run(tmp_path)
    settings = run.settings()
    write_log(run.folder("margin_loop", "tt", settings[0]), ["worst_peaking_db = 0.61", "bw_mhz = 70.2"])
    write_log(run.folder("margin_loop", "tt", settings[1]), ["worst_peaking_db = 0.31", "bw_mhz = 12.5"])
    write_log(run.folder("margin_loop", "ss_hot", settings[0]), ["worst_peaking_db = 0.72"])
    figures, failed = characterise.collect(run)
    assert figures[("margin_loop", "tt", (("gain_db", 6.0), ("ibias_ua", 9.25)))] == {
        "worst_peaking_db": 0.61, "bw_mhz": 70.2}
    assert len(figures) == 2
    reasons = {place: reason for _, place, reason in failed}
    assert "bw_mhz not printed" in reasons["ss_hot, gain_db 6, ibias_ua 9.25"]
    assert "no such run folder" in reasons["ss_hot, gain_db 20, ibias_ua 9.25"]


def test_named_failure_is_failed(tmp_path):
    run = margin_run(tmp_path)
    folder = run.folder("margin_loop", "tt", run.settings()[0])
    write_log(folder, ["worst_peaking_db = 0.61", "bw_mhz = 70.2"])
    run.output = [f"margin_loop tt: ngspice stopped; see {folder}/run.log"]
    figures, failed = characterise.collect(run)
    assert ("margin_loop", "tt", (("gain_db", 6.0), ("ibias_ua", 9.25))) not in figures
    assert any(reason == "margin_loop tt: ngspice stopped" for _, _, reason in failed)


def test_post_figures_are_read(tmp_path):
    run = characterise.Run("core", "benches/characterisation.toml", ["power_on"], ["tt"])
    run.out = tmp_path / "core"
    folder = run.folder("power_on", "tt", {})
    write_log(folder, ["power_on_us = 1.02", "power_on_fine_us = 3.5"])
    (folder / "post.log").write_text("startup: read 1100 points\ntau_xdut_gp_us = 1.8534\n"
                                     "tau_xdut_xofol_gpo_us = 1.7323\nqfg_err_mv = 0.0215\n")
    figures, failed = characterise.collect(run)
    assert not failed
    assert figures[("power_on", "tt", ())]["tau_xdut_xofol_gpo_us"] == 1.7323
    assert figures[("power_on", "tt", ())]["power_on_us"] == 1.02


@pytest.mark.parametrize("post, message", [
    (None, "no such file"),
    ("tau_xdut_gp_us = 1.85\n", "tau_xdut_xofol_gpo_us not printed"),
    ("tau_xdut_gp_us = 1.85\ntau_xdut_xofol_gpo_us = fast\n", "not a number"),
    ("tau_xdut_gp_us = 1.85\ntau_xdut_gp_us = 1.9\ntau_xdut_xofol_gpo_us = 1.7\n", "twice")])
def test_bad_post_log_fails(tmp_path, post, message):
    folder = tmp_path / "tt"
    folder.mkdir()
    if post is not None:
        (folder / "post.log").write_text(post)
    with pytest.raises(RecordError, match=message):
        characterise.read_post(folder, ["tau_xdut_gp_us", "tau_xdut_xofol_gpo_us"])


# Worst of the corners
@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_corner_rows_pick_the_worst(order):
    values = {"tt": {"out_low_v": 0.34, "out_high_v": 0.79}, "ss_hot": {"out_low_v": 0.37, "out_high_v": 0.76}}
    figures = {("swing", corner, ()): values[corner] for corner in order}
    rows = characterise.corner_rows(figures, "swing", list(order), [
        ("Lowest OUT (V)", "out_low_v", "max", ".2f"), ("Highest OUT (V)", "out_high_v", "min", ".2f")])
    assert rows[0][-1] == "0.37 (ss_hot)"
    assert rows[1][-1] == "0.76 (ss_hot)"


def test_corner_rows_mark_a_missing_corner():
    figures = {("power", "tt", ()): {"idd_ua": 446.4}}
    rows = characterise.corner_rows(figures, "power", ["tt", "ss_hot"], [("Supply current", "idd_ua", "max", ".1f")])
    assert rows[0][1:] == ["446.4", "failed", "446.4 (tt)"]


# Curves
def test_curve_is_read(tmp_path):
    path = tmp_path / "zout.txt"
    path.write_text(" frequency zout\n 1e3 0.128\n 1e4 0.127\n 1e5 0.2\n")
    axis, values = characterise.read_curve(path, "zout")
    assert np.allclose(axis, [1e3, 1e4, 1e5])
    assert np.allclose(values, [0.128, 0.127, 0.2])


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    (" frequency zout\n 1e3 0.128\n 1e4 zero\n", "cannot parse"),
    (" frequency supply_db\n 1e3 -52\n", "no column zout"),
    ("", "no data")])
def test_bad_curve_fails(tmp_path, text, message):
    path = tmp_path / "zout.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RecordError, match=message):
        characterise.read_curve(path, "zout")
