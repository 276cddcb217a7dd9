# Tests of the CFOA model and its fitting

import dataclasses
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import cfoa_model  # noqa: E402
import fitting  # noqa: E402
import model as bench  # noqa: E402

FREQUENCY = np.logspace(4, 9, 101)
S = 2j * np.pi * FREQUENCY


def close(value, expected, tolerance=0.02):
    return abs(value - expected) <= tolerance * abs(expected)


def ideal(**changes):
    """Followers far faster than the loop, unit copies, no Miller current and no noise."""
    values = dict(
        follower_gain=1.0, follower_hz=math.inf, follower_q=0.7, follower_pole_hz=math.inf,
        rx_ohm=0.0, lx_henry=0.0, lx_tau_s=0.0, lx_kappa_s2=0.0, rs_ohm=0.0,
        copy_gain=1.0, copy_dc_siemens=0.0, copy_miller_farad=0.0, copy_miller_tau_s=0.0,
        load_miller_farad=0.0, load_lead_s=0.0, z0_ohm=math.inf, cz_farad=1e-12,
        output_gain=1.0, output_hz=math.inf, output_q=0.7, output_pole_hz=math.inf,
        rf_ohm=9e3, temp_c=27.0,
        follower_noise_v=0.0, follower_noise_corner_hz=0.0, z_noise_a=0.0, z_noise_corner_hz=0.0,
        output_noise_v=0.0, output_noise_corner_hz=0.0)
    values.update(changes)
    return cfoa_model.Parameters(**values)


# Fits of known responses
@pytest.mark.parametrize("gain, pole_hz, q", [(0.999, 100e6, 0.68), (0.98, 60e6, 1.2)])
def test_two_pole_known(gain, pole_hz, q):
    print("fitting a two-pole response of", gain, pole_hz, q)
    response = cfoa_model.two_pole(gain, pole_hz, q, S)
    fitted = fitting.fit_two_pole(FREQUENCY, response, "test")
    assert close(fitted[0], gain, 1e-3)
    assert close(fitted[1], pole_hz)
    assert close(fitted[2], q)


def test_two_pole_unstable_fails():
    print("fitting a right-half-plane pair")
    response = 1 / (1 - S / (2 * np.pi * 80e6 * 0.7) + (S / (2 * np.pi * 80e6)) ** 2)
    with pytest.raises(fitting.FitError, match="stable"):
        fitting.fit_two_pole(FREQUENCY, response, "test")


@pytest.mark.parametrize("pair_hz, pole_hz", [(170e6, 60e6), (420e6, 45e6), (150e6, 100e6)])
def test_pole_pair_known(pair_hz, pole_hz):
    print("fitting the follower's pair and pole", pair_hz, pole_hz)
    p = ideal(follower_gain=1.0001, follower_hz=pair_hz, follower_q=fitting.FOLLOWER_Q, follower_pole_hz=pole_hz)
    gain, fitted_pair, q, fitted_pole = fitting.fit_pole_pair(FREQUENCY, cfoa_model.follower(p, S), "test")
    assert close(gain, 1.0001, 1e-4)
    assert close(fitted_pole, pole_hz, 0.03)
    assert close(fitted_pair, pair_hz, 0.05)
    assert q == fitting.FOLLOWER_Q


def test_pole_in_right_half_plane_fails():
    print("fitting a follower whose pole has the wrong sign")
    response = cfoa_model.two_pole(1.0, 170e6, 0.67, S) / (1 - S / (2 * np.pi * 60e6))
    with pytest.raises(fitting.FitError, match="misses"):
        fitting.fit_pole_pair(FREQUENCY, response, "test")


@pytest.mark.parametrize("resistance, inductance, tau", [(7.0, 2.6e-6, 1.0e-9), (300.0, 1.2e-6, 0.4e-9)])
def test_impedance_known(resistance, inductance, tau):
    print("fitting Z_X of", resistance, inductance, tau)
    impedance = resistance + S * inductance * (1 - S * tau)
    fitted = fitting.fit_impedance(FREQUENCY, impedance, "test")
    assert abs(fitted[0] - resistance) < 0.02 * abs(impedance[FREQUENCY <= 5e7]).max()
    assert close(fitted[1], inductance)
    assert close(fitted[2], tau, 0.05)


