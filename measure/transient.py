import numpy as np

from .records import MeasureError, window_mean


def settling(record, name, tolerance, start):
    time, signal = record.scale, record.vector(name)
    span = time[-1] - time[0]
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"{record.path}: start {start:g} s lies outside the record")
    if not tolerance > 0.0:
        raise MeasureError(f"tolerance {tolerance:g} must be positive")

    final = window_mean(time, signal, time[-1] - 0.02 * span, time[-1])
    if final == 0.0:
        raise MeasureError(f"{record.path}: final value of {name} is zero, no relative band")
    low, high = final - tolerance * abs(final), final + tolerance * abs(final)

    # the start is an interpolated sample of its own
    after = time > start
    t = np.concatenate(([start], time[after]))
    y = np.concatenate(([np.interp(start, time, signal)], signal[after]))
    outside = np.flatnonzero((y < low) | (y > high))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError(f"{record.path}: {name} ends outside the band")

    edge = high if y[last] > high else low
    entry = t[last] + (edge - y[last]) / (y[last + 1] - y[last]) * (t[last + 1] - t[last])
    if entry > time[-1] - 0.1 * span:
        raise MeasureError(f"{record.path}: {name} enters the band only in the last 10 % of the record")
    return float(entry - start)


def window_power(record, name, vdd, step, count, start):
    time, current = record.scale, record.vector(name)
    if not step > 0.0 or count < 1:
        raise MeasureError("window step and count must be positive")
    first = time[0] if start is None else start
    end = first + count * step
    # rounding in the printed time column must not reject a record that ends on the last window
    if first < time[0] or end > time[-1] + 1e-9 * step:
        raise MeasureError(f"{record.path}: record ({time[0]:g} to {time[-1]:g} s) does not cover {first:g} to {end:g} s")

    powers = []
    for k in range(count):
        low = first + (k + 0.5) * step
        high = min(first + (k + 1) * step, time[-1])
        powers.append(vdd * abs(window_mean(time, current, low, high)) * 1e6)
    return powers
