import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import paths
from measure.records import MeasureError
from model.icarus import Sine

CASES = ROOT / "tests" / "cases"
BENCH = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(BENCH)
BENCH.loader.exec_module(model_bench)
FO = 2.0e6
SMALL_UA = 0.02


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return Sine(CASES / "model_nominal.par", tmp_path_factory.mktemp("nominal"))


@pytest.fixture(scope="module")
def coarse(tmp_path_factory):
    return Sine(CASES / "model_coarse.par", tmp_path_factory.mktemp("coarse"))


# the model against its own equations

def test_quadrature_at_fo(nominal):
    phase, gain = nominal.transfer(FO, SMALL_UA)
    assert phase == pytest.approx(90.0, abs=0.05)
    assert gain == pytest.approx(0.0, abs=0.01)


def test_phase_at_twice_fo(nominal):
    phase, _ = nominal.transfer(2.0 * FO, SMALL_UA)
    assert phase == pytest.approx(180.0 - 2.0 * math.degrees(math.atan(2.0)), abs=0.1)


# 1 % in frequency moves the phase at the pole by 0.57 deg
@pytest.mark.parametrize("code, frequency", [(0, 0.5 * FO), (15, 2.0 * FO)])
def test_code_ends(nominal, code, frequency):
    phase, _ = nominal.transfer(frequency, SMALL_UA, code=code)
    assert abs(phase - 90.0) < 0.57


def read_parameters(name):
    values = {}
    for line in (CASES / name).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and not words[0].startswith("#"):
            values[words[0]] = float(words[1])
    return values


# the pole moves by the ratio of the file's capacitances, and both pins high is the nominal range
@pytest.mark.parametrize("pins, entry", [
    ((0, 0), "c_eff_pf"), ((1, 1), "c_eff_pf"), ((1, 0), "c_eff_low_pf"), ((0, 1), "c_eff_high_pf"),
])
def test_range_pole(nominal, pins, entry):
    values = read_parameters("model_nominal.par")
    phase, gain = nominal.transfer(FO * values["c_eff_pf"] / values[entry], SMALL_UA, pins=pins)
    assert phase == pytest.approx(90.0, abs=0.05)
    assert gain == pytest.approx(0.0, abs=0.01)


# each range takes its own path gains and delay, checked against the paths' own response at twice its pole
@pytest.mark.parametrize("pins, suffix", [((0, 0), ""), ((1, 1), ""), ((1, 0), "_low"), ((0, 1), "_high")])
def test_range_paths(tmp_path, pins, suffix):
    values = read_parameters("model_range_paths.par")
    capacitance = values["c_eff_pf"] if not suffix else values[f"c_eff{suffix}_pf"]
    pole = FO * values["c_eff_pf"] / capacitance
    expected = paths.paths_response(
        [2.0 * pole], pole, values[f"k_direct{suffix}"], values[f"k_feed{suffix}"],
        values[f"tau_direct{suffix}_ns"] * 1e-9,
    )[0]
    phase, gain = Sine(CASES / "model_range_paths.par", tmp_path).transfer(2.0 * pole, SMALL_UA, pins=pins)
    assert phase == pytest.approx(math.degrees(np.angle(expected)) % 360.0, abs=0.1)
    assert gain == pytest.approx(20.0 * math.log10(abs(expected)), abs=0.01)


def test_fo_search(nominal):
    assert nominal.fo(1.8e6, SMALL_UA) == pytest.approx(FO, rel=1e-3)


def test_unity_gain_far_above(nominal):
    phase, gain = nominal.transfer(10.0 * FO, SMALL_UA)
    assert gain == pytest.approx(0.0, abs=0.02)
    assert phase == pytest.approx(2.0 * math.degrees(math.atan(0.1)), abs=0.3)


def test_unity_gain_far_below(coarse):
    phase, gain = coarse.transfer(0.1 * FO, SMALL_UA, periods=8)
    assert gain == pytest.approx(0.0, abs=0.02)
    assert phase == pytest.approx(180.0 - 2.0 * math.degrees(math.atan(0.1)), abs=0.3)


