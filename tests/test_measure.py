import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, netlist
from measure.__main__ import main
from measure.records import read_record, read_values

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = np.logspace(4, 9, 251)


def write_ac(path, values, frequency=FREQUENCY, name="i(vmeas)"):
    lines = [f" frequency  {name}  {name}"]
    lines += [f" {f:.8e}  {v.real:.8e}  {v.imag:.8e}" for f, v in zip(frequency, values)]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def write_tran(path, time, **vectors):
    lines = [" time  " + "  ".join(vectors)]
    for i, t in enumerate(time):
        lines.append(" " + "  ".join(f"{x:.10e}" for x in [t] + [v[i] for v in vectors.values()]))
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def allpass(fo, frequency=FREQUENCY):
    s, w = 2j * np.pi * frequency, 2 * np.pi * fo
    return (s - w) / (s + w)


def ragged_time(stop, count, seed=1):
    # ngspice steps are not uniform
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate(([0.0], np.cumsum(steps) * stop / steps.sum()))


def figures(capsys, argv):
    assert main(argv) == 0, capsys.readouterr().err
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def fails(capsys, argv, reason=""):
    assert main(argv) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("measure: ") and reason in captured.err


# ac

def test_ideal_allpass(tmp_path, capsys):
    result = figures(capsys, ["ac", write_ac(tmp_path / "ac.txt", allpass(2e6))])
    assert result["fo_mhz"] == pytest.approx(2.0, rel=0.002)
    assert result["gain_error_db"] < 1e-4
    assert result["phase_2fo_deg"] == pytest.approx(53.13, abs=0.2)


def test_committed_allpass_with_bias(capsys):
    result = figures(capsys, ["ac", str(CASES / "allpass.txt"), "--op", str(CASES / "op.txt")])
    assert list(result) == ["io_ua", "fo_mhz", "gain_error_db", "phase_2fo_deg"]
    assert result["io_ua"] == 1.25
    assert result["fo_mhz"] == pytest.approx(2.0, rel=0.002)


@pytest.mark.parametrize("bump_db", [0.5, -0.5])
def test_gain_bump(tmp_path, capsys, bump_db):
    # a larger bump outside f_o/20 to 5 f_o must be ignored
    log_f = np.log10(FREQUENCY)
    shape = bump_db * np.exp(-(((log_f - np.log10(3e6)) / 0.1) ** 2)) + 3.0 * np.exp(-(((log_f - 4.3) / 0.05) ** 2))
    values = allpass(2e6) * 10 ** (shape / 20)
    result = figures(capsys, ["ac", write_ac(tmp_path / "ac.txt", values)])
    assert result["gain_error_db"] == pytest.approx(0.5, abs=0.01)


def test_ac_range_not_covered(tmp_path, capsys):
    frequency = np.logspace(5.5, 9, 100)
    fails(capsys, ["ac", write_ac(tmp_path / "ac.txt", allpass(2e6, frequency), frequency)], "cover")


def test_ac_no_crossing(tmp_path, capsys):
    fails(capsys, ["ac", write_ac(tmp_path / "ac.txt", -np.ones(FREQUENCY.size, complex))], "90 deg")


# drift and tuning

def drift_args(tmp_path, fo_by_temperature):
    return [write_ac(tmp_path / f"t{t}.txt", allpass(fo)) + f"@{t}" for t, fo in fo_by_temperature.items()]


@pytest.mark.parametrize("reverse", [False, True])
def test_drift_worst_is_largest_magnitude(tmp_path, capsys, reverse):
    args = drift_args(tmp_path, {"-40": 2.06e6, "27": 2.0e6, "85": 1.9e6})
    result = figures(capsys, ["drift", *(args[::-1] if reverse else args), "--reference", "27"])
    assert result["fo_m40c_mhz"] == pytest.approx(2.06, rel=0.002)
    assert result["drift_pct"] == pytest.approx(5.0, abs=0.05)
    assert result["drift_worst_c"] == 85


def test_drift_needs_reference(tmp_path, capsys):
    args = drift_args(tmp_path, {"0": 2.06e6, "85": 1.9e6})
    fails(capsys, ["drift", *args, "--reference", "27"], "reference")
    fails(capsys, ["drift", args[0], "--reference", "0"], "two")


