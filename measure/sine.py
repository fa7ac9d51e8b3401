import math

import numpy as np

from .records import MeasureError

MAX_POINTS_PER_PERIOD = 4096
MAX_POINTS = 1 << 19


def whole_periods(record, frequency, skip):
    if not frequency > 0.0:
        raise MeasureError(f"frequency {frequency:g} Hz must be positive")
    time = record.scale
    start = time[0] + 0.5 * (time[-1] - time[0]) if skip is None else skip
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"{record.path}: skip time {start:g} s lies outside the record")

    # a hair of slack keeps a record that ends exactly on a period boundary
    periods = math.floor((time[-1] - start) * frequency * (1.0 + 1e-9))
    if periods < 3:
        raise MeasureError(f"{record.path}: only {periods} whole periods after {start:g} s, need 3")
    stop = min(start + periods / frequency, time[-1])

    # the uniform grid follows the simulator's own typical step
    inside = (time >= start) & (time <= stop)
    steps = np.diff(time[inside])
    if steps.size == 0:
        raise MeasureError(f"{record.path}: no samples after {start:g} s")
    per_period = math.ceil(1.0 / (frequency * float(np.median(steps))) - 1e-6)
    per_period = min(max(per_period, 4), MAX_POINTS_PER_PERIOD, max(16, MAX_POINTS // periods))
    count = periods * per_period
    grid = start + np.arange(count) * ((stop - start) / count)
    return grid, grid - start, per_period


def harmonic_fit(relative_time, samples, frequency, harmonics):
    columns = [np.ones_like(relative_time)]
    for k in range(1, harmonics + 1):
        angle = 2.0 * np.pi * k * frequency * relative_time
        columns += [np.sin(angle), np.cos(angle)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    sines, cosines = solution[1::2], solution[2::2]
    # a sin(wt) + b cos(wt) = A sin(wt + phi)
    return np.hypot(sines, cosines), np.degrees(np.arctan2(cosines, sines))


def wrap_degrees(angle):
    wrapped = (angle + 180.0) % 360.0 - 180.0
    return 180.0 if wrapped == -180.0 else float(wrapped)


def transfer(record, frequency, input_name, output_name, skip):
    grid, relative, _ = whole_periods(record, frequency, skip)
    fits = {}
    for name in (input_name, output_name):
        samples = np.interp(grid, record.scale, record.vector(name))
        amplitude, phase = harmonic_fit(relative, samples, frequency, 1)
        if amplitude[0] == 0.0:
            raise MeasureError(f"{record.path}: {name} has no component at {frequency:g} Hz")
        fits[name] = amplitude[0], phase[0]
    (amplitude_in, phase_in), (amplitude_out, phase_out) = fits[input_name], fits[output_name]
    return wrap_degrees(phase_out - phase_in), 20.0 * math.log10(amplitude_out / amplitude_in)


def distortion(record, frequency, output_name, harmonics, skip):
    grid, relative, per_period = whole_periods(record, frequency, skip)

    # harmonics at or above the grid's Nyquist rate alias, so they are dropped
    usable = min(harmonics, math.ceil(per_period / 2.0) - 1)
    if usable < 5:
        raise MeasureError(f"{record.path}: only {usable} harmonics lie below the Nyquist rate of the record, need 5")
    samples = np.interp(grid, record.scale, record.vector(output_name))
    amplitude, _ = harmonic_fit(relative, samples, frequency, usable)
    if amplitude[0] == 0.0:
        raise MeasureError(f"{record.path}: {output_name} has no fundamental at {frequency:g} Hz")
    ratio = amplitude / amplitude[0] * 100.0
    return {
        "thd_pct": float(np.sqrt(np.sum(ratio[1:] ** 2))),
        "hd2_pct": float(ratio[1]),
        "hd3_pct": float(ratio[2]),
    }