@pytest.mark.parametrize("kappa", [1.2e-18, -1.2e-18, 3.6e-18])
def test_impedance_third_term_known(kappa):
    print("fitting the s^3 term of Z_X", kappa)
    p = ideal(rx_ohm=7.7, lx_henry=4.1e-6, lx_tau_s=1.1e-9, lx_kappa_s2=kappa)
    resistance, inductance, tau, fitted = fitting.fit_impedance(FREQUENCY, cfoa_model.z_x(p, S), "test")
    assert close(inductance, 4.1e-6)
    assert close(tau, 1.1e-9, 0.05)
    assert close(fitted, kappa, 0.05)


def test_impedance_of_flipped_sign_fails():
    print("fitting Z_X read with the wrong sign of the imaginary part")
    p = ideal(rx_ohm=7.7, lx_henry=4.1e-6, lx_tau_s=1.1e-9, lx_kappa_s2=1.2e-18)
    with pytest.raises(fitting.FitError, match="inductive"):
        fitting.fit_impedance(FREQUENCY, np.conj(cfoa_model.z_x(p, S)), "test")


def test_capacitive_output_fails():
    print("fitting a capacitive output")
    impedance = 100 + 1 / (S * 1e-12)
    with pytest.raises(fitting.FitError, match="inductive"):
        fitting.fit_impedance(FREQUENCY, impedance, "test")


def test_copy_from_load_known():
    print("fitting the copy gain and its Miller current")
    z_x = 7 + S * 2.6e-6 * (1 - S * 1e-9)
    copied = 0.985 * (1 - S * 0.65e-12 * z_x)
    gain, capacitance, lead_s = fitting.fit_copy_from_load(FREQUENCY, copied, z_x, "test")
    assert close(gain, 0.985, 1e-3)
    assert close(capacitance, 0.65e-12)
    assert abs(lead_s) < 1e-12


@pytest.mark.parametrize("lead_s", [0.65e-9, -0.65e-9, 1.3e-9])
def test_copy_lead_known(lead_s):
    print("fitting load_lead_s of the copies", lead_s)
    p = ideal(rx_ohm=7.7, lx_henry=4.1e-6, lx_tau_s=1.1e-9, lx_kappa_s2=1.2e-18,
              copy_gain=0.9995, load_miller_farad=1.17e-12, load_lead_s=lead_s)
    z_x = cfoa_model.z_x(p, S)
    gain, capacitance, fitted = fitting.fit_copy_from_load(FREQUENCY, cfoa_model.copy_from_load(p, S), z_x, "test")
    assert close(gain, 0.9995, 1e-3)
    assert close(capacitance, 1.17e-12)
    assert close(fitted, lead_s)


def test_copy_on_other_frequencies_fails():
    print("fitting a copy against Z_X from a run with other frequency points")
    p = ideal(rx_ohm=7.7, lx_henry=4.1e-6, lx_tau_s=1.1e-9, copy_gain=0.9995, load_miller_farad=1.17e-12,
              load_lead_s=0.65e-9)
    z_x = cfoa_model.z_x(p, S[::2])
    with pytest.raises(fitting.FitError, match="differ in shape"):
        fitting.fit_copy_from_load(FREQUENCY, cfoa_model.copy_from_load(p, S), z_x, "test")


def test_copy_of_wrong_sign_fails():
    print("fitting a copy of the wrong sign")
    z_x = 7 + S * 2.6e-6
    with pytest.raises(fitting.FitError, match="far from 1"):
        fitting.fit_copy_from_load(FREQUENCY, -0.985 * np.ones_like(S), z_x, "test")