def test_hd2_grows_with_amplitude(nominal):
    hd2 = [nominal.distortion(FO, amplitude)["hd2_pct"] for amplitude in (0.05, 0.2, 0.8)]
    assert 0.1 < hd2[0] < hd2[1] < hd2[2]
    assert hd2[1] / hd2[0] == pytest.approx(4.0, rel=0.2)


@pytest.mark.parametrize("name", [
    "model_missing.par", "model_truncated.par", "model_cut.par", "model_garbled.par", "no_such_file.par",
])
def test_bad_parameter_file_fails(tmp_path, name):
    model = Sine(CASES / name, tmp_path)
    with pytest.raises(MeasureError):
        model.transfer(FO, SMALL_UA)


@pytest.mark.parametrize("name, message", [
    ("model_range_missing.par", "lacks parameters"),
    ("model_range_garbled.par", "is not 'name value'"),
    ("model_range_swapped.par", "out of order"),
])
def test_bad_range_entry_fails(tmp_path, name, message):
    model = Sine(CASES / name, tmp_path)
    with pytest.raises(MeasureError, match=message):
        model.transfer(FO, SMALL_UA, pins=(1, 0))


def test_iverilog_is_present():
    run = subprocess.run(["iverilog", "-V"], capture_output=True, text=True)
    assert run.returncode == 0


# whole-circuit deck of the model testbench

ENVIRONMENT = {"header": "/kit/header.spice", "netlist": "/run/cells.spice"}


def write_ac_deck(root, body):
    (root / "benches").mkdir()
    (root / "benches" / "ac.sp").write_text("* ac\n.include cells/timephase.spice\n" + body)


@pytest.mark.parametrize("pins", [(1, 0), (0, 1)])
def test_whole_circuit_sets_range_pins(tmp_path, pins):
    write_ac_deck(tmp_path, ".control\nop\n.endc\n.end\n")
    lines = model_bench.whole_circuit(tmp_path, ENVIRONMENT, pins).splitlines()
    assert f".include {tmp_path / 'cells/timephase.spice'}" in lines
    start = lines.index(".control")
    assert lines[start + 1:start + 5] == [
        f"alterparam range_low={pins[0]}", f"alterparam range_high={pins[1]}", "reset", "op",
    ]


@pytest.mark.parametrize("body", ["op\n.end\n", ".control\nop\n.endc\n.control\nac dec 10 1k 1meg\n.endc\n.end\n"])
def test_whole_circuit_needs_one_control_block(tmp_path, body):
    write_ac_deck(tmp_path, body)
    with pytest.raises(MeasureError, match="control"):
        model_bench.whole_circuit(tmp_path, ENVIRONMENT, (1, 0))


# path fit of the core's response

def write_response(path, frequency, h):
    lines = ["frequency i(vmeas) i(vmeas)"]
    lines += [f"{f:.9e} {value.real:.9e} {value.imag:.9e}" for f, value in zip(frequency, h)]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("k_direct, k_feed", [(1.08, 1.03), (1.03, 1.08)])
def test_fit_recovers_paths(tmp_path, k_direct, k_feed):
    frequency = np.logspace(4, 8, 801)
    record = tmp_path / "core.txt"
    write_response(record, frequency, paths.paths_response(frequency, 2.1e6, k_direct, k_feed, 2.5e-9))
    result = paths.fit(str(record))
    assert result["pole_hz"] == pytest.approx(2.1e6, rel=1e-3)
    assert result["k_direct"] == pytest.approx(k_direct, abs=1e-3)
    assert result["k_feed"] == pytest.approx(k_feed, abs=1e-3)
    assert result["tau"] == pytest.approx(2.5e-9, abs=0.05e-9)


def test_fit_rejects_a_lowpass(tmp_path):
    frequency = np.logspace(4, 8, 801)
    record = tmp_path / "lowpass.txt"
    pole = 2.0 * np.pi * 2e6
    write_response(record, frequency, -pole / (1j * 2.0 * np.pi * frequency + pole) * (-1j))
    with pytest.raises(MeasureError):
        paths.fit(str(record))


@pytest.mark.parametrize("name", ["cut_row.txt", "garbled_field.txt", "header_only.txt", "no_such_file.txt"])
def test_fit_bad_record_fails(name):
    with pytest.raises(MeasureError):
        paths.fit(str(CASES / name))
