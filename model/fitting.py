# CFOA model fitting

import numpy as np

LOW_BAND = (1e4, 1e5)
FIT_BAND = (1e6, 5e7)
NOISE_BAND = (1e4, 1e7)
FOLLOWER_Q = 1 / np.sqrt(2)


class FitError(Exception):
    pass


def select(frequency, band, name):
    chosen = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(chosen) < 5:
        raise FitError(f"{name}: fewer than 5 points between {band[0]:g} Hz and {band[1]:g} Hz")
    return chosen


def check(frequency, response, name):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise FitError(f"{name}: frequency and response differ in shape")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise FitError(f"{name}: nan or inf in the response")
    if np.any(np.diff(frequency) <= 0):
        raise FitError(f"{name}: frequency does not rise")
    return frequency, response


def least_squares(columns, target):
    """Real coefficients that fit complex columns to a complex target."""
    matrix = np.column_stack(columns)
    matrix = np.vstack([matrix.real, matrix.imag])
    target = np.concatenate([np.real(target), np.imag(target)])
    coefficients, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return coefficients


def check_residual(name, model, response, chosen, limit):
    error = np.abs(model[chosen] - response[chosen]) / np.abs(response[chosen])
    worst = error.max()
    if worst > limit:
        raise FitError(f"{name}: the fit misses the simulation by {100 * worst:.1f}% in its band")
    return worst


def low_frequency(frequency, response, name):
    return np.real(response[select(frequency, LOW_BAND, name)]).mean()


def fit_two_pole(frequency, response, name, band=FIT_BAND, limit=0.1):
    """gain / (1 + s/(w Q) + (s/w)^2), with the gain read at low frequency.

    gain/H - 1 = b1 s + b2 s^2 is solved in the band, each point weighted by 1/|s| so that the
    upper decade does not outweigh the lower one.
    """
    frequency, response = check(frequency, response, name)
    gain = low_frequency(frequency, response, name)
    chosen = select(frequency, band, name)
    s = 2j * np.pi * frequency[chosen]
    scale = 2 * np.pi * band[1]
    weight = scale / np.abs(s)
    b1, b2 = least_squares([weight * s / scale, weight * (s / scale) ** 2],
                           weight * (gain / response[chosen] - 1))
    if b2 <= 0 or b1 <= 0:
        raise FitError(f"{name}: not a stable pair of poles (b1 {b1:.3g}, b2 {b2:.3g})")
    w = scale / np.sqrt(b2)
    q = np.sqrt(b2) / b1
    everywhere = 2j * np.pi * frequency
    model = gain / (1 + everywhere / (w * q) + (everywhere / w) ** 2)
    check_residual(name, model, response, chosen, limit)
    return gain, w / (2 * np.pi), q


def fit_pole_pair(frequency, response, name, band=FIT_BAND, limit=0.1, q=FOLLOWER_Q):
    """gain / ((1 + s/w_p)(1 + s/(w q) + (s/w)^2)) with q held, the gain read at low frequency.

    w_p and w are searched on a grid for the smallest RMS relative error. q is held because the
    band cannot tell it apart from the split between w_p and w, and because the unloaded follower
    rings above the band, where the gain network damps it in the loop and the model has no path
    for that damping.
    """
    frequency, response = check(frequency, response, name)
    gain = low_frequency(frequency, response, name)
    chosen = select(frequency, band, name)
    s = 2j * np.pi * frequency[chosen]

    def error(pole_hz, pair_hz):
        pole = 1 + s / (2 * np.pi * pole_hz[:, None, None])
        w = 2 * np.pi * pair_hz[None, :, None]
        model = gain / (pole * (1 + s / (w * q) + (s / w) ** 2))
        return np.sqrt(np.mean(np.abs(model / response[chosen] - 1) ** 2, axis=-1))

    # Search from a fifth of the band's top to 50 times it, then twice on a finer grid around the best
    pole_logs = pair_logs = np.log10(band[1]) + np.linspace(np.log10(0.2), np.log10(50), 61)
    step = pole_logs[1] - pole_logs[0]
    for _ in range(3):
        errors = error(10 ** pole_logs, 10 ** pair_logs)
        i, j = np.unravel_index(errors.argmin(), errors.shape)
        pole_logs = pole_logs[i] + np.linspace(-step, step, 9)
        pair_logs = pair_logs[j] + np.linspace(-step, step, 9)
        step /= 4
    pole_hz, pair_hz = 10 ** pole_logs[4], 10 ** pair_logs[4]

    everywhere = 2j * np.pi * frequency
    w = 2 * np.pi * pair_hz
    model = gain / ((1 + everywhere / (2 * np.pi * pole_hz)) * (1 + everywhere / (w * q) + (everywhere / w) ** 2))
    check_residual(name, model, response, chosen, limit)
    return gain, pair_hz, q, pole_hz