def test_copy_from_source_known():
    print("fitting the copied Miller current")
    follower = cfoa_model.two_pole(1.0, 100e6, 0.7, S)
    copied = 0.99 * follower * (2.4e-6 + S * 0.9e-12 / (1 + S * 0.7e-9))
    conductance, capacitance, tau = fitting.fit_copy_from_source(FREQUENCY, copied, follower, 0.99, "test")
    assert close(conductance, 2.4e-6)
    assert close(capacitance, 0.9e-12)
    assert close(tau, 0.7e-9, 0.05)


def test_node_known():
    print("fitting Z_0 and C_Z")
    z0, cz = fitting.fit_node(FREQUENCY, 1 / 690e3 + S * 0.96e-12, "test")
    assert close(z0, 690e3, 1e-3)
    assert close(cz, 0.96e-12, 1e-3)


def test_noise_known():
    print("fitting a white and 1/f noise density")
    spectrum = 17e-9 * np.sqrt(1 + 140e3 / FREQUENCY)
    white, corner = fitting.fit_noise(FREQUENCY, spectrum, "test")
    assert close(white, 17e-9)
    assert close(corner, 140e3, 0.05)


# Bad input
@pytest.mark.parametrize("damage", ["nan", "short", "backwards"])
def test_garbled_response_fails(damage):
    print("fitting a garbled response:", damage)
    frequency = FREQUENCY.copy()
    response = cfoa_model.two_pole(1.0, 100e6, 0.7, S)
    if damage == "nan":
        response[40] = np.nan
    elif damage == "short":
        frequency, response = frequency[:10], response[:10]
    else:
        frequency = frequency[::-1]
    with pytest.raises(fitting.FitError):
        fitting.fit_two_pole(frequency, response, "test")


def test_missing_block_output_fails(tmp_path):
    print("reading a block run that wrote nothing")
    with pytest.raises(bench.BenchError, match="no such file"):
        bench.complex_columns(tmp_path, "model_source.txt", "follower")


@pytest.mark.parametrize("last_row, columns, message", [
    (" 2e4 1.0 garbage", ("follower",), "cannot parse"),
    (" 2e4 1.0 0.0", ("follower", "copied"), "no column")])
def test_garbled_block_output_fails(tmp_path, last_row, columns, message):
    print("reading a block run that is cut short or lacks a column")
    (tmp_path / "model_source.txt").write_text(
        f" frequency real(follower) imag(follower)\n 1e4 1.0 0.0\n{last_row}\n")
    with pytest.raises(bench.BenchError, match=message):
        bench.complex_columns(tmp_path, "model_source.txt", *columns)


def test_missing_printed_figure_fails():
    with pytest.raises(bench.BenchError, match="bw_mhz"):
        bench.figure({"gain_db": 13.9}, "bw_mhz", "closed_loop")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    print("running the bench with no corner")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# Closed loop against known answers
def test_single_pole_bandwidth():
    print("closed loop with ideal followers")
    p = ideal()
    rg = p.rf_ohm / (10 ** (14 / 20) - 1)
    grid = np.logspace(4, 9, 4001)
    response = cfoa_model.closed_loop(p, grid, rg)
    assert close(abs(response[0]), 10 ** (14 / 20), 1e-4)
    assert close(cfoa_model.bandwidth(grid, response), 1 / (2 * math.pi * p.cz_farad * p.rf_ohm), 0.005)


def test_second_order_term():
    print("closed loop with Z_X = R_X + sL against its closed form")
    p = ideal(rx_ohm=100.0, rs_ohm=400.0, lx_henry=2.6e-6)
    rg = 2.24e3
    gain = 1 + p.rf_ohm / rg
    expected = gain / (1 + S * p.cz_farad * (p.rf_ohm + gain * 500.0) + S ** 2 * gain * p.lx_henry * p.cz_farad)
    assert np.allclose(cfoa_model.closed_loop(p, FREQUENCY, rg), expected, rtol=1e-9)


