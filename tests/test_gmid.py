# gm/ID table checks

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "sizing" / "gmid.py"
spec = importlib.util.spec_from_file_location("gmid", SCRIPT)
gmid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gmid)

THERMAL = 0.025852
SLOPE = 1.3
VT = 0.45
BETA = 200e-6
WIDTH = 10.0


def square_law(vgs):
    overdrive = vgs - VT
    return {
        "vgs": vgs,
        "current": BETA / 2 * overdrive**2,
        "gm": BETA * overdrive,
        "gds": 0.05 * BETA / 2 * overdrive**2,
        "cgg": np.full_like(vgs, 20e-15),
        "vdsat": overdrive,
    }


def write_wrdata(path, names, rows):
    lines = [" ".join(["v-sweep"] + names)]
    lines += [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# Derivation
def test_weak_inversion_gm_id_is_exact():
    vgs = np.arange(0.0, 0.3, 0.005)
    current = 1e-12 * np.exp(vgs / (SLOPE * THERMAL))
    assert np.allclose(gmid.gm_id_numeric(vgs, current), 1 / (SLOPE * THERMAL), rtol=1e-9)


def test_square_law_columns():
    vgs = np.arange(0.55, 1.2, 0.005)
    device = square_law(vgs)
    table = gmid.derive(width=WIDTH, **device)
    overdrive = vgs - VT

    assert np.allclose(table["gm_id"], 2 / overdrive, rtol=1e-2)
    assert np.allclose(table["gm_model_id"], 2 / overdrive, rtol=1e-12)
    assert np.allclose(table["id_per_w"], BETA / 2 * overdrive**2 / WIDTH * 1e6)
    assert np.allclose(table["ft"], BETA * overdrive / (2 * math.pi * 20e-15))
    assert np.allclose(table["gds_id"], 0.05)
    assert np.allclose(table["vdsat"], overdrive)
    gmid.check_table(table, "square law")


def test_pfet_signs_become_magnitudes():
    vgs = np.arange(0.55, 1.2, 0.005)
    device = square_law(vgs)
    device["current"] = -device["current"]
    device["vdsat"] = -device["vdsat"]
    table = gmid.derive(width=WIDTH, **device)
    assert np.all(table["id_per_w"] > 0)
    assert np.allclose(table["gm_id"], 2 / (vgs - VT), rtol=1e-2)
    assert np.allclose(table["vdsat"], vgs - VT)


def test_gm_off_by_two_is_caught():
    vgs = np.arange(0.55, 1.2, 0.005)
    device = square_law(vgs)
    device["gm"] = device["gm"] / 2
    with pytest.raises(gmid.SweepError, match="model gm"):
        gmid.check_table(gmid.derive(width=WIDTH, **device), "half gm")


def test_falling_current_is_caught():
    vgs = np.arange(0.55, 1.2, 0.005)
    device = square_law(vgs)
    device["current"] = device["current"][::-1].copy()
    with pytest.raises(gmid.SweepError):
        gmid.check_table(gmid.derive(width=WIDTH, **device), "reversed")


def test_trim_keeps_rows_above_floor():
    table = {"id_per_w": np.array([1e-7, 2e-5, 5e-6, 1e-4, 1e-3]), "vgs": np.arange(5.0)}
    kept = gmid.trim(table, floor=1e-5)
    assert list(kept["vgs"]) == [3.0, 4.0]


# Quick look
def test_square_law_quick_look():
    vgs = np.arange(0.5, 1.2, 0.001)
    table = gmid.derive(width=WIDTH, **square_law(vgs))
    for target in (5, 10, 20):
        overdrive = 2 / target
        found_vgs, density = gmid.at_gm_id(table, target)
        assert found_vgs == pytest.approx(VT + overdrive, abs=1e-3)
        assert density == pytest.approx(BETA / 2 * overdrive**2 / WIDTH * 1e6, rel=1e-2)


def test_quick_look_takes_strong_inversion_crossing():
    vgs = np.arange(0.0, 1.2, 0.001)
    table = {
        "vgs": vgs,
        "gm_id": np.interp(vgs, [0.0, 0.3, 1.2], [15.0, 25.0, 5.0]),
        "id_per_w": np.exp(vgs),
    }
    found_vgs, _ = gmid.at_gm_id(table, 20)
    assert found_vgs == pytest.approx(0.3 + 0.9 * 5 / 20, abs=1e-6)
    assert gmid.at_gm_id(table, 30) is None


def test_quick_look_above_sweep():
    vgs = np.arange(0.55, 0.6, 0.005)
    table = gmid.derive(width=WIDTH, **square_law(vgs))
    assert gmid.at_gm_id(table, 5) is None


# Parsing
def test_read_wrdata(tmp_path):
    names = ["@m.x1.msky130_fd_pr__nfet_01v8[id]", "@m.x1.msky130_fd_pr__nfet_01v8[gm]"]
    rows = [[0.1 * index, 1e-6 * index, 2e-5] for index in range(5)]
    path = tmp_path / "probe01.txt"
    write_wrdata(path, names, rows)
    data = gmid.read_wrdata(path, names, 5)
    assert data.shape == (5, 3)
    assert data[3, 1] == pytest.approx(3e-6)


def test_missing_output_raises(tmp_path):
    with pytest.raises(gmid.SweepError, match="no sweep output"):
        gmid.read_wrdata(tmp_path / "probe01.txt", ["a"], 5)


def test_garbled_line_raises(tmp_path):
    path = tmp_path / "probe01.txt"
    write_wrdata(path, ["a"], [[0.0, 1.0], [0.1, 2.0]])
    path.write_text(path.read_text() + "2.0e-01 3.0e+0x\n")
    with pytest.raises(gmid.SweepError, match="not a number"):
        gmid.read_wrdata(path, ["a"], 3)


def test_short_line_raises(tmp_path):
    path = tmp_path / "probe01.txt"
    write_wrdata(path, ["a", "b"], [[0.0, 1.0, 2.0]])
    path.write_text(path.read_text() + "1.0e-01 3.0e+00\n")
    with pytest.raises(gmid.SweepError, match="fields"):
        gmid.read_wrdata(path, ["a", "b"], 2)


def test_truncated_sweep_raises(tmp_path):
    path = tmp_path / "probe01.txt"
    write_wrdata(path, ["a"], [[0.0, 1.0], [0.1, 2.0]])
    with pytest.raises(gmid.SweepError, match="rows"):
        gmid.read_wrdata(path, ["a"], 3)


def test_wrong_header_raises(tmp_path):
    path = tmp_path / "probe01.txt"
    write_wrdata(path, ["b"], [[0.0, 1.0]])
    with pytest.raises(gmid.SweepError, match="header"):
        gmid.read_wrdata(path, ["a"], 1)


def test_not_finite_raises(tmp_path):
    path = tmp_path / "probe01.txt"
    write_wrdata(path, ["a"], [[0.0, 1.0]])
    path.write_text(path.read_text() + "1.0e-01 nan\n")
    with pytest.raises(gmid.SweepError, match="finite"):
        gmid.read_wrdata(path, ["a"], 2)


# Deck and files
def test_deck_sets_threads_and_diffusion():
    probes = gmid.make_probes()
    deck = gmid.render_deck(gmid.TEMPLATE.read_text(), "tt", 27, probes, "/pdk/sky130.lib.spice")
    assert ".lib /pdk/sky130.lib.spice tt" in deck
    assert "set num_threads=1" in deck
    instances = [line for line in deck.splitlines() if line.startswith("x")]
    assert len(instances) == len(probes)
    for line in instances:
        assert "w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58" in line
    assert "save @m.x1.msky130_fd_pr__nfet_03v3_nvt[id]" in deck
    assert "$" not in deck


def test_table_names():
    stems = {probe.stem("tt", 27) for probe in gmid.make_probes()}
    assert "nfet_03v3_nvt_L0.6_tt_27C" in stems
    assert "pfet_01v8_lvt_L0.35_tt_27C_vds0.15" in stems
    assert len(stems) == 18


def test_written_table_says_generated(tmp_path):
    vgs = np.arange(0.55, 1.2, 0.005)
    table = gmid.derive(width=WIDTH, **square_law(vgs))
    path = tmp_path / "nfet_nokit_L0.5_tt_27C.csv"
    gmid.write_table(path, table, "synthetic square law")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Generated by sizing/gmid.py")
    assert lines[3] == ",".join(gmid.COLUMNS)
    data = np.loadtxt(path, delimiter=",", comments="#", skiprows=4)
    assert data.shape == (len(vgs), len(gmid.COLUMNS))


def test_missing_ngspice_raises():
    with pytest.raises(gmid.SweepError, match="ngspice not found"):
        gmid.find_ngspice("/nonexistent/ngspice")
