import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("plot", ROOT / "doc" / "plots" / "plot.py")
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)


def test_figures_from_both_logs():
    folder = CASES / "plots" / "spec" / "ac" / "tt"
    assert plot.figure(folder, "fo_mhz") == 2.0
    assert plot.figure(folder, "iout_dc_na") == -12.5
    assert plot.figure(CASES / "plots" / "spec" / "ac" / "tt_code_5", "fo_mhz") == 2.5


def test_figure_missing_or_garbled(tmp_path):
    with pytest.raises(plot.PlotError, match="no figure"):
        plot.figure(CASES / "plots" / "spec" / "ac" / "tt", "phase_deg")
    with pytest.raises(plot.PlotError, match="not a number"):
        plot.figure(CASES / "plots" / "spec" / "garbled" / "tt", "fo_mhz")
    (tmp_path / "post.log").write_text("fo_mhz = 2.0\nfo_mhz = 4.0\n")
    with pytest.raises(plot.PlotError, match="twice"):
        plot.figure(tmp_path, "fo_mhz")
    (tmp_path / "post.log").write_text("fo_mhz = nan\n")
    with pytest.raises(plot.PlotError, match="not finite"):
        plot.figure(tmp_path, "fo_mhz")
    with pytest.raises(plot.PlotError, match="no figure"):
        plot.figure(tmp_path / "absent", "fo_mhz")


def test_run_folders():
    assert plot.split_run("slow_cold") == ("slow_cold", None, None)
    assert plot.split_run("slow_cold_code_15") == ("slow_cold", "code", "15")
    assert plot.split_run("tt_sample_7") == ("tt", "sample", "7")
    with pytest.raises(plot.PlotError, match="corner"):
        plot.split_run("ff_hot")
    with pytest.raises(plot.PlotError, match="NAME_VALUE"):
        plot.split_run("tt_code")
    found = plot.runs(CASES / "plots", "ac")
    assert plot.swept(found, "tt", "code") == {5.0: CASES / "plots" / "spec" / "ac" / "tt_code_5"}
    with pytest.raises(plot.PlotError, match="no runs"):
        plot.runs(CASES / "plots", "tran")


def test_swept_amplitude_units(tmp_path):
    for name in ("tt_amplitude_1u", "tt_amplitude_0.05u", "tt_amplitude_0.5u"):
        (tmp_path / "spec" / "thd" / name).mkdir(parents=True)
    points = plot.swept(plot.runs(tmp_path, "thd"), "tt", "amplitude")
    assert list(points) == pytest.approx([0.05e-6, 0.5e-6, 1e-6])


def test_samples_need_every_one(tmp_path):
    for index in (1, 2, 3):
        (tmp_path / "spec" / "ac" / f"tt_sample_{index}").mkdir(parents=True)
    (tmp_path / "spec" / "ac" / "tt").mkdir()
    found = plot.runs(tmp_path, "ac")
    assert [folder.name for folder in plot.samples(found, "tt", 3)] == ["tt_sample_1", "tt_sample_2", "tt_sample_3"]
    shutil.rmtree(tmp_path / "spec" / "ac" / "tt_sample_2")
    with pytest.raises(plot.PlotError, match="expected samples"):
        plot.samples(plot.runs(tmp_path, "ac"), "tt", 3)


def test_post_figures_leave_out_a_sample_without_one(tmp_path):
    for index, text in ((1, "fo_mhz = 2.0"), (2, "io_ua = 1.4"), (3, "fo_mhz = 1.5")):
        folder = tmp_path / f"tt_sample_{index}"
        folder.mkdir()
        (folder / "post.log").write_text(text + "\n")
    folders = [tmp_path / f"tt_sample_{index}" for index in (3, 2, 1)]
    values, missing = plot.post_figures(folders, "fo_mhz")
    assert values == [1.5, 2.0] and missing == ["tt_sample_2"]
    (tmp_path / "tt_sample_1" / "post.log").write_text("fo_mhz = 2.0x\n")
    with pytest.raises(plot.PlotError):
        plot.post_figures(folders, "fo_mhz")
    with pytest.raises(plot.PlotError, match="no sample"):
        plot.post_figures([tmp_path / "tt_sample_2"], "fo_mhz")


def test_response_of_known_allpass():
    frequency, gain_db, phase = plot.response(CASES / "allpass.txt")
    assert np.max(np.abs(gain_db)) < 0.01
    assert np.interp(np.log10(2e6), np.log10(frequency), phase) == pytest.approx(90.0, abs=0.5)
    assert phase[0] > 170.0 and phase[-1] < 10.0


def test_response_truncated(tmp_path):
    lines = (CASES / "allpass.txt").read_text().splitlines()
    (tmp_path / "cut.txt").write_text("\n".join(lines[:40] + [lines[40][:20]]))
    with pytest.raises(plot.PlotError, match="fields"):
        plot.response(tmp_path / "cut.txt")
    with pytest.raises(plot.PlotError, match="no such file"):
        plot.response(tmp_path / "absent.txt")