def test_finite_transimpedance_gain_error():
    print("gain error from Z_0")
    p = ideal(z0_ohm=600e3, rs_ohm=500.0)
    rg = 2.24e3
    gain = 1 + p.rf_ohm / rg
    expected = 20 * math.log10(1 / (1 + (p.rf_ohm + gain * 500.0) / 600e3))
    assert abs(cfoa_model.gain_error_db(p, rg, 20 * math.log10(gain), 1e3) - expected) < 1e-4
    assert close(cfoa_model.transimpedance_ohm(p), 600e3, 1e-9)
    assert cfoa_model.inm_resistance_ohm(p) == 500.0


def test_bandwidth_takes_last_crossing():
    print("bandwidth of a response that dips and recovers")
    grid = np.logspace(4, 9, 2001)
    dip = 1 - 0.8 * np.exp(-((np.log10(grid) - 6) / 0.1) ** 2)
    response = dip / (1 + 1j * grid / 20e6)
    assert close(cfoa_model.bandwidth(grid, response), 20e6, 0.01)


def test_flat_response_fails():
    with pytest.raises(ValueError, match="never falls"):
        cfoa_model.bandwidth(FREQUENCY, np.ones_like(FREQUENCY))


@pytest.mark.parametrize("order", [(6, 20), (20, 6)])
def test_worst_peaking_in_both_orders(order):
    print("worst peaking over gains in order", order)
    p = ideal(rs_ohm=0.0, lx_henry=10e-6, cz_farad=0.3e-12)
    grid = np.logspace(5, 9, 2001)
    rg_by_gain = {gain: p.rf_ohm / (10 ** (gain / 20) - 1) for gain in order}
    gain, peaking = cfoa_model.worst_peaking(p, grid, rg_by_gain)
    peaks = {g: cfoa_model.peaking_db(grid, cfoa_model.closed_loop(p, grid, r)) for g, r in rg_by_gain.items()}
    assert peaks[20] > peaks[6] + 0.1
    assert gain == 20 and peaking == peaks[20]


def test_rg_for_gain():
    rf = 9e3
    assert close(cfoa_model.rg_for_gain(rf, rf / (10 ** 0.7 - 1), 14, 20), rf / 9, 1e-9)
    assert close(cfoa_model.rg_for_gain(rf, 1.1 * rf / (10 ** 0.7 - 1), 14, 6), 1.1 * rf / (10 ** 0.3 - 1), 1e-9)


def test_resistor_noise_alone():
    print("input noise of the resistors alone")
    p = ideal(cz_farad=1e-15)
    rg = 2.24e3
    gain = 1 + p.rf_ohm / rg
    thermal = 4 * cfoa_model.BOLTZMANN * (p.temp_c + 273.15)
    expected = math.sqrt(thermal * (1e3 + p.rf_ohm / gain))
    assert close(float(cfoa_model.input_noise(p, 1e5, rg)), expected, 1e-3)


def test_follower_noise_referred_one_to_one():
    print("input noise of the follower alone")
    p = ideal(cz_farad=1e-15, follower_noise_v=17e-9, temp_c=-273.15)
    assert close(float(cfoa_model.input_noise(p, 1e5, 2.24e3)), 17e-9, 1e-3)


def test_z_noise_referred_through_the_loop():
    print("input noise of the copies' current alone")
    p = ideal(cz_farad=1e-15, z_noise_a=8.8e-12, temp_c=-273.15, rs_ohm=500.0)
    rg = 2.24e3
    gain = 1 + p.rf_ohm / rg
    expected = 8.8e-12 * (p.rf_ohm + gain * 500.0) / gain
    assert close(float(cfoa_model.input_noise(p, 1e5, rg)), expected, 1e-3)


def test_parameters_round_trip():
    p = ideal()
    assert cfoa_model.Parameters(**p.as_dict()) == p
    assert set(p.as_dict()) == {field.name for field in dataclasses.fields(p)}


def test_compose_puts_corner_first_and_roots_includes():
    print("composing the block deck")
    text = bench.compose("benches/model_blocks.sp", "/run/header.spice", "/run/cells.spice").splitlines()
    assert text[0] == "* CFOA model blocks"
    assert text[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {ROOT / 'cells/cfoa.sp'}" in text
    assert not any(line.startswith(".include cells/") for line in text)
