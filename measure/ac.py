import re

import numpy as np

from .records import MeasureError, interpolate, read_record


def response(path):
    record = read_record(path, "frequency")
    frequency = record.scale
    if frequency[0] <= 0.0:
        raise MeasureError(f"{record.path}: frequency must be positive for a log scale")
    return record.path, np.log10(frequency), record.only_complex()


def unwrapped_phase(values):
    # np.angle already starts the first point in (-180, 180]
    return np.degrees(np.unwrap(np.angle(values)))


def falling_crossing(log_f, values, level):
    below = values < level
    for i in range(len(values) - 1):
        if not below[i] and below[i + 1]:
            step = (level - values[i]) / (values[i + 1] - values[i])
            return float(log_f[i] + step * (log_f[i + 1] - log_f[i]))
    return None


def allpass(path):
    where, log_f, h = response(path)
    phase = unwrapped_phase(h)
    gain_db = 20.0 * np.log10(np.abs(h))

    log_fo = falling_crossing(log_f, phase, 90.0)
    if log_fo is None:
        raise MeasureError(f"{where}: phase never falls through 90 deg")
    fo = 10.0**log_fo

    # flatness band, ends interpolated
    low, high = np.log10(fo / 20.0), np.log10(5.0 * fo)
    if log_f[0] > low or log_f[-1] < high:
        raise MeasureError(f"{where}: record does not cover f_o/20 to 5 f_o ({fo / 20.0:g} to {5.0 * fo:g} Hz)")
    inside = (log_f > low) & (log_f < high)
    band = np.concatenate(([np.interp(low, log_f, gain_db)], gain_db[inside], [np.interp(high, log_f, gain_db)]))

    phase_2fo = interpolate(log_f, phase, np.log10(2.0 * fo), f"{where}: log10 of 2 f_o")
    return {"fo": fo, "gain_error_db": float(np.max(np.abs(band))), "phase_2fo_deg": phase_2fo}


def loop_gain_db(path, frequency):
    where, log_f, t = response(path)
    if frequency <= 0.0:
        raise MeasureError(f"{where}: loop gain frequency {frequency:g} Hz is not positive")
    magnitude_db = 20.0 * np.log10(np.abs(t))
    return interpolate(log_f, magnitude_db, np.log10(frequency), f"{where}: log10 of {frequency:g} Hz")


def loop_margin(path):
    where, log_f, t = response(path)
    magnitude_db = 20.0 * np.log10(np.abs(t))
    if magnitude_db[0] < 0.0:
        raise MeasureError(f"{where}: |T| starts below 1 ({magnitude_db[0]:.3g} dB)")
    log_unity = falling_crossing(log_f, magnitude_db, 0.0)
    if log_unity is None:
        raise MeasureError(f"{where}: |T| never falls through 1")
    phase = float(np.interp(log_unity, log_f, unwrapped_phase(t)))
    return 10.0**log_unity, 180.0 + phase


def temperature_label(text):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"temperature '{text}' is not a number") from None
    label = text.strip().lstrip("+")
    label = label.replace("-", "m", 1) if label.startswith("-") else label
    return value, label.replace(".", "p")


def drift(fo_by_temperature, reference):
    if len(fo_by_temperature) < 2:
        raise MeasureError("drift needs at least two temperatures")
    if reference not in fo_by_temperature:
        raise MeasureError(f"reference temperature {reference:g} C is not among the records")
    fo_ref = fo_by_temperature[reference]

    # sorted, so a tie goes to the coldest whatever the argument order
    worst, worst_temperature = -1.0, None
    for temperature in sorted(fo_by_temperature):
        if temperature == reference:
            continue
        deviation = abs(fo_by_temperature[temperature] / fo_ref - 1.0) * 100.0
        if deviation > worst:
            worst, worst_temperature = deviation, temperature
    return worst, worst_temperature


def tuning_errors(fo_by_code, reference):
    if reference not in fo_by_code:
        raise MeasureError(f"reference code {reference} is not among the records")
    fo_ref = fo_by_code[reference]
    errors = {}
    for code, fo in fo_by_code.items():
        if code != reference:
            ideal = fo_ref * (0.5 + 0.1 * code) / (0.5 + 0.1 * reference)
            errors[code] = (fo / ideal - 1.0) * 100.0
    return errors


RANGES = {"nominal": 1.0, "low": 0.625, "high": 1.6}


def range_errors(fo_by_setting, reference):
    """f_o of each other range at the reference code against its nominal ratio"""
    key = ("nominal", reference)
    if key not in fo_by_setting:
        raise MeasureError(f"reference code {reference} of the nominal range is not among the records")
    errors = {}
    for name, ratio in RANGES.items():
        if name != "nominal" and (name, reference) in fo_by_setting:
            errors[name] = (fo_by_setting[(name, reference)] / (ratio * fo_by_setting[key]) - 1.0) * 100.0
    return errors


def in_band(results, low, high):
    """worst phase at 2 f_o and gain error over the settings whose f_o lies in the band"""
    if not low < high:
        raise MeasureError(f"band {low:g} to {high:g} Hz is empty")
    inside = [result for result in results.values() if low <= result["fo"] <= high]
    if not inside:
        raise MeasureError(f"no setting has f_o within {low:g} to {high:g} Hz")
    phases = [result["phase_2fo_deg"] for result in inside]
    return {
        "inband_count": len(inside),
        "inband_phase_min_deg": min(phases),
        "inband_phase_max_deg": max(phases),
        "inband_gain_error_db": max(result["gain_error_db"] for result in inside),
    }


def parse_setting(text):
    """CODE of the nominal range, or RANGE:CODE"""
    name, _, code = text.rpartition(":")
    name = name or "nominal"
    if name not in RANGES:
        raise MeasureError(f"range '{name}' is not one of {', '.join(RANGES)}")
    return name, parse_code(code)


def parse_code(text):
    if not re.fullmatch(r"\d+", text) or not 0 <= int(text) <= 15:
        raise MeasureError(f"code '{text}' is not an integer from 0 to 15")
    return int(text)


def parse_label(text):
    if not re.fullmatch(r"\w+", text):
        raise MeasureError(f"label '{text}' must be letters, digits or underscores")
    return text
