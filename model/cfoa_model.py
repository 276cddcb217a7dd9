# CFOA small-signal model

from dataclasses import dataclass, fields

import numpy as np

BOLTZMANN = 1.380649e-23


@dataclass
class Parameters:
    # input follower, INP to X with nothing drawn from INM
    follower_gain: float
    follower_hz: float
    follower_q: float
    follower_pole_hz: float

    # output impedance at X, and R_S between X and INM
    rx_ohm: float
    lx_henry: float
    lx_tau_s: float
    lx_kappa_s2: float
    rs_ohm: float

    # copies into Z
    copy_gain: float
    copy_dc_siemens: float
    copy_miller_farad: float
    copy_miller_tau_s: float
    load_miller_farad: float
    load_lead_s: float

    # Z node and output follower in place
    z0_ohm: float
    cz_farad: float
    output_gain: float
    output_hz: float
    output_q: float
    output_pole_hz: float

    # gain network and temperature
    rf_ohm: float
    temp_c: float

    # noise densities, white level and 1/f corner
    follower_noise_v: float
    follower_noise_corner_hz: float
    z_noise_a: float
    z_noise_corner_hz: float
    output_noise_v: float
    output_noise_corner_hz: float

    def as_dict(self):
        return {field.name: getattr(self, field.name) for field in fields(self)}


def two_pole(gain, pole_hz, q, s):
    w = 2 * np.pi * pole_hz
    return gain / (1 + s / (w * q) + (s / w) ** 2)


def pole_pair(gain, pair_hz, q, pole_hz, s):
    return two_pole(gain, pair_hz, q, s) / (1 + s / (2 * np.pi * pole_hz))


def follower(p, s):
    """V(X)/V(INP) with nothing drawn from INM, a real pole times a pair."""
    return pole_pair(p.follower_gain, p.follower_hz, p.follower_q, p.follower_pole_hz, s)


def z_x(p, s):
    """Output impedance of the input follower at X, R_X + sL (1 - s tau_X + s^2 kappa_X).

    tau_X gives the rise of the real part near 100 MHz, and kappa_X the fall of the inductance
    toward the top of the band that the follower's real pole brings.
    """
    return p.rx_ohm + s * p.lx_henry * (1 - s * p.lx_tau_s + s ** 2 * p.lx_kappa_s2)


def z_inm(p, s):
    return p.rs_ohm + z_x(p, s)


def copy_from_source(p, s):
    """Current into Z per volt at INP with nothing drawn from INM: the copied Miller and X-node
    current, and a small DC term from the copies' unequal V_DS."""
    return p.copy_gain * follower(p, s) * (
        p.copy_dc_siemens + s * p.copy_miller_farad / (1 + s * p.copy_miller_tau_s))


def copy_from_load(p, s):
    """Current into Z per ampere drawn from INM, k (1 + s tau_k - s C_k Z_X).

    The pair also charges the Miller capacitor as X moves by Z_X I, and the copies pass that
    current on. The gate swing on GN that sets the pair's current drives the Miller capacitor
    as well, so the copies lead the drawn current by tau_k, about C_c/g_m of the pair.
    """
    return p.copy_gain * (1 + s * p.load_lead_s - s * p.load_miller_farad * z_x(p, s))


def z_node(p, s):
    """Z_0 in parallel with C_Z."""
    return 1 / (1 / p.z0_ohm + s * p.cz_farad)


def output_follower(p, s):
    """V(OUT)/V(Z) in place, a real pole times a pair as in the input follower."""
    return pole_pair(p.output_gain, p.output_hz, p.output_q, p.output_pole_hz, s)


def gain_of(rf_ohm, rg_ohm):
    return 1 + rf_ohm / rg_ohm


def loop(p, s, rg_ohm):
    """Terms of the closed loop.

    V(INM) = A V_S - Z_INM I and V(OUT) = M V_S + T I, where I is drawn from INM, and the gain
    network gives I = V(INM)/(R_F || R_G) - V(OUT)/R_F. So I = (G A - M) V_S / D with
    D = R_F + G Z_INM + T, whose product with 1/Z_Z holds the s^2 G L C_Z term.
    """
    gain = gain_of(p.rf_ohm, rg_ohm)
    transimpedance = output_follower(p, s) * copy_from_load(p, s) * z_node(p, s)
    feedforward = output_follower(p, s) * copy_from_source(p, s) * z_node(p, s)
    denominator = p.rf_ohm + gain * z_inm(p, s) + transimpedance
    return gain, transimpedance, feedforward, denominator