def fit_impedance(frequency, impedance, name, band=FIT_BAND, limit=0.2):
    """R + sL (1 - s tau + s^2 kappa), weighted by 1/|Z|."""
    frequency, impedance = check(frequency, impedance, name)
    chosen = select(frequency, band, name)
    s = 2j * np.pi * frequency[chosen]
    weight = 1 / np.abs(impedance[chosen])
    resistance, inductance, second, third = least_squares(
        [weight * np.ones_like(s), weight * s * 1e-6, weight * s ** 2 * 1e-15, weight * s ** 3 * 1e-24],
        weight * impedance[chosen])
    inductance *= 1e-6
    second *= 1e-15
    third *= 1e-24
    if inductance <= 0:
        raise FitError(f"{name}: the output is not inductive (L = {inductance:.3g} H)")
    tau = -second / inductance
    kappa = third / inductance
    everywhere = 2j * np.pi * frequency
    model = resistance + everywhere * inductance * (1 - everywhere * tau + everywhere ** 2 * kappa)
    check_residual(name, model, impedance, chosen, limit)
    return resistance, inductance, tau, kappa


def fit_copy_from_load(frequency, copied, z_x, name, band=FIT_BAND, limit=0.1):
    """k (1 + s tau_k - s C_k Z_X): the copy gain at low frequency, its lead and the Miller current it passes on."""
    frequency, copied = check(frequency, copied, name)
    if np.shape(z_x) != copied.shape:
        raise FitError(f"{name}: Z_X and the copied current differ in shape")
    gain = low_frequency(frequency, copied, name)
    if not 0.5 < gain < 1.5:
        raise FitError(f"{name}: copy gain {gain:.3g} is far from 1 (sign or drive wrong?)")
    chosen = select(frequency, band, name)
    s = 2j * np.pi * frequency[chosen]
    capacitance, lead = least_squares([-s * z_x[chosen] * 1e-12, s * 1e-9], copied[chosen] / gain - 1)
    capacitance *= 1e-12
    lead *= 1e-9
    everywhere = 2j * np.pi * frequency
    model = gain * (1 + everywhere * lead - everywhere * capacitance * z_x)
    check_residual(name, model, copied, chosen, limit)
    return gain, capacitance, lead


def fit_copy_from_source(frequency, copied, follower, copy_gain, name, band=FIT_BAND, limit=0.15):
    """k A (g + s C_m/(1 + s tau_m)): the copied Miller current when INP moves."""
    frequency, copied = check(frequency, copied, name)
    ratio = copied / (copy_gain * follower)
    conductance = low_frequency(frequency, ratio, name)
    chosen = select(frequency, band, name)
    s = 2j * np.pi * frequency[chosen]
    miller = ratio[chosen] - conductance

    # (ratio - g)(1 + s tau) = s C is linear in C and tau
    capacitance, tau = least_squares([s * 1e-12, -s * miller * 1e-9], miller)
    capacitance *= 1e-12
    tau *= 1e-9
    if capacitance <= 0:
        raise FitError(f"{name}: copied Miller capacitance {capacitance:.3g} F is not positive")
    everywhere = 2j * np.pi * frequency
    model = copy_gain * follower * (conductance + everywhere * capacitance / (1 + everywhere * tau))
    check_residual(name, model, copied, chosen, limit)
    return conductance, capacitance, tau


def fit_node(frequency, admittance, name, band=FIT_BAND, limit=0.1):
    """1/Z_0 + s C_Z."""
    frequency, admittance = check(frequency, admittance, name)
    conductance = low_frequency(frequency, admittance, name)
    if conductance <= 0:
        raise FitError(f"{name}: Z_0 is not positive (G = {conductance:.3g} S)")
    chosen = select(frequency, band, name)
    w = 2 * np.pi * frequency[chosen]
    capacitance = np.mean(np.imag(admittance[chosen]) / w)
    if capacitance <= 0:
        raise FitError(f"{name}: C_Z is not positive ({capacitance:.3g} F)")
    model = conductance + 2j * np.pi * frequency * capacitance
    check_residual(name, model, admittance, chosen, limit)
    return 1 / conductance, capacitance


def fit_noise(frequency, spectrum, name, band=NOISE_BAND, limit=0.25):
    """white^2 (1 + corner/f), solved for white^2 and white^2 corner in power."""
    frequency, spectrum = check(frequency, spectrum, name)
    if np.any(spectrum <= 0):
        raise FitError(f"{name}: a noise density that is not positive")
    chosen = select(frequency, band, name)
    weight = 1 / spectrum[chosen] ** 2
    white_power, flicker = least_squares([weight, weight / frequency[chosen]], weight * spectrum[chosen] ** 2)
    if white_power <= 0:
        raise FitError(f"{name}: no white noise floor in the band")
    corner = max(flicker / white_power, 0.0)
    model = np.sqrt(white_power * (1 + corner / frequency))
    check_residual(name, model, spectrum, chosen, limit)
    return np.sqrt(white_power), corner