@pytest.mark.parametrize("order", [(0.0, 27.0, 85.0), (85.0, 27.0, 0.0)])
def test_drift_worst_either_order(order):
    fo = {0.0: 2.2, 27.0: 2.0, 85.0: 1.7}
    deviation, worst = plot.drift({t: fo[t] for t in order})
    assert worst == 85.0
    assert deviation[85.0] == pytest.approx(-15.0)
    assert deviation[0.0] == pytest.approx(10.0)
    with pytest.raises(plot.PlotError, match="reference"):
        plot.drift({0.0: 2.2, 85.0: 1.7})


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 2.0, 1.0]])
def test_spread_either_order(values):
    stats = plot.spread(values)
    assert (stats["min"], stats["max"], stats["mean"]) == (1.0, 3.0, 2.0)
    assert stats["sigma"] == pytest.approx(1.0)
    with pytest.raises(plot.PlotError):
        plot.spread([1.0])


def test_model_thd(tmp_path):
    amplitude, thd = plot.read_model_thd(CASES / "plots" / "model_thd.md")
    assert list(amplitude) == [0.05, 0.1, 1.0]
    assert list(thd) == [1.0, 2.0, 20.0]

    text = (CASES / "plots" / "model_thd.md").read_text()
    (tmp_path / "swapped.txt").write_text(text.replace("| amplitude (uA peak) | THD (%) |", "| THD (%) | amplitude (uA peak) |"))
    amplitude, thd = plot.read_model_thd(tmp_path / "swapped.txt")
    assert list(thd) == [0.05, 0.1, 1.0]

    (tmp_path / "cut.txt").write_text(text + "| 0.5 |\n")
    with pytest.raises(plot.PlotError, match="fields"):
        plot.read_model_thd(tmp_path / "cut.txt")
    (tmp_path / "garbled.txt").write_text(text.replace("2.0", "2,0"))
    with pytest.raises(plot.PlotError, match="not a number"):
        plot.read_model_thd(tmp_path / "garbled.txt")
    (tmp_path / "header.txt").write_text("| amplitude | thd |\n|---|---|\n| 0.1 | 2.0 |\n| 0.2 | 3.0 |\n")
    with pytest.raises(plot.PlotError, match="no column"):
        plot.read_model_thd(tmp_path / "header.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(plot.PlotError, match="empty"):
        plot.read_model_thd(tmp_path / "empty.txt")
    with pytest.raises(OSError):
        plot.read_model_thd(tmp_path / "absent.txt")


def test_missing_runs_fail(tmp_path):
    with pytest.raises(plot.PlotError, match="no runs"):
        plot.plot_response(None, tmp_path, tmp_path / "response.png")
    (tmp_path / "spec" / "ac" / "tt_code_0").mkdir(parents=True)
    with pytest.raises(plot.PlotError, match="no runs of tuning"):
        plot.plot_tuning(None, tmp_path, tmp_path / "tuning.png")
    with pytest.raises(plot.PlotError, match="expected samples"):
        plot.plot_mismatch(None, tmp_path, tmp_path / "mismatch.png")


def write_tuning(root, corners, skip=None):
    for number, corner in enumerate(corners):
        folder = root / "spec" / "tuning" / corner
        folder.mkdir(parents=True)
        lines = []
        for code in range(16):
            nominal = (1.0 + 0.2 * code) * (1 + 0.1 * number)
            for name, value in (("fo_code", nominal), ("fo_low_code", 0.625 * nominal), ("fo_high_code", 1.6 * nominal)):
                if f"{name}{code}_mhz" != skip:
                    lines.append(f"{name}{code}_mhz = {value:.6g}")
        (folder / "post.log").write_text("\n".join(lines) + "\n")


def test_tuning_curves_by_range(tmp_path):
    write_tuning(tmp_path, plot.CORNERS)
    curves = plot.tuning_curves(tmp_path)
    assert curves[("tt", "nominal")][5] == pytest.approx(2.0)
    assert curves[("tt", "low")][5] == pytest.approx(1.25)
    assert curves[("tt", "high")][15] == pytest.approx(6.4)
    assert curves[("slow_cold", "nominal")][0] == pytest.approx(1.1)
    assert curves[("fast_hot", "high")][0] == pytest.approx(1.92)


def test_tuning_curves_incomplete(tmp_path):
    write_tuning(tmp_path / "corner", ("tt", "fast_hot"))
    with pytest.raises(plot.PlotError, match="no tuning run at slow_cold"):
        plot.tuning_curves(tmp_path / "corner")
    write_tuning(tmp_path / "figure", plot.CORNERS, skip="fo_low_code7_mhz")
    with pytest.raises(plot.PlotError, match="no figure fo_low_code7_mhz"):
        plot.tuning_curves(tmp_path / "figure")
