import math

import numpy as np

from . import ac
from .records import MeasureError

GRID = 41
ROUNDS = 6


def paths_response(frequency, pole_hz, k_direct, k_feed, tau):
    omega = 2.0 * np.pi * np.asarray(frequency)
    pole = 2.0 * np.pi * pole_hz
    return k_direct * np.exp(-1j * omega * tau) - 2.0 * k_feed * pole / (1j * omega + pole)


def solve_gains(omega, h, pole, tau):
    direct = np.exp(-1j * omega * tau)
    feed = -2.0 * pole / (1j * omega + pole)
    matrix = np.vstack([
        np.column_stack([direct.real, feed.real]),
        np.column_stack([direct.imag, feed.imag]),
    ])
    target = np.concatenate([h.real, h.imag])
    gains, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ gains
    return gains, float(np.sqrt(np.mean(residual**2)))


def fit(path, low=1.0 / 20.0, high=5.0):
    # the gains enter linearly, so only the pole and the delay are searched, on a grid that closes in
    where, log_f, h = ac.response(path)
    fo = ac.allpass(path)["fo"]
    band = (log_f >= math.log10(low * fo)) & (log_f <= math.log10(high * fo))
    if np.count_nonzero(band) < 20:
        raise MeasureError(f"{where}: fewer than 20 points from {low:g} f_o to {high:g} f_o")
    omega = 2.0 * np.pi * 10.0 ** log_f[band]
    h = h[band]

    log_pole, tau = math.log(2.0 * np.pi * fo), 0.0
    log_span, tau_span = math.log(3.0), 0.25 / fo
    best = None
    for _ in range(ROUNDS):
        for log_trial in np.linspace(log_pole - log_span, log_pole + log_span, GRID):
            for tau_trial in np.linspace(max(tau - tau_span, 0.0), tau + tau_span, GRID):
                gains, error = solve_gains(omega, h, math.exp(log_trial), tau_trial)
                if best is None or error < best[0]:
                    best = (error, log_trial, tau_trial, gains)
        _, log_pole, tau, _ = best
        log_span, tau_span = log_span * 4.0 / GRID, tau_span * 4.0 / GRID

    error, log_pole, tau, (k_direct, k_feed) = best
    pole_hz = math.exp(log_pole) / (2.0 * np.pi)
    # a worst-point check, since a good mean can hide a resonance the model cannot follow
    worst = float(np.max(np.abs(paths_response(omega / (2.0 * np.pi), pole_hz, k_direct, k_feed, tau) - h)))
    if not 0.5 < k_direct < 1.5 or not 0.5 < k_feed < 1.5:
        raise MeasureError(f"{where}: path gains {k_direct:.3g} and {k_feed:.3g} are far from one, no allpass")
    return {
        "fo": fo, "pole_hz": pole_hz, "k_direct": float(k_direct), "k_feed": float(k_feed),
        "tau": float(tau), "rms_error": error, "worst_error": worst,
    }