def test_tuning_signed_errors(tmp_path, capsys):
    codes = {0: 1.0e6 * 1.05, 5: 2.0e6, 15: 4.0e6 * 0.97}
    args = [write_ac(tmp_path / f"c{c}.txt", allpass(fo)) + f"@{c}" for c, fo in codes.items()]
    result = figures(capsys, ["tuning", *args, "--reference", "5"])
    assert result["fo_code5_mhz"] == pytest.approx(2.0, rel=0.002)
    assert result["code0_error_pct"] == pytest.approx(5.0, abs=0.1)
    assert result["code15_error_pct"] == pytest.approx(-3.0, abs=0.1)
    fails(capsys, ["tuning", *args, "--reference", "7"], "reference")


def write_grid(tmp_path, fo_of):
    for name in ("nominal", "low", "high"):
        for code in range(16):
            values = fo_of(name, code)
            if values is not None:
                write_ac(tmp_path / f"ac_{name}_{code}.txt", values)
    return str(tmp_path / "ac_{range}_{code}.txt")


def ideal_setting(name, code):
    ratio = {"nominal": 1.0, "low": 0.625, "high": 1.6}[name]
    return allpass(2.0e6 * ratio * (0.5 + 0.1 * code) / 1.0)


def test_tuning_ranges(tmp_path, capsys):
    grid = write_grid(tmp_path, ideal_setting)
    result = figures(capsys, ["tuning", "--grid", grid, "--band", "1e6", "4e6"])
    assert result["fo_low_code0_mhz"] == pytest.approx(0.625, rel=0.002)
    assert result["fo_high_code15_mhz"] == pytest.approx(6.4, rel=0.002)
    assert result["fo_min_mhz"] == pytest.approx(0.625, rel=0.002)
    assert result["fo_max_mhz"] == pytest.approx(6.4, rel=0.002)
    assert result["range_low_error_pct"] == pytest.approx(0.0, abs=0.1)
    assert result["range_high_error_pct"] == pytest.approx(0.0, abs=0.1)
    assert result["code15_error_pct"] == pytest.approx(0.0, abs=0.1)
    # 1 to 4 MHz holds nominal codes 0 to 15 but 15, low codes 3 to 15 and high codes 0 to 7
    assert result["inband_count"] == 15 + 13 + 8
    assert result["inband_phase_min_deg"] == pytest.approx(53.13, abs=0.05)
    assert result["inband_gain_error_db"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_tuning_range_error_sign(tmp_path, capsys, sign):
    # high range 4 % off one way, low range 2 % off the other
    def setting(name, code):
        scale = {"nominal": 1.0, "low": 1.0 - 0.02 * sign, "high": 1.0 + 0.04 * sign}[name]
        ratio = {"nominal": 1.0, "low": 0.625, "high": 1.6}[name]
        return allpass(2.0e6 * ratio * scale * (0.5 + 0.1 * code))
    result = figures(capsys, ["tuning", "--grid", write_grid(tmp_path, setting)])
    assert result["range_high_error_pct"] == pytest.approx(4.0 * sign, abs=0.1)
    assert result["range_low_error_pct"] == pytest.approx(-2.0 * sign, abs=0.1)


def delayed_allpass(fo, delay, frequency=FREQUENCY):
    return allpass(fo, frequency) * np.exp(-2j * np.pi * frequency * delay)


@pytest.mark.parametrize("reverse", [False, True])
def test_tuning_worst_in_band(tmp_path, capsys, reverse):
    # one in-band setting lags by a delay, an out-of-band one lags more and must not count
    settings = {("nominal", 5): 0.0, ("high", 2): 2e-9, ("low", 9): 1e-9, ("high", 15): 8e-9}
    args = []
    for (name, code), delay in settings.items():
        fo = 2.0e6 * {"nominal": 1.0, "low": 0.625, "high": 1.6}[name] * (0.5 + 0.1 * code)
        path = write_ac(tmp_path / f"ac_{name}_{code}.txt", delayed_allpass(fo, delay))
        args.append(f"{path}@{name}:{code}")
    args = args[::-1] if reverse else args
    result = figures(capsys, ["tuning", *args, "--band", "1e6", "4e6"])
    single = figures(capsys, ["ac", str(tmp_path / "ac_high_2.txt")])
    assert result["inband_count"] == 3
    assert result["inband_phase_min_deg"] == pytest.approx(single["phase_2fo_deg"], abs=1e-3)
    assert result["inband_phase_min_deg"] < 52.5
    assert result["inband_phase_max_deg"] == pytest.approx(53.13, abs=0.05)
    assert result["inband_gain_error_db"] == pytest.approx(single["gain_error_db"], abs=1e-3)
    # the delay also lowers the crossing of the highest setting
    highest = figures(capsys, ["ac", str(tmp_path / "ac_high_15.txt")])
    assert result["fo_max_mhz"] == pytest.approx(highest["fo_mhz"], rel=1e-6)


def test_tuning_grid_incomplete(tmp_path, capsys):
    grid = write_grid(tmp_path, lambda name, code: None if (name, code) == ("low", 7) else ideal_setting(name, code))
    fails(capsys, ["tuning", "--grid", grid], "ac_low_7.txt")
    fails(capsys, ["tuning", "--grid", str(tmp_path / "ac_{code}.txt")], "{range}")
    fails(capsys, ["tuning", "--grid", grid, str(tmp_path / "ac_low_7.txt") + "@middle:7"], "middle")


def test_tuning_one_range(tmp_path, capsys):
    # range_high alone, code 3 delayed: f_o 1.6 to 6.4 MHz, codes 0 to 7 in band
    def setting(name, code):
        if name != "high":
            return None
        fo = 2.0e6 * 1.6 * (0.5 + 0.1 * code)
        return delayed_allpass(fo, 3e-9 if code == 3 else 0.0)
    grid = write_grid(tmp_path, setting)
    result = figures(capsys, ["tuning", "--grid", grid, "--range", "high", "--band", "1e6", "4e6"])
    single = figures(capsys, ["ac", str(tmp_path / "ac_high_3.txt")])
    assert result["fo_high_code0_mhz"] == pytest.approx(1.6, rel=0.002)
    assert result["inband_count"] == 8
    assert result["inband_phase_min_deg"] == pytest.approx(single["phase_2fo_deg"], abs=1e-3)
    assert result["inband_phase_min_deg"] < 52.0
    assert result["inband_phase_max_deg"] == pytest.approx(53.13, abs=0.05)
    assert not any(name.endswith("error_pct") for name in result)
    # the nominal range is missing, a range name is garbled, or a record of the range is missing
    fails(capsys, ["tuning", "--grid", grid], "ac_nominal_0.txt")
    fails(capsys, ["tuning", "--grid", grid, "--range", "middle"], "middle")
    fails(capsys, ["tuning", str(tmp_path / "ac_high_3.txt") + "@high:3", str(tmp_path / "ac_high_4.txt") + "@high:4",
                   "--range", "high"], "--grid")
    (tmp_path / "ac_high_9.txt").unlink()
    fails(capsys, ["tuning", "--grid", grid, "--range", "high"], "ac_high_9.txt")


def test_tuning_nothing_in_band(tmp_path, capsys):
    grid = write_grid(tmp_path, ideal_setting)
    fails(capsys, ["tuning", "--grid", grid, "--band", "20e6", "30e6"], "no setting")


# loop

def loop_gain(gain, pole1, pole2):
    s = 1j * FREQUENCY
    return gain / (1 + s / pole1) / (1 + s / pole2)


@pytest.mark.parametrize("reverse", [False, True])
def test_loop_margin(tmp_path, capsys, reverse):
    # |T| = 1 where A^2 = (1 + u^2)(1 + v^2), u = f/p1, v = f/p2, and PM = 180 - atan(u) - atan(v)
    # A = 1000, p1 = 1 kHz, p2 = 1 MHz: f = 0.78615 MHz, PM = 51.900 deg
    # A = 100, p1 = 10 kHz, p2 = 3 MHz: f = 0.95301 MHz, PM = 72.978 deg
    # at 10 kHz, |T| is 1000 / sqrt(101) = 39.957 dB for the first and 100 / sqrt(2) = 36.990 dB for the second
    slow = write_ac(tmp_path / "slow.txt", loop_gain(1000, 1e3, 1e6)) + "@code0"
    fast = write_ac(tmp_path / "fast.txt", loop_gain(100, 1e4, 3e6)) + "@code15"
    result = figures(capsys, ["loop", *([fast, slow] if reverse else [slow, fast]), "--gain-at", "1e4"])
    assert result["phase_margin_code0_deg"] == pytest.approx(51.900, abs=0.2)
    assert result["unity_code0_mhz"] == pytest.approx(0.78615, rel=0.005)
    assert result["phase_margin_code15_deg"] == pytest.approx(72.978, abs=0.2)
    assert result["phase_margin_deg"] == pytest.approx(51.900, abs=0.2)
    assert result["gain_code0_db"] == pytest.approx(39.957, abs=0.02)
    assert result["gain_code15_db"] == pytest.approx(36.990, abs=0.02)
    assert result["gain_db"] == pytest.approx(36.990, abs=0.02)


def test_loop_gain_between_points(tmp_path, capsys):
    # A = 400 with one pole at 1 kHz, read at 3.3 kHz off the grid: 400 / sqrt(1 + 3.3^2) = 41.290 dB
    frequency = np.logspace(2, 8, 61)
    t = 400 / (1 + 1j * frequency / 1e3) / (1 + 1j * frequency / 1e7)
    path = write_ac(tmp_path / "t.txt", t, frequency)
    result = figures(capsys, ["loop", path + "@code0", "--gain-at", "3.3e3"])
    assert result["gain_code0_db"] == pytest.approx(41.290, abs=0.05)
    default = figures(capsys, ["loop", path + "@code0"])
    assert default["gain_code0_db"] == pytest.approx(20 * math.log10(400 / math.sqrt(2)), abs=0.05)


def test_loop_unwraps_past_180(tmp_path, capsys):
    # A = 1000, p1 = 1 kHz, p2 = p3 = 100 kHz: |T| = 1 at 200 kHz, PM = 180 - atan(200) - 2 atan(2) = -36.58 deg
    path = write_ac(tmp_path / "t.txt", loop_gain(1000, 1e3, 1e5) / (1 + 1j * FREQUENCY / 1e5))
    result = figures(capsys, ["loop", path + "@ring", "--gain-at", "1e4"])
    assert result["phase_margin_ring_deg"] == pytest.approx(-36.58, abs=0.2)
    assert result["unity_ring_mhz"] == pytest.approx(0.2, rel=0.005)


def test_loop_starts_below_unity(tmp_path, capsys):
    fails(capsys, ["loop", write_ac(tmp_path / "t.txt", loop_gain(0.5, 1e3, 1e6)) + "@x", "--gain-at", "1e4"],
          "below 1")


def test_loop_gain_outside_record(tmp_path, capsys):
    # the record starts at 10 kHz, so the default 1 kHz cannot be read
    path = write_ac(tmp_path / "t.txt", loop_gain(1000, 1e3, 1e6)) + "@code0"
    fails(capsys, ["loop", path], "outside the record")
    fails(capsys, ["loop", path, "--gain-at", "0"], "not positive")


# transient

def sine_pair(tmp_path):
    f = 2e6
    time = ragged_time(20 / f, 6000)
    phase = 2 * np.pi * f * time
    # a disturbance in the first half must be skipped
    early = np.where(time < 9.5 / f, 0.3e-7 * np.cos(3 * phase) + 0.2e-7, 0.0)
    path = write_tran(tmp_path / "tran.txt", time, **{"i(vin)": 1e-7 * np.sin(phase) + 3e-6,
                                                      "i(vout)": 0.5e-7 * np.sin(phase + np.radians(30)) + early})
    return ["tran", path, "--freq", str(f)]


def test_tran_phase_and_gain(tmp_path, capsys):
    args = sine_pair(tmp_path)
    result = figures(capsys, args + ["--input", "i(vin)", "--output", "i(vout)"])
    assert result["phase_deg"] == pytest.approx(30.0, abs=0.1)
    assert result["gain_db"] == pytest.approx(-6.0206, abs=0.01)
    swapped = figures(capsys, args + ["--input", "i(vout)", "--output", "i(vin)"])
    assert swapped["phase_deg"] == pytest.approx(-30.0, abs=0.1)
    assert swapped["gain_db"] == pytest.approx(6.0206, abs=0.01)


def test_tran_too_few_periods(tmp_path, capsys):
    args = sine_pair(tmp_path) + ["--input", "i(vin)", "--output", "i(vout)"]
    fails(capsys, args + ["--skip", str(18 / 2e6)], "whole periods")
    fails(capsys, args[:4] + ["--input", "i(vin)", "--output", "i(nope)"], "no vector")


def test_thd(tmp_path, capsys):
    f = 2e6
    time = ragged_time(16 / f, 16000)
    phase = 2 * np.pi * f * time
    output = np.sin(phase) + 0.02 * np.sin(2 * phase + 0.3) + 0.01 * np.cos(3 * phase)
    path = write_tran(tmp_path / "thd.txt", time, **{"i(vout)": 1e-7 * output})
    for source in (["--freq", "2e6"], ["--freq-value", "fo_hz", "--op", str(CASES / "op.txt")]):
        result = figures(capsys, ["thd", path, "--output", "i(vout)", *source])
        assert result["thd_pct"] == pytest.approx(math.sqrt(5), abs=0.01)
        assert result["hd2_pct"] == pytest.approx(2.0, abs=0.01)
        assert result["hd3_pct"] == pytest.approx(1.0, abs=0.01)
    # eight samples a period leave only three harmonics below the Nyquist rate
    coarse = np.arange(0, 16 / f, 1 / (8 * f))
    path = write_tran(tmp_path / "coarse.txt", coarse, **{"i(vout)": np.sin(2 * np.pi * f * coarse)})
    fails(capsys, ["thd", path, "--output", "i(vout)", "--freq", "2e6"], "Nyquist")


def test_settle(tmp_path, capsys):
    # 1 - exp(-t/tau) enters a 2 % band after tau ln 50
    tau, start = 1e-6, 2e-6
    time = ragged_time(40e-6, 8000)
    signal = np.where(time < start, 0.0, 1 - np.exp(-(time - start) / tau))
    path = write_tran(tmp_path / "settle.txt", time, **{"i(vbias)": signal})
    result = figures(capsys, ["settle", path, "--signal", "i(vbias)", "--tolerance", "0.02", "--start", str(start)])
    assert result["settle_us"] == pytest.approx(math.log(50), rel=0.005)
    late = write_tran(tmp_path / "late.txt", time, **{"i(vbias)": time / time[-1] + 0.1})
    fails(capsys, ["settle", late, "--signal", "i(vbias)", "--start", "0"], "band")


@pytest.mark.parametrize("reverse", [False, True])
def test_power_windows(tmp_path, capsys, reverse):
    # each window starts with a spike that the second-half mean must ignore
    levels = np.array([20e-6, 55e-6, 40e-6, 10e-6])[:: -1 if reverse else 1]
    step = 1e-6
    time = np.linspace(0, 4 * step, 4001)
    # levels change just after each window edge, so the ramp between samples stays out of the window
    code = np.clip(np.floor(time / step - 0.01).astype(int), 0, 3)
    spike = np.where(time / step - code < 0.2, 100e-6, 0.0)
    path = write_tran(tmp_path / "power.txt", time, **{"i(vdd)": -(levels[code] + spike)})
    result = figures(capsys, ["power", path, "--current", "i(vdd)", "--vdd", "1.2",
                              "--step", str(step), "--count", "4"])
    assert result["power_code0_uw"] == pytest.approx(1.2 * levels[0] * 1e6, rel=1e-4)
    assert result["power_max_uw"] == pytest.approx(66.0, rel=1e-4)
    assert result["power_max_code"] == (2 if reverse else 1)
    fails(capsys, ["power", path, "--current", "i(vdd)", "--vdd", "1.2", "--step", str(step), "--count", "5"],
          "cover")


# headroom

HEADROOM = [
    ("0", "xcore.xbias.xmain", 0.180, 0.130),
    ("0", "xcore.xdc.xmain", 0.150, 0.140),
    ("5", "xcore.xbias.xmain", 0.200, 0.130),
    ("5", "xcore.xdirect.xcasc", 0.120, 0.160),
    ("15", "xdac.xmib2u", 0.400, 0.120),
]


def write_headroom(path, rows):
    lines = ["* code device vds vdsat"] + [" ".join(str(field) for field in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


@pytest.mark.parametrize("reverse", [False, True])
def test_headroom_worst_per_code(tmp_path, capsys, reverse):
    rows = HEADROOM[::-1] if reverse else HEADROOM
    result = figures(capsys, ["headroom", write_headroom(tmp_path / "h.txt", rows), "--codes", "0", "5", "15"])
    assert result["margin_code0_mv"] == pytest.approx(10.0)
    assert result["margin_code5_mv"] == pytest.approx(-40.0)
    assert result["margin_code15_mv"] == pytest.approx(280.0)
    assert result["margin_min_mv"] == pytest.approx(-40.0)


def test_headroom_names_the_device(tmp_path, capsys):
    assert main(["headroom", write_headroom(tmp_path / "h.txt", HEADROOM), "--codes", "0", "5", "15"]) == 0
    assert "code 5: xcore.xdirect.xcasc at -40.0 mV" in capsys.readouterr().err


@pytest.mark.parametrize(
    "rows, codes, reason",
    [
        (HEADROOM, ["0", "5", "15", "8"], "no device at code 8"),
        (HEADROOM, ["0", "5"], "not among the expected"),
        (HEADROOM + [HEADROOM[0]], ["0", "5", "15"], "given twice"),
        (HEADROOM[:1] + [("5", "xcore.xfeed.xmain", "0.2", "nan")], ["0", "5"], "not finite"),
        (HEADROOM[:1] + [("5", "xcore.xfeed.xmain", "0.2", "0")], ["0", "5"], "not a saturation voltage"),
        (HEADROOM[:1] + [("5", "xcore.xfeed.xmain", "0.2", "")], ["0", "5"], "expected code, device"),
        ([], ["0"], "no device margins"),
    ],
)
def test_headroom_bad_records(tmp_path, capsys, rows, codes, reason):
    fails(capsys, ["headroom", write_headroom(tmp_path / "h.txt", rows), "--codes", *codes], reason)


def test_headroom_leaves_out_idle_devices(tmp_path, capsys):
    rows = [(code, device, vds, vdsat, "1e-06") for code, device, vds, vdsat in HEADROOM]
    rows.append(("5", "xdac.xmb1u", "0", "0.17", "2e-12"))
    path = write_headroom(tmp_path / "h.txt", rows)
    result = figures(capsys, ["headroom", path, "--codes", "0", "5", "15", "--min-current", "1e-8"])
    assert result["margin_code5_mv"] == pytest.approx(-40.0)
    result = figures(capsys, ["headroom", path, "--codes", "0", "5", "15"])
    assert result["margin_code5_mv"] == pytest.approx(-170.0)


def test_headroom_missing_record(tmp_path, capsys):
    fails(capsys, ["headroom", str(tmp_path / "none.txt"), "--codes", "0"], "no such file")


# netlist

def test_netlist_devices_and_diodes():
    found = netlist.subcircuits((CASES / "netlist_mirror.spice").read_text())
    devices = netlist.mos_devices(found, "top", "xdut")
    assert devices == [
        ("xdut.xm.xdiode", "sg13_lv_pmos", True),
        ("xdut.xm.xcopy.xmain", "sg13_lv_pmos", False),
        ("xdut.xm.xcopy.xcasc", "sg13_lv_pmos", False),
        ("xdut.xn", "sg13_lv_nmos", False),
    ]
    assert netlist.probe_name("xdut.xn", "sg13_lv_nmos") == "n.xdut.xn.nsg13_lv_nmos"


def test_netlist_extracted_diode_and_terminals():
    text = ".subckt a vdd g o\nx0 vdd g g vdd sg13_lv_pmos w=1u l=1u\nx1 o g vdd vdd sg13_lv_pmos w=1u l=1u\n.ends\n"
    found = netlist.subcircuits(text)
    assert netlist.mos_devices(found, "a", "xdut") == [
        ("xdut.x0", "sg13_lv_pmos", True),
        ("xdut.x1", "sg13_lv_pmos", False),
    ]
    assert netlist.mos_terminals(found, "a", "xdut")[1] == ("xdut.x1", "sg13_lv_pmos", ["o", "g", "vdd", "vdd"])


@pytest.mark.parametrize(
    "text, reason",
    [
        (".subckt a x\nxm x x 0 0 sg13_lv_nmos\n", "no .ends"),
        (".subckt a x\n.subckt b y\n.ends\n.ends\n", "starts inside"),
        (".ends\n", "outside a subcircuit"),
        ("+ w=1u\n", "continuation"),
        (".subckt a x\nxm x x 0 sg13_lv_nmos\n.ends\n", "drain, gate, source and bulk"),
        (".subckt b x\n.ends\n", "no subcircuit a"),
    ],
)
def test_netlist_garbled(text, reason):
    with pytest.raises(MeasureError, match=reason):
        netlist.mos_devices(netlist.subcircuits(text), "a", "xdut")


# records and failures

@pytest.mark.parametrize("name, reason", [
    ("header_only.txt", "fewer than two"),
    ("cut_row.txt", "fields"),
    ("garbled_field.txt", "not a number"),
    ("missing_column.txt", "fields"),
    ("no_such_record.txt", "no such file"),
])
def test_broken_records(capsys, name, reason):
    with pytest.raises(MeasureError, match=reason):
        read_record(str(CASES / name), "frequency")
    fails(capsys, ["ac", str(CASES / name)], reason)


def test_bad_rows(tmp_path, capsys):
    lines = (CASES / "allpass.txt").read_text().splitlines()
    (tmp_path / "nan.txt").write_text("\n".join(lines[:50] + [" 1e6 nan 0"] + lines[50:]))
    fails(capsys, ["ac", str(tmp_path / "nan.txt")], "not finite")
    (tmp_path / "order.txt").write_text("\n".join(lines[:50] + lines[49:]))
    fails(capsys, ["ac", str(tmp_path / "order.txt")], "increasing")
    (tmp_path / "empty.txt").write_text("")
    fails(capsys, ["ac", str(tmp_path / "empty.txt")], "empty")
    fails(capsys, ["tran", str(CASES / "allpass.txt"), "--freq", "1", "--input", "a", "--output", "b"], "scale")


def test_values(tmp_path, capsys):
    ops = str(CASES / "op.txt")
    assert read_values(ops, ["fo_hz", "io_ua"]) == {"fo_hz": 2e6, "io_ua": 1.25}
    fails(capsys, ["ac", str(CASES / "allpass.txt"), "--op", ops, "--bias-name", "io_hot_ua"], "no value")
    fails(capsys, ["ac", str(CASES / "allpass.txt"), "--op", ops, "--bias-name", "io_cold_ua"], "below")
    twice = tmp_path / "twice.txt"
    twice.write_text("io_ua = 1.0\nio_ua = 1.0\nfo_hz = 1\nfo_hz = 2\n")
    assert read_values(str(twice), ["io_ua"]) == {"io_ua": 1.0}
    with pytest.raises(MeasureError, match="twice"):
        read_values(str(twice), ["fo_hz"])


def test_cli_process_and_signoff_dir():
    env = dict(os.environ, SIGNOFF_DIR=str(CASES), PYTHONPATH=str(ROOT))
    good = subprocess.run([sys.executable, "-m", "measure", "ac", "allpass.txt"],
                          capture_output=True, text=True, env=env, cwd="/")
    assert good.returncode == 0 and good.stdout.startswith("fo_mhz = 2.00")
    bad = subprocess.run([sys.executable, "-m", "measure", "ac", "cut_row.txt", "--op", "op.txt"],
                         capture_output=True, text=True, env=env, cwd="/")
    assert bad.returncode == 1 and bad.stdout == "" and bad.stderr.startswith("measure: ")