def closed_loop(p, frequency, rg_ohm):
    """V(OUT)/V(SRC) with R_G from INM to a mid-supply reference."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    gain, transimpedance, feedforward, denominator = loop(p, s, rg_ohm)
    return feedforward + transimpedance * (gain * follower(p, s) - feedforward) / denominator


def inm_response(p, frequency, rg_ohm):
    """V(INM)/V(SRC) in the closed loop."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    gain, transimpedance, feedforward, denominator = loop(p, s, rg_ohm)
    drawn = (gain * follower(p, s) - feedforward) / denominator
    return follower(p, s) - z_inm(p, s) * drawn


def bandwidth(frequency, response, reference_hz=1e5):
    """-3 dB frequency against the gain at reference_hz, at the last downward crossing."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = 20 * np.log10(np.abs(response))
    reference = np.interp(np.log10(reference_hz), np.log10(frequency), magnitude)
    below = magnitude < reference - 3
    crossings = np.nonzero(~below[:-1] & below[1:])[0]
    if len(crossings) == 0:
        raise ValueError("the response never falls 3 dB below its low-frequency gain")
    index = crossings[-1]
    level = reference - 3
    fraction = (magnitude[index] - level) / (magnitude[index] - magnitude[index + 1])
    logs = np.log10(frequency[index:index + 2])
    return 10 ** (logs[0] + fraction * (logs[1] - logs[0]))


def peaking_db(frequency, response, reference_hz=1e5):
    magnitude = 20 * np.log10(np.abs(response))
    reference = np.interp(np.log10(reference_hz), np.log10(frequency), magnitude)
    return magnitude.max() - reference


def worst_peaking(p, frequency, rg_by_gain):
    """The largest closed-loop peaking over a set of gains, as (gain_db, peaking_db)."""
    peaks = [(gain_db, peaking_db(frequency, closed_loop(p, frequency, rg_ohm)))
             for gain_db, rg_ohm in rg_by_gain.items()]
    if not peaks:
        raise ValueError("no gain to take the peaking at")
    return max(peaks, key=lambda peak: peak[1])


def rg_for_gain(rf_ohm, rg_reference_ohm, reference_db, gain_db):
    """R_G for another gain, with the corner's R_G/R_F error read at the reference gain.

    R_G and R_F are the same kit resistor at one width, so their ratio moves little over corners,
    and the small part that the head adds is taken as it is at the reference gain.
    """
    ratio = rg_reference_ohm * (10 ** (reference_db / 20) - 1) / rf_ohm
    return ratio * rf_ohm / (10 ** (gain_db / 20) - 1)


def gain_error_db(p, rg_ohm, nominal_db, frequency=1e5):
    return 20 * np.log10(abs(closed_loop(p, frequency, rg_ohm))) - nominal_db


def transimpedance_ohm(p):
    """Open-loop transimpedance V(OUT)/I(INM) at DC."""
    return abs(output_follower(p, 0) * copy_from_load(p, 0) * z_node(p, 0))


def inm_resistance_ohm(p):
    return p.rs_ohm + p.rx_ohm


def density(white, corner_hz, frequency):
    return white * np.sqrt(1 + corner_hz / np.asarray(frequency, dtype=float))


def input_noise(p, frequency, rg_ohm, source_ohm=1e3):
    """Input-referred noise density in V/rtHz against the source voltage, source resistor included.

    The follower's open-circuit noise at INM, the copies' short-circuit current noise into Z, the
    output follower's noise and the thermal noise of R_F, R_G and the source add in power. The
    follower's and the copies' noise share the class-AB pair, and that correlation is left out.
    """
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency
    gain, transimpedance, feedforward, denominator = loop(p, s, rg_ohm)
    signal = closed_loop(p, frequency, rg_ohm)
    thermal = 4 * BOLTZMANN * (p.temp_c + 273.15)

    # Output noise of each source
    follower_out = transimpedance * gain / denominator * density(
        p.follower_noise_v, p.follower_noise_corner_hz, frequency)
    z_noise = density(p.z_noise_a, p.z_noise_corner_hz, frequency) * output_follower(p, s) * z_node(p, s)
    output_noise = density(p.output_noise_v, p.output_noise_corner_hz, frequency)
    at_z = (1 - transimpedance / denominator) * np.sqrt(np.abs(z_noise) ** 2 + output_noise ** 2)
    network = transimpedance * p.rf_ohm / denominator * np.sqrt(thermal / p.rf_ohm + thermal / rg_ohm)
    source = signal * np.sqrt(thermal * source_ohm)

    total = np.abs(follower_out) ** 2 + np.abs(at_z) ** 2 + np.abs(network) ** 2 + np.abs(source) ** 2
    return np.sqrt(total) / np.abs(signal)
